# Writes the caparray_*.mag cases of tests/test_centroid.py into this folder.
# Run from anywhere:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/caparray_cases.tcl </dev/null
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root guarix magic.tcl]
source [file join $root guarix guarix.tcl]

proc write_case {cell} {
    gx::magic_write $cell $::here
    property generator tests/cases/caparray_cases.tcl
    save
}

cd $here
set array {ratio {1 4} w 5 l 5}

# THE SINGLE UNIT SWAPPED WITH ITS EAST NEIGHBOUR
rename gx::cap_place gx::cap_place_common
proc gx::cap_place {counts} {
    return {{0 2 0} {2 2 1} {0 2 0}}
}
write_case [gx::gx_caparray caparray_swapped $array]
rename gx::cap_place {}
rename gx::cap_place_common gx::cap_place

# EAST UNIT OF CAPACITOR 2 GROWN OUTWARD BY 10 AND 15 NM
# Its added strip lies 9.0 um east of the centre, so capacitor 2's centroid
# moves by 4.50 nm and 6.75 nm.
foreach grow {10 15} {
    set cell [gx::gx_caparray caparray_grow_$grow $array]
    set east [expr {3 * (5000 + $gx::cap_column_gap)}]
    set shapes {}
    set found 0
    foreach shape [dict get $cell shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "mimcap" && $x1 == $east && $y1 == [lindex [dict get $cell rows] 2]} {
            set shape [list mimcap $x1 $y1 [expr {$x2 + $grow}] $y2]
            incr found
        }
        lappend shapes $shape
    }
    if {$found != 1} { error "east unit not found" }
    dict set cell shapes $shapes
    write_case $cell
}

quit -noprompt
