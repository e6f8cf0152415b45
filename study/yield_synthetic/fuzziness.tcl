set here [file dirname [info script]]
source [file join $here .. .. sizing fcm.tcl]

# 64 uniform points in 15 normalised variables, as many as the OTA declares
set state 20261225
proc uniform {} {
    global state
    set state [expr {($state * 48271) % 2147483647}]
    return [expr {double($state) / 2147483647.0}]
}
set points {}
for {set i 0} {$i < 64} {incr i} {
    set point {}
    for {set k 0} {$k < 15} {incr k} {
        lappend point [uniform]
    }
    lappend points $point
}

puts "# written by study/yield_synthetic/fuzziness.tcl"
puts "# 64 uniform points in 15 variables; least distance between centres after fuzzy c-means from k-means++ seed 1"
puts [format "%-5s %6s %10s %10s %10s %s" m count iterations least_gap elbow sizes]
foreach m {2.0 1.8 1.5 1.3 1.2 1.1} {
    set elbow [dict get [fcm::cluster $points $m 1] count]
    foreach count {2 4} {
        set centres {}
        foreach index [fcm::seed $points $count 1] {
            lappend centres [lindex $points $index]
        }
        set run [fcm::fuzzy $points $centres $m]
        set found [dict get $run centres]
        set gap Inf
        for {set a 0} {$a < $count} {incr a} {
            for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
                set gap [expr {min($gap, sqrt([fcm::distance2 [lindex $found $a] [lindex $found $b]]))}]
            }
        }
        set sizes [lmap cluster [dict get [fcm::allocate [dict get $run u]] clusters] {llength $cluster}]
        puts [format "%-5s %6d %10d %10.3g %10d %s" $m $count [dict get $run iterations] $gap $elbow $sizes]
    }
}
