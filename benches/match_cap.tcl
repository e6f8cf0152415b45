source [file join [file dirname [file normalize [info script]]] spice_text.tcl]

namespace eval match_cap {
    # TABLES OF THE CELLS
    # Each difference is NAME FIRST SECOND and the net that both couple to,
    # or {} for their totals. The figure is FIRST less SECOND, in aF.
    variable pair {
        ports {DA DB GA GB S}
        differences {d_total DA DB {} d_s DA DB S g_total GA GB {} g_s GA GB S}
        worst 1
    }
    # The switched-capacitor CMFB senses the outputs through CMC
    variable ota {
        ports {INP INN OUTP OUTN CMC}
        differences {d_in INP INN {} d_x X1 X2 {} d_y Y1 Y2 {} d_out OUTP OUTN {} d_out_cmc OUTP OUTN CMC}
        worst 0
    }
    variable tables [dict create lib_diffpair $pair lib_diffpair2 $pair lib_diffpair_p $pair ota $ota]

    # meg and mil ahead of m, as SPICE reads them
    variable scale {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc match_cap::table {cell} {
    variable tables
    if {![dict exists $tables $cell]} {
        error "no table for the cell $cell; the cells read are [join [dict keys $tables] {, }]"
    }
    return [dict get $tables $cell]
}

# Nets whose totals are printed, in the order of the differences
proc match_cap::matched {table} {
    set nets {}
    foreach {name first second to} [dict get $table differences] {
        foreach net [list $first $second] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Statements with their line numbers, less inline comments (Magic marks a
# capacitor on a floating net with "$ **FLOATING")
proc match_cap::statements {netlist} {
    set text [spice_text::read $netlist "the netlist"]
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        regsub {\s+(\$(\s|$)|;).*$} $line {} line
        if {[string match +* $line] && [llength $statements]} {
            lassign [lindex $statements end] first joined
            lset statements end [list $first "$joined [string range $line 1 end]"]
        } else {
            lappend statements [list $number $line]
        }
    }
    return $statements
}

# SPICE value in F
proc match_cap::farads {text} {
    variable scale
    if {![regexp {^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)$} $text -> number letters]} {
        error "unreadable value $text"
    }
    set factor 1.0
    set letters [string tolower $letters]
    if {$letters ne ""} {
        set factor {}
        foreach {prefix multiplier} $scale {
            if {[string match $prefix* $letters]} {
                set factor $multiplier
                break
            }
        }
        if {$factor eq ""} {
            error "unreadable value $text"
        }
    }
    set value [expr {$number * $factor}]
    if {!($value >= 0.0) || $value == Inf} {
        error "value $text is not a positive, finite capacitance"
    }
    return $value
}

# Net of a node or of an "rc" piece (NET__piece)
proc match_cap::net {node} {
    set split [string first __ $node]
    if {$split > 0} {
        return [string range $node 0 $split-1]
    }
    return $node
}

# Totals of the matched nets and couplings of each to every other net, in F
proc match_cap::read_cell {netlist cell table} {
    set ports [dict get $table ports]
    set matched [match_cap::matched $table]
    set statements [match_cap::statements $netlist]

    # SUBCKT AND ITS PORTS
    set start -1
    foreach statement $statements {
        incr start
        set words [regexp -all -inline {\S+} [lindex $statement 1]]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            set cell_ports [lrange $words 2 end]
            break
        }
    }
    if {![info exists cell_ports]} {
        error "$netlist has no .subckt $cell"
    }
    foreach port $ports {
        if {$port ni $cell_ports} {
            error "$cell has no port $port in $netlist"
        }
    }

    # CAPACITORS
    set read $matched
    foreach {name first second to} [dict get $table differences] {
        if {$to ne "" && $to ni $read} {
            lappend read $to
        }
    }
    foreach net $read {
        dict set count $net 0
    }
    foreach net $matched {
        dict set total $net 0.0
    }
    set coupling {}
    set ended 0
    foreach statement [lrange $statements $start+1 end] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .ends]} {
            set ended 1
            break
        }
        switch -nocase -- [string index $line 0] {
            X - M - R {
                continue
            }
            C {}
            default {
                error "line $number of $netlist is no device of $cell: $line"
            }
        }
        # Extra fields (m=, tc1=, a model name) would change the value, so they fail
        if {[llength $words] != 4} {
            error "line $number of $netlist is not a capacitor with two nodes and a value: $line"
        }
        lassign $words name first second text
        if {[catch {match_cap::farads $text} value]} {
            error "line $number of $netlist: $value"
        }
        set first [match_cap::net $first]
        set second [match_cap::net $second]
        # Magic writes a coupling below its print resolution as 0
        if {$first eq $second || $value == 0.0} {
            continue
        }
        foreach {net other} [list $first $second $second $first] {
            if {$net in $read} {
                dict incr count $net
            }
            if {$net in $matched} {
                dict set total $net [expr {[dict get $total $net] + $value}]
                dict set coupling $net $other [expr {[match_cap::coupled $coupling $net $other] + $value}]
            }
        }
    }
    if {!$ended} {
        error "$cell in $netlist has no .ends"
    }

    set bare {}
    foreach net $read {
        if {[dict get $count $net] == 0} {
            lappend bare $net
        }
    }
    if {[llength $bare]} {
        error "$cell has no capacitor on [join $bare {, }] in $netlist, so it was extracted without capacitance"
    }
    return [dict create total $total coupling $coupling]
}

proc match_cap::coupled {coupling net other} {
    if {[dict exists $coupling $net $other]} {
        return [dict get $coupling $net $other]
    }
    return 0.0
}

# A symmetric cell can sum to a difference near -1e-31 F, which prints as
# -0.000, so the sign of a zero figure is dropped
proc match_cap::line {name value digits} {
    set text [format %.${digits}f $value]
    regsub {^-(0\.0*)$} $text {\1} text
    return "$name = $text"
}

proc match_cap::run {cell} {
    set table [match_cap::table $cell]
    if {![info exists ::env(SIGNOFF_NETLIST)]} {
        error "SIGNOFF_NETLIST is not set"
    }
    set figures [match_cap::read_cell $::env(SIGNOFF_NETLIST) $cell $table]

    set output {}
    foreach net [match_cap::matched $table] {
        lappend output [match_cap::line [string tolower $net]_ff [expr {[dict get $figures total $net] * 1e15}] 6]
    }
    set worst 0.0
    foreach {name first second to} [dict get $table differences] {
        if {$to eq ""} {
            set a [dict get $figures total $first]
            set b [dict get $figures total $second]
        } else {
            set a [match_cap::coupled [dict get $figures coupling] $first $to]
            set b [match_cap::coupled [dict get $figures coupling] $second $to]
        }
        set difference [expr {($a - $b) * 1e18}]
        set worst [expr {max($worst, abs($difference))}]
        lappend output [match_cap::line ${name}_af $difference 3]
    }
    if {[dict get $table worst]} {
        lappend output [match_cap::line worst_af $worst 3]
    }
    puts [join $output \n]
}

if {$argc != 1} {
    puts stderr "usage: tclsh benches/match_cap.tcl CELL"
    exit 2
}
if {[catch {match_cap::run {*}$argv} message]} {
    puts stderr "match_cap: $message"
    exit 1
}
