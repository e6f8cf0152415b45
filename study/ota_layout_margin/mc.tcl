# Run from the repository root: tclsh study/ota_layout_margin/mc.tcl CORNER SAMPLES
source [file join [file dirname [file normalize [info script]]] margin.tcl]
lassign $argv corner samples
set run $margin::run
set schematic [margin::schematic]

# One deck per sample, seeded with the sample's number. The nominal deck
# has the mismatch off.
set dirs [list [file join $run mc_$corner nominal]]
margin::deck [lindex $dirs 0] $corner 1 0 [list sch $schematic]
for {set k 1} {$k <= $samples} {incr k} {
    lappend dirs [file join $run mc_$corner [format s%02d $k]]
    margin::deck [lindex $dirs end] $corner $k 1 [list sch $schematic]
}
margin::run $dirs

set names [deck::names [deck::bench] 0 0]
set nominal [margin::figures [dict get [deck::parse [lindex $dirs 0] sch $names] sch]]
set pms {}
foreach dir [lrange $dirs 1 end] {
    set figures [margin::figures [dict get [deck::parse $dir sch $names] sch]]
    lappend pms [dict get $figures pm]
    puts [format "sample %s pm %.2f deg ugf %.2f MHz" [file tail $dir] [dict get $figures pm] [dict get $figures ugf]]
}

# STATISTICS
set count [llength $pms]
set mean [expr {[tcl::mathop::+ {*}$pms] / $count}]
set sum 0.0
foreach pm $pms {
    set sum [expr {$sum + ($pm - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / ($count - 1))}]
set sorted [lsort -real $pms]
set under [llength [lmap pm $pms {if {$pm < 60.0} {set pm} else continue}]]
puts [format "nominal pm %.2f deg ugf %.2f MHz" [dict get $nominal pm] [dict get $nominal ugf]]
puts [format "samples %d mean %.2f sd %.2f least %.2f second %.2f third %.2f under_60 %d" \
    $count $mean $sigma [lindex $sorted 0] [lindex $sorted 1] [lindex $sorted 2] $under]
puts [format "mc cost: %d ngspice runs, %.1f s wall, %.1f s core" \
    [dict get $workers::cost starts] [dict get $workers::cost wall] [dict get $workers::cost core]]
