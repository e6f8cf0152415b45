magic
tech sky130A
timestamp 1798192044
<< checkpaint >>
rect -671 -671 1071 1071
<< psubdiff >>
rect -41 429 441 441
rect -41 -29 -29 429
rect -12 400 412 412
rect -12 220 0 400
rect 400 220 412 400
rect -12 180 412 220
rect -12 0 0 180
rect 400 0 412 180
rect -12 -12 412 0
rect 429 -29 441 429
rect -41 -41 441 -29
<< psubdiffcont >>
rect -29 412 429 429
rect -29 -12 -12 412
rect 412 -12 429 412
rect -29 -29 429 -12
<< locali >>
rect -37 429 437 437
rect -37 -29 -29 429
rect -12 404 412 412
rect -12 -4 -4 404
rect 404 -4 412 404
rect -12 -12 412 -4
rect 429 -29 437 429
rect -37 -37 437 -29
<< viali >>
rect -29 412 429 429
rect -29 -12 -12 412
rect 412 -12 429 412
rect -29 -29 429 -12
<< metal1 >>
rect -35 429 435 435
rect -35 -29 -29 429
rect -12 406 412 412
rect -12 -6 -6 406
rect 406 -6 412 406
rect -12 -12 412 -6
rect 429 -29 435 429
rect -35 -35 435 -29
<< labels >>
rlabel metal1 0 -35 29 -6 0 B
port 1 nsew
<< properties >>
string generator tests/cases/ring_cases.tcl
<< end >>
