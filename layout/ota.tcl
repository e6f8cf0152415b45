# Run in Magic: GX_OUT names the folder of the .mag files
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout block.tcl]

set ports {INP INN OUTP OUTN IBIAS VCASN VCASP VCMFB VCM CMC P1 P1B P2 P2B VDD VSS}
set instances {ota_pair ota_tail ota_casn ota_casp ota_load ota_cmfb_caps ota_switch}
set gap 1500   ;# between the rings of neighbouring cells

# A met3 riser between two met2 buses at x, with a via2 on each
proc riser {x bus1 bus2} {
    lassign [block::centre $bus1] - y1
    lassign [block::centre $bus2] - y2
    block::via2 $x $y1
    block::via2 $x $y2
    block::wire m3 $::gx::rule::m3_width $x $y1 $x $y2
}

# Met3 strap of a net at the side of an instance: the met3 shape that holds a via2 on one of its buses
proc strap_of {inst net} {
    set vias [block::shapes $inst via2]
    foreach strap [block::shapes $inst m3] {
        lassign $strap sx1 sy1 sx2 sy2
        foreach bus [block::buses $inst $net] {
            lassign [block::centre $bus] - by
            foreach via $vias {
                lassign [block::centre $via] vx vy
                if {$vx > $sx1 && $vx < $sx2 && $vy > $sy1 && $vy < $sy2 && abs($vy - $by) < 20} {
                    return $strap
                }
            }
        }
    }
    error "ota: $inst has no met3 strap on $net"
}

# Met1 bridge from the top side of one ring to the bottom side of the next, at the lower ring's left
proc bridge {lower upper} {
    set top [dict get [block::ring $lower] top]
    set bottom [dict get [block::ring $upper] bottom]
    set left [expr {max([lindex $top 0], [lindex $bottom 0])}]
    block::rect m1 $left [lindex $top 1] [expr {$left + 1000}] [lindex $bottom 3]
}

# Ends of the x overlap of two buses, kept 400 nm inside
proc overlap_range {bus1 bus2} {
    set left [expr {max([lindex $bus1 0], [lindex $bus2 0]) + 400}]
    set right [expr {min([lindex $bus1 2], [lindex $bus2 2]) - 400}]
    if {$right - $left < 0} {
        error "ota: buses $bus1 and $bus2 do not overlap"
    }
    return [list [block::snap $left] [block::snap $right]]
}

if {[catch {
    set design [block::start ota [file join $root designs ota.tcl] $env(GX_OUT) $instances $ports]

    # CORE COLUMN
    # From the bottom: tail, input pair, NMOS cascodes, PMOS cascodes, loads,
    # each centred on the column's axis.
    lassign [block::size ota_pair] pair_w pair_h
    set axis [block::snap [expr {$pair_w / 2.0}]]
    set y 0
    foreach {inst cell} {xtail ota_tail xpair ota_pair xcasn ota_casn xcasp ota_casp xload ota_load} {
        lassign [block::size $cell] w h
        block::put $inst $cell [block::snap [expr {$axis - $w / 2.0}]] $y
        incr y [expr {$h + $gap}]
    }
    set core_top [expr {$y - $gap}]

    # TAIL
    foreach dx {-3000 3000} {
        riser [expr {$axis + $dx}] [block::bus xtail DOUT] [block::bus xpair S 0]
    }

    # CASCODE NODES
    # Each side's risers keep 1.3 um apart, so the load risers take the
    # outer ends of their buses and the output risers the inner ends.
    set x1 [lindex [block::centre [block::bus xcasn S1]] 0]
    set x2 [lindex [block::centre [block::bus xcasn S2]] 0]
    riser $x1 [block::bus xpair DA 1] [block::bus xcasn S1]
    riser $x2 [block::bus xpair DB 1] [block::bus xcasn S2]
    set y1_x [lindex [overlap_range [block::bus xcasp S1] [block::bus xload DA]] 0]
    set y2_x [lindex [overlap_range [block::bus xcasp S2] [block::bus xload DB]] 1]
    riser $y1_x [block::bus xcasp S1] [block::bus xload DA]
    riser $y2_x [block::bus xcasp S2] [block::bus xload DB]

    # OUTPUTS IN THE CORE
    set outn_x [lindex [overlap_range [block::bus xcasn D1] [block::bus xcasp D1]] 1]
    set outp_x [lindex [overlap_range [block::bus xcasn D2] [block::bus xcasp D2]] 0]
    riser $outn_x [block::bus xcasn D1] [block::bus xcasp D1]
    riser $outp_x [block::bus xcasn D2] [block::bus xcasp D2]

    # CASCODE GATES TO THE LEFT EDGE
    foreach {inst net} {xcasn VCASN xcasp VCASP} {
        lassign [block::bus $inst G1] g1x1 g1y1 g1x2 g1y2
        lassign [block::bus $inst G2] g2x1 g2y1 g2x2 g2y2
        block::rect m2 0 $g1y1 $g2x2 $g1y2
        block::tag $net m2 [list 0 $g1y1 $::gx::rule::via1 $g1y2]
    }

    # LOAD GATES
    set cmc_x $axis
    lassign [block::centre [block::bus xload GB]] - gb_y
    lassign [block::centre [block::bus xload GA]] - ga_y
    block::via2 $cmc_x $gb_y
    block::via2 $cmc_x $ga_y

    # INPUTS AND IBIAS DOWN TO THE BOTTOM EDGE
    foreach {inst net side} {xpair GA left xpair GB right xtail DREF right} {
        set strap [strap_of $inst $net]
        lassign $strap sx1 sy1 sx2 sy2
        block::rect m3 $sx1 0 $sx2 $sy2
    }
    block::tag INP m3 [list {*}[lrange [strap_of xpair GA] 0 0] 0 [lindex [strap_of xpair GA] 2] 500]
    block::tag INN m3 [list {*}[lrange [strap_of xpair GB] 0 0] 0 [lindex [strap_of xpair GB] 2] 500]
    block::tag IBIAS m3 [list {*}[lrange [strap_of xtail DREF] 0 0] 0 [lindex [strap_of xtail DREF] 2] 500]

    # SUPPLIES IN THE CORE
    # Sources on the supply reach the cell's own ring through a via1 on its side.
    foreach {inst net} {xtail S xload S} {
        lassign [block::bus $inst $net] bx1 by1 bx2 by2
        set side [dict get [block::ring $inst] left]
        set rx [lindex [block::centre $side] 0]
        block::rect m2 [expr {$rx - 160}] $by1 $bx2 $by2
        block::via1 $rx [lindex [block::centre [list 0 $by1 0 $by2]] 1]
    }
    foreach {lower upper} {xtail xpair xpair xcasn xcasp xload} {
        bridge $lower $upper
    }

    # CMFB CAPACITORS
    # The array is turned over in x, so its BOT straps face the core.
    lassign [block::size ota_cmfb_caps] caps_w caps_h
    set core_right $pair_w
    set caps_x [expr {$core_right + 2000}]
    set caps_y 480
    block::put xcaps ota_cmfb_caps $caps_x $caps_y h
    set caps_top [expr {$caps_y + $caps_h}]
    set caps_right [expr {$caps_x + $caps_w}]

    # OUTPUTS TO THE ARRAY
    # Each output leaves the core in met4 and passes under the straps in met3
    # to its own, in the channel between capacitor rows 2 and 3. Beside the
    # array only the channels that carry TOP tracks are free of
    # met3, and a via there must keep 1.34 um from every MiM cap (capm.11).
    set rows [dict get $block::cells ota_cmfb_caps rows]
    set unit_l [expr {round(1000 * [dict get [lindex [dict get $design ota_cmfb_caps] 1] l])}]
    set band [expr {[lindex $rows 2] + $unit_l + $::gx::rule::capm_far + 700}]
    set drop_x [expr {$core_right + 1000}]
    foreach {net riser_x strap offset} [list OUTN $outn_x BOT2 0 OUTP $outp_x BOT1 2400] {
        set y [lindex [block::map xcaps 0 [expr {$band + $offset}] 0 [expr {$band + $offset}]] 1]
        set strap_x [lindex [block::centre [block::bus xcaps $strap]] 0]
        block::wire m3 $::gx::rule::m3_width $riser_x [lindex [block::centre [block::bus xcasn [dict get {OUTN D1 OUTP D2} $net]]] 1] $riser_x $y
        block::via3 $riser_x $y
        block::wire m4 410 $riser_x $y $drop_x $y
        block::via3 $drop_x $y
        block::wire m3 $::gx::rule::m3_width $drop_x $y $strap_x $y
        block::via3 $strap_x $y
    }

    # CHANNEL
    # Met3 tracks run in x above the array and the core, and every pin drops
    # or rises to its track in met4.
    set tracks {OUTP OUTN SP_B SN_B CMC SP_T SN_T VCM VCMFB P1 P2 P1B P2B}
    set pitch 820
    set channel_y [expr {max($caps_top, $core_top) + 1000}]
    set k 0
    foreach net $tracks {
        dict set track_y $net [expr {$channel_y + 260 + $k * $pitch}]
        incr k
    }
    set channel_top [expr {$channel_y + 260 + ($k - 1) * $pitch + 260 + 1000}]

    # SWITCH ROW
    set switches {
        xs3 {A SP_B Z OUTP EN P2 ENB P2B}
        xs1 {A SP_B Z VCM EN P1 ENB P1B}
        xs5 {A SN_B Z VCM EN P1 ENB P1B}
        xs7 {A SN_B Z OUTN EN P2 ENB P2B}
        xs2 {A SP_T Z VCMFB EN P1 ENB P1B}
        xs4 {A SP_T Z CMC EN P2 ENB P2B}
        xs6 {A SN_T Z VCMFB EN P1 ENB P1B}
        xs8 {A SN_T Z CMC EN P2 ENB P2B}
    }
    lassign [block::size ota_switch] switch_w switch_h
    set count [expr {[llength $switches] / 2}]
    set row_x [expr {$caps_right - $count * $switch_w - ($count - 1) * $gap}]
    set x $row_x
    foreach {inst nets} $switches {
        block::put $inst ota_switch $x $channel_top
        incr x [expr {$switch_w + $gap}]
    }

    # PINS OF THE SWITCHES
    set pins {}
    foreach {inst nets} $switches {
        lassign [block::centre [block::bus $inst EN]] ex ey
        block::via2 $ex $ey
        block::via3 $ex $ey
        lappend pins [list [dict get $nets EN] $ex $ey]

        lassign [block::bus $inst ENB] bx1 by1 bx2 by2
        set nx [expr {$bx2 + 600}]
        set ny [lindex [block::centre [block::bus $inst ENB]] 1]
        block::rect m2 $bx1 $by1 [expr {$nx + 200}] $by2
        block::via2 $nx $ny
        block::via3 $nx $ny
        lappend pins [list [dict get $nets ENB] $nx $ny]

        foreach net {A Z} {
            lassign [strap_of $inst $net] sx1 sy1 sx2 sy2
            set px [lindex [block::centre [list $sx1 0 $sx2 0]] 0]
            set py [expr {$sy1 + 600}]
            block::via3 $px $py
            lappend pins [list [dict get $nets $net] $px $py]
        }
    }

    # PINS FROM BELOW
    foreach {strap net} {BOT1 OUTP BOT2 OUTN BOT3 SP_B BOT4 SN_B TOP1 CMC TOP2 CMC TOP3 SP_T TOP4 SN_T} {
        lassign [block::bus xcaps $strap] sx1 sy1 sx2 sy2
        lappend pins [list $net [lindex [block::centre [list $sx1 0 $sx2 0]] 0] $sy2]
    }
    set lift_y [expr {$channel_y - 700}]
    block::wire m3 $::gx::rule::m3_width $cmc_x $gb_y $cmc_x $lift_y
    block::via3 $cmc_x $lift_y
    lappend pins [list CMC $cmc_x $lift_y]

    # VERTICALS AND TRACKS
    set ends {}
    set verticals {}
    foreach pin $pins {
        lassign $pin net px py
        set ty [dict get $track_y $net]
        block::wire m4 410 $px $py $px $ty
        block::via3 $px $ty
        lappend verticals [list $net $px [expr {min($py,$ty)}] [expr {max($py,$ty)}]]
        dict lappend ends $net $px
    }
    foreach a $verticals {
        foreach b $verticals {
            lassign $a net1 xa ya1 ya2
            lassign $b net2 xb yb1 yb2
            if {$net1 ne $net2 && abs($xa - $xb) < 710 && $ya1 < $yb2 + 700 && $yb1 < $ya2 + 700} {
                error "ota: met4 of $net1 at $xa and of $net2 at $xb collide"
            }
        }
    }
    foreach net $tracks {
        set xs [dict get $ends $net]
        if {$net in {VCM VCMFB P1 P2 P1B P2B}} {
            lappend xs 0
        }
        set ty [dict get $track_y $net]
        block::wire m3 $::gx::rule::m3_via3_pad [tcl::mathfunc::min {*}$xs] $ty [tcl::mathfunc::max {*}$xs] $ty
        if {$net in {VCM VCMFB P1 P2 P1B P2B}} {
            block::tag $net m3 [list 0 [expr {$ty - 210}] 420 [expr {$ty + 210}]]
        }
    }
    foreach net {OUTP OUTN CMC} {
        set x [tcl::mathfunc::min {*}[dict get $ends $net]]
        set ty [dict get $track_y $net]
        block::tag $net m3 [list [expr {$x - 210}] [expr {$ty - 210}] [expr {$x + 210}] [expr {$ty + 210}]]
    }
    foreach net {SP_B SN_B SP_T SN_T} {
        set x [tcl::mathfunc::max {*}[dict get $ends $net]]
        set ty [dict get $track_y $net]
        block::tag $net m3 [list [expr {$x - 210}] [expr {$ty - 210}] [expr {$x + 210}] [expr {$ty + 210}]]
    }

    # SUPPLIES OF THE ARRAY AND THE SWITCHES
    set first [lindex $switches 0]
    set last [lindex $switches end-1]
    set bottom [dict get [block::ring $first] bottom]
    set top [dict get [block::ring $first] top]
    set row_end [lindex [dict get [block::ring $last] bottom] 2]
    block::rect m1 [lindex $bottom 0] [lindex $bottom 1] $row_end [lindex $bottom 3]
    block::rect m1 [lindex $top 0] [lindex $top 1] $row_end [lindex $top 3]
    set caps_ring [dict get [block::ring xcaps] top]
    set vx [expr {$caps_right - 3000}]
    block::rect m1 $vx [lindex $caps_ring 1] [expr {$vx + 1000}] [lindex $bottom 3]
    set load_ring [dict get [block::ring xload] top]
    set vx [expr {[lindex $load_ring 0] + 200}]
    block::rect m1 $vx [lindex $load_ring 1] [expr {$vx + 1000}] [lindex $top 3]
    block::rect m1 $vx [lindex $top 1] [lindex $top 0] [lindex $top 3]
    block::tag VDD m1 [list $vx [expr {[lindex $top 3] - 290}] [expr {$vx + 1000}] [lindex $top 3]]
    set pair_ring [dict get [block::ring xpair] right]
    set caps_side [dict get [block::ring xcaps] left]
    set by [lindex [block::centre [block::bbox xpair]] 1]
    block::rect m1 [lindex $pair_ring 0] $by [lindex $caps_side 2] [expr {$by + 1000}]
    set tail_ring [dict get [block::ring xtail] bottom]
    block::tag VSS m1 [list [lindex $tail_ring 0] [lindex $tail_ring 1] [expr {[lindex $tail_ring 0] + 1000}] [lindex $tail_ring 3]]

    # INNER NETS
    foreach {net inst bus} {X1 xcasn S1 X2 xcasn S2 Y1 xcasp S1 Y2 xcasp S2 TAIL xtail DOUT} {
        lassign [block::bus $inst $bus] bx1 by1 bx2 by2
        block::tag $net m2 [list $bx1 $by1 [expr {$bx1 + 260}] $by2]
    }

    block::finish
} message]} {
    puts stderr "ota layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
