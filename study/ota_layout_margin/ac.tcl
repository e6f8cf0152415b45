# Run from the repository root: tclsh study/ota_layout_margin/ac.tcl CORNER...
source [file join [file dirname [file normalize [info script]]] margin.tcl]
set run $margin::run
source [file join $run added.tcl]

# Fixtures of one deck per corner: the schematic as the flow runs it, with
# the added capacitance on every net and on the cascode nodes only, the
# extracted cells, the extracted devices without the cells' parasitic
# capacitors, and the extracted cells with the wiring part
set schematic [margin::schematic]
set extracted [margin::extracted $schematic]
set junctions [join [lmap line [split $extracted \n] {
    if {[regexp {^C\d+ } $line]} continue
    set line
}] \n]
set variants [list \
    sch $schematic \
    cap [margin::loaded $schematic $added] \
    capxy [margin::loaded $schematic [dict remove $added OUTP OUTN]] \
    ext $extracted \
    extj $junctions \
    extw [margin::loaded $extracted $wiring]]

set dirs {}
foreach corner $argv {
    lappend dirs [file join $run ac_$corner]
    margin::deck [lindex $dirs end] $corner 1 0 $variants
}
margin::run $dirs

puts [format "%-12s %-5s %8s %8s %9s %8s" corner case pm_deg ugf_mhz delta_deg gain_db]
foreach corner $argv dir $dirs {
    set found [deck::parse $dir [dict keys $variants] [deck::names [deck::bench] 0 0]]
    set base [dict get [margin::figures [dict get $found sch]] pm]
    foreach {prefix text} $variants {
        set figures [margin::figures [dict get $found $prefix]]
        puts [format "%-12s %-5s %8.2f %8.2f %9.2f %8.2f" $corner $prefix [dict get $figures pm] \
            [dict get $figures ugf] [expr {[dict get $figures pm] - $base}] [dict get $figures gain]]
    }
}
puts [format "ac cost: %d ngspice runs, %.1f s wall, %.1f s core" \
    [dict get $workers::cost starts] [dict get $workers::cost wall] [dict get $workers::cost core]]
