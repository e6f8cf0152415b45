package require Tcl 8.6

set sizing_dir [file dirname [file normalize [info script]]]
foreach file {variables.tcl fcm.tcl deck.tcl workers.tcl nsga.tcl} {
    source [file join $sizing_dir $file]
}
source [file join [file dirname $sizing_dir] benches ota_judge.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits_file signoff/ota.limits.toml
    variable nominal tt
    variable m 2.0
    variable objectives {fom gain}
    variable failed 100.0         ;# violation of a candidate with no figures

    # Table 2 of the FUZYE paper, in V
    variable headroom 0.070
    variable overdrive {n 0.050 p 0.100}

    # First OTA's noise in the dsm2 system study's budget, in uV rms at the
    # modulator input, and the first integrator's feedback factor Ci1 / (Ci1 + Cs1)
    variable noise_budget 35.0
    variable noise_corner ss_1v62_125
    variable beta [expr {3.456 / (3.456 + 0.216)}]
    variable fs 2.048e6
    variable band 8e3

    # The nominal check runs at tt and where the corner sweep puts each
    # binding row's least figure: ff_1v62_m40 for pm, ss_1v62_125 for gain,
    # ugf and noise. margin is the phase margin in deg kept over the pm row
    # for the capacitance that the layout adds at the cascode nodes.
    variable settings {
        population 64 generations 30 samples 40 corners {} seed 1 j 0 batch 8
        check {tt ff_1v62_m40 ss_1v62_125} margin 4.0 start designs/ota_sizes.tcl
    }
    variable cells {}
}

proc flow::say {dir line} {
    puts $line
    flush stdout
    set fd [open [file join $dir progress.txt] a]
    puts $fd $line
    close $fd
}

proc flow::save {path value} {
    set fd [open $path.tmp w]
    puts -nonewline $fd $value
    close $fd
    file rename -force $path.tmp $path
}

proc flow::load {path} {
    set fd [open $path]
    set value [read $fd]
    close $fd
    return $value
}

# SPECIFICATION
# The yield row's corners, samples and bar, and the limits of gain, ugf and pm
proc flow::yield_row {} {
    variable root
    variable limits_file
    set text [flow::load [file join $root $limits_file]]
    set at [string first {name = "yield"} $text]
    if {$at < 0} {
        error "flow: $limits_file has no yield row"
    }
    set row [string range $text $at end]
    set next [string first {[[spec]]} $row]
    if {$next > 0} {
        set row [string range $row 0 $next]
    }
    if {![regexp {\nmin\s*=\s*([0-9.]+)} $row -> bar]
            || ![regexp {\nsamples\s*=\s*(\d+)} $row -> samples]
            || ![regexp {\ncorners\s*=\s*\[([^\]]*)\]} $row -> list]} {
        error "flow: cannot read the yield row of $limits_file"
    }
    set corners [regexp -all -inline {[A-Za-z0-9_]+} $list]
    return [dict create bar $bar samples $samples corners $corners]
}

proc flow::limits {} {
    variable root
    variable limits_file
    return [ota::read_limits [file join $root $limits_file]]
}

# SIZES
proc flow::hand_values {{path designs/ota_sizes.tcl}} {
    variable root
    set path [file join $root $path]
    if {![file exists $path]} {
        error "flow: no sizes file $path"
    }
    set sizes [namespace eval :: [list apply {{path} {source $path; return $sizes}} $path]]
    set values {}
    foreach variable $::variables {
        lassign $variable device size
        lappend values [dict get $sizes $device $size]
    }
    return [list $sizes $values]
}

proc flow::sizes {base values} {
    foreach variable $::variables value $values {
        lassign $variable device size
        dict set base $device $size $value
    }
    return $base
}

proc flow::point {values} {
    return [lindex [fcm::normalise [list $values] [sizing::ranges $::variables]] 0]
}

proc flow::values {point} {
    set values {}
    foreach variable $::variables x $point {
        lassign $variable device size least greatest
        lappend values [sizing::snap $variable [expr {$least + $x * ($greatest - $least)}]]
    }
    return $values
}

# The judge's figures of one fixture, with the heaviest load the bench names
proc flow::derived {figures bench} {
    foreach {load cload phase} [dict get $bench loads] {
        if {$load eq $ota::heaviest} {
            dict set figures cload_${load}_pf [expr {[string map {p {}} $cload]}]
        }
    }
    return [ota::derive $figures]
}

# JUDGEMENT AT THE NOMINAL CORNER
# Returns the OTA's figures, its objectives and its violation, the sum of
# every shortfall divided by its limit. The in-band noise at the modulator
# input is the OTA's in-band input noise with its white part replaced by
# the white floor sampled at the end of the integrating phase, folded into
# the band: n^2 = N_band^2 - w^2 B + w^2 (pi/2) beta ugf / OSR.
proc flow::judge {figures bench limits vdd} {
    variable settings
    variable failed
    variable headroom
    variable overdrive
    variable noise_budget
    variable beta
    variable fs
    variable band
    if {[dict exists $figures reason]} {
        return [dict create violation $failed problems [list [dict get $figures reason]] fom 0.0 gain_db 0.0]
    }
    set derived [flow::derived $figures $bench]
    set violation 0.0
    set problems {}
    dict set limits pm [expr {[dict get $limits pm] + [dict get $settings margin]}]
    foreach {name figure} {gain gain_db ugf ugf_mhz pm pm_deg} {
        set limit [dict get $limits $name]
        set value [dict get $derived $figure]
        if {$value < $limit} {
            set violation [expr {$violation + ($limit - $value) / abs($limit)}]
            lappend problems "$figure [format %.4g $value] under $limit"
        }
    }
    set offset [expr {abs([dict get $derived vocm_mv] - 500.0 * $vdd)}]
    if {$offset > $ota::vocm_window} {
        set violation [expr {$violation + ($offset - $ota::vocm_window) / $ota::vocm_window}]
        lappend problems "vocm [format %.1f $offset] mV off VDD/2"
    }

    set k 0
    foreach {path type} $deck::devices {
        incr k
        set sat [dict get $figures sat$k]
        set ov [dict get $figures ov$k]
        set least [dict get $overdrive $type]
        if {$sat < $headroom} {
            set violation [expr {$violation + ($headroom - $sat) / $headroom}]
            lappend problems "$path Vds - Vdsat [format %.0f [expr {1000 * $sat}]] mV"
        }
        if {$ov < $least} {
            set violation [expr {$violation + ($least - $ov) / $least}]
            lappend problems "$path Vgs - Vth [format %.0f [expr {1000 * $ov}]] mV"
        }
    }

    set white [expr {[dict get $figures white_nv] * 1e-9}]
    set inband [expr {[dict get $figures noise_uv] * 1e-6}]
    set bandwidth [expr {acos(-1) / 2.0 * $beta * [dict get $figures ugf_${deck::noise_load}_hz]}]
    set power [expr {$inband * $inband - $white * $white * $band
        + $white * $white * $bandwidth * 2.0 * $band / $fs}]
    set noise [expr {1e6 * sqrt(max(0.0, $power))}]
    dict set derived noise_uv $noise
    if {$noise > $noise_budget} {
        set violation [expr {$violation + ($noise - $noise_budget) / $noise_budget}]
        lappend problems "noise [format %.1f $noise] uV over $noise_budget"
    }
    return [dict merge $derived [dict create violation $violation problems $problems]]
}

# One mismatch sample: 1 or 0, as ota_mc's judge
proc flow::sample_pass {figures bench limits vdd} {
    if {[dict exists $figures reason]} {
        return 0
    }
    return [lindex [ota::pass [flow::derived $figures $bench] $limits $vdd] 0]
}

# DECKS
proc flow::cells {id sizes dir} {
    variable cells
    if {![dict exists $cells $id]} {
        set text [deck::prefixed [deck::cells $sizes [file join $dir $id]] $id]
        dict set cells $id "$text\n[deck::fixture $id [deck::bench]]"
    }
    return [dict get $cells $id]
}

proc flow::build_nominal {corner sizes_of dir units} {
    set text ""
    set fixtures {}
    foreach id $units {
        append text [flow::cells $id [dict get $sizes_of $id] [file join [file dirname $dir] cells]]
        lappend fixtures x$id $id ${id}_fixture
    }
    set bench [deck::bench]
    deck::folder $dir [deck::text "yield flow: [llength $units] candidates at $corner" \
        $corner 1 0 $bench $fixtures 1 1] $text
}

# A deck of samples takes the number of its first sample as its seed, so a
# half rerun after a failure draws afresh, and sample k alone draws as
# signoff's sample k.
proc flow::build_samples {corner id sizes dir units} {
    set seed [scan [lindex $units 0] s%d]
    set fixtures {}
    foreach unit $units {
        lappend fixtures x$unit $unit ${id}_fixture
    }
    deck::folder $dir [deck::text "yield flow: [llength $units] mismatch samples of $id at $corner" \
        $corner $seed 1 [deck::bench] $fixtures 0 0] \
        [flow::cells $id $sizes [file join [file dirname [file dirname $dir]] cells]]
}

# Figures of candidates without mismatch at each corner named, a dict
# corner -> id -> figures or reason. Every corner's decks go to the workers
# together.
proc flow::checked {dir candidates corners} {
    variable settings
    set batch [dict get $settings batch]
    set sizes_of {}
    set ids {}
    foreach candidate $candidates {
        dict set sizes_of [dict get $candidate id] [dict get $candidate sizes]
        lappend ids [dict get $candidate id]
    }
    set batches {}
    set keys {}
    foreach corner $corners {
        for {set at 0} {$at < [llength $ids]} {incr at $batch} {
            set units [lrange $ids $at [expr {$at + $batch - 1}]]
            lappend batches [dict create dir [file join $dir $corner [lindex $units 0]] units $units \
                names [deck::names [deck::bench] 1 1] \
                build [list flow::build_nominal $corner $sizes_of]]
            lappend keys $corner
        }
    }
    set merged [dict create]
    foreach corner $corners {
        dict set merged $corner {}
    }
    foreach corner $keys found [workers::batches $batches [dict get $settings j]] {
        dict set merged $corner [dict merge [dict get $merged $corner] $found]
    }
    return $merged
}

proc flow::nominal {dir candidates corner} {
    return [dict get [flow::checked $dir $candidates [list $corner]] $corner]
}

# JUDGEMENT AT THE CHECK CORNERS
# The objectives are read at the nominal corner. The violation is summed
# over the corners, each problem names its corner, and pm_at keeps the
# phase margin of each corner for the reports.
proc flow::judge_corners {found id bench limits} {
    variable nominal
    if {![dict exists $found $nominal]} {
        error "flow: the check corners must hold the nominal corner $nominal"
    }
    set violation 0.0
    set problems {}
    set pm_at {}
    dict for {corner figures_of} $found {
        if {![dict exists $figures_of $id]} {
            set figures [dict create reason "no figures at $corner"]
        } else {
            set figures [dict get $figures_of $id]
        }
        set vdd [dict get [corners::corner $corner] vdd]
        set judged [flow::judge $figures $bench $limits $vdd]
        set violation [expr {$violation + [dict get $judged violation]}]
        foreach problem [dict get $judged problems] {
            lappend problems "$corner: $problem"
        }
        if {$corner eq $nominal} {
            set out $judged
        }
        if {[dict exists $judged pm_deg]} {
            dict set pm_at $corner [dict get $judged pm_deg]
        }
    }
    dict set out violation $violation
    dict set out problems $problems
    dict set out pm_at $pm_at
    return $out
}

# Monte Carlo of candidates at the yield row's corners. Returns a dict
# id -> corner -> list of passes, and a dict id -> corner -> reason for each
# corner where a sample printed no figure. Such a sample counts as a fail.
proc flow::montecarlo {dir candidates} {
    variable settings
    set samples [dict get $settings samples]
    set units {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend units [format s%02d $k]
    }
    set bench [deck::bench]
    set limits [flow::limits]
    set batches {}
    set keys {}
    foreach candidate $candidates {
        set id [dict get $candidate id]
        foreach corner [dict get $settings corners] {
            lappend batches [dict create dir [file join $dir mc $id $corner] units $units \
                names [deck::names $bench 0 0] \
                build [list flow::build_samples $corner $id [dict get $candidate sizes]]]
            lappend keys $id $corner
        }
    }
    set passes {}
    set reasons {}
    foreach {id corner} $keys found [workers::batches $batches [dict get $settings j]] {
        set vdd [dict get [corners::corner $corner] vdd]
        set list {}
        set missing {}
        foreach unit $units {
            if {![dict exists $found $unit]} {
                dict set found $unit reason "no deck ran"
            }
            set figures [dict get $found $unit]
            if {[dict exists $figures reason]} {
                lappend missing "$unit [dict get $figures reason]"
            }
            lappend list [flow::sample_pass $figures $bench $limits $vdd]
        }
        dict set passes $id $corner $list
        if {[llength $missing]} {
            dict set reasons $id $corner "[llength $missing] of [llength $units] samples printed no figures, first [lindex $missing 0]"
        }
    }
    return [list $passes $reasons]
}

# Yield of a candidate with its own samples: the least over the corners,
# with the variance, the corner and any reason of that corner. A corner
# without samples has yield 0.
proc flow::own_yield {passes {reasons {}}} {
    if {![dict size $passes]} {
        error "flow: no corner to take a yield at"
    }
    set least Inf
    dict for {corner list} $passes {
        set reason ""
        if {[dict exists $reasons $corner]} {
            set reason [dict get $reasons $corner]
        }
        if {![llength $list]} {
            set y 0.0
            set variance 0.0
            if {$reason eq ""} {
                set reason "no samples"
            }
        } else {
            set y [estimate::yield $list]
            set variance [estimate::variance $list]
        }
        if {$y < $least} {
            set least $y
            set found [list $y $variance $corner $reason]
        }
    }
    return $found
}

# ONE GENERATION
# The five steps on the new candidates: nominal check, clustering of the
# feasible ones, representatives, their Monte Carlo, and the weighted yield.
proc flow::evaluate {dir candidates generation} {
    variable m
    variable settings
    set bench [deck::bench]
    set limits [flow::limits]

    set found [flow::checked $dir $candidates [dict get $settings check]]
    set feasible {}
    set index 0
    foreach candidate $candidates {
        set judged [flow::judge_corners $found [dict get $candidate id] $bench $limits]
        dict set candidate judged $judged
        dict set candidate violation [dict get $judged violation]
        if {[dict get $judged violation] > 0} {
            dict set candidate yield [expr {-[dict get $judged violation]}]
            dict set candidate source infeasible
        } else {
            lappend feasible $index
        }
        lset candidates $index $candidate
        incr index
    }

    set record [dict create feasible [llength $feasible] clusters 0 representatives {} runs 0]
    if {[llength $feasible]} {
        set points {}
        set objectives {}
        foreach i $feasible {
            set candidate [lindex $candidates $i]
            lappend points [flow::point [dict get $candidate values]]
            lappend objectives [list [dict get $candidate judged fom] [dict get $candidate judged gain_db]]
        }
        set clustered [fcm::cluster $points $m [expr {[dict get $settings seed] + $generation}]]
        set clusters [dict get $clustered clusters]
        set chosen [select::representatives $clusters $objectives {max max}]
        set picked [lmap k $chosen {lindex $candidates [lindex $feasible $k]}]
        lassign [flow::montecarlo $dir $picked] passes reasons
        set yields {}
        foreach k $chosen {
            set i [lindex $feasible $k]
            set candidate [lindex $candidates $i]
            set id [dict get $candidate id]
            set own [dict get $passes $id]
            set why [expr {[dict exists $reasons $id] ? [dict get $reasons $id] : {}}]
            lassign [flow::own_yield $own $why] y variance
            dict set candidate passes $own
            dict set candidate reasons $why
            dict set candidate variance $variance
            lset candidates $i $candidate
            lappend yields $y
        }
        set u [estimate::memberships $points $chosen $m]
        set k 0
        foreach y [estimate::weighted $u $yields] {
            set i [lindex $feasible $k]
            set candidate [lindex $candidates $i]
            dict set candidate yield $y
            dict set candidate source [expr {$k in $chosen ? "montecarlo" : "weighted"}]
            lset candidates $i $candidate
            incr k
        }
        dict set record clusters [llength $clusters]
        dict set record cluster_sets [lmap cluster $clusters {lmap k $cluster {dict get [lindex $candidates [lindex $feasible $k]] id}}]
        dict set record representatives [lmap k $chosen {dict get [lindex $candidates [lindex $feasible $k]] id}]
        dict set record runs [llength $chosen]
        dict set record feasible_ids [lmap i $feasible {dict get [lindex $candidates $i] id}]
        dict set record points $points
        dict set record u $u
    }
    return [list $candidates $record]
}

# SEARCH
proc flow::member {candidate} {
    return [dict merge $candidate [dict create point [flow::point [dict get $candidate values]] \
        objectives [list [dict get $candidate judged fom] [dict get $candidate judged gain_db] \
        [dict get $candidate yield]]]]
}

proc flow::best_line {population bar} {
    set best ""
    foreach candidate $population {
        if {[dict get $candidate violation] > 0 || [dict get $candidate yield] < $bar} continue
        if {$best eq "" || [dict get $candidate judged fom] > [dict get $best judged fom]} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        return "none"
    }
    return "[format %.1f [dict get $best judged fom]] ([dict get $best id], yield [format %.3f [dict get $best yield]] [dict get $best source])"
}

proc flow::run {dir options} {
    variable settings
    variable root
    variable nominal
    set row [flow::yield_row]
    dict set settings samples [dict get $row samples]
    dict set settings corners [dict get $row corners]
    dict set settings j [workers::cores]
    set settings [dict merge $settings $options]
    foreach key {population generations samples seed j batch} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "flow: -$key must be a positive count, not $value"
        }
    }
    if {![string is double -strict [dict get $settings margin]] || [dict get $settings margin] < 0} {
        error "flow: -margin must be a phase margin in deg, not [dict get $settings margin]"
    }
    foreach corner [concat [dict get $settings corners] [dict get $settings check]] {
        corners::corner $corner
    }
    if {$nominal ni [dict get $settings check]} {
        error "flow: the check corners must hold the nominal corner $nominal"
    }
    if {![llength [dict get $settings start]]} {
        error "flow: -start must name at least one sizes file"
    }
    set starts [lmap path [dict get $settings start] {lindex [flow::hand_values $path] 1}]
    file mkdir $dir
    workers::ngspice

    set state_path [file join $dir state.tcl]
    lassign [flow::hand_values] base
    if {[file exists $state_path]} {
        set state [flow::load $state_path]
        foreach key {population seed samples corners batch check margin start} {
            set was [expr {[dict exists $state settings $key] ? [dict get $state settings $key] : "(none)"}]
            if {$was ne [dict get $settings $key]} {
                error "flow: $dir was run with -$key $was, not [dict get $settings $key]"
            }
        }
        dict set state settings j [dict get $settings j]
        set base [dict get $state base]
        set workers::cost [dict get $state cost]
        nsga::reseed 1
        set nsga::state [dict get $state random]
        set population [dict get $state population]
        set generation [dict get $state generation]
        flow::say $dir "resumed after generation $generation"
    } else {
        set generation 0
        set population {}
        nsga::reseed [dict get $settings seed]
        set load [flow::load_probe $dir]
        set state [dict create settings $settings base $base history {} load $load]
    }

    set size [dict get $settings population]
    set bar [dict get $row bar]
    while {$generation < [dict get $settings generations]} {
        incr generation
        set gdir [file join $dir [format gen%02d $generation]]
        file delete -force $gdir
        set before $workers::cost
        set started [clock milliseconds]

        if {$generation == 1} {
            set points [lmap values $starts {flow::point $values}]
            while {[llength $points] < $size} {
                set point {}
                foreach variable $::variables {
                    lappend point [nsga::uniform]
                }
                lappend points $point
            }
        } else {
            set points [nsga::offspring [nsga::rank $population] $size]
        }
        set candidates {}
        set k 0
        foreach point $points {
            set values [flow::values $point]
            lappend candidates [dict create id [format g%02dc%02d $generation $k] values $values \
                sizes [flow::sizes $base $values]]
            incr k
        }

        lassign [flow::evaluate $gdir $candidates $generation] candidates record
        flow::save [file join $gdir evaluated.tcl] [list candidates $candidates record $record]
        set members [lmap candidate $candidates {flow::member $candidate}]
        set population [nsga::survivors [concat $population $members] $size]

        set spent [dict create]
        dict for {key value} $workers::cost {
            dict set spent $key [expr {$key eq "peak" ? $value : $value - [dict get $before $key]}]
        }
        dict set record cost $spent
        dict set record seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        dict set record best [flow::best_line $population $bar]
        dict set state history [concat [dict get $state history] [list $record]]
        dict set state generation $generation
        dict set state population $population
        dict set state random $nsga::state
        dict set state cost $workers::cost
        flow::save $state_path $state
        flow::say $dir [format "generation %2d: feasible %2d/%d, clusters %d, Monte Carlo runs %d (%d decks), best FoM at yield >= %s: %s" \
            $generation [dict get $record feasible] [llength $candidates] [dict get $record clusters] \
            [dict get $record runs] [expr {[dict get $record runs] * [llength [dict get $settings corners]]}] \
            $bar [dict get $record best]]
    }
    return $state
}

# MODEL LOADING
# One deck with the models and a resistor, to price a start of ngspice
proc flow::load_probe {dir} {
    variable nominal
    set probe [file join $dir load_probe]
    file delete -force $probe
    deck::folder $probe "* model loading alone\n[corners::header $nominal 1 0]R1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n" ""
    set before $workers::cost
    set status [workers::run [list $probe] 1]
    if {[dict get $status $probe] ne "ok"} {
        error "flow: the model loading probe failed: [dict get $status $probe]"
    }
    set core [expr {[dict get $workers::cost core] - [dict get $before core]}]
    set workers::cost $before
    return $core
}

# CHOICE
# Binding rows and vocm of one candidate at every sign-off corner, without
# mismatch, pm with the layout's margin, and its noise at the corner the
# budget is written for: a dict corner -> {pass problems derived}
proc flow::corner_check {dir candidate} {
    variable settings
    variable noise_corner
    variable noise_budget
    set bench [deck::bench]
    set limits [flow::limits]
    dict set limits pm [expr {[dict get $limits pm] + [dict get $settings margin]}]
    set id [dict get $candidate id]
    set sizes_of [dict create $id [dict get $candidate sizes]]
    set batches {}
    set names [corners::names]
    foreach corner $names {
        lappend batches [dict create dir [file join $dir corners $id $corner] units [list $id] \
            names [deck::names $bench 1 1] build [list flow::build_nominal $corner $sizes_of]]
    }
    set out {}
    foreach corner $names found [workers::batches $batches [dict get $settings j]] {
        set figures [dict get $found $id]
        if {[dict exists $figures reason]} {
            dict set out $corner [list 0 [list [dict get $figures reason]] {}]
            continue
        }
        set vdd [dict get [corners::corner $corner] vdd]
        set derived [flow::derived $figures $bench]
        lassign [ota::pass $derived $limits $vdd] pass problems
        if {$corner eq $noise_corner} {
            set noise [dict get [flow::judge $figures $bench $limits $vdd] noise_uv]
            dict set derived noise_uv $noise
            if {$noise > $noise_budget} {
                set pass 0
                lappend problems "noise [format %.1f $noise] uV over $noise_budget"
            }
        }
        dict set out $corner [list $pass $problems $derived]
    }
    return $out
}

proc flow::corner_summary {checks} {
    set least {}
    set failing {}
    dict for {corner check} $checks {
        lassign $check pass problems derived
        if {!$pass} {
            lappend failing "$corner ([join $problems {, }])"
        }
        foreach figure {gain_db ugf_mhz pm_deg fom} {
            if {![dict exists $derived $figure]} continue
            set value [dict get $derived $figure]
            if {![dict exists $least $figure] || $value < [lindex [dict get $least $figure] 0]} {
                dict set least $figure [list $value $corner]
            }
        }
    }
    return [list $failing $least]
}

proc flow::describe {label candidate own reasons checks} {
    set lines {}
    set judged [dict get $candidate judged]
    lappend lines [format "%s %s at the nominal corner: FoM %.1f MHz*pF/mA, gain %.2f dB, ugf %.2f MHz, pm %.1f deg, idd %.2f uA, noise %.1f uV" \
        $label [dict get $candidate id] [dict get $judged fom] [dict get $judged gain_db] \
        [dict get $judged ugf_mhz] [dict get $judged pm_deg] [dict get $judged idd_ua] [dict get $judged noise_uv]]
    if {[llength [dict get $judged problems]]} {
        lappend lines "  nominal misses: [join [dict get $judged problems] {, }]"
    }
    dict for {corner list} $own {
        set ok [expr [join $list +]]
        lappend lines [format "  Monte Carlo at %s: %d of %d pass, Y = %.3f, var = %.2e" $corner $ok \
            [llength $list] [estimate::yield $list] [estimate::variance $list]]
        if {[dict exists $reasons $corner]} {
            lappend lines "    [dict get $reasons $corner]"
        }
    }
    if {[llength $checks]} {
        lassign [flow::corner_summary $checks] failing least
        dict for {figure entry} $least {
            lappend lines [format "  least %s over %d corners: %.4g at %s" $figure [dict size $checks] {*}$entry]
        }
        dict for {corner check} $checks {
            if {[dict exists [lindex $check 2] noise_uv]} {
                lappend lines [format "  noise at the modulator input at %s: %.2f uV" $corner [dict get [lindex $check 2] noise_uv]]
            }
        }
        if {[llength $failing]} {
            lappend lines "  fails at: [join $failing {; }]"
        } else {
            lappend lines "  meets gain, ugf, pm with its margin and vocm at all [dict size $checks] corners"
        }
    }
    return $lines
}

# Candidates by falling FoM at the nominal corner, ties in their own order
proc flow::by_fom {candidates} {
    return [lsort -decreasing -command {apply {{a b} {
        set x [dict get $a judged fom]
        set y [dict get $b judged fom]
        expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
    }}} $candidates]
}

proc flow::choose {dir options} {
    variable settings
    variable nominal
    set state_path [file join $dir state.tcl]
    if {![file exists $state_path]} {
        error "flow: $dir holds no finished generation"
    }
    set state [flow::load $state_path]
    set settings [dict merge [dict get $state settings] $options]
    set bar [dict get [flow::yield_row] bar]
    set cdir [file join $dir choice]
    file delete -force $cdir
    set run [file tail [file normalize $dir]]

    set front {}
    foreach candidate [dict get $state population] {
        if {[dict get $candidate rank] == 0 && [dict get $candidate violation] == 0} {
            lappend front $candidate
        }
    }
    set front [flow::by_fom $front]

    lassign [flow::hand_values] hand_base hand_values
    set hand [dict create id hand values $hand_values sizes $hand_base]
    set vdd [dict get [corners::corner $nominal] vdd]
    set found [flow::nominal $cdir [list $hand] $nominal]
    dict set hand judged [flow::judge [dict get $found hand] [deck::bench] [flow::limits] $vdd]

    # Every front member and the file's design get their own samples at
    # the yield row's corners and a check at every sign-off corner.
    lassign [flow::montecarlo $cdir [concat $front [list $hand]]] passes reasons
    set lines [list "Choice of run $run after generation [dict get $state generation], [llength $front] feasible members on the first front, pm margin [dict get $settings margin] deg"]
    set chosen ""
    foreach candidate [concat $front [list $hand]] {
        set id [dict get $candidate id]
        set own [dict get $passes $id]
        set why [expr {[dict exists $reasons $id] ? [dict get $reasons $id] : {}}]
        set checks [flow::corner_check $cdir $candidate]
        set meets [expr {[lindex [flow::own_yield $own $why] 0] >= $bar
            && [llength [lindex [flow::corner_summary $checks] 0]] == 0}]
        if {$id eq "hand"} {
            set hand_meets $meets
            lappend lines {*}[flow::describe "designs/ota_sizes.tcl as it stood:" $candidate $own $why $checks]
            continue
        }
        if {$meets && $chosen eq ""} {
            set chosen $candidate
            lappend lines {*}[flow::describe "chosen:" $candidate $own $why $checks]
        } else {
            lappend lines {*}[flow::describe [expr {$meets ? "meets all:" : "misses:"}] $candidate $own $why $checks]
        }
    }

    lassign [flow::decide $chosen $hand $hand_meets] write line
    lappend lines $line
    if {$write && ![dict get $settings write]} {
        lappend lines "It is not written, because -write is 0."
    } elseif {$write} {
        flow::write_sizes [dict get $chosen sizes] \
            "# Written by run $run of sizing/flow.tcl (choose), candidate [dict get $chosen id]"
    }
    flow::save [file join $dir choice.txt] [join $lines \n]\n
    puts [join $lines \n]
}

# Whether the chosen member replaces the file's design, and why. It does
# when the file's design misses a check, or when it reads a lower FoM.
proc flow::decide {chosen hand hand_meets} {
    if {$chosen eq ""} {
        return [list 0 "No front member meets the yield bar and every corner, so designs/ota_sizes.tcl is kept."]
    }
    set text [format "The chosen member %s reads FoM %.1f against %.1f of designs/ota_sizes.tcl at the nominal corner" \
        [dict get $chosen id] [dict get $chosen judged fom] [dict get $hand judged fom]]
    if {!$hand_meets} {
        return [list 1 "$text, and the file's design misses a check, so the chosen member is written there."]
    }
    if {[dict get $chosen judged fom] > [dict get $hand judged fom]} {
        return [list 1 "$text, so the chosen member is written there."]
    }
    return [list 0 "$text, and the file's design meets every check, so the file is kept."]
}

proc flow::write_sizes {sizes note} {
    variable root
    set text "# OTA and bias cell sizes: finger width and length in um, fingers per side or unit\n$note\nset sizes \{\n"
    dict for {device size} $sizes {
        append text [format "    %-11s %s\n" $device "\{$size\}"]
    }
    append text "\}\n"
    flow::save [file join $root designs ota_sizes.tcl] $text
}

# FULL MONTE CARLO OF ONE GENERATION
# Every feasible candidate gets its own samples, and FUZYE and k-means with
# the same representative rule are judged against them.
proc flow::full {dir generation options} {
    variable settings
    variable m
    set state [flow::load [file join $dir state.tcl]]
    set settings [dict merge [dict get $state settings] $options]
    set gdir [file join $dir [format gen%02d $generation]]
    set evaluated [flow::load [file join $gdir evaluated.tcl]]
    set candidates [dict get $evaluated candidates]
    set record [dict get $evaluated record]
    set feasible {}
    foreach candidate $candidates {
        if {[dict get $candidate violation] == 0} {
            lappend feasible $candidate
        }
    }
    set size [llength $feasible]
    if {$size == 0} {
        error "flow: generation $generation has no feasible candidate"
    }
    lassign [flow::montecarlo [file join $dir [format full%02d $generation]] $feasible] passes reasons
    set truth {}
    set points {}
    set objectives {}
    foreach candidate $feasible {
        set id [dict get $candidate id]
        set why [expr {[dict exists $reasons $id] ? [dict get $reasons $id] : {}}]
        lappend truth [lindex [flow::own_yield [dict get $passes $id] $why] 0]
        lappend points [flow::point [dict get $candidate values]]
        lappend objectives [list [dict get $candidate judged fom] [dict get $candidate judged gain_db]]
    }
    set mean [expr {[tcl::mathop::+ {*}$truth] / $size}]

    set lines [list "Full Monte Carlo of generation $generation of run [file tail [file normalize $dir]]: $size feasible candidates, [dict get $settings samples] samples at [join [dict get $settings corners] {, }]"]
    lappend lines [format "mean yield %.3f, least %.3f, greatest %.3f" \
        $mean [tcl::mathfunc::min {*}$truth] [tcl::mathfunc::max {*}$truth]]
    dict for {id corners} $reasons {
        dict for {corner reason} $corners {
            lappend lines "  $id at $corner: $reason"
        }
    }

    # FUZYE as the generation ran it, then at three fuzziness exponents on the same data
    set seed [expr {[dict get $settings seed] + $generation}]
    set estimates [lmap candidate $feasible {dict get $candidate yield}]
    set fuzzy_reps [dict get $record representatives]
    lappend lines [flow::method_line "FUZYE as run, m = $m" $fuzzy_reps $size $estimates $truth]
    foreach exponent {2.0 1.5 1.2} {
        lassign [flow::fuzye $points $objectives $truth $exponent $seed] chosen estimates
        set reps [lmap k $chosen {dict get [lindex $feasible $k] id}]
        lappend lines [flow::method_line "FUZYE, m = $exponent" $reps $size $estimates $truth]
        foreach id $reps {
            lappend lines [flow::rep_line $id [dict get $passes $id]]
        }
    }

    # k-means with the same seed, count rule and representative rule
    set clustered [fcm::cluster $points $m $seed kmeans]
    set chosen [select::representatives [dict get $clustered clusters] $objectives {max max}]
    set yields [lmap k $chosen {lindex $truth $k}]
    set estimates {}
    foreach j [dict get $clustered allocation] {
        lappend estimates [lindex $yields $j]
    }
    foreach k $chosen {
        lset estimates $k [lindex $truth $k]
    }
    set kmeans_reps [lmap k $chosen {dict get [lindex $feasible $k] id}]
    lappend lines [flow::method_line k-means $kmeans_reps $size $estimates $truth]
    foreach id $kmeans_reps {
        lappend lines [flow::rep_line $id [dict get $passes $id]]
    }

    # the mean full yield given to every candidate
    lappend lines [format "%-22s Monte Carlo runs %d of %d, RMS yield error %.4f" "mean to every one" \
        $size $size [estimate::rms [lrepeat $size $mean] $truth]]
    flow::save [file join $dir [format full%02d.txt $generation]] [join $lines \n]\n
    puts [join $lines \n]
}

# FUZYE from known yields: clusters, representatives on the nominal
# objectives, and the membership-weighted yield of the others. Returns the
# representatives' indices and every candidate's estimate.
proc flow::fuzye {points objectives truth m seed} {
    set clustered [fcm::cluster $points $m $seed]
    set chosen [select::representatives [dict get $clustered clusters] $objectives {max max}]
    set u [estimate::memberships $points $chosen $m]
    return [list $chosen [estimate::weighted $u [lmap k $chosen {lindex $truth $k}]]]
}

proc flow::method_line {name reps size estimates truth} {
    return [format "%-22s clusters %d, Monte Carlo runs %d of %d, reduction %.1f %%, RMS yield error %.4f" \
        $name [llength $reps] [llength $reps] $size \
        [expr {100 * [estimate::reduction [llength $reps] $size]}] [estimate::rms $estimates $truth]]
}

proc flow::rep_line {id own} {
    lassign [flow::own_yield $own] y variance
    return [format "  representative %s: Y = %.3f, var = %.3e (least over the corners)" $id $y $variance]
}

# NOISE OF THE DESIGN
# The design in designs/ota_sizes.tcl at each corner named: its in-band input
# noise, white floor, sampling bandwidth and noise at the modulator input
proc flow::noise {dir names options} {
    variable settings
    variable beta
    set settings [dict merge $settings [dict create j [workers::cores]] $options]
    lassign [flow::hand_values] sizes values
    set design [dict create id design values $values sizes $sizes]
    set bench [deck::bench]
    set limits [flow::limits]
    file delete -force $dir
    set lines [list "# written by sizing/flow.tcl noise for designs/ota_sizes.tcl" \
        "# corner        inband_uv  white_nv  ugf_i1p2_mhz  bandwidth_mhz  modulator_uv"]
    foreach corner $names {
        set found [flow::nominal $dir [list $design] $corner]
        set figures [dict get $found design]
        if {[dict exists $figures reason]} {
            error "flow: no noise figure at $corner: [dict get $figures reason]"
        }
        set judged [flow::judge $figures $bench $limits [dict get [corners::corner $corner] vdd]]
        set ugf [dict get $figures ugf_${deck::noise_load}_hz]
        lappend lines [format "%-14s %9.2f %9.2f %13.2f %14.2f %13.2f" $corner \
            [dict get $figures noise_uv] [dict get $figures white_nv] [expr {$ugf / 1e6}] \
            [expr {acos(-1) / 2.0 * $beta * $ugf / 1e6}] [dict get $judged noise_uv]]
    }
    puts [join $lines \n]
}

# COMMAND LINE
proc flow::options {arguments allowed} {
    set options {}
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || $name ni $allowed || $value eq ""} {
            error "flow: unknown option or missing value: $key"
        }
        dict set options $name $value
    }
    return $options
}

proc flow::main {arguments} {
    set usage "usage: tclsh sizing/flow.tcl run DIR \[-population N -generations N -samples N -corners LIST -seed N -j N -batch N -check LIST -margin DEG -start FILES\]
       tclsh sizing/flow.tcl choose DIR \[-j N -write 0|1\]
       tclsh sizing/flow.tcl full DIR GENERATION \[-j N\]
       tclsh sizing/flow.tcl noise DIR CORNER..."
    set rest [lassign $arguments mode dir]
    if {$mode ni {run choose full noise} || $dir eq ""} {
        puts stderr $usage
        exit 2
    }
    if {[catch {
        switch $mode {
            run {
                flow::run $dir [flow::options $rest {population generations samples corners seed j batch check margin start}]
            }
            choose {
                flow::choose $dir [dict merge {write 1} [flow::options $rest {j write}]]
            }
            full {
                set rest [lassign $rest generation]
                if {![string is integer -strict $generation]} {
                    error "flow: full needs a generation number"
                }
                flow::full $dir $generation [flow::options $rest {j}]
            }
            noise {
                if {![llength $rest]} {
                    error "flow: noise needs at least one corner"
                }
                flow::noise $dir $rest {}
            }
        }
    } message]} {
        puts stderr [expr {[string match flow:* $message] || [string match ngspice:* $message]
            || [string match deck:* $message] || [string match workers:* $message]
            ? $message : "flow: $message"}]
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    flow::main $::argv
}
