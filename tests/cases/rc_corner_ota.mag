magic
tech sky130A
magscale 1 2
timestamp 1798256376
<< checkpaint >>
rect -1954 -13260 3570 14854
<< metal2 >>
rect 0 -12000 400 -11948
use lib_diffpair2  xin
timestamp 1798256376
transform 1 0 0 0 1 0
box -694 -582 2310 1594
use lib_diffpair2  xload
timestamp 1798256376
transform 1 0 0 0 1 12000
box -694 -582 2310 1594
<< labels >>
rlabel metal2 308 -278 360 -226 0 INP
port 1 nsew
rlabel metal2 620 -386 672 -334 0 INN
port 2 nsew
rlabel metal2 308 12240 360 12292 0 OUTP
port 3 nsew
rlabel metal2 620 12348 672 12400 0 OUTN
port 4 nsew
rlabel metal2 0 -12000 52 -11948 0 CMC
port 5 nsew
rlabel metal2 308 240 360 292 0 X1
rlabel metal2 620 348 672 400 0 X2
rlabel metal2 308 11722 360 11774 0 Y1
rlabel metal2 620 11614 672 11666 0 Y2
<< end >>
