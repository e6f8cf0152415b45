namespace eval gx {
    variable paint_order {nwell pwell ndiff pdiff psd nsd poly li m1 m2 m3 m4 mimcap ndc pdc psc nsc pc mcon via1 via2 via3 mimcc}
}

# Paint a finished cell into Magic and save it. Contacts go last so that the
# metal and diffusion painted under them never split a cut.
proc gx::magic_write {cell dir} {
    set name [dict get $cell name]
    load $name -force
    select top cell
    erase *
    foreach layer $gx::paint_order {
        foreach shape [dict get $cell shapes] {
            lassign $shape l x1 y1 x2 y2
            if {$l ne $layer} continue
            box values [gx::um $x1]um [gx::um $y1]um [gx::um $x2]um [gx::um $y2]um
            paint $layer
        }
    }
    foreach shape [dict get $cell shapes] {
        if {[lindex $shape 0] ni $gx::paint_order} {
            error "gx::magic_write: unknown layer [lindex $shape 0]"
        }
    }
    set index 0
    set ports [dict get $cell ports]
    foreach lab [dict get $cell labels] {
        lassign $lab text layer x1 y1 x2 y2
        box values [gx::um $x1]um [gx::um $y1]um [gx::um $x2]um [gx::um $y2]um
        label $text c $layer
        set k [lsearch -exact $ports $text]
        if {$k >= 0} {
            port make [expr {$k + 1}]
        }
    }
    select clear
    save [file join $dir $name]
}
