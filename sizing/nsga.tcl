package require Tcl 8.6

namespace eval nsga {
    variable state 1
    variable crossover 0.9        ;# chance that a pair is crossed
    variable crossover_index 15.0 ;# spread of simulated binary crossover
    variable mutation_index 20.0  ;# spread of polynomial mutation
}

# RANDOM NUMBERS
# Park and Miller's generator again, with a state of its own, so that the
# clustering's reseeding never moves the search.
proc nsga::reseed {seed} {
    variable state
    set state [expr {$seed % 2147483647}]
    if {$state <= 0} {
        set state [expr {$state + 2147483646}]
    }
}

proc nsga::uniform {} {
    variable state
    set state [expr {($state * 48271) % 2147483647}]
    return [expr {double($state) / 2147483647.0}]
}

# DOMINANCE
# Each member is a dict with objectives (all maximised) and violation (0 when
# feasible). A feasible member beats an infeasible one, and of two infeasible
# members the smaller violation wins.
proc nsga::dominates {a b} {
    set va [dict get $a violation]
    set vb [dict get $b violation]
    if {$va > 0 || $vb > 0} {
        return [expr {$va < $vb}]
    }
    set better 0
    foreach x [dict get $a objectives] y [dict get $b objectives] {
        if {$x < $y} {
            return 0
        }
        if {$x > $y} {
            set better 1
        }
    }
    return $better
}

# Non-dominated fronts as lists of indices, best first
proc nsga::fronts {members} {
    set size [llength $members]
    set beaten [lrepeat $size 0]
    set beats [lrepeat $size {}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            if {[dominates [lindex $members $i] [lindex $members $j]]} {
                lset beats $i [concat [lindex $beats $i] $j]
                lset beaten $j [expr {[lindex $beaten $j] + 1}]
            } elseif {[dominates [lindex $members $j] [lindex $members $i]]} {
                lset beats $j [concat [lindex $beats $j] $i]
                lset beaten $i [expr {[lindex $beaten $i] + 1}]
            }
        }
    }
    set fronts {}
    set current {}
    for {set i 0} {$i < $size} {incr i} {
        if {[lindex $beaten $i] == 0} {
            lappend current $i
        }
    }
    while {[llength $current]} {
        lappend fronts $current
        set next {}
        foreach i $current {
            foreach j [lindex $beats $i] {
                lset beaten $j [expr {[lindex $beaten $j] - 1}]
                if {[lindex $beaten $j] == 0} {
                    lappend next $j
                }
            }
        }
        set current [lsort -integer $next]
    }
    return $fronts
}

# Crowding distance of each member of one front, as a dict index -> distance.
# The ends of every objective get Inf, and infeasible members are spread by
# their violation alone.
proc nsga::crowding {members front} {
    set distance {}
    foreach i $front {
        dict set distance $i 0.0
    }
    if {[llength $front] < 3} {
        foreach i $front {
            dict set distance $i Inf
        }
        return $distance
    }
    set first [lindex $members [lindex $front 0]]
    if {[dict get $first violation] > 0} {
        set keys {{violation}}
    } else {
        set keys {}
        for {set k 0} {$k < [llength [dict get $first objectives]]} {incr k} {
            lappend keys [list objectives $k]
        }
    }
    foreach key $keys {
        set pairs {}
        foreach i $front {
            set member [lindex $members $i]
            if {[lindex $key 0] eq "violation"} {
                lappend pairs [list $i [dict get $member violation]]
            } else {
                lappend pairs [list $i [lindex [dict get $member objectives] [lindex $key 1]]]
            }
        }
        set pairs [lsort -real -index 1 [lsort -integer -index 0 $pairs]]
        set low [lindex $pairs 0 1]
        set high [lindex $pairs end 1]
        dict set distance [lindex $pairs 0 0] Inf
        dict set distance [lindex $pairs end 0] Inf
        if {$high == $low} continue
        for {set n 1} {$n < [llength $pairs] - 1} {incr n} {
            set i [lindex $pairs $n 0]
            set gap [expr {double([lindex $pairs [expr {$n + 1}] 1] - [lindex $pairs [expr {$n - 1}] 1]) / ($high - $low)}]
            dict set distance $i [expr {[dict get $distance $i] + $gap}]
        }
    }
    return $distance
}

# Rank and crowding distance of every member
proc nsga::rank {members} {
    set rank 0
    foreach front [fronts $members] {
        set distance [crowding $members $front]
        foreach i $front {
            set member [lindex $members $i]
            dict set member rank $rank
            dict set member crowding [dict get $distance $i]
            lset members $i $member
        }
        incr rank
    }
    return $members
}

# a before b: lower rank, then larger crowding distance
proc nsga::better {a b} {
    if {[dict get $a rank] != [dict get $b rank]} {
        return [expr {[dict get $a rank] < [dict get $b rank]}]
    }
    return [expr {[dict get $a crowding] > [dict get $b crowding]}]
}

# SURVIVORS
# The next population: whole fronts while they fit, then the most crowded
# front's members by falling crowding distance, ties to the lower index.
proc nsga::survivors {members size} {
    set members [rank $members]
    set order {}
    set index 0
    foreach member $members {
        set crowd [dict get $member crowding]
        lappend order [list $index [dict get $member rank] [expr {$crowd eq "Inf" ? 1e308 : $crowd}]]
        incr index
    }
    set order [lsort -integer -index 1 [lsort -real -decreasing -index 2 [lsort -integer -index 0 $order]]]
    set kept {}
    foreach entry [lrange $order 0 [expr {$size - 1}]] {
        lappend kept [lindex $members [lindex $entry 0]]
    }
    return $kept
}

# OFFSPRING
proc nsga::tournament {members} {
    set size [llength $members]
    set a [expr {min($size - 1, int([uniform] * $size))}]
    set b [expr {min($size - 1, int([uniform] * $size))}]
    if {[better [lindex $members $b] [lindex $members $a]]} {
        return $b
    }
    return $a
}

# Simulated binary crossover of two points in [0, 1]
proc nsga::cross {x y} {
    variable crossover
    variable crossover_index
    if {[uniform] > $crossover} {
        return [list $x $y]
    }
    set a {}
    set b {}
    foreach p $x q $y {
        if {[uniform] < 0.5} {
            set u [uniform]
            if {$u <= 0.5} {
                set beta [expr {pow(2.0 * $u, 1.0 / ($crossover_index + 1.0))}]
            } else {
                set beta [expr {pow(1.0 / (2.0 * (1.0 - $u)), 1.0 / ($crossover_index + 1.0))}]
            }
            set c [expr {0.5 * ((1.0 + $beta) * $p + (1.0 - $beta) * $q)}]
            set d [expr {0.5 * ((1.0 - $beta) * $p + (1.0 + $beta) * $q)}]
            set p [expr {min(1.0, max(0.0, $c))}]
            set q [expr {min(1.0, max(0.0, $d))}]
        }
        lappend a $p
        lappend b $q
    }
    return [list $a $b]
}

# Polynomial mutation, each variable with chance 1 / count
proc nsga::mutate {x} {
    variable mutation_index
    set chance [expr {1.0 / [llength $x]}]
    set out {}
    foreach p $x {
        if {[uniform] < $chance} {
            set u [uniform]
            if {$u < 0.5} {
                set delta [expr {pow(2.0 * $u, 1.0 / ($mutation_index + 1.0)) - 1.0}]
            } else {
                set delta [expr {1.0 - pow(2.0 * (1.0 - $u), 1.0 / ($mutation_index + 1.0))}]
            }
            set p [expr {min(1.0, max(0.0, $p + $delta))}]
        }
        lappend out $p
    }
    return $out
}

# count children in normalised units from ranked members, each with a
# normalised point under the key point
proc nsga::offspring {members count} {
    set children {}
    while {[llength $children] < $count} {
        set a [dict get [lindex $members [tournament $members]] point]
        set b [dict get [lindex $members [tournament $members]] point]
        foreach child [cross $a $b] {
            if {[llength $children] < $count} {
                lappend children [mutate $child]
            }
        }
    }
    return $children
}
