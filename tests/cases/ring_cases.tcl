# Writes the ring_*.mag cases of tests/test_ringcheck.py into this folder.
# Run from anywhere:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/ring_cases.tcl </dev/null
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root guarix magic.tcl]
source [file join $root guarix guarix.tcl]

# Cut a band from y to y + gap out of every shape of the given layers that
# lies left of x = 0, the ring's left side
proc cut_left {cell layers y gap} {
    set shapes {}
    foreach shape [dict get $cell shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ni $layers || $x2 > 0 || $y2 <= $y || $y1 >= $y + $gap} {
            lappend shapes $shape
            continue
        }
        if {$y1 < $y} { lappend shapes [list $layer $x1 $y1 $x2 $y] }
        if {$y2 > $y + $gap} { lappend shapes [list $layer $x1 [expr {$y + $gap}] $x2 $y2] }
    }
    dict set cell shapes $shapes
    return $cell
}

# gx::magic_write leaves the cell open, so the property goes in with a second save
proc write_case {cell} {
    gx::magic_write $cell $::here
    property generator tests/cases/ring_cases.tcl
    save
}

cd $here
set ring {width 4 height 4 device 1}

# GAPS OF ONE MINIMUM WIDTH (difftap.1, li.1, m1.1) IN THE LEFT SIDE
# A contact carries both of its layers, so a gap in tap also cuts the tap
# contacts, a gap in li cuts licon and mcon, and a gap in met1 cuts mcon.
foreach {name type layers gap} {
    ring_gap_tap   ptap {psd psc}         150
    ring_gap_li    ptap {li psc mcon}     170
    ring_gap_m1    ptap {m1 mcon}         140
    ring_gap_ntap  ntap {nsd nsc}         150
    ring_gap_5nm   ptap {psd psc}         5
} {
    set cell [gx::gx_ring_$type $name $ring]
    write_case [cut_left $cell $layers 2000 $gap]
}

# A TAP BAR ACROSS THE RING, SO IT ENCLOSES TWO REGIONS
set cell [gx::gx_ring_ptap ring_two_regions {width 4 height 4}]
gx::rect cell psd 0 1800 4000 2200
write_case $cell

# A CELL WITHOUT ITS RING
write_case [gx::gx_mos ring_none {type nfet w 0.42 l 0.15 nf 2 ring 0}]

# A PFET INSIDE A PTAP RING
set cell [gx::gx_ring_ptap ring_pfet_in_ptap {width 4 height 4}]
set fet [gx::gx_mos inner {type pfet w 0.42 l 0.15 nf 2 ring 0}]
lassign [gx::bbox $fet] x1 y1 x2 y2
gx::merge cell [gx::transform $fet [expr {1000 - $x1}] [expr {1000 - $y1}]]
write_case $cell

# THE RING IN A SUBCELL
write_case [gx::gx_ring_ptap ring_hier_sub $ring]
load ring_hier_top -force
box 0 0 0 0
getcell ring_hier_sub
property generator tests/cases/ring_cases.tcl
save [file join $here ring_hier_top]

quit -noprompt
