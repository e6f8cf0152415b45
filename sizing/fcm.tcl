package require Tcl 8.6

namespace eval fcm {
    variable state 1
    variable epsilon 0.05
    variable limit 300
    variable tolerance 1e-10
    variable apart 1e-6
}

source [file join [file dirname [info script]] select.tcl]
source [file join [file dirname [info script]] estimate.tcl]

# RANDOM NUMBERS
# Park and Miller's minimal standard generator, so that a seed gives the same
# sequence on every Tcl build and no other user of rand() disturbs it.
proc fcm::reseed {seed} {
    variable state
    set state [expr {$seed % 2147483647}]
    if {$state == 0} {
        set state 1
    }
}

proc fcm::uniform {} {
    variable state
    set state [expr {($state * 48271) % 2147483647}]
    return [expr {double($state) / 2147483647.0}]
}

# NORMALISATION
proc fcm::normalise {points ranges} {
    set result {}
    foreach point $points {
        set row {}
        foreach x $point range $ranges {
            lassign $range least greatest
            lappend row [expr {(double($x) - $least) / (double($greatest) - $least)}]
        }
        lappend result $row
    }
    return $result
}

# DISTANCES
proc fcm::distance2 {a b} {
    set sum 0.0
    foreach x $a y $b {
        set sum [expr {$sum + (double($x) - $y) * (double($x) - $y)}]
    }
    if {$sum == Inf} {
        error "distance overflows between {$a} and {$b}"
    }
    return $sum
}

proc fcm::nearest {point centres} {
    set best 0
    set least Inf
    set j 0
    foreach centre $centres {
        set d2 [distance2 $point $centre]
        if {$d2 < $least} {
            set least $d2
            set best $j
        }
        incr j
    }
    return [list $best $least]
}

# MEMBERSHIPS
# Weights are exp(-e ln d) taken relative to the nearest centre, so that a
# large exponent (m near 1) underflows to a crisp 0 instead of overflowing.
# A point on one or more centres shares its membership equally among them.
proc fcm::memberships {points centres m} {
    set exponent [expr {2.0 / ($m - 1.0)}]
    set count [llength $centres]
    set u {}
    foreach point $points {
        set squares {}
        set on {}
        set j 0
        foreach centre $centres {
            set d2 [distance2 $point $centre]
            if {$d2 == 0.0} {
                lappend on $j
            }
            lappend squares $d2
            incr j
        }

        set row [lrepeat $count 0.0]
        if {[llength $on]} {
            set share [expr {1.0 / [llength $on]}]
            foreach j $on {
                lset row $j $share
            }
        } else {
            set logs {}
            foreach d2 $squares {
                lappend logs [expr {0.5 * log($d2)}]
            }
            set least [tcl::mathfunc::min {*}$logs]
            set weights {}
            set total 0.0
            foreach logd $logs {
                set weight [expr {exp(-$exponent * ($logd - $least))}]
                lappend weights $weight
                set total [expr {$total + $weight}]
            }
            set j 0
            foreach weight $weights {
                lset row $j [expr {$weight / $total}]
                incr j
            }
        }
        lappend u $row
    }
    return $u
}

# CENTRES AND COST
proc fcm::update {points u m centres} {
    set next {}
    set j 0
    foreach centre $centres {
        set sum [lrepeat [llength $centre] 0.0]
        set total 0.0
        foreach point $points row $u {
            set weight [expr {pow([lindex $row $j], $m)}]
            if {$weight == 0.0} {
                continue
            }
            set total [expr {$total + $weight}]
            set k 0
            foreach x $point {
                lset sum $k [expr {[lindex $sum $k] + $weight * $x}]
                incr k
            }
        }
        if {$total == 0.0} {
            lappend next $centre
        } else {
            set moved {}
            foreach s $sum {
                lappend moved [expr {$s / $total}]
            }
            lappend next $moved
        }
        incr j
    }
    return $next
}

proc fcm::cost {points centres u m} {
    set cost 0.0
    foreach point $points row $u {
        foreach centre $centres value $row {
            if {$value > 0.0} {
                set cost [expr {$cost + pow($value, $m) * [distance2 $point $centre]}]
            }
        }
    }
    return $cost
}

proc fcm::shift {a b} {
    set most 0.0
    foreach p $a q $b {
        foreach x $p y $q {
            set most [expr {max($most, abs($x - $y))}]
        }
    }
    return $most
}

# K-MEANS++ SEEDING
proc fcm::seed {points count seed} {
    reseed $seed
    set size [llength $points]
    if {$count < 1 || $count > $size} {
        error "cannot seed $count centres on $size points"
    }
    set chosen [list [expr {int([uniform] * $size)}]]
    while {[llength $chosen] < $count} {
        set squares {}
        set total 0.0
        foreach point $points {
            set least Inf
            foreach index $chosen {
                set least [expr {min($least, [distance2 $point [lindex $points $index]])}]
            }
            lappend squares $least
            set total [expr {$total + $least}]
        }

        # Every point already on a centre: take the lowest index not chosen
        if {$total == 0.0} {
            for {set i 0} {$i < $size} {incr i} {
                if {$i ni $chosen} {
                    lappend chosen $i
                    break
                }
            }
            continue
        }

        set target [expr {[uniform] * $total}]
        set running 0.0
        set pick -1
        set i 0
        foreach d2 $squares {
            if {$d2 > 0.0} {
                set running [expr {$running + $d2}]
                set pick $i
                if {$running >= $target} {
                    break
                }
            }
            incr i
        }
        lappend chosen $pick
    }
    return $chosen
}

# FUZZY C-MEANS AND K-MEANS
proc fcm::fuzzy {points centres m} {
    variable limit
    variable tolerance
    for {set iteration 1} {$iteration <= $limit} {incr iteration} {
        set u [memberships $points $centres $m]
        set next [update $points $u $m $centres]
        set moved [shift $centres $next]
        set centres $next
        if {$moved < $tolerance} {
            break
        }
    }
    set u [memberships $points $centres $m]
    return [dict create centres $centres u $u cost [cost $points $centres $u $m] \
        iterations [expr {min($iteration, $limit)}]]
}

proc fcm::crisp {points centres} {
    set u {}
    foreach point $points {
        set row [lrepeat [llength $centres] 0.0]
        lset row [lindex [nearest $point $centres] 0] 1.0
        lappend u $row
    }
    return $u
}

proc fcm::kmeans {points centres} {
    variable limit
    set u {}
    for {set iteration 1} {$iteration <= $limit} {incr iteration} {
        set next [crisp $points $centres]
        if {$next eq $u} {
            break
        }
        set u $next
        set centres [update $points $u 1.0 $centres]
    }
    return [dict create centres $centres u $u cost [cost $points $centres $u 1.0] \
        iterations [expr {min($iteration, $limit)}]]
}

# Centres closer than apart in normalised units count as one
proc fcm::distinct {centres} {
    variable apart
    set kept {}
    foreach centre $centres {
        set new 1
        foreach other $kept {
            if {[distance2 $centre $other] < $apart * $apart} {
                set new 0
                break
            }
        }
        if {$new} {
            lappend kept $centre
        }
    }
    return [llength $kept]
}

# ALLOCATION
# Each point goes to its highest membership, ties to the lowest index, and
# clusters left empty are dropped.
proc fcm::allocate {u} {
    set allocation {}
    foreach row $u {
        set best 0
        set j 0
        foreach value $row {
            if {$value > [lindex $row $best]} {
                set best $j
            }
            incr j
        }
        lappend allocation $best
    }

    set kept [lsort -integer -unique $allocation]
    set clusters {}
    foreach j $kept {
        lappend clusters [lsearch -all -exact $allocation $j]
    }
    set renumbered {}
    foreach j $allocation {
        lappend renumbered [lsearch -exact $kept $j]
    }
    return [dict create kept $kept allocation $renumbered clusters $clusters]
}

# CLUSTER COUNT
# The count rises from 1 while each added cluster lowers J_m by at least
# epsilon of the one-cluster cost, up to floor(sqrt(N)). The drop is taken
# against J_1 and not against the previous cost, because with m = 2 the cost
# falls by about 1/c per added centre even where centres coincide, so a drop
# against the previous cost never stops before the cap. A count whose centres
# run together adds no cluster and stops the rise too, because allocation
# among coinciding centres would follow rounding noise.
proc fcm::rising {costs} {
    variable epsilon
    set first [lindex $costs 0]
    if {$first == 0.0} {
        return 0
    }
    return [expr {([lindex $costs end-1] - [lindex $costs end]) / $first >= $epsilon}]
}

proc fcm::cluster {points m seed {method fuzzy}} {
    set size [llength $points]
    if {$size == 0} {
        error "no points to cluster"
    }
    set cap 1
    while {($cap + 1) * ($cap + 1) <= $size} {
        incr cap
    }

    set costs {}
    for {set count 1} {$count <= $cap} {incr count} {
        set centres {}
        foreach index [seed $points $count $seed] {
            lappend centres [lindex $points $index]
        }
        if {$method eq "fuzzy"} {
            set run [fuzzy $points $centres $m]
        } else {
            set run [kmeans $points $centres]
        }
        lappend costs [dict get $run cost]
        if {[distinct [dict get $run centres]] < $count} {
            break
        }
        if {$count > 1 && ![rising $costs]} {
            break
        }
        set chosen $run
    }

    set allocated [allocate [dict get $chosen u]]
    set kept [dict get $allocated kept]
    set centres {}
    foreach j $kept {
        lappend centres [lindex [dict get $chosen centres] $j]
    }
    set u {}
    foreach row [dict get $chosen u] {
        set part {}
        foreach j $kept {
            lappend part [lindex $row $j]
        }
        lappend u $part
    }
    return [dict create count [llength $kept] costs $costs centres $centres u $u \
        allocation [dict get $allocated allocation] clusters [dict get $allocated clusters]]
}

# COMMAND LINE
namespace eval fcm::cli {}

proc fcm::cli::number {value what} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} x]
            || !($x > -Inf && $x < Inf)} {
        error "$what is not a finite number: '$value'"
    }
    return $x
}

proc fcm::cli::integer {value what} {
    if {![string is entier -strict $value]} {
        error "$what is not an integer: '$value'"
    }
    return [expr {$value}]
}

proc fcm::cli::vector {value what} {
    if {[catch {llength $value} size] || $size == 0} {
        error "$what is not a non-empty list"
    }
    set result {}
    set i 0
    foreach x $value {
        lappend result [number $x "$what\[$i\]"]
        incr i
    }
    return $result
}

proc fcm::cli::matrix {value what {width {}}} {
    if {[catch {llength $value} size] || $size == 0} {
        error "$what is not a non-empty list of rows"
    }
    set result {}
    set i 0
    foreach row $value {
        set row [vector $row "$what\[$i\]"]
        if {$width eq ""} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            error "$what\[$i\] has [llength $row] values, not $width"
        }
        lappend result $row
        incr i
    }
    return $result
}

proc fcm::cli::key {input name} {
    if {![dict exists $input $name]} {
        error "input has no key '$name'"
    }
    return [dict get $input $name]
}

proc fcm::cli::exponent {input} {
    set m [number [key $input m] m]
    if {$m <= 1.0} {
        error "m must be greater than 1: $m"
    }
    return $m
}

proc fcm::cli::points {input} {
    set data [matrix [key $input data] data]
    set ranges [matrix [key $input ranges] ranges 2]
    if {[llength $ranges] != [llength [lindex $data 0]]} {
        error "ranges gives [llength $ranges] variables, data [llength [lindex $data 0]]"
    }
    foreach range $ranges {
        lassign $range least greatest
        if {!($least < $greatest)} {
            error "range {$range} is empty"
        }
    }
    set i 0
    foreach point $data {
        foreach x $point range $ranges {
            lassign $range least greatest
            if {$x < $least || $x > $greatest} {
                error "data\[$i\] value $x lies outside its range {$range}"
            }
        }
        incr i
    }
    return [fcm::normalise $data $ranges]
}

proc fcm::cli::indices {value what size} {
    if {[catch {llength $value} count] || $count == 0} {
        error "$what is not a non-empty list"
    }
    set result {}
    foreach index $value {
        set index [integer $index $what]
        if {$index < 0 || $index >= $size} {
            error "$what holds $index, outside 0 to [expr {$size - 1}]"
        }
        lappend result $index
    }
    return $result
}

proc fcm::cli::senses {input count} {
    set senses [key $input senses]
    if {[llength $senses] != $count} {
        error "senses gives [llength $senses] senses for $count objectives"
    }
    foreach sense $senses {
        if {$sense ni {max min}} {
            error "sense '$sense' is neither max nor min"
        }
    }
    return $senses
}

proc fcm::cli::passes {value what} {
    set result {}
    set i 0
    foreach list $value {
        set row {}
        foreach x $list {
            if {$x ni {0 1}} {
                error "$what\[$i\] holds '$x', not 0 or 1"
            }
            lappend row $x
        }
        lappend result $row
        incr i
    }
    return $result
}

# JSON OUTPUT
proc fcm::cli::real {x} {
    return [format %.17g $x]
}

proc fcm::cli::sequence {items {element {}}} {
    if {$element ne ""} {
        set items [lmap item $items {$element $item}]
    }
    return "\[[join $items ,]\]"
}

proc fcm::cli::reals {values} {
    return [sequence $values real]
}

proc fcm::cli::rows {rows} {
    return [sequence $rows reals]
}

proc fcm::cli::ints {values} {
    return [sequence $values]
}

proc fcm::cli::lists {lists} {
    return [sequence $lists ints]
}

proc fcm::cli::object {pairs} {
    set parts {}
    foreach {name value} $pairs {
        lappend parts "\"$name\": $value"
    }
    return "{[join $parts {, }]}"
}

# MODES
proc fcm::cli::memberships {input} {
    set m [exponent $input]
    set data [matrix [key $input data] data]
    set centres [matrix [key $input centres] centres [llength [lindex $data 0]]]
    return [object [list u [rows [fcm::memberships $data $centres $m]]]]
}

proc fcm::cli::seed {input} {
    set data [matrix [key $input data] data]
    set count [integer [key $input count] count]
    set seed [integer [key $input seed] seed]
    if {$seed < 1} {
        error "seed must be a positive integer: $seed"
    }
    return [object [list indices [ints [fcm::seed $data $count $seed]]]]
}

proc fcm::cli::allocate {input} {
    set u [matrix [key $input u] u]
    set allocated [fcm::allocate $u]
    return [object [list allocation [ints [dict get $allocated allocation]] \
        clusters [lists [dict get $allocated clusters]]]]
}

proc fcm::cli::select {input} {
    set objectives [matrix [key $input objectives] objectives]
    set senses [senses $input [llength [lindex $objectives 0]]]
    set clusters {}
    foreach cluster [key $input clusters] {
        lappend clusters [indices $cluster clusters [llength $objectives]]
    }
    return [object [list representatives [ints [select::representatives $clusters $objectives $senses]]]]
}

proc fcm::cli::cluster {input} {
    set points [points $input]
    set m 2.0
    if {[dict exists $input m]} {
        set m [exponent $input]
    }
    set seed 1
    if {[dict exists $input seed]} {
        set seed [integer [dict get $input seed] seed]
        if {$seed < 1} {
            error "seed must be a positive integer: $seed"
        }
    }
    set method fuzzy
    if {[dict exists $input method]} {
        set method [dict get $input method]
        if {$method ni {fuzzy kmeans}} {
            error "method '$method' is neither fuzzy nor kmeans"
        }
    }

    set result [fcm::cluster $points $m $seed $method]
    set pairs [list count [dict get $result count] costs [reals [dict get $result costs]] \
        centres [rows [dict get $result centres]] u [rows [dict get $result u]] \
        allocation [ints [dict get $result allocation]] clusters [lists [dict get $result clusters]]]
    if {[dict exists $input objectives]} {
        set objectives [matrix [dict get $input objectives] objectives]
        if {[llength $objectives] != [llength $points]} {
            error "objectives has [llength $objectives] rows for [llength $points] candidates"
        }
        set senses [senses $input [llength [lindex $objectives 0]]]
        lappend pairs representatives \
            [ints [select::representatives [dict get $result clusters] $objectives $senses]]
    }
    return [object $pairs]
}

proc fcm::cli::estimate {input} {
    set points [points $input]
    set size [llength $points]
    set representatives [indices [key $input representatives] representatives $size]
    if {[llength [lsort -unique $representatives]] != [llength $representatives]} {
        error "representatives holds an index twice"
    }
    set passes [passes [key $input passes] passes]
    if {[llength $passes] != [llength $representatives]} {
        error "passes gives [llength $passes] lists for [llength $representatives] representatives"
    }
    set yields {}
    set variances {}
    foreach list $passes {
        lappend yields [estimate::yield $list]
        lappend variances [estimate::variance $list]
    }

    if {[dict exists $input allocation]} {
        set allocation [indices [dict get $input allocation] allocation [llength $representatives]]
        if {[llength $allocation] != $size} {
            error "allocation has [llength $allocation] entries for $size candidates"
        }
        set u {}
        foreach j $allocation {
            set row [lrepeat [llength $representatives] 0.0]
            lset row $j 1.0
            lappend u $row
        }
    } else {
        set m 2.0
        if {[dict exists $input m]} {
            set m [exponent $input]
        }
        set u [estimate::memberships $points $representatives $m]
    }
    set estimates [estimate::weighted $u $yields]

    set pairs [list yield [reals $yields] variance [reals $variances] u [rows $u] \
        estimate [reals $estimates] reduction [real [estimate::reduction [llength $representatives] $size]]]
    if {[dict exists $input full]} {
        set full [vector [dict get $input full] full]
        if {[llength $full] != $size} {
            error "full has [llength $full] yields for $size candidates"
        }
        lappend pairs rms_error [real [estimate::rms $estimates $full]]
    }
    return [object $pairs]
}

proc fcm::cli::main {arguments} {
    set modes {memberships seed cluster allocate select estimate}
    if {[llength $arguments] != 1 || [lindex $arguments 0] ni $modes} {
        puts stderr "usage: tclsh sizing/fcm.tcl [join $modes |] < input.json"
        exit 2
    }
    if {[catch {
        package require json
        set text [read stdin]
        if {[string trim $text] eq ""} {
            error "no input on standard input"
        }
        if {[catch {json::json2dict $text} input]} {
            error "input is not JSON: $input"
        }
        if {[catch {dict size $input}]} {
            error "input is not a JSON object"
        }
        puts [[lindex $arguments 0] $input]
    } message]} {
        puts stderr "fcm: $message"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    fcm::cli::main $::argv
}
