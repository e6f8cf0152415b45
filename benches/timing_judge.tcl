# Post script of the comparator's and clock generator's benches. It reads the
# figures that the deck printed into $SIGNOFF_DIR/run.log and prints the
# rows' figures:
#   tclsh benches/timing_judge.tcl clock | decision | margin | threshold
# A missing, repeated or garbled figure stops it with exit 1.
source [file join [file dirname [info script]] ota_judge.tcl]

namespace eval timing {
    variable period 488.28125e-9   ;# 2.048 MHz
    variable lines {phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb}
}

proc timing::fail {message} {
    puts stderr "timing_judge: $message"
    exit 1
}

proc timing::names {mode} {
    variable lines
    switch -- $mode {
        clock {
            set names idd
            foreach line $lines {
                lappend names rise_$line fall_$line
            }
            foreach line {phi2 phi2b phi2e phi2eb} {
                lappend names a_off_$line b_on_$line c_off_$line
            }
            foreach line {phi1 phi1b phi1e phi1eb} {
                lappend names a_on_$line b_off_$line
            }
            return $names
        }
        decision {
            return {clock_up d_up clock_down d_down d_after_up d_after_down kick_max kick_min idd}
        }
        margin {
            return {eval_up d_up dac_up eval_down d_down dac_down d_after_up d_after_down}
        }
        threshold {
            return {th_rise_mv th_fall_mv}
        }
    }
    timing::fail "usage: timing_judge.tcl clock | decision | margin | threshold"
}

proc timing::get {figures args} {
    lmap name $args { dict get $figures $name }
}

# CLOCK GENERATOR
# Window a holds phase 2 turning off and phase 1 on, b the reverse, c phase 2
# off again. A line is on when its switches conduct: a phase high, or its
# complement low.
proc timing::clock {figures} {
    variable period
    variable lines
    set late2 {phi2 phi2b}
    set early2 {phi2e phi2eb}
    set late1 {phi1 phi1b}
    set early1 {phi1e phi1eb}
    set all2 [concat $late2 $early2]
    set all1 [concat $late1 $early1]

    set gap21 [expr {[timing::least $figures a_on_ $all1] - [timing::greatest $figures a_off_ $all2]}]
    set gap12 [expr {[timing::least $figures b_on_ $all2] - [timing::greatest $figures b_off_ $all1]}]
    set lead2 [expr {[timing::least $figures a_off_ $late2] - [timing::greatest $figures a_off_ $early2]}]
    set lead1 [expr {[timing::least $figures b_off_ $late1] - [timing::greatest $figures b_off_ $early1]}]
    set integrate [expr {[timing::least $figures c_off_ $all2] - [timing::greatest $figures b_on_ $all2]}]

    set out {}
    dict set out gap_ns [expr {min($gap12, $gap21) * 1e9}]
    dict set out gap12_ns [expr {$gap12 * 1e9}]
    dict set out gap21_ns [expr {$gap21 * 1e9}]
    dict set out lead_ns [expr {min($lead1, $lead2) * 1e9}]
    dict set out share [expr {$integrate / ($period / 2)}]
    dict set out rise_ns [expr {[timing::greatest $figures rise_ $lines] * 1e9}]
    dict set out fall_ns [expr {[timing::greatest $figures fall_ $lines] * 1e9}]
    dict set out edge_least_ns [expr {min([timing::least $figures rise_ $lines], [timing::least $figures fall_ $lines]) * 1e9}]
    dict set out idd_ua [expr {-[dict get $figures idd] * 1e6}]
    return $out
}

proc timing::least {figures prefix lines} {
    tcl::mathfunc::min {*}[lmap line $lines { dict get $figures $prefix$line }]
}

proc timing::greatest {figures prefix lines} {
    tcl::mathfunc::max {*}[lmap line $lines { dict get $figures $prefix$line }]
}

# COMPARATOR
# The decision time is the longer of the two small-input decisions, each from
# its clock edge to D at mid-supply, and D must hold the right level at the
# end of each.
proc timing::decision {figures vdd} {
    lassign [timing::get $figures clock_up d_up clock_down d_down] clock_up d_up clock_down d_down
    lassign [timing::get $figures d_after_up d_after_down kick_max kick_min] after_up after_down kick_max kick_min
    timing::levels $after_up $after_down $vdd
    set up [expr {$d_up - $clock_up}]
    set down [expr {$d_down - $clock_down}]
    if {$up <= 0 || $down <= 0} {
        timing::fail "D crosses mid-supply before its clock edge"
    }
    set out {}
    dict set out decision_ns [expr {max($up, $down) * 1e9}]
    dict set out decision_up_ns [expr {$up * 1e9}]
    dict set out decision_down_ns [expr {$down * 1e9}]
    dict set out kick_mv [expr {max(abs($kick_max), abs($kick_min)) * 1e3}]
    dict set out idd_ua [expr {-[dict get $figures idd] * 1e6}]
    return $out
}

# The margin is the shorter time from D at mid-supply to PHI2 rising, which
# closes the DAC switches, and the decision the longer from the evaluating edge
proc timing::margin {figures vdd} {
    lassign [timing::get $figures eval_up d_up dac_up eval_down d_down dac_down] eval_up d_up dac_up eval_down d_down dac_down
    lassign [timing::get $figures d_after_up d_after_down] after_up after_down
    timing::levels $after_up $after_down $vdd
    set up [expr {$d_up - $eval_up}]
    set down [expr {$d_down - $eval_down}]
    if {$up <= 0 || $down <= 0} {
        timing::fail "D crosses mid-supply before its clock edge"
    }
    set out {}
    dict set out margin_ns [expr {min($dac_up - $d_up, $dac_down - $d_down) * 1e9}]
    dict set out margin_up_ns [expr {($dac_up - $d_up) * 1e9}]
    dict set out margin_down_ns [expr {($dac_down - $d_down) * 1e9}]
    dict set out decision_ns [expr {max($up, $down) * 1e9}]
    return $out
}

proc timing::levels {after_up after_down vdd} {
    if {$after_up < 0.8 * $vdd} {
        timing::fail "D ends at $after_up V after a positive input"
    }
    if {$after_down > 0.2 * $vdd} {
        timing::fail "D ends at $after_down V after a negative input"
    }
}

proc timing::threshold {figures} {
    lassign [timing::get $figures th_rise_mv th_fall_mv] rise fall
    set out {}
    dict set out rise_mv $rise
    dict set out fall_mv $fall
    dict set out offset_mv [expr {($rise + $fall) / 2.0}]
    dict set out hyst_mv [expr {$rise - $fall}]
    return $out
}

# MAIN
proc timing::main {argv} {
    global env
    if {[llength $argv] != 1} {
        timing::fail "usage: timing_judge.tcl clock | decision | margin | threshold"
    }
    set mode [lindex $argv 0]
    set names [timing::names $mode]
    if {![info exists env(SIGNOFF_DIR)]} {
        timing::fail "SIGNOFF_DIR is not set"
    }
    lassign [ota::log_figures [file join $env(SIGNOFF_DIR) run.log] $names] figures problems
    if {[llength $problems]} {
        timing::fail [join $problems {; }]
    }
    switch -- $mode {
        clock { set out [timing::clock $figures] }
        threshold { set out [timing::threshold $figures] }
        decision - margin {
            if {![info exists env(SIGNOFF_VDD)] || [ota::number $env(SIGNOFF_VDD)] eq ""
                    || $env(SIGNOFF_VDD) <= 0} {
                timing::fail "SIGNOFF_VDD is not a supply voltage"
            }
            set out [timing::$mode $figures $env(SIGNOFF_VDD)]
        }
    }
    dict for {name value} $out {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    timing::main $::argv
}
