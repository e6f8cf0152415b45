# Run in Magic: GX_OUT names the folder of the .mag files
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout block.tcl]

set ports {INP INN CLK D DB VDD VSS}
set instances {
    comparator_tail comparator_pair comparator_latn comparator_latp comparator_reset
    comparator_bufn comparator_bufp comparator_norn comparator_norp
}
set gap 1300      ;# between bounding boxes, over the 1.27 um nwell spacing
set pitch 900     ;# between met4 tracks
set m4_width 400
set rail 500      ;# width of the VSS risers and the VDD straps

# PLACEMENT HELPERS
proc up_to_grid {value} {
    set g $::gx::rule::grid
    return [expr {int(ceil($value / double($g))) * $g}]
}

# Place a cell with its bounding box centred on x and its lower edge at y
proc centre_on {inst cell x y} {
    lassign [block::origin $cell] x1 y1
    lassign [block::size $cell] w
    block::place $inst $cell [block::snap [expr {$x - $x1 - $w / 2.0}]] [expr {$y - $y1}]
}

# Reach of a layer's shapes from the middle of a cell's bounding box
proc reach_of {cell layer} {
    set drawn [dict get $block::cells $cell]
    lassign [gx::bbox $drawn] x1 - x2 -
    lassign [gx::bbox $drawn $layer] a - b -
    set mid [expr {($x1 + $x2) / 2.0}]
    return [expr {max($b - $mid, $mid - $a)}]
}

# Place a cell with its origin at x and its lower edge at y
proc origin_at {inst cell x y {orient N}} {
    lassign [block::origin $cell] - y1
    block::place $inst $cell $x [expr {$y - $y1}] $orient
}

# WIRING HELPERS
proc xmid {rect} {
    return [lindex [block::centre $rect] 0]
}

proc ymid {rect} {
    return [lindex [block::centre $rect] 1]
}

# Via2 on a met2 bus at x, the bus stretched in met2 to reach x; returns the bus's y
proc tap {bus x} {
    lassign $bus x1 y1 x2 y2
    if {$x < $x1 || $x > $x2} {
        block::rect m2 [expr {min($x, $x1)}] $y1 [expr {max($x, $x2)}] $y2
    }
    set y [ymid $bus]
    block::via2 $x $y
    return $y
}

# A met3 riser at x with a via2 on each bus; returns its lowest and highest y
proc riser {x args} {
    set ys {}
    foreach bus $args {
        lappend ys [tap $bus $x]
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    block::wire m3 $::gx::rule::m3_width $x $lo $x $hi
    return [list $lo $hi]
}

# A met4 track at y between two met3 risers, with a via3 at each end. The
# track must meet each riser between its end vias.
proc track {y x1 span1 x2 span2} {
    foreach span [list $span1 $span2] {
        lassign $span lo hi
        if {$y <= $lo || $y >= $hi} {
            error "comparator: a track at $y misses the riser from $lo to $hi"
        }
    }
    block::via3 $x1 $y
    block::via3 $x2 $y
    block::wire m4 $::m4_width $x1 $y $x2 $y
}

# Met3 label of an inner net on its riser
proc name_riser {net x span} {
    set y [lindex $span 0]
    block::tag $net m3 [list [expr {$x - 200}] $y [expr {$x + 200}] [expr {$y + 400}]]
}

# Source bus to the nearer side of the cell's own ring in met1, which the
# bus already holds under its met2
proc tie {inst net {side nearer}} {
    lassign [block::bus $inst $net] bx1 by1 bx2 by2
    set ring [block::ring $inst]
    set left [dict get $ring left]
    set right [dict get $ring right]
    if {$side eq "nearer"} {
        set side [expr {$bx1 - [lindex $left 2] < [lindex $right 0] - $bx2 ? "left" : "right"}]
    }
    if {$side eq "left"} {
        block::rect m1 [lindex $left 0] $by1 $bx1 $by2
    } else {
        block::rect m1 $bx2 $by1 [lindex $right 2] $by2
    }
}

# Met1 from the top side of one ring to the bottom side of the ring above,
# at the middle of their overlap
proc bridge {lower upper {width 1000}} {
    lassign [dict get [block::ring $lower] top] ax1 ay1 ax2 -
    lassign [dict get [block::ring $upper] bottom] bx1 - bx2 by2
    set lo [expr {max($ax1, $bx1)}]
    set hi [expr {min($ax2, $bx2)}]
    if {$hi - $lo < $width} {
        error "comparator: the rings of $lower and $upper overlap by less than $width"
    }
    set mid [block::snap [expr {($lo + $hi) / 2.0}]]
    block::rect m1 [expr {$mid - $width / 2}] $ay1 [expr {$mid + $width / 2}] $by2
}

# Met1 from the right side of one ring to the left side of the ring beside it
proc side_bridge {left right {width 1000}} {
    lassign [dict get [block::ring $left] right] ax1 ay1 - ay2
    lassign [dict get [block::ring $right] left] - by1 bx2 by2
    set lo [expr {max($ay1, $by1)}]
    set hi [expr {min($ay2, $by2)}]
    if {$hi - $lo < $width} {
        error "comparator: the rings of $left and $right overlap by less than $width"
    }
    set mid [block::snap [expr {($lo + $hi) / 2.0}]]
    block::rect m1 $ax1 [expr {$mid - $width / 2}] $bx2 [expr {$mid + $width / 2}]
}

# Met1 from the side of a ring that faces x out to a via1 at x, level with
# the middle of that side; returns the via's y
proc stub {inst x} {
    set ring [block::ring $inst]
    lassign [block::bbox $inst] x1 - x2 -
    set side [dict get $ring [expr {abs($x - $x1) < abs($x - $x2) ? "left" : "right"}]]
    lassign $side sx1 - sx2 -
    set y [ymid $side]
    set e [expr {$::gx::rule::via1 / 2 + $::gx::rule::m1_via1_end}]
    block::rect m1 [expr {min($sx1, $x - $e)}] [expr {$y - $e}] [expr {max($sx2, $x + $e)}] [expr {$y + $e}]
    block::via1 $x $y
    return $y
}

# Met2 from the source S2 of a NOR gate's upper PMOS up to its drain D1, the
# node between the two devices. The vertical stands just beyond the end of
# S2 that faces D1, where it keeps clear of D2 and its via2.
proc series_node {inst} {
    lassign [block::bus $inst S2] sx1 sy1 sx2 -
    lassign [block::bus $inst D1] dx1 dy1 dx2 dy2
    set width 240
    if {$dx2 < $sx1} {
        set vx1 [expr {$sx1 - $width}]
        set vx2 $sx1
        block::rect m2 $dx2 $dy1 $vx2 $dy2
    } else {
        set vx1 $sx2
        set vx2 [expr {$sx2 + $width}]
        block::rect m2 $vx1 $dy1 $dx1 $dy2
    }
    block::rect m2 $vx1 $sy1 $vx2 $dy2
    return [list $vx1 $sy1 $vx2 $dy2]
}

if {[catch {
    block::start comparator [file join $root designs comparator.tcl] $env(GX_OUT) $instances $ports

    # FLOORPLAN
    # The latch column stands on the axis, from the tail at the bottom to the
    # LA/LB reset pair. Above it the buffers stand on the axis with a NOR gate
    # on each side, the NMOS row under the PMOS row, and the DB gate at the
    # left is the mirror image of the D gate at the right.

    # Side lanes
    # Between the latch column and each NOR gate run a met2 VDD strap, kept
    # out of the inside of every ring it passes, and a met1 VSS riser 300 nm
    # beyond the VDD rings and the strap's vias, under the NMOS gate's ring.
    set inner 0
    set vdd_outer 0
    foreach cell {comparator_reset comparator_latn comparator_latp} {
        set inner [expr {max($inner, [reach_of $cell m1] - $::gx::rule::ring_m1)}]
    }
    foreach cell {comparator_bufn comparator_bufp} {
        set inner [expr {max($inner, [reach_of $cell m1])}]
    }
    foreach cell {comparator_reset comparator_latp} {
        set vdd_outer [expr {max($vdd_outer, [reach_of $cell m1])}]
    }
    set strap [up_to_grid [expr {$inner + $rail / 2}]]
    set e [expr {$::gx::rule::via1 / 2 + $::gx::rule::m1_via1_end}]
    set vss [up_to_grid [expr {max($vdd_outer, $strap + $e) + 300}]]

    set reach 0      ;# from the axis to the origin of the right-hand NOR gates
    foreach {buffer gate} {comparator_bufn comparator_norn comparator_bufp comparator_norp} {
        lassign [block::size $buffer] w
        set x1 [lindex [block::origin $gate] 0]
        set reach [expr {max($reach, $w / 2.0 + $gap - $x1, $strap + $rail / 2 + 300 - $x1)}]
    }
    set reach [up_to_grid $reach]
    lassign [gx::bbox [dict get $block::cells comparator_norn] m1] ring_x1
    set vss [expr {max($vss, $reach + $ring_x1)}]


    set half [expr {$vss + $rail}]
    foreach cell {comparator_norn comparator_norp} {
        lassign [block::origin $cell] x1
        lassign [block::size $cell] w
        set half [expr {max($half, $reach + $x1 + $w)}]
    }
    foreach cell {comparator_tail comparator_pair comparator_latn comparator_latp comparator_reset} {
        set half [expr {max($half, [lindex [block::size $cell] 0] / 2.0)}]
    }
    set axis [up_to_grid $half]
    set width [expr {2 * $axis}]

    # Rows
    set y 0
    foreach {inst cell} {
        xtail comparator_tail xpair comparator_pair xrf comparator_reset
        xlatn comparator_latn xlatp comparator_latp xrl comparator_reset
    } {
        centre_on $inst $cell $axis $y
        set y [expr {[block::edge $inst top] + $gap}]
    }
    foreach {buffer bcell gate gcell mirror} {
        xbufn comparator_bufn xnorn1 comparator_norn xnorn2
        xbufp comparator_bufp xnorp1 comparator_norp xnorp2
    } {
        centre_on $buffer $bcell $axis $y
        origin_at $gate $gcell [expr {$axis + $reach}] $y
        origin_at $mirror $gcell [expr {$axis - $reach}] $y h
        set top 0
        foreach inst [list $buffer $gate $mirror] {
            set top [expr {max($top, [block::edge $inst top])}]
        }
        set y [expr {$top + $gap}]
    }

    # RISER LANES
    # Each side has a lane for CS, FA and LA (or LB), one further out for the
    # cross-coupled gate, and one for the buffer output. Met3 risers keep
    # 720 nm apart, and a via3 pad keeps 770 nm from the next riser.
    set lane [expr {abs($axis - [xmid [block::bus xlatn D1]])}]
    if {$lane < 720} {
        error "comparator: the latch drains lie $lane from the axis, too near the clock riser"
    }
    set cross [expr {$lane + 750}]
    set outer [expr {$lane + 800}]

    # SUPPLIES
    bridge xtail xpair
    bridge xlatp xrl
    foreach inst {xtail xlatp} {
        tie $inst S left
        tie $inst S right
    }
    foreach inst {xrf xrl xbufn xbufp xnorn1 xnorn2} {
        tie $inst S1
        tie $inst S2
    }
    tie xnorp1 S1
    tie xnorp2 S1
    side_bridge xnorn2 xbufn
    side_bridge xbufn xnorn1

    # VSS risers
    # The input pair's top ring runs out to the riser where the pair is the
    # narrower, and the NMOS latch pair's sides reach out to it.
    lassign [dict get [block::ring xpair] top] px1 py1 px2 py2
    foreach {gate side sign} {xnorn1 right 1 xnorn2 left -1} {
        set x [expr {$sign > 0 ? $axis + $vss : $axis - $vss - $rail}]
        lassign [dict get [block::ring $gate] bottom] fx1 - fx2 fy2
        if {$x < $fx1 || $x + $rail > $fx2} {
            error "comparator: the VSS riser at $x misses the ring of $gate"
        }
        block::rect m1 $x $py1 [expr {$x + $rail}] $fy2
        block::rect m1 [expr {min($px1, $x)}] $py1 [expr {max($px2, $x + $rail)}] $py2
        lassign [dict get [block::ring xlatn] $side] sx1 sy1 sx2 sy2
        set y [ymid [list 0 $sy1 0 $sy2]]
        block::rect m1 [expr {min($sx1, $x)}] [expr {$y - $rail / 2}] [expr {max($sx2, $x + $rail)}] [expr {$y + $rail / 2}]
    }

    # VDD rail and straps
    # The rail runs along the top ring of the tallest cell of the top row.
    set tallest xbufp
    foreach inst {xnorp1 xnorp2} {
        if {[block::edge $inst top] > [block::edge $tallest top]} {
            set tallest $inst
        }
    }
    lassign [dict get [block::ring $tallest] top] - ry1 - ry2
    set vdd_rail [list [lindex [dict get [block::ring xnorp2] top] 0] $ry1 [lindex [dict get [block::ring xnorp1] top] 2] $ry2]
    block::rect m1 {*}$vdd_rail
    foreach inst {xnorp2 xbufp xnorp1} {
        if {$inst eq $tallest} continue
        lassign [dict get [block::ring $inst] top] tx1 ty1 tx2 -
        set mid [xmid [list $tx1 0 $tx2 0]]
        block::rect m1 [expr {$mid - 500}] $ty1 [expr {$mid + 500}] $ry2
    }
    foreach sign {-1 1} {
        set x [expr {$axis + $sign * $strap}]
        set ys {}
        foreach inst {xrf xlatp xrl} {
            lappend ys [stub $inst $x]
        }
        set top [ymid $vdd_rail]
        block::via1 $x $top
        block::wire m2 $rail $x [tcl::mathfunc::min {*}$ys] $x $top
    }

    # CLOCK
    # The gates of each reset pair meet in met2, and one riser on the axis
    # takes CLK from the lower edge to the tail and both reset pairs.
    set bars {}
    foreach inst {xrf xrl} {
        lassign [block::bus $inst G1] ax1 ay1 ax2 ay2
        lassign [block::bus $inst G2] bx1 - bx2 -
        set bar [list [expr {min($ax1, $bx1)}] $ay1 [expr {max($ax2, $bx2)}] $ay2]
        block::rect m2 {*}$bar
        lappend bars $bar
    }
    lassign [riser $axis [block::bus xtail G] {*}$bars] clk_y
    block::wire m3 $::gx::rule::m3_width $axis [expr {$::gx::rule::m3_width / 2}] $axis $clk_y
    block::tag CLK m3 [list [expr {$axis - 200}] 0 [expr {$axis + 200}] 400]

    # INPUT PAIR
    # Each gate bus runs out in met2 to its own edge, INP to the left and INN
    # to the right, over equal lengths.
    lassign [block::bus xpair GA] ax1 ay1 - ay2
    lassign [block::bus xpair GB] - by1 bx2 by2
    block::rect m2 0 $ay1 $ax1 $ay2
    block::rect m2 $bx2 $by1 $width $by2
    block::tag INP m2 [list 0 $ay1 500 $ay2]
    block::tag INN m2 [list [expr {$width - 500}] $by1 $width $by2]

    # TAIL, FA AND FB
    foreach sign {-1 1} {
        name_riser CS [expr {$axis + $sign * $lane}] \
            [riser [expr {$axis + $sign * $lane}] [block::bus xtail D] [block::bus xpair S]]
    }
    foreach {net drain reset source sign} {FA DA D1 S1 -1 FB DB D2 S2 1} {
        set x [expr {$axis + $sign * $lane}]
        name_riser $net $x [riser $x [block::bus xpair $drain] [block::bus xrf $reset] [block::bus xlatn $source]]
    }

    # LATCH NODES
    # Each node rises on its own side from the NMOS drain through the PMOS
    # pair, its reset device and both buffer gates. A second riser on the
    # far side takes it to the NMOS gate of the other half.
    foreach {net nmos pdrain pgate reset buffer other sign} {
        LA D1 DA GB D1 G1 G2 -1
        LB D2 DB GA D2 G2 G1 1
    } {
        set x [expr {$axis + $sign * $lane}]
        set buses [list [block::bus xlatn $nmos] [block::bus xlatp $pdrain] [block::bus xlatp $pgate] \
                       [block::bus xrl $reset] [block::bus xbufn $buffer] [block::bus xbufp $buffer]]
        name_riser $net $x [riser $x {*}$buses]
        riser [expr {$axis - $sign * $cross}] [block::bus xlatp $pgate] [block::bus xlatn $other]
    }

    # BUFFER OUTPUTS
    set spans {}
    foreach {net drain sign} {SA D1 -1 RA D2 1} {
        set x [expr {$axis + $sign * $outer}]
        set span [riser $x [block::bus xbufn $drain] [block::bus xbufp $drain]]
        name_riser $net $x $span
        dict set spans $net [list $x $span]
    }

    # SR LATCH
    # The risers of the right-hand gate are found from its buses, and those
    # of the left-hand gate are their mirror images. In the gap between the
    # rows the buffer outputs reach the first inputs on the middle met4
    # track, and each output crosses to the other gate's second input on a
    # track of its own, one below and one above, so that D and DB see the
    # same neighbours.
    set mid [block::snap [expr {([block::edge xbufn top] + [block::edge xbufp bottom]) / 2.0}]]
    set in_x [xmid [block::bus xnorn1 G1]]
    set out_x [xmid [block::bus xnorn1 D2]]
    set cross_x [block::snap [expr {($in_x + $out_x) / 2.0}]]
    foreach {nmos pmos input output node sign} {
        xnorn1 xnorp1 RA D M1 1
        xnorn2 xnorp2 SA DB M2 -1
    } {
        set xi [expr {$axis + $sign * ($in_x - $axis)}]
        set xc [expr {$axis + $sign * ($cross_x - $axis)}]
        set xo [expr {$axis + $sign * ($out_x - $axis)}]
        # NMOS drains joined in met2
        lassign [lsort -integer -index 0 [list [block::bus $nmos D1] [block::bus $nmos D2]]] first second
        block::rect m2 [lindex $first 2] [lindex $first 1] [lindex $second 0] [lindex $first 3]
        block::tag $node m2 [series_node $pmos]
        dict set spans $input,in [list $xi [riser $xi [block::bus $nmos G1] [block::bus $pmos G1]]]
        dict set spans $output,cross [list $xc [riser $xc [block::bus $nmos G2] [block::bus $pmos G2]]]
        dict set spans $output [list $xo [riser $xo [block::bus $nmos D2] [block::bus $pmos D2]]]
    }

    # Tracks
    foreach net {SA RA} {
        lassign [dict get $spans $net] x1 span1
        lassign [dict get $spans $net,in] x2 span2
        track $mid $x1 $span1 $x2 $span2
    }
    foreach {net other y} [list D DB [expr {$mid - $pitch}] DB D [expr {$mid + $pitch}]] {
        lassign [dict get $spans $net] x1 span1
        lassign [dict get $spans $other,cross] x2 span2
        track $y $x1 $span1 $x2 $span2
    }

    # PORTS
    lassign [block::bus xnorp1 D2] - dy1 dx2 dy2
    block::rect m2 $dx2 $dy1 $width $dy2
    block::tag D m2 [list [expr {$width - 500}] $dy1 $width $dy2]
    lassign [block::bus xnorp2 D2] dx1 dy1 - dy2
    block::rect m2 0 $dy1 $dx1 $dy2
    block::tag DB m2 [list 0 $dy1 500 $dy2]
    lassign $vdd_rail - ry1 - ry2
    block::tag VDD m1 [list [expr {$axis - 500}] $ry1 [expr {$axis + 500}] $ry2]
    lassign [dict get [block::ring xtail] bottom] bx1 by1 bx2 by2
    block::tag VSS m1 [list [expr {$axis - 500}] $by1 [expr {$axis + 500}] $by2]

    block::finish
} message]} {
    puts stderr "comparator layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
