package require Tcl 8.6
set study [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $study]]
source [file join $root sizing flow.tcl]

namespace eval margin {
    variable run /tmp/layout_margin
    variable cells {ota_pair ota_tail ota_casn ota_casp ota_load ota_cmfb_caps ota_switch}
    variable nets {X1 X2 Y1 Y2 OUTP OUTN}
    variable loads {i1p1 i1p2 i2p1 i2p2}
}

# CELL TEXT
# The schematic text is what the flow simulates: the instance cells and
# block subcircuits of build/spice.
proc margin::schematic {} {
    variable ::root
    set text ""
    foreach block {ota bias} {
        append text [deck::read_text [file join $::root build spice $block.spice]]\n
    }
    return $text
}

# Subcircuit NAME of TEXT as a list of lines, and TEXT without it
proc margin::split_subckt {text name} {
    set inside 0
    set body {}
    set rest {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend body $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set inside 0
            }
        } else {
            lappend rest $line
        }
    }
    if {![llength $body]} {
        error "margin: no subcircuit $name"
    }
    return [list $body [join $rest \n]]
}

# Extracted cells in place of the schematic ones. VSUBS is the substrate
# node of Magic's extraction, which is no port, so it is tied to ground to
# avoid a floating node.
proc margin::extracted {text} {
    variable run
    variable cells
    foreach cell $cells {
        lassign [margin::split_subckt $text $cell] - text
        set cell_text [deck::read_text [file join $run build ext $cell.spice]]
        lassign [margin::split_subckt $cell_text $cell] body
        set body [lmap line $body {regsub -all {\mVSUBS\M} $line 0}]
        set text "[join $body \n]\n$text"
    }
    return $text
}

# Capacitors to ground at the OTA's nets, a dict net -> fF
proc margin::loaded {text added} {
    lassign [margin::split_subckt $text ota] body rest
    set lines [lrange $body 0 end-1]
    dict for {net value} $added {
        lappend lines "Cadd_[string tolower $net] $net 0 ${value}f"
    }
    lappend lines [lindex $body end]
    return "[join $lines \n]\n$rest"
}

# DECKS
# variants is a list of figure prefix and cell text. Every variant becomes
# one fixture of the same deck.
proc margin::deck {dir corner seed mismatch variants} {
    set bench [deck::bench]
    set cells ""
    set fixtures {}
    foreach {prefix text} $variants {
        append cells [deck::prefixed $text $prefix]\n[deck::fixture $prefix $bench]
        lappend fixtures x$prefix $prefix ${prefix}_fixture
    }
    file delete -force $dir
    deck::folder $dir [deck::text "layout margin: $corner" $corner $seed $mismatch $bench $fixtures 0 0] $cells
}

proc margin::run {dirs} {
    set count [expr {min(2, [llength $dirs])}]
    foreach {dir status} [workers::run $dirs $count] {
        if {$status ne "ok"} {
            error "margin: $dir: $status"
        }
    }
}

# pm and ugf of one fixture's figures, as deg and MHz
proc margin::figures {found} {
    variable loads
    if {[dict exists $found reason]} {
        error "margin: [dict get $found reason]"
    }
    set pm {}
    foreach load $loads {
        lappend pm [expr {180.0 + [dict get $found phase_${load}_deg]}]
    }
    return [dict create pm [tcl::mathfunc::min {*}$pm] \
        ugf [expr {[dict get $found ugf_i2p2_hz] / 1e6}] gain [dict get $found gain_db]]
}
