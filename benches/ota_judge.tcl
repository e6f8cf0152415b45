# Post script of ota_ac and ota_mc. It reads the figures that benches/ota_ac.sp
# printed into $SIGNOFF_DIR/run.log and prints the OTA's figures:
#   tclsh benches/ota_judge.tcl figures
#   tclsh benches/ota_judge.tcl judge LIMITS
# judge also prints pass = 1 when gain, ugf and pm meet the limits of LIMITS
# and vocm lies within 50 mV of VDD/2, and pass = 0 otherwise.

namespace eval ota {
    variable loads {i1p1 i1p2 i2p1 i2p2}
    variable heaviest i2p2     ;# heaviest integrating load, for ugf and fom
    variable vocm_window 50.0  ;# mV
}

proc ota::fail {message} {
    puts stderr "ota_judge: $message"
    exit 1
}

proc ota::number {text} {
    if {![string is double -strict $text]} {
        return ""
    }
    # Tcl accepts NaN as a double but raises an error on reading it.
    if {[catch {expr {double($text)}} value] || abs($value) > 1e300} {
        return ""
    }
    return $value
}

# FIGURES OF THE LOG
# Returns a dict of name to value for the names asked. A name that is missing,
# printed with no number, or printed twice with different values is left out
# and named in the second element.
proc ota::log_figures {path names} {
    if {[catch {open $path} fd]} {
        return [list {} [list "no log $path"]]
    }
    set text [read $fd]
    close $fd
    set seen {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} continue
        if {$name ni $names} continue
        dict lappend seen $name $value
    }
    set figures {}
    set problems {}
    foreach name $names {
        if {![dict exists $seen $name]} {
            lappend problems "$name missing"
            continue
        }
        set values [lsort -unique [dict get $seen $name]]
        if {[llength $values] > 1} {
            lappend problems "$name printed with different values: $values"
            continue
        }
        set value [ota::number [lindex $values 0]]
        if {$value eq ""} {
            lappend problems "$name is not a number: [lindex $values 0]"
            continue
        }
        dict set figures $name $value
    }
    return [list $figures $problems]
}

# DERIVED FIGURES
# Each load gives ugf in MHz and pm = 180 + phase at ugf in degrees. ugf and
# fom are read on the heaviest integrating load, pm is the least of the four.
proc ota::derive {figures} {
    variable loads
    variable heaviest
    set out {}
    foreach name {gain_db vocm_mv idd_ua} {
        if {[dict exists $figures $name]} {
            dict set out $name [dict get $figures $name]
        }
    }
    set margins {}
    foreach load $loads {
        if {[dict exists $figures ugf_${load}_hz]} {
            dict set out ugf_${load}_mhz [expr {[dict get $figures ugf_${load}_hz] / 1e6}]
        }
        if {[dict exists $figures phase_${load}_deg]} {
            set pm [expr {180.0 + [dict get $figures phase_${load}_deg]}]
            dict set out pm_${load}_deg $pm
            lappend margins $pm
        }
    }
    if {[llength $margins] == [llength $loads]} {
        dict set out pm_deg [tcl::mathfunc::min {*}$margins]
    }
    if {[dict exists $out ugf_${heaviest}_mhz]} {
        dict set out ugf_mhz [dict get $out ugf_${heaviest}_mhz]
    }
    if {[dict exists $figures cload_${heaviest}_pf]} {
        dict set out cload_pf [dict get $figures cload_${heaviest}_pf]
    }
    if {[dict exists $out ugf_mhz] && [dict exists $out cload_pf] && [dict exists $out idd_ua]
            && [dict get $out idd_ua] > 0} {
        dict set out fom [expr {[dict get $out ugf_mhz] * [dict get $out cload_pf]
            / ([dict get $out idd_ua] / 1000.0)}]
    }
    return $out
}

# LIMITS FILE
# Reads the subset of TOML that the limits files use: comments, tables,
# arrays of tables, and keys holding a string, a number, a boolean or a
# one-line array. Any other line is an error.
proc ota::read_limits {path} {
    if {[catch {open $path} fd]} {
        ota::fail "cannot read limits $path"
    }
    set text [read $fd]
    close $fd
    set specs {}
    set table ""
    set current {}
    set number 0
    set string {"[^"\\]*"}
    set scalar "(?:$string|\[-+\]?\[0-9\]\[0-9_.eE+-\]*|true|false)"
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$table eq "spec"} { lappend specs $current }
            set table $name
            set current {}
            continue
        }
        if {[regexp {^\[(\w+)\]$} $line -> name]} {
            if {$table eq "spec"} { lappend specs $current }
            set table ""
            continue
        }
        if {[regexp "^(\\w+)\\s*=\\s*($scalar)\\s*(#.*)?\$" $line -> key value]} {
            if {[string index $value 0] eq "\""} {
                set value [string range $value 1 end-1]
            } elseif {$value ni {true false}} {
                set parsed [ota::number [string map {_ {}} $value]]
                if {$parsed eq ""} {
                    ota::fail "$path line $number: not a number: $value"
                }
                set value $parsed
            }
            dict set current $key $value
            continue
        }
        if {[regexp "^(\\w+)\\s*=\\s*\\\[\\s*(?:$scalar\\s*(?:,\\s*$scalar\\s*)*,?)?\\s*\\\]\\s*(#.*)?\$" $line -> key]} {
            dict set current $key {}
            continue
        }
        ota::fail "$path line $number: cannot read: $line"
    }
    if {$table eq "spec"} { lappend specs $current }

    set limits {}
    foreach name {gain ugf pm} {
        set found 0
        foreach spec $specs {
            if {[dict exists $spec name] && [dict get $spec name] eq $name} {
                if {![dict exists $spec min] || ![string is double -strict [dict get $spec min]]} {
                    ota::fail "$path: row $name has no numeric min"
                }
                dict set limits $name [dict get $spec min]
                incr found
            }
        }
        if {$found != 1} {
            ota::fail "$path: expected one row $name, found $found"
        }
    }
    return $limits
}

# PASS OF ONE SAMPLE
# Returns 1 or 0 and the problems found: gain, ugf and pm against their
# limits, and vocm within the window around VDD/2.
proc ota::pass {derived limits vdd} {
    variable vocm_window
    set problems {}
    foreach {name figure} {gain gain_db ugf ugf_mhz pm pm_deg} {
        if {![dict exists $derived $figure]} {
            lappend problems "$figure missing"
        } elseif {[dict get $derived $figure] < [dict get $limits $name]} {
            lappend problems "$figure [dict get $derived $figure] under [dict get $limits $name]"
        }
    }
    if {![dict exists $derived vocm_mv]} {
        lappend problems "vocm_mv missing"
    } else {
        set error_mv [expr {[dict get $derived vocm_mv] - 500.0 * $vdd}]
        if {abs($error_mv) > $vocm_window} {
            lappend problems "vocm [format %.1f $error_mv] mV off VDD/2"
        }
    }
    return [list [expr {[llength $problems] == 0}] $problems]
}

proc ota::names {} {
    variable loads
    variable heaviest
    set names {gain_db vocm_mv idd_ua}
    foreach load $loads {
        lappend names ugf_${load}_hz phase_${load}_deg
    }
    lappend names cload_${heaviest}_pf
    return $names
}

# MAIN
proc ota::main {argv} {
    global env
    lassign $argv mode limits_path
    if {$mode ni {figures judge} || ($mode eq "judge" && [llength $argv] != 2)
            || ($mode eq "figures" && [llength $argv] != 1)} {
        ota::fail "usage: ota_judge.tcl figures | judge LIMITS"
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        ota::fail "SIGNOFF_DIR is not set"
    }
    if {$mode eq "judge"} {
        set limits [ota::read_limits $limits_path]
        if {![info exists env(SIGNOFF_VDD)] || [ota::number $env(SIGNOFF_VDD)] eq ""
                || $env(SIGNOFF_VDD) <= 0} {
            ota::fail "SIGNOFF_VDD is not a supply voltage"
        }
    }

    lassign [ota::log_figures [file join $env(SIGNOFF_DIR) run.log] [ota::names]] figures problems
    set derived [ota::derive $figures]
    foreach name [concat [lmap load $ota::loads {list ugf_${load}_mhz pm_${load}_deg}] {ugf_mhz pm_deg cload_pf fom}] {
        foreach key $name {
            if {[dict exists $derived $key]} {
                puts "$key = [format %.6g [dict get $derived $key]]"
            }
        }
    }
    if {$mode eq "figures"} {
        foreach problem $problems {
            puts stderr "ota_judge: $problem"
        }
        exit 0
    }

    lassign [ota::pass $derived $limits $env(SIGNOFF_VDD)] pass found
    set problems [concat $problems $found]
    if {[llength $problems]} {
        set pass 0
    }
    foreach problem $problems {
        puts stderr "ota_judge: $problem"
    }
    puts "pass = $pass"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ota::main $::argv
}
