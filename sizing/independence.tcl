package require Tcl 8.6

set sizing_dir [file dirname [file normalize [info script]]]
foreach file {variables.tcl fcm.tcl deck.tcl workers.tcl} {
    source [file join $sizing_dir $file]
}

namespace eval independence {
    # Two-sided 99 % interval of F(39, 39), for the ratio of two sample
    # variances of 40 values each
    variable interval {0.44 2.27}
}

proc independence::deviation {values} {
    set size [llength $values]
    if {$size < 2} {
        error "independence: a deviation needs at least 2 values, not $size"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($size)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($size - 1))}]
}

# Verdict on two lists: the ratio of their sample variances inside the
# interval, and every value of the deck distinct
proc independence::verdict {deck separate} {
    variable interval
    lassign $interval low high
    set a [deviation $deck]
    set b [deviation $separate]
    if {$b == 0.0} {
        error "independence: the separate runs do not vary"
    }
    set ratio [expr {($a / $b) ** 2}]
    set distinct [llength [lsort -real -unique $deck]]
    set pass [expr {$ratio >= $low && $ratio <= $high && $distinct == [llength $deck]}]
    return [dict create deck_sd $a separate_sd $b ratio $ratio distinct $distinct pass $pass]
}

# One figure of count samples of the hand design at one corner: count
# instances in one deck, and count decks of one instance with seeds 1 to count
proc independence::measure {dir corner count figure jobs} {
    source [file join $deck::root designs ota_sizes.tcl]
    set bench [deck::bench]
    set cells "[deck::prefixed [deck::cells $sizes [file join $dir cells]] c00]\n[deck::fixture c00 $bench]"
    set names [deck::names $bench 0 0]
    set units {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend units [format s%02d $k]
    }

    set one [file join $dir deck]
    deck::folder $one [deck::text "independence: $count samples in one deck" $corner 1 1 $bench \
        [concat {*}[lmap unit $units {list x$unit $unit c00_fixture}]] 0 0] $cells
    set dirs [list $one]
    foreach unit $units {
        set path [file join $dir $unit]
        deck::folder $path [deck::text "independence: sample $unit alone" $corner [scan $unit s%d] 1 \
            $bench [list x$unit $unit c00_fixture] 0 0] $cells
        lappend dirs $path
    }
    dict for {path status} [workers::run $dirs $jobs] {
        if {$status ne "ok"} {
            error "independence: $path: $status"
        }
    }
    set found [deck::parse $one $units $names]
    set deck [lmap unit $units {independence::figure $found $unit $figure}]
    set separate {}
    foreach unit $units {
        lappend separate [independence::figure [deck::parse [file join $dir $unit] [list $unit] $names] $unit $figure]
    }
    return [list $deck $separate]
}

proc independence::figure {found unit figure} {
    set figures [dict get $found $unit]
    if {![dict exists $figures $figure]} {
        error "independence: $unit has no $figure: [dict get $figures reason]"
    }
    return [dict get $figures $figure]
}

proc independence::main {arguments} {
    if {[llength $arguments] != 5} {
        puts stderr "usage: tclsh sizing/independence.tcl DIR CORNER COUNT FIGURE JOBS"
        exit 2
    }
    lassign $arguments dir corner count figure jobs
    if {[catch {
        file delete -force $dir
        file mkdir $dir
        lassign [independence::measure $dir $corner $count $figure $jobs] deck separate
        set verdict [independence::verdict $deck $separate]
        puts "deck = [join $deck { }]"
        puts "separate = [join $separate { }]"
        dict for {key value} $verdict {
            puts "$key = $value"
        }
        if {![dict get $verdict pass]} {
            exit 1
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    independence::main $::argv
}
