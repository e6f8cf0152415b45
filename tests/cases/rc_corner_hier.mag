magic
tech sky130A
magscale 1 2
timestamp 1798240406
<< checkpaint >>
rect -1660 -1442 3370 2132
<< metal2 >>
rect -400 632 314 684
use lib_mirror  xmirror
timestamp 1798240406
transform 1 0 0 0 1 0
box -182 -182 2110 872
<< labels >>
rlabel metal2 932 524 984 576 0 DREF
port 1 nsew
rlabel metal2 -400 632 -348 684 0 DOUT
port 2 nsew
rlabel metal2 308 6 360 58 0 G
port 3 nsew
rlabel metal2 5 194 57 246 0 S
port 4 nsew
rlabel metal1 -100 -170 -42 -112 0 B
port 5 nsew
<< end >>
