magic
tech sky130A
magscale 1 2
timestamp 1798192044
<< checkpaint >>
rect -1260 -1260 1488 1726
<< nmos >>
rect 56 284 86 368
rect 142 284 172 368
<< ndiff >>
rect 0 356 56 368
rect 0 296 11 356
rect 45 296 56 356
rect 0 284 56 296
rect 86 356 142 368
rect 86 296 97 356
rect 131 296 142 356
rect 86 284 142 296
rect 172 356 228 368
rect 172 296 183 356
rect 217 296 228 356
rect 172 284 228 296
<< ndiffc >>
rect 11 296 45 356
rect 97 296 131 356
rect 183 296 217 356
<< poly >>
rect 56 368 86 394
rect 142 368 172 394
rect 56 164 86 284
rect 142 164 172 284
rect 56 148 172 164
rect 56 114 66 148
rect 162 114 172 148
rect 56 98 172 114
<< polycont >>
rect 66 114 162 148
<< locali >>
rect 11 356 45 372
rect 11 280 45 296
rect 97 356 131 372
rect 97 280 131 296
rect 183 356 217 372
rect 183 280 217 296
rect 66 148 162 164
rect 66 98 162 114
<< viali >>
rect 11 296 45 356
rect 97 296 131 356
rect 183 296 217 356
rect 66 114 162 148
<< metal1 >>
rect 88 460 140 466
rect 88 402 140 408
rect 5 356 51 368
rect 5 296 11 356
rect 45 296 51 356
rect 5 252 51 296
rect 91 356 137 402
rect 91 296 97 356
rect 131 296 137 356
rect 91 284 137 296
rect 177 356 223 368
rect 177 296 183 356
rect 217 296 223 356
rect 177 252 223 296
rect 5 246 223 252
rect 5 194 11 246
rect 217 194 223 246
rect 5 188 223 194
rect 60 148 168 160
rect 60 114 66 148
rect 162 114 168 148
rect 60 102 168 114
rect 88 58 140 102
rect 88 0 140 6
<< via1 >>
rect 88 408 140 460
rect 11 194 217 246
rect 88 6 140 58
<< metal2 >>
rect 82 408 88 460
rect 140 408 146 460
rect 5 194 11 246
rect 217 194 223 246
rect 82 6 88 58
rect 140 6 146 58
<< labels >>
rlabel metal2 82 408 134 460 0 D
port 1 nsew
rlabel metal2 82 6 134 58 0 G
port 2 nsew
rlabel metal2 5 194 57 246 0 S
port 3 nsew
<< properties >>
string generator tests/cases/ring_cases.tcl
<< end >>
