# Run in Magic: GX_DESIGN names a design file, GX_OUT the build folder
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root guarix magic.tcl]
source [file join $root guarix guarix.tcl]

if {[catch {
    set finger_current {}
    source $env(GX_DESIGN)
    gx::build $design $env(GX_DESIGN) $env(GX_OUT) 1 $finger_current
} message]} {
    puts stderr "guarix: $message"
    exit 1
}
quit -noprompt
