set here [file dirname [info script]]
source [file join $here .. .. sizing fcm.tcl]
source [file join $here .. .. sizing variables.tcl]

set population 64
set generations 10
set samples 40
set seed 20261225

# RANDOM NUMBERS
# Own generator, apart from the one that k-means++ reseeds
namespace eval synthetic {
    variable state 1
}

proc synthetic::uniform {} {
    variable state
    set state [expr {($state * 48271) % 2147483647}]
    return [expr {double($state) / 2147483647.0}]
}

proc synthetic::normal {} {
    return [expr {sqrt(-2.0 * log([uniform])) * cos(2.0 * acos(-1.0) * [uniform])}]
}

# KNOWN FIGURES OF A CANDIDATE
# Functions of the normalised variables. Yield rises with the pair's length
# and fingers and the tail and load lengths, FoM falls with the lengths, and
# gain rises with the cascode, load and pair lengths.
proc synthetic::named {point} {
    set values {}
    foreach variable $::variables x $point {
        lassign $variable device size
        dict set values $device.$size $x
    }
    return $values
}

proc synthetic::yield {point} {
    set v [named $point]
    set s [expr {([dict get $v pair.l] + [dict get $v pair.nf] + [dict get $v tail.l] + [dict get $v load.l]) / 4.0}]
    return [expr {1.0 / (1.0 + exp(-10.0 * ($s - 0.35)))}]
}

proc synthetic::objectives {point} {
    set v [named $point]
    set fom [expr {1000.0 * (1.0 - 0.5 * [dict get $v pair.l] - 0.3 * [dict get $v tail.l]) + 200.0 * [dict get $v pair.w]}]
    set gain [expr {50.0 + 20.0 * ([dict get $v casn.l] + [dict get $v load.l] + [dict get $v pair.l]) / 3.0}]
    return [list $fom $gain]
}

# POPULATION
# Each generation every candidate moves a quarter of the way to a target
# that drifts from the middle of the space towards short pair and tail
# lengths, with a normal step of 0.06 per variable, and is put on its grid.
proc synthetic::snapped {point} {
    set ranges [sizing::ranges $::variables]
    set result {}
    foreach variable $::variables x $point range $ranges {
        lassign $range least greatest
        set x [expr {min(1.0, max(0.0, $x))}]
        set value [sizing::snap $variable [expr {$least + $x * ($greatest - $least)}]]
        lappend result $value
    }
    return $result
}

proc synthetic::target {generation} {
    set target {}
    foreach variable $::variables {
        lassign $variable device size
        set end 0.5
        switch $device.$size {
            pair.l - tail.l {set end 0.2}
            pair.w - casn.l {set end 0.7}
        }
        lappend target [expr {0.5 + ($end - 0.5) * $generation / ($::generations - 1.0)}]
    }
    return $target
}

proc synthetic::drift {points generation} {
    set target [target $generation]
    set moved {}
    foreach point $points {
        set next {}
        foreach x $point t $target {
            lappend next [expr {$x + 0.25 * ($t - $x) + 0.06 * [normal]}]
        }
        lappend moved $next
    }
    return $moved
}

# ONE GENERATION
proc synthetic::passes {y} {
    set list {}
    for {set k 0} {$k < $::samples} {incr k} {
        lappend list [expr {[uniform] < $y ? 1 : 0}]
    }
    return $list
}

proc synthetic::weighted {points objectives passes method m columns} {
    if {$columns ne "all"} {
        set points [lmap point $points {lmap k $columns {lindex $point $k}}]
    }
    set result [fcm::cluster $points $m $::seed $method]
    set chosen [select::representatives [dict get $result clusters] $objectives {max max}]
    set yields {}
    foreach index $chosen {
        lappend yields [estimate::yield [lindex $passes $index]]
    }
    if {$method eq "fuzzy"} {
        set u [estimate::memberships $points $chosen $m]
    } else {
        set u [dict get $result u]
    }
    return [list [llength $chosen] [estimate::weighted $u $yields]]
}

# RUN
set synthetic::state $seed
set ranges [sizing::ranges $variables]
set normalised {}
for {set i 0} {$i < $population} {incr i} {
    set point {}
    foreach variable $variables {
        lappend point [synthetic::uniform]
    }
    lappend normalised $point
}

# The last method clusters only the four variables that the yield is made
# of, as a control.
set methods {
    {FUZYE   fuzzy  2.0 all}
    {FUZYE   fuzzy  1.2 all}
    {k-means kmeans 1.0 all}
    {FUZYE   fuzzy  2.0 {0 2 5 14}}
}
set totals [lrepeat [llength $methods] 0]
set squares [lrepeat [llength $methods] 0.0]
set biases [lrepeat [llength $methods] 0.0]
set noises 0.0

puts "# written by study/yield_synthetic/synthetic.tcl"
puts "# population $population, $samples samples a candidate, seed $seed"
puts "# per method: Monte Carlo runs (one per representative) and RMS yield error against the full figure"
puts [format "%-4s %6s %6s %7s | %4s %7s | %4s %7s | %4s %7s | %4s %7s | %7s" gen mean sd spread \
    m=2 rms m=1.2 rms kms rms m=2/4 rms noise]
for {set generation 0} {$generation < $generations} {incr generation} {
    if {$generation > 0} {
        set normalised [synthetic::drift $normalised $generation]
    }
    set values {}
    foreach point $normalised {
        lappend values [synthetic::snapped $point]
    }
    set points [fcm::normalise $values $ranges]

    set truth {}
    set objectives {}
    set passes {}
    set full {}
    foreach point $points {
        set y [synthetic::yield $point]
        lappend truth $y
        lappend objectives [synthetic::objectives $point]
        set list [synthetic::passes $y]
        lappend passes $list
        lappend full [estimate::yield $list]
    }

    # Population spread: RMS distance from its mean, normalised units
    set mean {}
    for {set k 0} {$k < [llength $variables]} {incr k} {
        set sum 0.0
        foreach point $points {
            set sum [expr {$sum + [lindex $point $k]}]
        }
        lappend mean [expr {$sum / $population}]
    }
    set spread 0.0
    foreach point $points {
        set spread [expr {$spread + [fcm::distance2 $point $mean]}]
    }

    # Yield spread: RMS of the full figures about their mean
    set average [expr {[tcl::mathop::+ {*}$full] / $population}]
    set deviation [estimate::rms $full [lrepeat $population $average]]

    set row [list $generation [expr {[tcl::mathop::+ {*}$truth] / $population}] $deviation \
        [expr {sqrt($spread / $population)}]]
    set k 0
    foreach method $methods {
        lassign $method name kind m columns
        lassign [synthetic::weighted $points $objectives $passes $kind $m $columns] spent estimates
        set rms [estimate::rms $estimates $full]
        lset totals $k [expr {[lindex $totals $k] + $spent}]
        lset squares $k [expr {[lindex $squares $k] + $rms * $rms}]
        foreach a $estimates b $full {
            lset biases $k [expr {[lindex $biases $k] + $a - $b}]
        }
        lappend row $spent $rms
        incr k
    }
    set noise [estimate::rms $full $truth]
    set noises [expr {$noises + $noise * $noise}]
    lappend row $noise
    puts [format "%-4d %6.3f %6.4f %7.3f | %4d %7.4f | %4d %7.4f | %4d %7.4f | %4d %7.4f | %7.4f" {*}$row]
}

set full [expr {$population * $generations}]
puts ""
set k 0
foreach method $methods {
    lassign $method name kind m columns
    set spent [lindex $totals $k]
    set label [expr {$kind eq "fuzzy" ? "$name m = $m" : $name}]
    if {$columns ne "all"} {
        append label ", 4 variables"
    }
    puts [format "%-26s Monte Carlo runs %3d of %d, reduction rate %.3f, RMS yield error %.4f, mean error %+.4f" \
        $label $spent $full [estimate::reduction $spent $full] [expr {sqrt([lindex $squares $k] / $generations)}] \
        [expr {[lindex $biases $k] / $full}]]
    incr k
}
puts [format "%-26s RMS of the 40-sample yield about the known yield %.4f" "full MC" [expr {sqrt($noises / $generations)}]]
