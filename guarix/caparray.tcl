namespace eval gx {
    variable cap_model sky130_fd_pr__cap_mim_m3_1
    variable cap_column_gap 1500   ;# capm to capm across columns, capm_far plus capm_m3
    variable cap_stub_offset 500   ;# stubs from above and below a channel pass side by side
    variable cap_strap_gap 1000    ;# array edge to the first strap
    variable cap_strap 410
}

proc gx::caparray_table {} {
    return {
        {ratio counts -}
        {w dim -}
        {l dim -}
        {ring bool 1}
    }
}

# Inner grid with the fewest empty slots, then the squarest. An odd unit
# count needs a centre slot, so both sides are odd.
proc gx::cap_grid {n} {
    set best {}
    for {set rows 1} {$rows <= $n} {incr rows} {
        for {set cols $rows} {$cols <= $n} {incr cols} {
            if {$rows * $cols < $n} continue
            if {$n % 2 && !($rows % 2 && $cols % 2)} continue
            set cost [list [expr {$rows * $cols - $n + $cols - $rows}] [expr {$cols - $rows}]]
            if {$best eq {} || [lindex $cost 0] < [lindex $best 0 0] ||
                ([lindex $cost 0] == [lindex $best 0 0] && [lindex $cost 1] < [lindex $best 0 1])} {
                set best [list $cost $rows $cols]
            }
            break
        }
    }
    return [lrange $best 1 2]
}

# Common-centroid placement. Each slot and its mirror through the centre hold
# the same capacitor, the capacitor with an odd count takes the centre, the
# pairs nearest the centre are dealt out in turn and the outer ones left
# empty. Returns rows of capacitor numbers from 1, with 0 for a dummy.
proc gx::cap_place {counts} {
    set odd {}
    set k 0
    foreach count $counts {
        incr k
        if {$count % 2} { lappend odd $k }
    }
    if {[llength $odd] > 1} {
        set doubled [lmap count $counts {expr {2 * $count}}]
        error "capacitors [join $odd { and }] have odd unit counts and only one can take the centre, so give [join $doubled :] for [join $counts :]"
    }
    set n [tcl::mathop::+ {*}$counts]
    lassign [gx::cap_grid $n] rows cols
    set grid [lrepeat $rows [lrepeat $cols 0]]

    set ci [expr {($rows - 1) / 2.0}]
    set cj [expr {($cols - 1) / 2.0}]
    if {[llength $odd]} {
        lset grid [expr {$rows / 2}] [expr {$cols / 2}] [lindex $odd 0]
    }
    set pairs {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $cols} {incr j} {
            set mi [expr {$rows - 1 - $i}]
            set mj [expr {$cols - 1 - $j}]
            if {$i * $cols + $j >= $mi * $cols + $mj} continue
            lappend pairs [list [expr {($i - $ci) ** 2 + ($j - $cj) ** 2}] $i $j $mi $mj]
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    set left [lmap count $counts {expr {$count / 2}}]
    set halves $left
    foreach pair $pairs {
        set pick -1
        set share 0.0
        for {set c 0} {$c < [llength $left]} {incr c} {
            if {[lindex $left $c] == 0} continue
            set s [expr {double([lindex $left $c]) / [lindex $halves $c]}]
            if {$s > $share} {
                set share $s
                set pick $c
            }
        }
        if {$pick < 0} break
        lset left $pick [expr {[lindex $left $pick] - 1}]
        lassign $pair - i j mi mj
        lset grid $i $j [expr {$pick + 1}]
        lset grid $mi $mj [expr {$pick + 1}]
    }
    return $grid
}

# Height of the track stack of a channel
proc gx::cap_stack {tracks} {
    return [expr {$tracks * $::gx::rule::track + ($tracks - 1) * $::gx::rule::track_space}]
}

# MIM CAPACITOR ARRAY
# Units sit in rows with gaps between columns. Each row faces its top-plate
# side to one channel and its bottom-plate side to the other, and rows
# alternate, so channels carry either TOP or BOT tracks in met3. Every unit
# drops one met4 stub per plate onto its net's track, and the tracks end on
# met4 straps, TOP at the left and BOT at the right. A ring of dummy units
# ties both plates to B.
proc gx::gx_caparray {name params} {
    set p [gx::params gx_caparray [gx::caparray_table] $params]
    dict with p {}
    foreach key {w l} {
        set value [dict get $p $key]
        if {$value < $::gx::rule::capm_min || $value > $::gx::rule::capm_max} {
            error "gx_caparray: parameter $key must lie from [gx::um $::gx::rule::capm_min] to [gx::um $::gx::rule::capm_max] um: [gx::um $value]"
        }
    }
    if {[catch {gx::cap_place $ratio} inner]} {
        error "gx_caparray: $inner"
    }
    set count [llength $ratio]

    # FULL GRID WITH THE DUMMY RING
    set cols [expr {[llength [lindex $inner 0]] + 2}]
    set grid [list [lrepeat $cols 0]]
    foreach row $inner {
        lappend grid [concat 0 $row 0]
    }
    lappend grid [lrepeat $cols 0]
    set rows [llength $grid]

    set ports {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend ports TOP$k BOT$k
    }
    lappend ports B
    set cell [gx::cell_new $name $ports]

    # CHANNELS
    # Channel c lies below row c; even channels carry BOT, odd ones TOP.
    # A channel holds one track for each net of the rows beside it, between
    # two B tracks that shield the plates from the other nets' tracks.
    set nets {}
    for {set c 0} {$c <= $rows} {incr c} {
        set here {}
        foreach r [list [expr {$c - 1}] $c] {
            if {$r < 0 || $r >= $rows} continue
            foreach net [lindex $grid $r] {
                if {$net && $net ni $here} { lappend here $net }
            }
        }
        if {[llength $here]} {
            lappend nets [concat 0 [lsort -integer $here] 0]
        } else {
            lappend nets 0
        }
    }
    set far $::gx::rule::capm_far
    set y 0
    set rowy {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$r > 0} {
            set tracks [expr {max([llength [lindex $nets $r]], [llength [lindex $nets $rows-$r]])}]
            incr y [expr {2 * $far + [gx::cap_stack $tracks]}]
        }
        lappend rowy $y
        incr y $l
    }
    set tracky {}
    for {set c 0} {$c <= $rows} {incr c} {
        if {$c == 0} {
            set base [expr {-$far - [gx::cap_stack [llength [lindex $nets 0]]]}]
        } else {
            set base [expr {[lindex $rowy $c-1] + $l + $far}]
        }
        set ys {}
        foreach net [lindex $nets $c] {
            lappend ys $net $base
            incr base [expr {$::gx::rule::track + $::gx::rule::track_space}]
        }
        lappend tracky $ys
    }

    # UNITS
    set pitch [expr {$w + $gx::cap_column_gap}]
    set xend [expr {($cols - 1) * $pitch + $w}]
    set centre [expr {$w / 2 / $::gx::rule::grid * $::gx::rule::grid}]
    set half [expr {$::gx::rule::via3 / 2}]
    set stub [expr {$half + $::gx::rule::m4_via3}]
    set bvia [expr {$::gx::rule::capm_via3 + $::gx::rule::via3}]
    set unit 0
    for {set r 0} {$r < $rows} {incr r} {
        set flip [expr {$r % 2}]
        set y0 [lindex $rowy $r]
        set sx [expr {$centre + ($flip ? 1 : -1) * $gx::cap_stub_offset}]
        for {set j 0} {$j < $cols} {incr j} {
            set net [lindex $grid $r $j]
            set x0 [expr {$j * $pitch}]
            set local [list \
                [list m3 [expr {-$::gx::rule::capm_m3}] [expr {-$bvia - 100}] [expr {$w + $::gx::rule::capm_m3}] [expr {$l + $::gx::rule::capm_m3}]] \
                [list mimcap 0 0 $w $l] \
                [list mimcc [expr {$sx - $half}] $::gx::rule::capm_mimcc [expr {$sx + $half}] [expr {$l - $::gx::rule::capm_mimcc}]] \
                [list via3 [expr {$sx - $half}] [expr {-$bvia}] [expr {$sx + $half}] [expr {-$::gx::rule::capm_via3}]]]
            foreach shape $local {
                lassign $shape layer x1 y1 x2 y2
                if {$flip} {
                    lassign [list [expr {$l - $y2}] [expr {$l - $y1}]] y1 y2
                }
                gx::rect cell $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
            }

            # The top-plate stub runs over the whole contact column
            set x [expr {$x0 + $sx}]
            set ty [gx::cap_track [lindex $tracky [expr {$r + 1 - $flip}]] $net [expr {!$flip}]]
            set by [gx::cap_track [lindex $tracky [expr {$r + $flip}]] $net $flip]
            set inside [expr {$::gx::rule::capm_mimcc - $::gx::rule::m4_via3}]
            set outside [expr {$::gx::rule::capm_via3 - $::gx::rule::m4_via3}]
            if {$flip} {
                gx::cap_stub cell $x [expr {$y0 + $l - $inside}] $ty
                gx::cap_stub cell $x [expr {$y0 + $l + $outside}] $by
            } else {
                gx::cap_stub cell $x [expr {$y0 + $inside}] $ty
                gx::cap_stub cell $x [expr {$y0 - $outside}] $by
            }

            incr unit
            if {$net == 0} {
                gx::add_cap cell CDUM$unit B B $w $l
            } else {
                gx::add_cap cell C${net}_$unit TOP$net BOT$net $w $l
            }
        }
    }

    # TRACKS AND STRAPS
    set straps {}
    set order [concat [lrange [lsort -integer -unique [concat {*}$grid]] 1 end] 0]
    set index 0
    foreach net $order {
        set left [expr {-$gx::cap_strap_gap - $index * ($gx::cap_strap + $::gx::rule::m4_wide_space)}]
        set right [expr {$xend - $left}]
        foreach side {top bot} x1 [list [expr {$left - $gx::cap_strap}] 0] x2 [list $xend [expr {$right + $gx::cap_strap}]] \
                sx [list [expr {$left - $gx::cap_strap / 2}] [expr {$right + $gx::cap_strap / 2}]] {
            set ys {}
            for {set c [expr {$side eq "top" ? 1 : 0}]} {$c <= $rows} {incr c 2} {
                foreach {tnet ty} [lindex $tracky $c] {
                    if {$tnet != $net} continue
                    gx::rect cell m3 $x1 $ty $x2 [expr {$ty + $::gx::rule::track}]
                    gx::rect cell via3 [expr {$sx - $half}] $ty [expr {$sx + $half}] [expr {$ty + $::gx::rule::via3}]
                    lappend ys $ty
                }
            }
            set label B
            if {$net} { set label [string toupper $side]$net }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - $::gx::rule::m4_via3}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + $::gx::rule::via3 + $::gx::rule::m4_via3}]
            set y2 [expr {max($y2, $y1 + $::gx::rule::m4_area / $gx::cap_strap + $::gx::rule::grid)}]
            set sx1 [expr {$sx - $gx::cap_strap / 2}]
            set sx2 [expr {$sx + $gx::cap_strap / 2}]
            gx::rect cell m4 $sx1 $y1 $sx2 $y2
            gx::bus cell $label m4 $sx1 $y1 $sx2 $y2
            dict set straps $net $side [list $sx1 $y1 $sx2 $y2]
        }
        incr index
    }

    # DUMMY STRAPS JOINED BELOW THE ARRAY
    lassign [dict get $straps 0 top] ax1 ay1 ax2 ay2
    lassign [dict get $straps 0 bot] bx1 by1 bx2 by2
    lassign [gx::bbox $cell] - bottom
    set jy2 [expr {$bottom - $::gx::rule::m4_wide_space}]
    set jy1 [expr {$jy2 - $gx::cap_strap}]
    gx::rect cell m4 $ax1 $jy1 $ax2 $ay1
    gx::rect cell m4 $bx1 $jy1 $bx2 $by1
    gx::rect cell m4 $ax1 $jy1 $bx2 $jy2
    gx::label_buses cell [lrange $ports 0 end-1]

    if {!$ring} {
        gx::add_label cell B m4 $ax1 $jy1 $ax2 $jy2
    } else {
        # The ring's bottom side passes under the joining bar's left end, where
        # a via stack takes B down to met1.
        lassign [gx::bbox $cell] x1 y1 x2 y2
        set c $::gx::rule::ring_clear
        set box [list [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]]
        set ry [expr {[lindex $box 1] - $::gx::rule::tap_width / 2}]
        set vx [expr {($ax1 + $ax2) / 2}]
        gx::rect cell m4 $ax1 [expr {$ry - $stub}] $ax2 $jy2
        gx::cap_stack_via cell $vx $ry
        gx::ring cell ptap B $box
    }
    dict set cell order $inner
    dict set cell rows $rowy
    return $cell
}

# Track of a net in a channel, the lowest one for a unit below the channel
proc gx::cap_track {tracks net below} {
    set found {}
    foreach {tnet y} $tracks {
        if {$tnet == $net} { lappend found $y }
    }
    if {![llength $found]} {
        error "gx_caparray: no track for net $net"
    }
    return [expr {$below ? [lindex $found 0] : [lindex $found end]}]
}

# Met4 stub from y1 to a track at ty, with the via onto the track
proc gx::cap_stub {cellvar x y1 ty} {
    upvar 1 $cellvar cell
    set half [expr {$::gx::rule::via3 / 2}]
    set edge [expr {$half + $::gx::rule::m4_via3}]
    set t2 [expr {$ty + $::gx::rule::track}]
    if {$ty > $y1} {
        gx::rect cell m4 [expr {$x - $edge}] $y1 [expr {$x + $edge}] [expr {$t2 + $::gx::rule::m4_via3}]
    } else {
        gx::rect cell m4 [expr {$x - $edge}] [expr {$ty - $::gx::rule::m4_via3}] [expr {$x + $edge}] $y1
    }
    gx::rect cell via3 [expr {$x - $half}] $ty [expr {$x + $half}] $t2
}

# Vias from met4 down to met1, stacked at one point
proc gx::cap_stack_via {cellvar x y} {
    upvar 1 $cellvar cell
    foreach {layer size} [list via3 $::gx::rule::via3 via2 $::gx::rule::via2 via1 $::gx::rule::via1] {
        set h [expr {$size / 2}]
        gx::rect cell $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    foreach {layer size} [list m3 $::gx::rule::m3_via3_pad m2 $::gx::rule::m2_via2_pad] {
        set h [expr {$size / 2}]
        gx::rect cell $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
