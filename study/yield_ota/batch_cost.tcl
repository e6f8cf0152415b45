# Cost of one deck against the count of OTA fixtures it holds, for the hand
# design at tt: run from the project's root after make blocks.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach file {deck.tcl workers.tcl} {
    source [file join $root sizing $file]
}
source [file join $root designs ota_sizes.tcl]

set out [file join $root build batch_cost]
file delete -force $out
set bench [deck::bench]
set cases {
    1 0 0  8 0 0  16 0 0  64 0 0
    1 1 0  8 1 0  16 1 0
    40 0 1
}
puts "# written by study/yield_ota/batch_cost.tcl"
puts "# fixtures  noise  mismatch  core_s  core_s_per_fixture  peak_mb"
foreach {count noise mismatch} $cases {
    set dir [file join $out "n${count}_noise${noise}_mc$mismatch"]
    set text ""
    set fixtures {}
    for {set k 0} {$k < $count} {incr k} {
        if {$mismatch} {
            if {$k == 0} {
                append text "[deck::prefixed [deck::cells $sizes [file join $dir cells c00]] c00]\n[deck::fixture c00 $bench]"
            }
            lappend fixtures [format xs%02d $k] [format s%02d $k] c00_fixture
        } else {
            set id [format c%02d $k]
            append text "[deck::prefixed [deck::cells $sizes [file join $dir cells $id]] $id]\n[deck::fixture $id $bench]"
            lappend fixtures x$id $id ${id}_fixture
        }
    }
    deck::folder $dir [deck::text "batch cost: $count fixtures" [expr {$mismatch ? "ss_1v62_125" : "tt"}] \
        1 $mismatch $bench $fixtures [expr {!$mismatch}] $noise] $text
    dict set workers::cost peak 0
    set before $workers::cost
    set status [dict get [workers::run [list $dir] 1] $dir]
    if {$status ne "ok"} {
        puts stderr "batch_cost: $dir: $status"
        exit 1
    }
    set names [deck::names $bench [expr {!$mismatch}] $noise]
    set found [deck::parse $dir [lmap {i p f} $fixtures {set p}] $names]
    dict for {unit figures} $found {
        if {[dict exists $figures reason]} {
            puts stderr "batch_cost: $dir: $unit: [dict get $figures reason]"
            exit 1
        }
    }
    set core [expr {[dict get $workers::cost core] - [dict get $before core]}]
    puts [format "%9d  %5d  %8d  %6.1f  %18.3f  %7.0f" $count $noise $mismatch $core \
        [expr {$core / $count}] [expr {[dict get $workers::cost peak] / 1024.0}]]
}
