namespace eval gx {}

# Symmetric placement of two devices' units in one row. The half row is an even
# interleave, the centre takes the device with an odd count, and the other half
# mirrors the first, so both centroids fall on the row's centre.
proc gx::cc_sequence {a na b nb} {
    if {$na % 2 && $nb % 2} {
        error "both unit counts are odd ($na and $nb), so no symmetric row exists"
    }
    set ha [expr {$na / 2}]
    set hb [expr {$nb / 2}]
    set half {}
    set placed 0
    set len [expr {$ha + $hb}]
    for {set i 0} {$i < $len} {incr i} {
        if {$placed < $ha && ($i + 1) * $ha > $placed * $len} {
            lappend half $a
            incr placed
        } else {
            lappend half $b
        }
    }
    set seq $half
    if {$na % 2} { lappend seq $a }
    if {$nb % 2} { lappend seq $b }
    return [concat $seq [lreverse $half]]
}

proc gx::mos_table {} {
    return {
        {type enum:nfet,pfet nfet}
        {w width -}
        {l length -}
        {ring bool 1}
    }
}

proc gx::model {type} {
    return sky130_fd_pr__${type}_01v8
}

# A cell of one row, its lower edge at y = 0 and its buses labelled
proc gx::assemble {name ports row} {
    set cell [gx::cell_new $name $ports]
    gx::merge cell [gx::transform $row 0 [expr {-[lindex [gx::bbox $row] 1]}]]
    gx::label_buses cell $ports
    return $cell
}

# Label each net on the first of its buses
proc gx::label_buses {cellvar nets} {
    upvar 1 $cellvar cell
    foreach net $nets {
        foreach bus [dict get $cell buses] {
            lassign $bus bnet layer x1 y1 x2 y2
            if {$bnet eq $net} {
                gx::add_label cell $net $layer $x1 $y1 [expr {$x1 + $::gx::rule::via1}] $y2
                break
            }
        }
    }
}

# Without a ring the body is the well under the row, labelled B, so that LVS
# sees the port and the ring of the block that places the cell reaches it
proc gx::finish {cellvar type ring} {
    upvar 1 $cellvar cell
    if {$ring} {
        gx::ring_around cell [expr {$type eq "nfet" ? "ptap" : "ntap"}] B
        return
    }
    set well [expr {$type eq "nfet" ? "pwell" : "nwell"}]
    set g $::gx::rule::nwell_pdiff
    lassign [gx::bbox $cell [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]] x1 y1 x2 y2
    set x1 [expr {$x1 - $g}]
    set y1 [expr {$y1 - $g}]
    gx::rect cell $well $x1 $y1 [expr {$x2 + $g}] [expr {$y2 + $g}]
    gx::add_label cell B $well $x1 $y1 [expr {$x1 + $g}] [expr {$y1 + $g}]
}

proc gx::add_devices {cellvar type w l devs nets dummies} {
    upvar 1 $cellvar cell
    set model [gx::model $type]
    foreach {dev nf} $devs {
        lassign [dict get $nets $dev] d g s
        gx::device cell M$dev $model $d $g $s B $nf [expr {$w * $nf}] $l
    }
    for {set k 1} {$k <= $dummies} {incr k} {
        gx::device cell MDUM$k $model S S S B 1 $w $l
    }
}

# SINGLE DEVICE

proc gx::gx_mos {name params} {
    set table [concat [gx::mos_table] {{nf count 2} {dummies bool 0}}]
    set p [gx::params gx_mos $table $params]
    dict with p {}
    if {$dummies && $nf % 2} {
        error "gx_mos: parameter nf must be even when dummies are drawn: $nf"
    }
    set row [gx::row $type $w $l [list [list M $nf]] $dummies S {M D} {M G} D G]
    set cell [gx::assemble $name {D G S B} $row]
    gx::finish cell $type $ring
    gx::add_devices cell $type $w $l [list 1 $nf] {1 {D G S}} [expr {$dummies ? 2 : 0}]
    return $cell
}

# COMMON-CENTROID DIFFERENTIAL PAIR
# No symmetry of a single row exchanges A and B, so the one-row form can only
# be balanced on the whole. Its A buses lie nearest the row, every bus spans
# the row, and source shields run two bus pitches beyond the drain buses and
# one beyond the gate buses, which balanced best in the wiring study.
# The two-row form turns the upper row over, so that the drain buses of both
# rows face each other, and swaps A and B in it, bus order included. Turning
# the cell through 180 degrees then maps every A wire onto a B wire, and the A
# straps stand at the left where the B straps stand at the right.

proc gx::gx_diffpair {name params} {
    set table [concat [gx::mos_table] {{nf count 4} {rows enum:1,2 1}}]
    set p [gx::params gx_diffpair $table $params]
    dict with p {}
    if {$nf % 4} {
        error "gx_diffpair: parameter nf must be a multiple of 4 fingers per side: $nf"
    }
    if {$rows == 2 && $nf % 8} {
        error "gx_diffpair: parameter nf must be a multiple of 8 fingers per side in two rows, so that each row is symmetric: $nf"
    }
    set drains {A DA B DB}
    set gates {A GA B GB}
    set units [expr {$nf / 2}]
    if {$rows == 1} {
        set order [gx::cc_sequence A $units B $units]
        set cell [gx::assemble $name {DA DB GA GB S B} [gx::pair_row $type $w $l $order {DA DB} {GA GB} 1 {2 1}]]
        set orders [list $order]
    } else {
        set half [expr {$units / 2}]
        set lower_order [gx::cc_sequence A $half B $half]
        set upper_order [string map {A B B A} $lower_order]
        set lower [gx::pair_row $type $w $l $lower_order {DA DB} {GA GB}]
        set upper [gx::pair_row $type $w $l $upper_order {DB DA} {GB GA}]
        lassign [gx::bbox $lower] - - - top
        lassign [gx::bbox $upper] - uy1 - uy2
        set cell [gx::cell_new $name {DA DB GA GB S B}]
        gx::merge cell $lower
        gx::merge cell [gx::transform $upper 0 [expr {$top + 1000 + $uy2}] 1]
        gx::strap cell {S DB GB} right
        gx::strap cell {S DA GA} left
        gx::label_buses cell {DA DB GA GB S B}
        set orders [list $lower_order $upper_order]
    }
    gx::finish cell $type $ring
    gx::add_devices cell $type $w $l [list A $nf B $nf] {A {DA GA S} B {DB GB S}} [expr {2 * $rows}]
    dict set cell order $orders
    return $cell
}

proc gx::pair_row {type w l order dorder gorder {span 0} {shield {0 0}}} {
    set list {}
    foreach dev $order { lappend list [list $dev 2] }
    return [gx::row $type $w $l $list 1 S {A DA B DB} {A GA B GB} $dorder $gorder $span $shield]
}

# RATIOED MIRROR

proc gx::gx_mirror {name params} {
    set table [concat [gx::mos_table] {{nf count 2} {m count 1} {n count 4} {diode bool 0}}]
    set p [gx::params gx_mirror $table $params]
    dict with p {}
    if {$nf % 2} {
        error "gx_mirror: parameter nf must be an even number of fingers per unit: $nf"
    }
    if {$m % 2 && $n % 2} {
        error "gx_mirror: parameters m and n are both odd ($m and $n), so no symmetric row exists"
    }
    set order [gx::cc_sequence R $m O $n]
    set list {}
    foreach dev $order { lappend list [list $dev $nf] }
    set row [gx::row $type $w $l $list 1 S {R DREF O DOUT} {R G O G} {DREF DOUT} G]
    if {$diode} {
        set ports {DREF DOUT S B}
        set gate DREF
    } else {
        set ports {DREF DOUT G S B}
        set gate G
    }
    set cell [gx::assemble $name $ports $row]
    if {$diode} {
        gx::strap cell {{DREF G}}
    }
    gx::finish cell $type $ring
    set fr [expr {$m * $nf}]
    set fo [expr {$n * $nf}]
    gx::add_devices cell $type $w $l [list R $fr O $fo] [list R [list DREF $gate S] O [list DOUT $gate S]] 2
    dict set cell order [list $order]
    return $cell
}
