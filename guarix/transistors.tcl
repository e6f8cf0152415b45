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

# Stack rows bottom to top, join nets that appear in more than one row, ring the lot
proc gx::assemble {name ports type rows joins} {
    set cell [gx::cell_new $name $ports]
    set y 0
    foreach row $rows {
        lassign [gx::bbox $row] rx1 ry1 rx2 ry2
        set moved [gx::transform $row 0 [expr {$y - $ry1}]]
        gx::merge cell $moved
        set y [expr {$y - $ry1 + $ry2 + 1000}]
    }
    if {[llength $joins]} {
        gx::strap cell $joins
    }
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

proc gx::finish {cellvar type ring} {
    upvar 1 $cellvar cell
    if {$type eq "pfet"} {
        set g $::gx::rule::nwell_pdiff
        if {!$ring} {
            lassign [gx::bbox $cell pdiff] x1 y1 x2 y2
            gx::rect cell nwell [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
        }
    }
    if {$ring} {
        gx::ring_around cell [expr {$type eq "nfet" ? "ptap" : "ntap"}] B
    }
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
    set cell [gx::assemble $name {D G S B} $type [list $row] {}]
    gx::finish cell $type $ring
    gx::add_devices cell $type $w $l [list 1 $nf] {1 {D G S}} [expr {$dummies ? 2 : 0}]
    return $cell
}

# COMMON-CENTROID DIFFERENTIAL PAIR

proc gx::gx_diffpair {name params} {
    set table [concat [gx::mos_table] {{nf count 4} {rows enum:1,2 1}}]
    set p [gx::params gx_diffpair $table $params]
    dict with p {}
    if {$nf % 4} {
        error "gx_diffpair: parameter nf must be a multiple of 4 fingers per side: $nf"
    }
    set units [expr {$nf / 2}]
    if {$rows == 1} {
        set orders [list [gx::cc_sequence A $units B $units]]
    } else {
        set half [expr {$units / 2}]
        if {$half % 2} {
            set first {}
            for {set i 0} {$i < $half} {incr i} { lappend first A B }
        } else {
            set first [gx::cc_sequence A $half B $half]
        }
        set second [string map {A b B A} $first]
        set orders [list $first [string toupper $second]]
    }

    set drains {A DA B DB}
    set gates {A GA B GB}
    set built {}
    foreach order $orders {
        set list {}
        foreach dev $order { lappend list [list $dev 2] }
        lappend built [gx::row $type $w $l $list 1 S $drains $gates {DA DB} {GA GB}]
    }
    set joins {}
    if {$rows == 2} { set joins {S DA DB GA GB} }
    set cell [gx::assemble $name {DA DB GA GB S B} $type $built $joins]
    gx::finish cell $type $ring
    gx::add_devices cell $type $w $l [list A $nf B $nf] {A {DA GA S} B {DB GB S}} [expr {2 * $rows}]
    dict set cell order $orders
    return $cell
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
    set cell [gx::assemble $name $ports $type [list $row] {}]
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
