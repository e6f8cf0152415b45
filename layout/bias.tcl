# Run in Magic: GX_OUT names the folder of the .mag files
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout block.tcl]

set ports {IBIAS IOTA1 IOTA2 VCASN VCASP VCMFB VCMI VDD VSS}
set instances {
    bias_mirror_pd bias_mirror_p bias_mirror_nd bias_sink bias_pair_rep bias_tail_drop
    bias_casn_rep bias_casn_drop bias_load_drop bias_casp_rep bias_load_rep
}
set gap 1500     ;# between the bounding boxes of neighbouring cells
set pitch 1000   ;# between neighbouring met3 risers
set m4_width 400

# Via2 on a met2 bus at x, the bus stretched in met2 to reach x; returns the bus's y
proc drop {bus x} {
    lassign $bus x1 y1 x2 y2
    lassign [block::centre $bus] - y
    if {$x < $x1 || $x > $x2} {
        block::rect m2 [expr {min($x, $x1)}] $y1 [expr {max($x, $x2)}] $y2
    }
    block::via2 $x $y
    return $y
}

proc m3 {args} {
    block::wire m3 $::gx::rule::m3_width {*}$args
}

# A met4 track at y between two met3 risers, with a via3 at each end
proc track {y x1 x2} {
    block::via3 $x1 $y
    block::via3 $x2 $y
    block::wire m4 $::m4_width $x1 $y $x2 $y
}

# Met2 between two buses of equal height that face each other along a row
proc jumper {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    if {$b1 != $d1 || $b2 != $d2} {
        error "bias: buses $first and $second are not level"
    }
    set rect [list [expr {min($a2, $c2)}] $b1 [expr {max($a1, $c1)}] $b2]
    block::rect m2 {*}$rect
    return $rect
}

# Stretch a bus in met2 out to a cell edge at x, and return its end for a label
proc stretch {bus x} {
    lassign $bus x1 y1 x2 y2
    if {$x < $x1} {
        block::rect m2 $x $y1 $x1 $y2
        return [list $x $y1 [expr {$x + 500}] $y2]
    }
    block::rect m2 $x2 $y1 $x $y2
    return [list [expr {$x - 500}] $y1 $x $y2]
}

proc xmid {rect} {
    return [lindex [block::centre $rect] 0]
}

# The first x from x on, in steps of a pitch, that keeps a pitch from every riser taken
proc clear_of {x taken} {
    foreach t $taken {
        if {abs($x - $t) < $::pitch} {
            return [clear_of [expr {$x + $::pitch}] $taken]
        }
    }
    return $x
}

if {[catch {
    block::start bias [file join $root designs ota.tcl] $env(GX_OUT) $instances $ports

    # MIRROR COLUMN
    # The four mirrors share one x origin, so their buses line up, and the
    # input pair replica sits under them with the tail drop at its right.
    set x0 0
    foreach cell {bias_mirror_pd bias_mirror_p bias_mirror_nd bias_pair_rep} {
        set x0 [expr {max($x0, -[lindex [block::origin $cell] 0])}]
    }
    block::put xma bias_pair_rep [expr {$x0 + [lindex [block::origin bias_pair_rep] 0]}] 0
    block::put xmb bias_tail_drop [expr {[block::edge xma right] + $gap}] 0
    set y [expr {max([block::edge xma top], [block::edge xmb top]) + $gap}]
    foreach {inst cell} {xnd bias_mirror_nd xpc bias_mirror_p xpb bias_mirror_p xpa bias_mirror_pd} {
        block::put $inst $cell [expr {$x0 + [lindex [block::origin $cell] 0]}] $y
        set y [expr {[block::edge $inst top] + $gap}]
    }

    # SMALL CELLS
    # Rows from the bottom: NMOS cascode replica and its drop, the VCASP sink,
    # the PMOS load drop and cascode replica, the load replica and the second
    # cascode replica. xr5 is turned over so that its drain bus lies level
    # with the gate bus of xr7, and it stands over xmg so that one riser
    # serves the gates of both.
    set column 0
    foreach inst {xpa xpb xpc xnd} {
        set column [expr {max($column, [block::edge $inst right] + $gap)}]
    }
    set y [expr {max([block::edge xma top], [block::edge xmb top]) + $gap}]
    block::put xmc bias_casn_rep $column $y
    block::put xme bias_casn_drop [expr {[block::edge xmc right] + $gap}] $y
    set y [expr {max([block::edge xmc top], [block::edge xme top]) + $gap}]
    block::put xne bias_sink $column $y
    set y [expr {[block::edge xne top] + $gap}]
    set inner [expr {$column + max([lindex [block::size bias_load_drop] 0], [lindex [block::size bias_load_rep] 0]) + $gap}]
    block::put xmf bias_load_drop $column $y
    block::put xmg bias_casp_rep $inner $y
    set y [expr {max([block::edge xmf top], [block::edge xmg top]) + $gap}]
    block::put xr7 bias_load_rep $column $y
    block::put xr5 bias_casp_rep $inner $y v

    set left 0
    set right 0
    foreach inst [dict keys $block::placed] {
        set left [expr {min($left, [block::edge $inst left])}]
        set right [expr {max($right, [block::edge $inst right])}]
    }

    # SUPPLIES
    foreach inst {xpa xpb xpc xnd xne xmb xme xmf xr7} {
        block::tie $inst [block::bus $inst S]
    }
    block::join_rings VDD {xpa xpb xpc xr7 xr5 xmf xmg}
    block::join_rings VSS {xma xmb xnd xmc xme xne}

    # IBIAS
    # xpa's gate bus meets its DREF through the cell's own strap
    set ibias_x [block::snap [expr {[lindex [block::bus xpc G] 0] + 500}]]
    set y1 [drop [block::bus xpc G] $ibias_x]
    drop [block::bus xpb G] $ibias_x
    set y2 [drop [block::bus xpa G] $ibias_x]
    m3 $ibias_x $y1 $ibias_x $y2

    # ND
    set nd_x [expr {$ibias_x + $pitch}]
    set y1 [drop [block::bus xnd DREF] $nd_x]
    set y2 [drop [block::bus xpb DREF] $nd_x]
    m3 $nd_x $y1 $nd_x $y2
    set sink_gate [block::bus xne G]
    set gate_x [xmid $sink_gate]
    set nd_y [drop $sink_gate $gate_x]
    track $nd_y $nd_x $gate_x
    block::tag ND m3 [list [expr {$nd_x - 200}] $y1 [expr {$nd_x + 200}] [expr {$y1 + 1000}]]

    # VCMI
    # The gate buses of xma and xmb lie level, so met2 joins them and runs on
    # to the left edge as the port.
    jumper [block::bus xma G] [block::bus xmb G]
    set vcmi_x [clear_of [xmid [block::bus xma G]] [list $ibias_x $nd_x]]
    set y1 [drop [block::bus xma G] $vcmi_x]
    drop [block::bus xma D] $vcmi_x
    set y2 [drop [block::bus xpc DREF] $vcmi_x]
    m3 $vcmi_x $y1 $vcmi_x $y2

    # SR
    lassign [block::bus xma S] - - sx2 -
    set sr_x [block::snap [expr {$sx2 - 600}]]
    set drain [block::bus xmb D]
    set y1 [drop [block::bus xma S] $sr_x]
    set y2 [drop $drain [xmid $drain]]
    m3 $sr_x $y1 $sr_x $y2 [xmid $drain] $y2
    block::tag SR m3 [list $sr_x [expr {$y2 - 200}] [expr {$sr_x + 1000}] [expr {$y2 + 200}]]

    # VCMFB
    # Up from xnd's output to a met4 track in the gap under xr7 and xr5, then
    # down the gap between them to the met2 that joins xr7's gate to xr5's drain.
    set link [jumper [block::bus xr7 G] [block::bus xr5 D]]
    set vcmfb_x [clear_of [xmid [block::bus xnd DOUT]] [list $ibias_x $nd_x $vcmi_x]]
    set vcmfb_y [block::snap [expr {(max([block::edge xmf top], [block::edge xmg top]) + [block::edge xr7 bottom]) / 2.0}]]
    set link_x [block::snap [expr {([block::edge xr7 right] + [block::edge xr5 left]) / 2.0}]]
    set y1 [drop [block::bus xnd DOUT] $vcmfb_x]
    m3 $vcmfb_x $y1 $vcmfb_x $vcmfb_y
    track $vcmfb_y $vcmfb_x $link_x
    set y2 [drop $link $link_x]
    m3 $link_x $vcmfb_y $link_x $y2

    # VCASN
    # Down from xpc's output to a met4 track in the gap over xmc and xme
    jumper [block::bus xmc G] [block::bus xme G]
    set casn_x [xmid [block::bus xmc D]]
    set vcasn_y [block::snap [expr {([block::edge xmc top] + [block::edge xne bottom]) / 2.0}]]
    drop [block::bus xmc G] $casn_x
    drop [block::bus xmc D] $casn_x
    m3 $casn_x [lindex [block::centre [block::bus xmc G]] 1] $casn_x $vcasn_y
    set vcasn_x [clear_of [xmid [block::bus xpc DOUT]] [list $ibias_x $nd_x $vcmi_x $vcmfb_x]]
    set y1 [drop [block::bus xpc DOUT] $vcasn_x]
    m3 $vcasn_x $vcasn_y $vcasn_x $y1
    track $vcasn_y $vcasn_x $casn_x

    # XR
    set xr_x [expr {$casn_x + $pitch}]
    set drain [block::bus xme D]
    set y1 [drop [block::bus xmc S] $xr_x]
    set y2 [drop $drain [xmid $drain]]
    m3 $xr_x $y1 $xr_x $y2 [xmid $drain] $y2
    block::tag XR m3 [list [expr {$xr_x + 500}] [expr {$y2 - 200}] [expr {$xr_x + 1500}] [expr {$y2 + 200}]]

    # VCASP
    # One riser from the sink's drain, stretched to the right edge as the
    # port, through xmg to the gate of xr5
    jumper [block::bus xmf G] [block::bus xmg G]
    set vcasp [stretch [block::bus xne D] $right]
    set vcasp_x [xmid [block::bus xmg G]]
    set y1 [drop [block::bus xne D] $vcasp_x]
    drop [block::bus xmg G] $vcasp_x
    drop [block::bus xmg D] $vcasp_x
    set y2 [drop [block::bus xr5 G] $vcasp_x]
    m3 $vcasp_x $y1 $vcasp_x $y2

    # YP AND YR
    foreach {net drain_inst source_inst} {YP xmf xmg YR xr7 xr5} {
        set drain [block::bus $drain_inst D]
        set source [block::bus $source_inst S]
        set x [block::snap [expr {[lindex $source 0] + 400}]]
        set y1 [drop $drain [xmid $drain]]
        set y2 [drop $source $x]
        m3 [xmid $drain] $y1 $x $y1 $x $y2
        block::tag $net m3 [list [expr {$x - 1200}] [expr {$y1 - 200}] [expr {$x - 200}] [expr {$y1 + 200}]]
    }

    # PORTS
    # Mirror outputs and VCMI leave at the left edge in met2, VCASP at the right
    block::tag IBIAS m2 [stretch [block::bus xpa DREF] $left]
    block::tag IOTA1 m2 [stretch [block::bus xpa DOUT] $left]
    block::tag IOTA2 m2 [stretch [block::bus xpb DOUT] $left]
    block::tag VCASN m2 [stretch [block::bus xpc DOUT] $left]
    block::tag VCMFB m2 [stretch [block::bus xnd DOUT] $left]
    block::tag VCMI m2 [stretch [block::bus xma G] $left]
    block::tag VCASP m2 $vcasp
    block::tag VDD m1 [dict get [block::ring xpa] top]
    block::tag VSS m1 [dict get [block::ring xma] bottom]

    block::finish
} message]} {
    puts stderr "bias layout: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
