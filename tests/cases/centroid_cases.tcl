# Writes the centroid_*.mag cases of tests/test_centroid.py into this folder.
# Run from anywhere:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/centroid_cases.tcl </dev/null
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root guarix magic.tcl]
source [file join $root guarix guarix.tcl]

# gx::magic_write leaves the cell open, so the property goes in with a second save
proc write_case {cell} {
    gx::magic_write $cell $::here
    property generator tests/cases/centroid_cases.tcl
    save
}

cd $here
set w 1000
set l 500
set pitch [expr {$::gx::rule::sd + $l}]
set pair {w 1 l 0.5 nf 4}

# Left edge of finger k in a row with dummies; the order is
# dummy A A B B B B A A dummy for the library pair
proc finger_x {k} {
    return [expr {$k * $::pitch + $::gx::rule::sd}]
}

# ORDERS THAT ARE NOT COMMON-CENTROID
foreach {name order} {centroid_aabb {A A B B} centroid_bbaa {B B A A}} {
    set units {}
    foreach dev $order { lappend units [list $dev 2] }
    set row [gx::row nfet $w $l $units 1 S {A DA B DB} {A GA B GB} {DA DB} {GA GB}]
    set cell [gx::assemble $name {DA DB GA GB S B} nfet [list $row] {}]
    gx::finish cell nfet 1
    write_case $cell
}

# ONE A FINGER MOVED RIGHT BY 20, 25 AND 40 NM
# A has four gates of equal area, so its centroid moves by a quarter of that.
foreach shift {20 25 40} {
    set cell [gx::gx_diffpair centroid_shift_$shift $pair]
    set x [finger_x 1]
    set shapes {}
    foreach shape [dict get $cell shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "poly" && $x1 == $x && $x2 == $x + $l} {
            set shape [list poly [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
        }
        lappend shapes $shape
    }
    dict set cell shapes $shapes
    write_case $cell
}

# BOTH OUTER A GATES GROWN DOWNWARD BY 15 AND 20 NM
# Diffusion added under the poly of fingers 1 and 8 lengthens those gates;
# A's centroid then sits 3.78 nm and 5.05 nm below B's, with x unchanged.
foreach grow {15 20} {
    set cell [gx::gx_diffpair centroid_grow_$grow $pair]
    lassign [gx::bbox $cell ndiff] dx1 dy1 dx2 dy2
    foreach k {1 8} {
        set x [finger_x $k]
        gx::rect cell ndiff $x [expr {$dy1 - $grow}] [expr {$x + $l}] $dy1
    }
    write_case $cell
}

quit -noprompt
