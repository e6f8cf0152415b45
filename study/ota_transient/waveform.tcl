namespace eval wave {
    variable floor 1e-4    ;# overshoot under this share of the step counts as none
    variable edge 1e-9     ;# input edge, kept out of the single-pole fit
}

proc wave::fail {message} {
    puts stderr "waveform: $message"
    exit 1
}

proc wave::mean {values} {
    if {![llength $values]} {
        wave::fail "mean of no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# WRDATA FILE
# Returns the times and values of the first vector.
proc wave::read {path} {
    if {[catch {open $path} fd]} {
        wave::fail "cannot read $path"
    }
    set times {}
    set values {}
    foreach line [split [::read $fd] \n] {
        if {[string trim $line] eq ""} continue
        lassign $line time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            close $fd
            wave::fail "$path: cannot read line: $line"
        }
        lappend times $time
        lappend values $value
    }
    close $fd
    if {[llength $times] < 100} {
        wave::fail "$path holds [llength $times] points"
    }
    return [list $times $values]
}

# Time where the line through two points reaches level
proc wave::cross {t0 y0 t1 y1 level} {
    if {$y1 == $y0} {
        return $t1
    }
    expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}
}

# STEP FIGURES
# The step starts at start. The response is normalised to the mean before the
# step and the mean of the last 50 ns, and times are from the start of the step.
proc wave::step {times values start} {
    variable edge
    set stop [lindex $times end]
    set before {}
    set after {}
    foreach t $times v $values {
        if {$t < $start} { lappend before $v }
        if {$t >= $stop - 50e-9} { lappend after $v }
    }
    set base [wave::mean $before]
    set final [expr {[wave::mean $after] - $base}]
    if {$final == 0} {
        wave::fail "the step does not move the output"
    }
    set ts {}
    set ys {}
    foreach t $times v $values {
        if {$t < $start} continue
        lappend ts $t
        lappend ys [expr {($v - $base) / $final}]
    }
    set count [llength $ts]

    set peak [tcl::mathfunc::max {*}$ys]
    set dip [tcl::mathfunc::min {*}$ys]

    # 10 TO 90 %
    set high -1
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $ys $i] >= 0.9} { set high $i; break }
    }
    if {$high < 1} {
        wave::fail "the response never reaches 90 %"
    }
    set t90 [wave::cross [lindex $ts $high-1] [lindex $ys $high-1] [lindex $ts $high] [lindex $ys $high] 0.9]
    set low -1
    for {set i $high} {$i > 0} {incr i -1} {
        if {[lindex $ys $i-1] < 0.1} { set low $i; break }
    }
    if {$low < 1} {
        wave::fail "the response starts above 10 %"
    }
    set t10 [wave::cross [lindex $ts $low-1] [lindex $ys $low-1] [lindex $ts $low] [lindex $ys $low] 0.1]

    # 1 % SETTLING
    set last -1
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $ys $i] - 1.0) > 0.01} { set last $i; break }
    }
    if {$last < 0 || $last == $count - 1} {
        wave::fail "the response does not settle to 1 %"
    }
    set y0 [lindex $ys $last]
    set level [expr {$y0 > 1.0 ? 1.01 : 0.99}]
    set tsettle [wave::cross [lindex $ts $last] $y0 [lindex $ts $last+1] [lindex $ys $last+1] $level]

    # SINGLE-POLE FIT
    # ln of the error against time, between 10 % and 0.1 % of the step
    set xs {}
    set ls {}
    foreach t $ts y $ys {
        set error [expr {abs(1.0 - $y)}]
        if {$t < $start + $edge || $error > 0.1 || $error < 1e-3} continue
        lappend xs $t
        lappend ls [expr {log($error)}]
    }
    if {[llength $xs] < 10} {
        wave::fail "[llength $xs] points for the single-pole fit"
    }
    set xm [wave::mean $xs]
    set lm [wave::mean $ls]
    set sxx 0.0
    set sxl 0.0
    foreach x $xs l $ls {
        set sxx [expr {$sxx + ($x - $xm) ** 2}]
        set sxl [expr {$sxl + ($x - $xm) * ($l - $lm)}]
    }
    set slope [expr {$sxl / $sxx}]
    if {$slope >= 0} {
        wave::fail "the error does not decay"
    }

    dict create final $final overshoot [expr {$peak - 1.0}] undershoot [expr {-$dip}] \
        rise [expr {$t90 - $t10}] settle [expr {$tsettle - $start}] \
        tau [expr {-1.0 / $slope}] tau_rise [expr {($t90 - $t10) / log(9.0)}]
}

# SECOND-ORDER LOOP
# Damping from the overshoot of the closed loop, and the phase margin of the
# two-pole loop that gives it
proc wave::zeta {overshoot} {
    set l [expr {log($overshoot)}]
    expr {-$l / sqrt(acos(-1) ** 2 + $l ** 2)}
}

proc wave::pm {zeta} {
    set z2 [expr {$zeta ** 2}]
    expr {atan(2 * $zeta / sqrt(sqrt(1 + 4 * $z2 ** 2) - 2 * $z2)) * 180 / acos(-1)}
}

# Second pole and damping of the two-pole loop beta ugf / (s (1 + s / p2))
# whose slower closed-loop pole is 1 / tau. An overdamped loop has that pole
# above beta ugf, so a tau at or above 1 / (2 pi beta ugf) has no such loop.
proc wave::two_pole {tau crossover} {
    set pole [expr {1.0 / (2 * acos(-1) * $tau)}]
    if {$pole <= $crossover} {
        return {}
    }
    set second [expr {$pole ** 2 / ($pole - $crossover)}]
    list $second [expr {0.5 * sqrt($second / $crossover)}]
}

# SELF TEST
# A single pole behind a right-half-plane zero and a second-order loop, both
# with known answers
proc wave::test {} {
    set failures {}
    set start 10e-9
    set tau 5e-9
    set k 3.0
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 0.05e-9}]
        lappend times $t
        lappend values [expr {$t < $start ? 0.2 : 0.2 - 0.01 * (1 - $k * exp(-($t - $start) / $tau))}]
    }
    set figures [wave::step $times $values $start]
    foreach {name want} [list tau $tau tau_rise $tau rise [expr {$tau * log(9)}] \
            settle [expr {$tau * log(100 * $k)}] final -0.01 undershoot [expr {$k - 1}]] {
        set got [dict get $figures $name]
        if {abs($got / $want - 1) > 0.01} {
            lappend failures "single pole: $name $got, expected $want"
        }
    }
    if {abs([dict get $figures overshoot]) > 1e-9} {
        lappend failures "single pole: overshoot [dict get $figures overshoot]"
    }

    set zeta 0.5
    set wn [expr {2 * acos(-1) * 50e6}]
    set wd [expr {$wn * sqrt(1 - $zeta ** 2)}]
    set values {}
    foreach t $times {
        if {$t < $start} {
            lappend values 0.0
            continue
        }
        set x [expr {$t - $start}]
        lappend values [expr {1 - exp(-$zeta * $wn * $x) * (cos($wd * $x) + $zeta / sqrt(1 - $zeta ** 2) * sin($wd * $x))}]
    }
    set figures [wave::step $times $values $start]
    set got [wave::zeta [dict get $figures overshoot]]
    if {abs($got - $zeta) > 0.005} {
        lappend failures "second order: zeta $got, expected $zeta"
    }
    foreach {zeta want} {0.5 51.83 1.0 76.35} {
        set got [wave::pm $zeta]
        if {abs($got - $want) > 0.01} {
            lappend failures "pm at zeta $zeta: $got, expected $want"
        }
    }
    set crossover 50e6
    set second 400e6
    set pole [expr {$second / 2 * (1 - sqrt(1 - 4 * $crossover / $second))}]
    lassign [wave::two_pole [expr {1 / (2 * acos(-1) * $pole)}] $crossover] got zeta
    if {abs($got / $second - 1) > 1e-6 || abs($zeta - sqrt(2)) > 1e-6} {
        lappend failures "two-pole loop: second pole $got, zeta $zeta, expected $second and [expr {sqrt(2)}]"
    }
    if {[wave::two_pole 4e-9 50e6] ne ""} {
        lappend failures "two-pole loop: a loop found below its crossover"
    }
    foreach failure $failures {
        puts stderr "waveform test: $failure"
    }
    return [expr {![llength $failures]}]
}

if {[info exists argv0] && [file tail $argv0] eq "waveform.tcl"} {
    if {$argv ne "test"} {
        wave::fail "usage: waveform.tcl test"
    }
    exit [expr {![wave::test]}]
}
