# Ratio error of an extracted gx_caparray cell against the ratio drawn in its
# design file. signoff runs it once for each corner:
#   tclsh benches/cap_ratio.tcl DESIGN CELL
# with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.

source [file join [file dirname [file normalize [info script]]] spice_text.tcl]

namespace eval cap_ratio {
    variable frequency 1e6
}

proc cap_ratio::drawn {design_file cell} {
    if {![file readable $design_file]} {
        error "cannot read the design file $design_file"
    }
    set design {}
    source $design_file
    if {![dict exists $design $cell]} {
        error "$design_file has no cell $cell"
    }
    lassign [dict get $design $cell] generator params
    if {$generator ne "gx_caparray" || ![dict exists $params ratio]} {
        error "$cell is not a gx_caparray with a ratio"
    }
    return [dict get $params ratio]
}

# Ports of the cell's .subckt line, continuation lines joined
proc cap_ratio::ports {netlist cell} {
    set lines [spice_text::lines [spice_text::read $netlist "the netlist"]]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "$netlist has no .subckt $cell"
}

# One copy of the cell for each capacitor, with that capacitor's BOT driven
# and every other pin held at AC ground. Currents into the TOP pins give the
# transfer capacitances.
proc cap_ratio::deck {header netlist cell ports count} {
    variable frequency
    set text "* cap_ratio: transfer capacitances of $cell\n"
    append text ".include $header\n.include $netlist\n"
    for {set k 1} {$k <= $count} {incr k} {
        set pins {}
        foreach port $ports {
            if {[regexp {^(TOP|BOT)(\d+)$} $port -> kind j]} {
                set node [string tolower $kind]${k}_$j
                set drive [expr {$kind eq "BOT" && $j == $k ? 1 : 0}]
                append text "V$node $node 0 0 ac $drive\n"
                lappend pins $node
            } else {
                lappend pins 0
            }
        }
        append text "Xdut$k [join $pins] $cell\n"
    }
    append text ".control\nac lin 1 $frequency $frequency\n"
    for {set k 1} {$k <= $count} {incr k} {
        for {set j 1} {$j <= $count} {incr j} {
            append text "let c_${j}_$k = imag(i(vtop${k}_$j))/(2*pi*$frequency)\nprint c_${j}_$k\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

proc cap_ratio::run {design_file cell} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set ratio [cap_ratio::drawn $design_file $cell]
    set count [llength $ratio]
    set ports [cap_ratio::ports $::env(SIGNOFF_NETLIST) $cell]
    for {set k 1} {$k <= $count} {incr k} {
        foreach kind {TOP BOT} {
            if {"$kind$k" ni $ports} {
                error "$cell has no port $kind$k in $::env(SIGNOFF_NETLIST)"
            }
        }
    }

    set deck [file join $::env(SIGNOFF_DIR) cap_ratio.sp]
    set fd [open $deck w]
    puts -nonewline $fd [cap_ratio::deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $cell $ports $count]
    close $fd
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $deck:\n$output"
    }
    # A line that ngspice skips leaves a capacitor out, so any warning fails
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|warning)} $line]} {
            error "ngspice: [string trim $line]"
        }
    }

    # CAPACITANCE MATRIX, ROW j FROM THE DRIVE OF k
    set c {}
    for {set k 1} {$k <= $count} {incr k} {
        for {set j 1} {$j <= $count} {incr j} {
            if {![regexp -line "^c_${j}_$k = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
                error "ngspice printed no c_${j}_$k"
            }
            dict set c $j $k $value
        }
        if {[dict get $c $k $k] <= 0} {
            error "capacitor $k reads [dict get $c $k $k] F"
        }
    }

    # WORST RATIO ERROR AGAINST CAPACITOR 1, LARGEST COUPLING
    set reference [expr {[dict get $c 1 1] / [lindex $ratio 0]}]
    set worst 0.0
    set cross 0.0
    for {set k 1} {$k <= $count} {incr k} {
        set ck [dict get $c $k $k]
        puts [format "c%d_ff = %.6g" $k [expr {$ck * 1e15}]]
        set error [expr {100.0 * ($ck / [lindex $ratio $k-1] / $reference - 1.0)}]
        if {abs($error) > abs($worst)} { set worst $error }
        for {set j 1} {$j <= $count} {incr j} {
            if {$j == $k} continue
            set cross [expr {max($cross, 100.0 * abs([dict get $c $j $k]) / $ck)}]
        }
    }
    puts [format "ratio_err_pct = %.6g" $worst]
    puts [format "cross_pct = %.6g" $cross]
}

if {$argc != 2} {
    puts stderr "usage: tclsh benches/cap_ratio.tcl DESIGN CELL"
    exit 2
}
if {[catch {cap_ratio::run {*}$argv} message]} {
    puts stderr "cap_ratio: $message"
    exit 1
}
