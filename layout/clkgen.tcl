# Run in Magic: GX_OUT names the folder of the .mag files
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout block.tcl]

set ports {CLK PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB VDD VSS}
set instances {
    clkgen_clkn clkgen_clkp clkgen_norn clkgen_norp clkgen_dlyn clkgen_dlyp
    clkgen_earlyn clkgen_earlyp clkgen_skewn clkgen_skewp clkgen_laten clkgen_latep
}
set stages {clk nor dly early skew late}
set gap 1500          ;# between the columns of neighbouring stages
set middle 1200       ;# between the NMOS rows of the two sides
set ring_gap 1000     ;# least space from an NMOS ring to a PMOS ring
set pitch 1000        ;# between the met3 risers right of the drivers
set track 500         ;# phase output tracks in met2
set track_space 200
set clear 250         ;# from a drain bus to the nearest track
set feed_y 450        ;# feedback tracks in met4, either side of the axis
set m4_width 400
set out_width 500     ;# met3 risers of the phase outputs

# CELL DATA BEFORE PLACEMENT
proc local {cell net} {
    foreach bus [dict get $block::cells $cell buses] {
        lassign $bus bnet - x1 y1 x2 y2
        if {$bnet eq $net} {
            return [list $x1 $y1 $x2 $y2]
        }
    }
    error "clkgen: $cell has no bus $net"
}

proc local_bbox {cell} {
    return [gx::bbox [dict get $block::cells $cell]]
}

# Drain buses of a cell, whatever its kind
proc drains {cell} {
    set found {}
    foreach bus [dict get $block::cells $cell buses] {
        if {[lindex $bus 0] in {D D1 D2}} {
            lappend found [lrange $bus 2 5]
        }
    }
    return $found
}

# Column axis of a stage's cell in its own x. A chain stage's axis lies
# midway between its first gate bus and its second drain bus, where the
# riser of the middle net stands.
proc axis {stage cell} {
    switch $stage {
        clk {
            lassign [local $cell G] x1 - x2 -
        }
        nor {
            lassign [local $cell G2] x1 - x2 -
        }
        default {
            set x1 [lindex [local $cell G1] 2]
            set x2 [lindex [local $cell D2] 0]
            if {$x2 - $x1 < 2 * ($::gx::rule::m2_via2_pad / 2 + $::gx::rule::m2_space)} {
                error "clkgen: $cell leaves no room for a riser between G1 and D2"
            }
        }
    }
    return [block::snap [expr {($x1 + $x2) / 2.0}]]
}

# Met2 between two level buses of one cell
proc fill {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    if {$b1 != $d1 || $b2 != $d2} {
        error "clkgen: buses $first and $second are not level"
    }
    block::rect m2 [expr {min($a2, $c2)}] $b1 [expr {max($a1, $c1)}] $b2
}

# Via2 on a bus at x, the bus stretched in met2 to reach x; returns the bus's y
proc reach {bus x} {
    lassign $bus x1 y1 x2 y2
    lassign [block::centre $bus] - y
    if {$x < $x1} {
        block::rect m2 $x $y1 $x1 $y2
    } elseif {$x > $x2} {
        block::rect m2 $x2 $y1 $x $y2
    }
    block::via2 $x $y
    return $y
}

# Met3 riser at x through every y given
proc riser {x ys {width 0}} {
    if {!$width} { set width $::gx::rule::m3_width }
    block::wire m3 $width $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

proc ymid {rect} {
    return [lindex [block::centre $rect] 1]
}

if {[catch {
    block::start clkgen [file join $root designs clkgen.tcl] $env(GX_OUT) $instances $ports

    # FLOORPLAN
    # Side 1 takes the upper half and side 2 its mirror image in y, with the
    # NMOS rows of both sides at the axis. In each half the stages stand in
    # columns from the clock inverter at the left to the late drivers at the
    # right, the PMOS cell over the NMOS cell turned over so that their drain
    # buses face the channel between the rows. The inverter has no twin in
    # the lower half.
    set n_bottom 0
    set n_top 0
    set n_drain 0
    set p_top 0
    set p_drain 0
    foreach stage $stages {
        lassign [local_bbox clkgen_${stage}n] - y1 - y2
        set n_bottom [expr {min($n_bottom, $y1)}]
        set n_top [expr {max($n_top, $y2)}]
        foreach bus [drains clkgen_${stage}n] {
            set n_drain [expr {max($n_drain, [lindex $bus 3])}]
        }
        set p_top [expr {max($p_top, [lindex [local_bbox clkgen_${stage}p] 3])}]
        foreach bus [drains clkgen_${stage}p] {
            set p_drain [expr {max($p_drain, [lindex $bus 3])}]
        }
    }
    set tracks {PH PHB PHE PHEB}
    set need [expr {[llength $tracks] * $track + ([llength $tracks] - 1) * $track_space}]
    set y_n [expr {$middle / 2 - $n_bottom}]
    set low [expr {$y_n + $n_drain + $clear}]
    set y_p [expr {max($y_n + $n_top + $ring_gap + $p_top, $low + $need + $clear + $p_drain)}]
    set high [expr {$y_p - $p_drain - $clear}]
    set y [block::snap [expr {($low + $high - $need) / 2.0 + $track / 2}]]
    foreach net $tracks {
        dict set track_y $net $y
        incr y [expr {$track + $track_space}]
    }

    # COLUMNS
    set x 0
    foreach stage $stages {
        set n clkgen_${stage}n
        set p clkgen_${stage}p
        set an [axis $stage $n]
        set ap [axis $stage $p]
        lassign [local_bbox $n] n1 - n2 -
        lassign [local_bbox $p] p1 - p2 -
        set axis_x [expr {$x - min($n1 - $an, $p1 - $ap)}]
        dict set column $stage [list [expr {$axis_x - $an}] [expr {$axis_x - $ap}] $axis_x]
        dict set left $stage $x
        set x [expr {$axis_x + max($n2 - $an, $p2 - $ap)}]
        dict set right $stage $x
        incr x $gap
    }
    set previous {}
    foreach stage $stages {
        if {$previous ne ""} {
            dict set input $stage [block::snap [expr {([dict get $right $previous] + [dict get $left $stage]) / 2.0}]]
        }
        set previous $stage
    }
    dict set input clk [expr {-$gap / 2}]

    foreach side {1 2} sign {1 -1} {
        foreach stage $stages {
            if {$stage eq "clk"} {
                if {$side == 2} continue
                set n xclkn
                set p xclkp
            } else {
                set n x${stage}${side}n
                set p x${stage}${side}p
            }
            lassign [dict get $column $stage] xn xp
            block::place $n clkgen_${stage}n $xn [expr {$sign * $y_n}] [expr {$side == 1 ? "N" : "v"}]
            block::place $p clkgen_${stage}p $xp [expr {$sign * $y_p}] [expr {$side == 1 ? "v" : "N"}]
        }
    }

    # SUPPLIES
    # Both sources of a chain cell sit on the supply, so one met2 joins them;
    # the PMOS NOR keeps its series node M apart.
    foreach inst [dict keys $block::placed] {
        set cell [lindex [dict get $block::placed $inst] 0]
        if {$cell in {clkgen_clkn clkgen_clkp}} {
            block::tie $inst [block::bus $inst S]
            continue
        }
        if {$cell ne "clkgen_norp"} {
            fill [block::bus $inst S1] [block::bus $inst S2]
        }
        block::tie $inst [block::bus $inst S1]
    }
    set vss {xclkn}
    set vdd {xclkp}
    foreach stage [lrange $stages 1 end] {
        lappend vss x${stage}1n x${stage}2n
        lappend vdd x${stage}1p
    }
    block::join_rings VSS $vss
    block::join_rings VDD $vdd
    set lower {}
    foreach stage [lrange $stages 1 end] {
        lappend lower x${stage}2p
    }
    block::join_rings VDD $lower

    # The two PMOS rows meet in a met1 rail down the right side of the late
    # drivers, clear of the NMOS rings between them.
    set top_side [dict get [block::ring xlate1p] right]
    set bottom_side [dict get [block::ring xlate2p] right]
    set rail_x [expr {max([lindex $top_side 0], [block::edge xlate1n right] + 500)}]
    set rail_w [expr {[lindex $top_side 2] - [lindex $top_side 0]}]
    block::rect m1 $rail_x [lindex $bottom_side 1] [expr {$rail_x + $rail_w}] [lindex $top_side 3]
    foreach side [list $top_side $bottom_side] {
        lassign $side x1 y1 x2 y2
        if {$rail_x > $x1} {
            block::rect m1 $x1 $y1 $rail_x [expr {$y1 + 1000}]
        }
    }

    set block_left [expr {[dict get $input clk] - $out_width / 2}]
    set riser_x [block::snap [expr {max([dict get $right late], $rail_x + $rail_w) + $gap / 2.0}]]
    set feed_x [dict create 1 [expr {$riser_x + $pitch}] 2 [expr {$riser_x + 2 * $pitch}]]
    set block_right [expr {[dict get $feed_x 2] + $pitch / 2}]

    # CLOCK INVERTER
    set x [dict get $input clk]
    set ys {}
    foreach inst {xclkn xclkp} {
        lappend ys [reach [block::bus $inst G] $x]
    }
    set clk_y [ymid [block::bus xnor2n G1]]
    lappend ys $clk_y
    riser $x $ys $out_width
    block::wire m3 $::gx::rule::m3_width $x $clk_y [dict get $input nor] $clk_y
    set h [expr {$out_width / 2}]
    block::tag CLK m3 [list [expr {$x - $h}] [expr {$clk_y - $h}] [expr {$x + $h}] [expr {$clk_y + $h}]]

    # SIDES
    foreach side {1 2} sign {1 -1} other {2 1} {
        set phase PHI$side
        set sources [expr {$side == 1 ? {xclkn xclkp D} : {}}]

        # Stage inputs in the gaps between columns
        foreach stage [lrange $stages 1 end] {
            set n x${stage}${side}n
            set p x${stage}${side}p
            set x [dict get $input $stage]
            set ys {}
            if {[llength $sources]} {
                lassign $sources sn sp bus
                lappend ys [reach [block::bus $sn $bus] $x] [reach [block::bus $sp $bus] $x]
            }
            lappend ys [reach [block::bus $n G1] $x] [reach [block::bus $p G1] $x]
            if {$stage eq "skew"} {
                set y [expr {$sign * [dict get $track_y PHE]}]
                block::via2 $x $y
                lappend ys $y
                riser $x $ys $out_width
            } else {
                riser $x $ys
            }
            set sources [list $n $p D2]
        }

        # Middle nets of the chain stages
        foreach stage {dly early skew late} {
            set n x${stage}${side}n
            set p x${stage}${side}p
            set x [lindex [dict get $column $stage] 2]
            set ys {}
            foreach inst [list $n $p] {
                lappend ys [reach [block::bus $inst G2] $x] [reach [block::bus $inst D1] $x]
            }
            set net [dict get {dly {} early PHEB skew {} late PHB} $stage]
            if {$net ne ""} {
                set y [expr {$sign * [dict get $track_y $net]}]
                block::via2 $x $y
                lappend ys $y
                riser $x $ys $out_width
            } else {
                riser $x $ys
            }
        }

        # NOR gate
        # The NMOS drains join in met2 along their row. In the PMOS cell the
        # series node runs in met2 from D1 down to S2, beside the sources.
        set n xnor${side}n
        set p xnor${side}p
        fill [block::bus $n D1] [block::bus $n D2]
        set d1 [block::bus $p D1]
        set s2 [block::bus $p S2]
        set x [block::snap [expr {([lindex $d1 2] + [lindex $s2 0]) / 2.0}]]
        set h [expr {$::gx::rule::via1 / 2}]
        block::rect m2 [lindex $d1 2] [lindex $d1 1] [expr {$x + $h}] [lindex $d1 3]
        block::rect m2 [expr {$x - $h}] [expr {min([lindex $d1 1], [lindex $s2 1])}] \
                       [expr {$x + $h}] [expr {max([lindex $d1 3], [lindex $s2 3])}]
        block::rect m2 [expr {$x - $h}] [lindex $s2 1] [lindex $s2 0] [lindex $s2 3]
        block::tag M$side m2 [list [expr {$x - $h}] [lindex $s2 1] [expr {$x + $h}] [lindex $s2 3]]

        # Feedback gate: its riser runs on into the middle band, where the
        # other side's late phase arrives in met4.
        set x [lindex [dict get $column nor] 2]
        set fy [expr {$sign * $feed_y}]
        set ys [list [reach [block::bus $n G2] $x] [reach [block::bus $p G2] $x] $fy]
        riser $x $ys
        block::via3 $x $fy
        set fx [dict get $feed_x $other]
        block::wire m4 $m4_width $x $fy $fx $fy
        block::via3 $fx $fy

        # Late phase riser, and its feedback down across the axis
        set x $riser_x
        set y [expr {$sign * [dict get $track_y PH]}]
        set ys [list [reach [block::bus xlate${side}n D2] $x] [reach [block::bus xlate${side}p D2] $x] $y]
        block::via2 $x $y
        riser $x $ys $out_width
        set fx [dict get $feed_x $side]
        block::via2 $fx $y
        riser $fx [list $y [expr {-$sign * $feed_y}]] $out_width

        # Output tracks to the right edge
        set starts [dict create PH $riser_x PHB [lindex [dict get $column late] 2] \
                        PHE [dict get $input skew] PHEB [lindex [dict get $column early] 2]]
        foreach net $tracks {
            set y [expr {$sign * [dict get $track_y $net]}]
            set h [expr {$track / 2}]
            set x [expr {[dict get $starts $net] - $h}]
            block::rect m2 $x [expr {$y - $h}] $block_right [expr {$y + $h}]
            set port [string map [list PH $phase] $net]
            block::tag $port m2 [list [expr {$block_right - 500}] [expr {$y - $h}] $block_right [expr {$y + $h}]]
        }
    }

    # SUPPLY PORTS
    # VSS leaves at the left edge in met1 from the lower NOR ring, where the
    # inverter has no twin.
    lassign [dict get [block::ring xnor2n] left] - y1 x2 y2
    set y [block::snap [expr {($y1 + $y2) / 2.0}]]
    set vss_stub [list $block_left [expr {$y - 500}] $x2 [expr {$y + 500}]]
    block::rect m1 {*}$vss_stub
    block::tag VSS m1 [list $block_left [expr {$y - 500}] [expr {$block_left + 500}] [expr {$y + 500}]]
    lassign [dict get [block::ring xlate1p] top] x1 y1 - y2
    block::tag VDD m1 [list $x1 $y1 [expr {$x1 + 1000}] $y2]

    block::finish
} message]} {
    puts stderr "clkgen layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
