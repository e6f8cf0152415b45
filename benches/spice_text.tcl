namespace eval spice_text {}

# Whole text of a file; kind names it in the message, as in "the netlist"
proc spice_text::read {path {kind ""}} {
    if {![file readable $path]} {
        error "cannot read [string trim "$kind $path"]"
    }
    set fd [open $path r]
    set text [::read $fd]
    close $fd
    return $text
}

# Lines of a SPICE text, each continuation line joined to the line it continues
proc spice_text::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}
