namespace eval estimate {}

# MONTE CARLO ESTIMATOR
proc estimate::yield {passes} {
    set size [llength $passes]
    if {$size < 1} {
        error "no samples to estimate a yield from"
    }
    set ok 0
    foreach pass $passes {
        incr ok $pass
    }
    return [expr {double($ok) / $size}]
}

proc estimate::variance {passes} {
    set size [llength $passes]
    if {$size < 2} {
        error "a yield variance needs at least 2 samples, not $size"
    }
    set y [yield $passes]
    return [expr {$y * (1.0 - $y) / ($size - 1)}]
}

# WEIGHTED YIELD
# Memberships with the representatives as centres, each representative held
# at 1 in its own cluster and 0 elsewhere.
proc estimate::memberships {points representatives m} {
    set centres {}
    foreach index $representatives {
        lappend centres [lindex $points $index]
    }
    set u [fcm::memberships $points $centres $m]
    set j 0
    foreach index $representatives {
        set row [lrepeat [llength $representatives] 0.0]
        lset row $j 1.0
        lset u $index $row
        incr j
    }
    return $u
}

proc estimate::weighted {u yields} {
    set estimates {}
    foreach row $u {
        set sum 0.0
        foreach value $row y $yields {
            set sum [expr {$sum + $value * $y}]
        }
        lappend estimates $sum
    }
    return $estimates
}

# ERROR AND REDUCTION
proc estimate::rms {estimates full} {
    set size [llength $estimates]
    if {$size == 0 || $size != [llength $full]} {
        error "rms error needs two lists of one non-zero length, not $size and [llength $full]"
    }
    set sum 0.0
    foreach a $estimates b $full {
        set sum [expr {$sum + ($a - $b) * ($a - $b)}]
    }
    return [expr {sqrt($sum / $size)}]
}

proc estimate::reduction {spent full} {
    if {$full <= 0} {
        error "reduction rate needs a full count above 0, not $full"
    }
    return [expr {1.0 - double($spent) / $full}]
}
