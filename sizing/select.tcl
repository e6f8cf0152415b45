namespace eval select {}

# Lowest-index best of a list of (index value) pairs
proc select::best {pairs sense} {
    lassign [lindex $pairs 0] best top
    foreach pair [lrange $pairs 1 end] {
        lassign $pair index value
        if {($sense eq "max" && $value > $top) || ($sense eq "min" && $value < $top)} {
            set best $index
            set top $value
        }
    }
    return $best
}

# REPRESENTATIVES
# One objective: the cluster's best candidate. Two or more: the candidate
# nearest the cluster's ideal point, with each objective scaled to [0, 1]
# over every clustered candidate and its sense turned to a maximum.
proc select::representatives {clusters objectives senses} {
    set members [lsort -integer -unique [concat {*}$clusters]]
    set count [llength $senses]

    if {$count == 1} {
        set chosen {}
        foreach cluster $clusters {
            set cluster [lsort -integer $cluster]
            set pairs {}
            foreach i $cluster {
                lappend pairs [list $i [lindex $objectives $i 0]]
            }
            lappend chosen [best $pairs [lindex $senses 0]]
        }
        return $chosen
    }

    set scaled [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set values {}
        foreach i $members {
            lappend values [lindex $objectives $i $k]
        }
        set least [tcl::mathfunc::min {*}$values]
        set span [expr {[tcl::mathfunc::max {*}$values] - $least}]
        foreach i $members {
            set x [expr {$span > 0.0 ? ([lindex $objectives $i $k] - $least) / double($span) : 0.0}]
            if {[lindex $senses $k] eq "min"} {
                set x [expr {1.0 - $x}]
            }
            dict lappend scaled $i $x
        }
    }

    set chosen {}
    foreach cluster $clusters {
        set cluster [lsort -integer $cluster]
        set ideal {}
        for {set k 0} {$k < $count} {incr k} {
            set top -Inf
            foreach i $cluster {
                set top [expr {max($top, [lindex [dict get $scaled $i] $k])}]
            }
            lappend ideal $top
        }
        set pairs {}
        foreach i $cluster {
            set d2 0.0
            foreach x [dict get $scaled $i] y $ideal {
                set d2 [expr {$d2 + ($x - $y) * ($x - $y)}]
            }
            lappend pairs [list $i $d2]
        }
        lappend chosen [best $pairs min]
    }
    return $chosen
}
