magic
tech sky130A
timestamp 1798192044
<< checkpaint >>
rect -630 -630 1112 1112
use ring_hier_sub  ring_hier_sub_0
timestamp 1798192044
transform 1 0 41 0 1 41
box -41 -41 441 441
<< properties >>
string generator tests/cases/ring_cases.tcl
<< end >>
