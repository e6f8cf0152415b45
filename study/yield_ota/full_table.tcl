# Per-candidate table of a finished full Monte Carlo: run from the project's
# root as tclsh study/yield_ota/full_table.tcl RUN_DIR GENERATION. It reads
# the decks that `flow.tcl full` left, so it simulates nothing.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing flow.tcl]

lassign $argv dir generation
if {$dir eq "" || ![string is integer -strict $generation]} {
    puts stderr "usage: tclsh study/yield_ota/full_table.tcl RUN_DIR GENERATION"
    exit 2
}
set evaluated [flow::load [file join $dir [format gen%02d $generation] evaluated.tcl]]
set full [file join $dir [format full%02d $generation] mc]
if {![file isdirectory $full]} {
    puts stderr "full_table: $full is missing, run flow.tcl full first"
    exit 1
}
set bench [deck::bench]
set limits [flow::limits]
set names [deck::names $bench 0 0]
set settings [dict get [flow::load [file join $dir state.tcl]] settings]
set corners [dict get $settings corners]
set samples [dict get $settings samples]

# Every deck folder that ran, halves included. A unit takes its figures from
# the folder whose log reads.
proc figures_of {root names} {
    set found {}
    foreach path [glob -nocomplain -type d $root $root*] {
        if {![file exists [file join $path time.txt]]} continue
        set fd [open [file join $path run.sp]]
        set deck_units [lmap {match unit} [regexp -all -inline -line {^x(s\d+) vdd vcm} [read $fd]] {set unit}]
        close $fd
        if {[catch {deck::parse $path $deck_units $names} parsed]} continue
        dict for {unit figures} $parsed {
            dict set found $unit $figures
        }
    }
    return $found
}

set rows {}
set least_of {}
set truth {}
set estimates {}
foreach candidate [dict get $evaluated candidates] {
    if {[dict get $candidate violation] > 0} continue
    set id [dict get $candidate id]
    set line [format "%-7s %7.1f %6.2f" $id [dict get $candidate judged fom] [dict get $candidate judged gain_db]]
    set least 1.0
    foreach corner $corners {
        set vdd [dict get [corners::corner $corner] vdd]
        set found [figures_of [file join $full $id $corner] $names]
        set passes {}
        for {set k 1} {$k <= $samples} {incr k} {
            set unit [format s%02d $k]
            if {![dict exists $found $unit]} {
                puts stderr "full_table: $id $corner has no figures for $unit"
                exit 1
            }
            set figures [dict get $found $unit]
            lappend passes [flow::sample_pass $figures $bench $limits $vdd]
            if {![dict exists $figures reason]} {
                set derived [flow::derived $figures $bench]
                foreach figure {gain_db ugf_mhz pm_deg} {
                    set value [dict get $derived $figure]
                    if {![dict exists $least_of $corner $figure]
                            || $value < [lindex [dict get $least_of $corner $figure] 0]} {
                        dict set least_of $corner $figure [list $value $id $unit]
                    }
                }
            }
        }
        set y [estimate::yield $passes]
        set least [expr {min($least, $y)}]
        append line [format " %6.3f" $y]
    }
    append line [format " %6.3f %6.3f" $least [dict get $candidate yield]]
    lappend rows $line
    lappend truth $least
    lappend estimates [dict get $candidate yield]
}

set size [llength $truth]
set mean [expr {[tcl::mathop::+ {*}$truth] / double($size)}]
set below [llength [lmap y $truth {if {$y < 0.95} {set y} else continue}]]
puts "# written by study/yield_ota/full_table.tcl from $dir, generation $generation"
puts "# id       fom    gain [join [lmap corner $corners {format %-6s [string map {_1v {} _m40 _m _125 _h} $corner]}]]  least  FUZYE"
puts [join $rows \n]
puts [format "%d candidates, %d under 0.95, mean %.3f" $size $below $mean]
puts [format "RMS error of FUZYE %.4f, of the mean yield given to every candidate %.4f" \
    [estimate::rms $estimates $truth] [estimate::rms [lrepeat $size $mean] $truth]]
foreach corner $corners {
    set line "least over every sample at $corner:"
    foreach figure {gain_db ugf_mhz pm_deg} {
        lassign [dict get $least_of $corner $figure] value id unit
        append line [format " %s %.2f (%s %s)" $figure $value $id $unit]
    }
    puts $line
}
