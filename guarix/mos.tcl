namespace eval gx {
    variable bus_pitch 540
}

# Vertical plan of a row, from the diffusion (y = 0 to w) outward
proc gx::row_plan {w} {
    set plan {}
    dict set plan contact [list $::gx::rule::licon_diff_end [expr {$w - $::gx::rule::licon_diff_end}]]
    dict set plan sbus_top [expr {-$::gx::rule::m1_space - 20}]
    dict set plan sbus_bot [expr {[dict get $plan sbus_top] - $::gx::rule::via1 - 2 * $::gx::rule::m1_via1_end}]
    set pad_top [expr {[dict get $plan sbus_bot] - $::gx::rule::m1_space}]
    set pc_top [expr {$pad_top - $::gx::rule::m1_mcon_end}]
    set pc_bot [expr {$pc_top - $::gx::rule::licon}]
    dict set plan pad [list [expr {$pc_bot - $::gx::rule::m1_mcon_end}] $pad_top]
    dict set plan pc [list $pc_bot $pc_top]
    dict set plan bar [list [expr {$pc_bot - $::gx::rule::licon_poly_end}] [expr {$pc_top + $::gx::rule::licon_poly_end}]]
    dict set plan gbus0 [expr {[lindex [dict get $plan bar] 0] - 200}]
    dict set plan dbus0 [expr {$w + 200}]
    return $plan
}

# Draw one finger row. Units are {device fingers} in order from left to right.
# Dummy fingers at both ends have drain, gate and source on the source net.
# With span set, every drain bus reaches as far as the widest drain bus, and
# every gate bus as far as the widest gate bus.
# Returns a cell fragment with its buses and the finger count of each device.
proc gx::row {type w l units dummies snet drains gates dorder gorder {span 0} {shield {0 0}}} {
    set sd $::gx::rule::sd
    set pitch [expr {$sd + $l}]
    set plan [gx::row_plan $w]
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    set diffc [expr {$type eq "nfet" ? "ndc" : "pdc"}]

    # FINGERS AND REGIONS
    set fingers {}
    set regions {}
    if {$dummies} {
        lappend fingers {}
        lappend regions $snet
    }
    lappend regions $snet
    foreach unit $units {
        lassign $unit dev nf
        if {[lindex $regions end] ne $snet} {
            error "row: a unit of $dev follows a drain and cannot share its source"
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend fingers $dev
            lappend regions [expr {$k % 2 == 0 ? [dict get $drains $dev] : $snet}]
        }
    }
    if {$dummies} {
        if {[lindex $regions end] ne $snet} {
            error "row: the last unit ends on a drain and cannot meet its dummy"
        }
        lappend fingers {}
        lappend regions $snet
    }
    set nfing [llength $fingers]

    set frag [gx::cell_new row {}]
    set xend [expr {$nfing * $pitch + $sd}]
    gx::rect frag $diff 0 0 $xend $w

    # SOURCE AND DRAIN COLUMNS
    lassign [dict get $plan contact] cy1 cy2
    set sbot [dict get $plan sbus_bot]
    set stop [dict get $plan sbus_top]
    set dvias {}
    set sxs {}
    for {set i 0} {$i <= $nfing} {incr i} {
        set x0 [expr {$i * $pitch}]
        set cx [expr {$x0 + $sd / 2}]
        set c1 [expr {$x0 + $::gx::rule::licon_gate}]
        set c2 [expr {$c1 + $::gx::rule::licon}]
        gx::rect frag $diffc $c1 $cy1 $c2 $cy2
        gx::rect frag li $c1 [expr {$cy1 - $::gx::rule::li_end}] $c2 [expr {$cy2 + $::gx::rule::li_end}]
        gx::rect frag mcon $c1 $cy1 $c2 $cy2
        set net [lindex $regions $i]
        set half [expr {$::gx::rule::licon / 2 + $::gx::rule::m1_mcon}]
        if {$net eq $snet} {
            gx::rect frag m1 [expr {$cx - $half}] $sbot [expr {$cx + $half}] $w
            lappend sxs $cx
        } else {
            set k [lsearch -exact $dorder $net]
            if {$k < 0} { error "row: drain net $net has no bus" }
            set vy [expr {[dict get $plan dbus0] + $k * $gx::bus_pitch}]
            set vh [expr {$::gx::rule::via1 / 2}]
            gx::rect frag m1 [expr {$cx - $half}] 0 [expr {$cx + $half}] $vy
            gx::rect frag m1 [expr {$cx - $vh}] [expr {$vy - $::gx::rule::m1_via1_end}] [expr {$cx + $vh}] \
                [expr {$vy + $::gx::rule::via1 + $::gx::rule::m1_via1_end}]
            gx::rect frag via1 [expr {$cx - $vh}] $vy [expr {$cx + $vh}] [expr {$vy + $::gx::rule::via1}]
            dict lappend dvias $net [list $cx $vy]
        }
    }

    # SOURCE BUS, MET1 UNDER MET2
    set half [expr {$::gx::rule::licon / 2 + $::gx::rule::m1_mcon}]
    set sx1 [expr {[lindex $sxs 0] - $half}]
    set sx2 [expr {[lindex $sxs end] + $half}]
    set e $::gx::rule::m1_via1_end
    # A lone source column is narrower than a via1, which Magic would write
    # with no cut, so the bus grows to a full via1 and its ends
    set full [expr {$::gx::rule::via1 + 2 * $e}]
    if {$sx2 - $sx1 < $full} {
        set grow [expr {($full - ($sx2 - $sx1) + 1) / 2}]
        set sx1 [expr {$sx1 - $grow}]
        set sx2 [expr {$sx2 + $grow}]
    }
    gx::rect frag m1 $sx1 $sbot $sx2 $stop
    gx::rect frag via1 [expr {$sx1 + $e}] [expr {$sbot + $e}] [expr {$sx2 - $e}] [expr {$stop - $e}]
    gx::rect frag m2 $sx1 [expr {$sbot + $e}] $sx2 [expr {$stop - $e}]
    gx::bus frag $snet m2 $sx1 [expr {$sbot + $e}] $sx2 [expr {$stop - $e}]

    # GATES, ONE POLY BAR PER UNIT
    lassign [dict get $plan bar] by1 by2
    lassign [dict get $plan pc] py1 py2
    lassign [dict get $plan pad] ay1 ay2
    set gvias {}
    set dummy_pads {}
    set i 0
    set groups {}
    while {$i < $nfing} {
        set dev [lindex $fingers $i]
        set j $i
        if {$dev ne {}} {
            while {$j + 1 < $nfing && [lindex $fingers $j+1] eq $dev && ![gx::unit_break $units $fingers $j $dummies]} {
                incr j
            }
        }
        lappend groups [list $dev $i $j]
        set i [expr {$j + 1}]
    }
    foreach group $groups {
        lassign $group dev i j
        set gx1 [expr {$i * $pitch + $sd}]
        set gx2 [expr {($j + 1) * $pitch}]
        for {set f $i} {$f <= $j} {incr f} {
            set fx [expr {$f * $pitch + $sd}]
            gx::rect frag poly $fx $by1 [expr {$fx + $l}] [expr {$w + $::gx::rule::poly_endcap}]
        }
        set minbar [expr {$::gx::rule::licon + 2 * $::gx::rule::licon_poly}]
        if {$gx2 - $gx1 < $minbar} {
            set mid [expr {($gx1 + $gx2) / 2}]
            set gx1 [expr {$mid - $minbar / 2}]
            set gx2 [expr {$gx1 + $minbar}]
        }
        gx::rect frag poly $gx1 $by1 $gx2 $by2
        set p1 [expr {$gx1 + $::gx::rule::licon_poly}]
        set p2 [expr {$gx2 - $::gx::rule::licon_poly}]
        gx::rect frag pc $p1 $py1 $p2 $py2
        gx::rect frag li $p1 $by1 $p2 $by2
        gx::rect frag mcon $p1 $py1 $p2 $py2
        set a1 [expr {$p1 - $::gx::rule::m1_mcon}]
        set a2 [expr {$p2 + $::gx::rule::m1_mcon}]
        if {$dev eq {}} {
            gx::rect frag m1 $a1 $ay1 $a2 $sbot
            lappend dummy_pads [expr {($p1 + $p2) / 2}]
            continue
        }
        gx::rect frag m1 $a1 $ay1 $a2 $ay2
        set net [dict get $gates $dev]
        set k [lsearch -exact $gorder $net]
        if {$k < 0} { error "row: gate net $net has no bus" }
        set vtop [expr {[dict get $plan gbus0] - $k * $gx::bus_pitch}]
        set vbot [expr {$vtop - $::gx::rule::via1}]
        set cx [expr {($p1 + $p2) / 2}]
        set vh [expr {$::gx::rule::via1 / 2}]
        gx::rect frag m1 [expr {$cx - $vh}] [expr {$vbot - $::gx::rule::m1_via1_end}] [expr {$cx + $vh}] $ay1
        gx::rect frag via1 [expr {$cx - $vh}] $vbot [expr {$cx + $vh}] $vtop
        dict lappend gvias $net [list $cx $vbot]
    }

    # DRAIN AND GATE BUSES IN MET2
    set reach {}
    foreach kind {drain gate} group [list $dvias $gvias] {
        set xs {}
        foreach {net vias} $group {
            foreach v $vias { lappend xs [lindex $v 0] }
        }
        dict set reach $kind $xs
    }
    foreach {net vias} [concat $dvias $gvias] {
        set xs {}
        foreach v $vias { lappend xs [lindex $v 0] }
        if {$span} {
            set xs [dict get $reach [expr {[dict exists $dvias $net] ? "drain" : "gate"}]]
        }
        set y1 [lindex $vias 0 1]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $::gx::rule::via1 / 2 - $e}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $::gx::rule::via1 / 2 + $e}]
        set y2 [expr {$y1 + $::gx::rule::via1}]
        gx::rect frag m2 $x1 $y1 $x2 $y2
        gx::bus frag $net m2 $x1 $y1 $x2 $y2
    }

    # SHIELDS ON THE SOURCE NET BEYOND THE OUTERMOST BUSES
    # The end source columns rise and the dummy gate pads fall to them, so the
    # outermost drain and gate buses see the source net on their outer side.
    # shield gives the distance of each in bus pitches, 0 for none.
    lassign [concat $shield 0 0] drain_shield gate_shield
    set vh [expr {$::gx::rule::via1 / 2}]
    set half [expr {$::gx::rule::licon / 2 + $::gx::rule::m1_mcon}]
    set top [expr {[dict get $plan dbus0] + ([llength $dorder] - 1 + $drain_shield) * $gx::bus_pitch}]
    set bottom [expr {[dict get $plan gbus0] - ([llength $gorder] - 1 + $gate_shield) * $gx::bus_pitch - $::gx::rule::via1}]
    foreach {on xs y1 y2 vy} [list $drain_shield [list [lindex $sxs 0] [lindex $sxs end]] $w $top $top \
                                   $gate_shield $dummy_pads $bottom $ay1 $bottom] {
        if {!$on} continue
        if {[llength $xs] != 2} {
            error "row: a shield needs the two end source columns and two dummy gates"
        }
        foreach cx $xs {
            gx::rect frag m1 [expr {$cx - $half}] $y1 [expr {$cx + $half}] $y2
            gx::rect frag m1 [expr {$cx - $vh}] [expr {$vy - $e}] [expr {$cx + $vh}] [expr {$vy + $::gx::rule::via1 + $e}]
            gx::rect frag via1 [expr {$cx - $vh}] $vy [expr {$cx + $vh}] [expr {$vy + $::gx::rule::via1}]
        }
        gx::rect frag m2 [expr {[lindex $xs 0] - $vh - $e}] $vy [expr {[lindex $xs 1] + $vh + $e}] [expr {$vy + $::gx::rule::via1}]
    }

    set counts {}
    foreach dev $fingers {
        if {$dev ne {}} { dict incr counts $dev }
    }
    dict set frag counts $counts
    dict set frag dummies [expr {$dummies ? 2 : 0}]
    return $frag
}

# True where finger j closes its unit (a unit boundary between two units of one device)
proc gx::unit_break {units fingers j dummies} {
    set pos [expr {$dummies ? 1 : 0}]
    foreach unit $units {
        incr pos [lindex $unit 1]
        if {$j + 1 == $pos} { return 1 }
        if {$j + 1 < $pos} { return 0 }
    }
    return 0
}

# Join buses with a met3 strap beside the cell, one strap per group of nets.
# Straps stand side by side outward from the cell, at the right or the left.
proc gx::strap {cellvar groups {side right}} {
    upvar 1 $cellvar cell
    lassign [gx::bbox $cell] left - right -
    set step [expr {$::gx::rule::m3_width + $::gx::rule::m3_space + 100}]
    set offset [expr {$::gx::rule::m3_space + $::gx::rule::m3_width / 2 + 200}]
    if {$side eq "right"} {
        set x [expr {$right + $offset}]
    } else {
        set x [expr {$left - $offset}]
        set step [expr {-$step}]
    }
    set pad [expr {$::gx::rule::m2_via2_pad / 2}]
    set vh [expr {$::gx::rule::via2 / 2}]
    set mh [expr {$::gx::rule::m3_width / 2}]
    foreach group $groups {
        set ys {}
        foreach bus [dict get $cell buses] {
            lassign $bus bnet layer x1 y1 x2 y2
            if {$bnet ni $group} continue
            set yc [expr {($y1 + $y2) / 2}]
            if {$yc in $ys} continue
            lappend ys $yc
            if {$side eq "right"} {
                gx::rect cell m2 $x2 $y1 [expr {$x + $pad}] $y2
            } else {
                gx::rect cell m2 [expr {$x - $pad}] $y1 $x1 $y2
            }
            gx::rect cell m2 [expr {$x - $pad}] [expr {$yc - $pad}] [expr {$x + $pad}] [expr {$yc + $pad}]
            gx::rect cell via2 [expr {$x - $vh}] [expr {$yc - $vh}] [expr {$x + $vh}] [expr {$yc + $vh}]
        }
        if {[llength $ys] < 2} {
            error "strap: nets $group have fewer than two buses"
        }
        set ylo [tcl::mathfunc::min {*}$ys]
        set yhi [tcl::mathfunc::max {*}$ys]
        gx::rect cell m3 [expr {$x - $mh}] [expr {$ylo - $pad}] [expr {$x + $mh}] [expr {$yhi + $pad}]
        set x [expr {$x + $step}]
    }
}
