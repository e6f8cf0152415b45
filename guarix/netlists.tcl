# Run in tclsh: netlists.tcl DESIGN OUT writes OUT/spice/CELL.spice for
# every instance cell of the design, and OUT/spice/NAME.param from its params
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root guarix guarix.tcl]

lassign $argv source outdir
if {[catch {
    set params {}
    source $source
    gx::build $design $source $outdir 0
    if {[llength $params]} {
        set text "* bench parameters, written by guarix from $source\n"
        dict for {name value} $params {
            append text ".param $name = $value\n"
        }
        set fd [open [file join $outdir spice [file rootname [file tail $source]].param] w]
        puts -nonewline $fd $text
        close $fd
    }
} message]} {
    puts stderr "guarix: $message"
    exit 1
}
