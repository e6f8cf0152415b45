source [file join [file dirname [info script]] waveform.tcl]

lassign $argv work
set corners [lrange $argv 1 end]
set pi [expr {acos(-1)}]

# Figures printed as "name = value" in a run's log
proc figures {path names} {
    if {[catch {open $path} fd]} {
        wave::fail "cannot read $path"
    }
    set text [read $fd]
    close $fd
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name] || ![string is double -strict [dict get $found $name]]} {
            wave::fail "$path: no figure $name"
        }
    }
    return $found
}

# BENCH
foreach corner $corners {
    set bench($corner) [dict merge [figures $work/ac_$corner/run.log {vocm_mv gain_db}] \
        [figures $work/ac_$corner/figures.txt {ugf_i2p1_mhz pm_i2p1_deg ugf_i2p2_mhz pm_i2p2_deg pm_deg}]]
}
puts ""
puts "BENCH FIGURES"
puts "benches/ota_ac.sp as it stands, run at each corner, ugf and pm from benches/ota_judge.tcl."
puts ""
puts [format "%-12s %8s %8s %9s %8s %9s %8s %7s" corner vocm_mv gain_db ugf_i2p1 pm_i2p1 ugf_i2p2 pm_i2p2 pm_deg]
foreach corner $corners {
    set b $bench($corner)
    puts [format "%-12s %8.2f %8.2f %9.2f %8.2f %9.2f %8.2f %7.2f" $corner \
        [dict get $b vocm_mv] [dict get $b gain_db] [dict get $b ugf_i2p1_mhz] [dict get $b pm_i2p1_deg] \
        [dict get $b ugf_i2p2_mhz] [dict get $b pm_i2p2_deg] [dict get $b pm_deg]]
}
puts "ugf in MHz, pm in deg; i2p1 is the 0.354 pF load (beta 0.896), i2p2 the 0.647 pF load (beta 0.671)."

# CHECK A
puts ""
puts "A. OUTPUT COMMON MODE UNDER THE SWITCHED-CAPACITOR CMFB"
puts "study/ota_transient/cmfb.sp: the bench with its CMC source and inductor removed, 0.647 pF per"
puts "side, the differential loop closed at DC as in the bench, no AC drive, and P1, P1B, P2, P2B"
puts "running at 2.048 MHz (5 ns non-overlap, 1 ns edges). The transient starts with CMC held at"
puts "VCMFB + 100 mV in the operating point and runs 200 periods. Each phase is read where its"
puts "falling edge begins. Settled values are the mean of periods 181 to 200, and drift is that"
puts "mean less the mean of periods 161 to 180."
puts ""
set rows {}
foreach corner $corners {
    set log $work/cmfb_$corner/run.log
    set start [figures $log {cmc_start cmc_at_start vocm_at_start period_s}]
    set samples {}
    set fd [open $log]
    foreach line [split [read $fd] \n] {
        if {[lindex $line 0] ne "sample"} continue
        set numbers [lrange $line 1 end]
        if {[llength $numbers] != 7} {
            wave::fail "$log: cannot read $line"
        }
        foreach number $numbers {
            if {![string is double -strict $number]} {
                wave::fail "$log: cannot read $line"
            }
        }
        lappend samples $numbers
    }
    close $fd
    if {[llength $samples] != 200} {
        wave::fail "$log holds [llength $samples] periods, not 200"
    }
    if {abs([dict get $start cmc_at_start] - [dict get $start cmc_start]) > 1e-3} {
        wave::fail "$log: CMC starts at [dict get $start cmc_at_start], not [dict get $start cmc_start]"
    }
    # columns: period, vocm1 cmc1 ref1 at the end of P1, vocm2 cmc2 ref2 at the end of P2
    set settled {}
    set drift {}
    foreach column {1 2 3 4 5 6} {
        set late {}
        set early {}
        foreach sample [lrange $samples 180 199] { lappend late [lindex $sample $column] }
        foreach sample [lrange $samples 160 179] { lappend early [lindex $sample $column] }
        lappend settled [wave::mean $late]
        lappend drift [expr {[wave::mean $late] - [wave::mean $early]}]
    }
    # first period from which both phases stay within the window of their settled value
    set within {}
    foreach window {1e-3 1e-4} {
        set first 0
        foreach sample $samples {
            if {abs([lindex $sample 1] - [lindex $settled 0]) > $window
                    || abs([lindex $sample 4] - [lindex $settled 3]) > $window} {
                set first [expr {[lindex $sample 0] + 1}]
            }
        }
        if {$first >= 180} {
            wave::fail "$corner: the common mode is not within [expr {$window * 1e3}] mV before period 181"
        }
        lappend within $first
    }
    dict set rows $corner [list $settled $drift $within [dict get $start vocm_at_start] [dict get $start period_s]]
}

puts [format "%-12s %8s %8s %8s %8s %8s %9s %9s" corner vocm_p1 vocm_p2 bench "p1-bench" "p2-bench" drift_p1 drift_p2]
foreach corner $corners {
    lassign [dict get $rows $corner] settled drift
    set b [dict get $bench($corner) vocm_mv]
    lassign $settled v1 c1 r1 v2 c2 r2
    puts [format "%-12s %8.2f %8.2f %8.2f %8.2f %8.2f %9.4f %9.4f" $corner \
        [expr {$v1 * 1e3}] [expr {$v2 * 1e3}] $b [expr {$v1 * 1e3 - $b}] [expr {$v2 * 1e3 - $b}] \
        [expr {[lindex $drift 0] * 1e3}] [expr {[lindex $drift 3] * 1e3}]]
}
puts "mV; p1 and p2 are the ends of phase 1 and phase 2."
puts ""
puts [format "%-12s %8s %8s %8s %8s %8s %8s %10s %10s" corner cmc_p1 ref_p1 diff_p1 cmc_p2 ref_p2 diff_p2 "1 mV" "0.1 mV"]
foreach corner $corners {
    lassign [dict get $rows $corner] settled drift within vocm_start period
    lassign $settled v1 c1 r1 v2 c2 r2
    set spans {}
    foreach count $within {
        lappend spans [format "%d (%.1f)" $count [expr {$count * $period * 1e6}]]
    }
    puts [format "%-12s %8.2f %8.2f %8.2f %8.2f %8.2f %8.2f %10s %10s" $corner \
        [expr {$c1 * 1e3}] [expr {$r1 * 1e3}] [expr {($c1 - $r1) * 1e3}] \
        [expr {$c2 * 1e3}] [expr {$r2 * 1e3}] [expr {($c2 - $r2) * 1e3}] {*}$spans]
}
puts "mV; ref is VCMFB + vocm - VCM at the same instant. The last two columns give the periods"
puts "(and us) after which both phases stay within 1 mV and 0.1 mV of their settled common mode."
set starts {}
foreach corner $corners {
    lappend starts "[format %.0f [expr {[lindex [dict get $rows $corner] 3] * 1e3}]] mV at $corner"
}
puts "The output common mode at the start of the transient is [join $starts {, }]."
set moves {}
foreach corner $corners {
    lassign [lindex [dict get $rows $corner] 0] v1 c1 r1 v2 c2 r2
    lappend moves [format "%s %.2f mV and %.2f mV" $corner [expr {($c2 - $c1) * 1e3}] [expr {($v2 - $v1) * 1e3}]]
}
puts "From the end of P1 to the end of P2, CMC and vocm move by [join $moves {, }]. The gain"
puts "from CMC to the output common mode is high, so a shift of a fraction of a mV at CMC sets the"
puts "step in vocm between the phases."

# CHECK B
puts ""
puts "B. STEP RESPONSE OF THE CLOSED INTEGRATOR"
puts "study/ota_transient/step.sp: per side Cf from the output to the OTA input, Cs from the input"
puts "to the step source and CL at the output, ideal capacitors. The inputs take VCMI through 1 GH,"
puts "CMC keeps the bench's inductor to the CMFB relation, and the clocks stand in the bench's phase."
puts "Cin is the OTA's input capacitance in the loop (current into INP over its voltage, AC at"
puts "10 MHz), Cs = Cf (1/beta - 1) - Cin and CL = load - (1 - beta) Cf. A 10 mV differential step"
puts "with a 1 ns edge starts at 10 ns, and the transient runs 500 ns in 0.05 ns steps. Times are"
puts "from the start of the step. tau is the single-pole fit of the error between 10 % and 0.1 %,"
puts "tau_rise the 10-90 % rise time over ln 9, and tau_bench = 1 / (2 pi beta ugf)."
puts ""
set runs {}
foreach corner {tt ss_1v62_125} {
    lappend runs step_i2p1_$corner i2p1 $corner step_i2p2_$corner i2p2 $corner
}
lappend runs step_i2p1_cf3_tt i2p1 tt
set results {}
puts [format "%-22s %6s %6s %7s %7s %7s %7s %7s" run load_pf beta cf_pf cs_pf cin_pf cl_pf beta_in]
foreach {run load corner} $runs {
    set dir $work/$run
    set f [figures $dir/run.log {cin_f cs_f start_s cf_f load_f beta}]
    set cin [dict get $f cin_f]
    set cs [dict get $f cs_f]
    set cf [dict get $f cf_f]
    set beta [dict get $f beta]
    set cl [expr {[dict get $f load_f] - (1 - $beta) * $cf}]
    if {$cs <= 0 || $cl <= 0 || $cin <= 0} {
        wave::fail "$run: Cin [expr {$cin * 1e12}] pF leaves Cs [expr {$cs * 1e12}] pF and CL [expr {$cl * 1e12}] pF"
    }
    puts [format "%-22s %6.3f %6.3f %7.3f %7.4f %7.4f %7.4f %7.4f" $run [expr {[dict get $f load_f] * 1e12}] $beta \
        [expr {$cf * 1e12}] [expr {$cs * 1e12}] [expr {$cin * 1e12}] [expr {$cl * 1e12}] \
        [expr {$cf / ($cf + $cs + $cin)}]]
    lassign [wave::read $dir/step.txt] times values
    set figures [wave::step $times $values [dict get $f start_s]]
    set ugf [dict get $bench($corner) ugf_${load}_mhz]
    dict set figures tau_bench [expr {1.0 / (2 * $pi * $beta * $ugf * 1e6)}]
    dict set figures two_pole [wave::two_pole [dict get $figures tau] [expr {$beta * $ugf * 1e6}]]
    dict set figures pm_bench [dict get $bench($corner) pm_${load}_deg]
    dict set figures ideal [expr {0.01 * $cs / $cf}]
    dict set results $run $figures
}
puts "pF; beta_in is Cf / (Cf + Cs + Cin) as built."
puts ""
puts [format "%-22s %9s %5s %6s %6s %6s %8s %9s %6s %8s %8s %8s %8s" run overshoot dip rise settle tau tau_rise tau_bench ratio pm_equiv p2_mhz pm_2pole pm_bench]
foreach {run load corner} $runs {
    set r [dict get $results $run]
    if {[dict get $r overshoot] < $wave::floor} {
        set equivalent ">=[format %.1f [wave::pm 1.0]]"
    } else {
        set equivalent [format %.1f [wave::pm [wave::zeta [dict get $r overshoot]]]]
    }
    if {[llength [dict get $r two_pole]]} {
        lassign [dict get $r two_pole] second zeta
        set second [format %.0f [expr {$second / 1e6}]]
        set two_pole [format %.1f [wave::pm $zeta]]
    } else {
        set second n/a
        set two_pole n/a
    }
    puts [format "%-22s %9.3f %5.0f %6.2f %6.2f %6.3f %8.3f %9.3f %6.3f %8s %8s %8s %8.2f" $run \
        [expr {[dict get $r overshoot] * 100}] [expr {[dict get $r undershoot] * 100}] \
        [expr {[dict get $r rise] * 1e9}] [expr {[dict get $r settle] * 1e9}] \
        [expr {[dict get $r tau] * 1e9}] [expr {[dict get $r tau_rise] * 1e9}] \
        [expr {[dict get $r tau_bench] * 1e9}] [expr {[dict get $r tau] / [dict get $r tau_bench]}] \
        $equivalent $second $two_pole [dict get $r pm_bench]]
}
puts "overshoot and dip (the swing against the final value's sign, through Cf) in % of the final"
puts "value, times in ns, ratio is tau / tau_bench, pm in deg. Overshoot under [expr {$wave::floor * 100}] % counts as"
puts "none, and a two-pole loop without overshoot has zeta >= 1, hence the bound on pm_equiv."
puts "p2_mhz and pm_2pole belong to the two-pole loop beta ugf / (s (1 + s/p2)) with the bench's ugf"
puts "whose slower closed-loop pole is 1/tau. A second pole moves that closed-loop pole above beta ugf"
puts "while the loop stays overdamped, which is why tau falls short of tau_bench."
set finals {}
foreach {run load corner} $runs {
    set r [dict get $results $run]
    lappend finals [format "%s %.4f" $run [expr {[dict get $r final] / [dict get $r ideal]}]]
}
puts "Final value over 10 mV Cs/Cf: [join $finals {, }]."
