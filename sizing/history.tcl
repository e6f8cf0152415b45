package require Tcl 8.6

namespace eval history {}

# Per-generation table of a run: feasible candidates, clusters, Monte Carlo
# runs, ngspice starts, core-minutes, peak memory and wall time, with totals
# and the share of core time spent loading models.
proc history::main {dir} {
    set path [file join $dir state.tcl]
    if {[catch {open $path} fd]} {
        puts stderr "history: cannot read $path"
        exit 1
    }
    set state [read $fd]
    close $fd
    foreach key {history load settings} {
        if {![dict exists $state $key]} {
            puts stderr "history: $path has no $key"
            exit 1
        }
    }
    set settings [dict get $state settings]
    puts "# written by sizing/history.tcl from $dir"
    puts "# population [dict get $settings population], [dict get $settings samples] samples at [join [dict get $settings corners] {, }], batch [dict get $settings batch], [dict get $settings j] workers"
    if {[dict exists $settings check]} {
        puts "# nominal check at [join [dict get $settings check] {, }], pm margin [dict get $settings margin] deg"
    }
    puts "# gen  feasible  clusters  mc_runs  starts  core_min  peak_mb  wall_s  best FoM at yield >= bar"
    set generation 0
    set starts 0
    set core 0.0
    set wall 0.0
    set peak 0
    foreach record [dict get $state history] {
        incr generation
        set cost [dict get $record cost]
        incr starts [dict get $cost starts]
        set core [expr {$core + [dict get $cost core]}]
        set wall [expr {$wall + [dict get $record seconds]}]
        set peak [expr {max($peak, [dict get $cost peak])}]
        puts [format "%5d  %8d  %8d  %7d  %6d  %8.2f  %7.0f  %6.0f  %s" $generation \
            [dict get $record feasible] [dict get $record clusters] [dict get $record runs] \
            [dict get $cost starts] [expr {[dict get $cost core] / 60.0}] \
            [expr {[dict get $cost peak] / 1024.0}] [dict get $record seconds] [dict get $record best]]
    }
    set load [dict get $state load]
    puts [format "total  %d starts, %.1f core-minutes, %.0f s of wall time, peak %.0f MB" \
        $starts [expr {$core / 60.0}] $wall [expr {$peak / 1024.0}]]
    puts [format "model loading: %.2f core-seconds a start, %.1f %% of the core time" \
        $load [expr {$core > 0 ? 100.0 * $starts * $load / $core : 0.0}]]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sizing/history.tcl RUN_DIR"
    exit 2
}
history::main [lindex $argv 0]
