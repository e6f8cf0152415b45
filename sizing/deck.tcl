package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench benches/ota_ac.sp

    # OTA devices held to the saturation and overdrive margins
    variable devices {
        xpair.xma n  xpair.xmb n  xtail.xmr n  xtail.xmo n
        xcasn.xm1 n  xcasn.xm2 n  xcasp.xm1 p  xcasp.xm2 p
        xload.xma p  xload.xmb p
    }
    variable noise_load i1p2       ;# first integrator integrating
    variable white_band {1e6 2e6}  ;# Hz, where the white floor is read
    variable band {1 8e3}          ;# Hz, in-band input noise
    # optran's step of 0 turns off the transient search for an operating
    # point, so a deck that gmin and source stepping cannot solve fails and
    # is halved. With it on, one 40-sample deck ran past 7 CPU-minutes.
    variable spiceinit {
        optran 1 1 1 0 1u 0
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
}

proc deck::read_text {path} {
    if {[catch {open $path} fd]} {
        error "deck: cannot read $path"
    }
    set text [read $fd]
    close $fd
    return $text
}

proc deck::write_text {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# BENCH
# The fixture is the ota_ac bench itself, so the flow closes both DC loops
# and takes the bias from the bias cell exactly as signoff's bench does. Its
# two AC drives become one differential source, which .noise needs as input.
proc deck::bench {} {
    variable root
    variable bench
    set text [deck::read_text [file join $root $bench]]
    set at [string first "\n.control" $text]
    if {$at < 0} {
        error "deck: $bench has no .control section"
    }
    set body {}
    set params {}
    set found 0
    foreach line [lrange [split [string range $text 0 $at] \n] 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string match -nocase .param* $line]} {
            lappend params [lindex [split $line ";"] 0]
            continue
        }
        if {[regexp -nocase {^V(dd|cm)\s+(vdd|vcm)\s+0\s} $line]} continue
        switch -- $line {
            "Vacp acp 0 dc 0 ac 0.5" { set line "Vacp acp acn dc 0 ac 1"; incr found }
            "Vacn acn 0 dc 0 ac -0.5" { set line "Vacn acn 0 dc 0"; incr found }
        }
        lappend body $line
    }
    if {$found != 2} {
        error "deck: $bench no longer drives the inputs from Vacp and Vacn"
    }

    set loads {}
    set control [string range $text $at end]
    set cload ""
    set phase ""
    foreach line [split $control \n] {
        regexp {^alterparam cload = (\S+)} $line -> cload
        regexp {^alterparam phase2 = (\S+)} $line -> phase
        if {[regexp {^echo cload_(\w+)_pf} $line -> name]} {
            if {$cload eq "" || $phase eq ""} {
                error "deck: $bench sets no load before cload_${name}_pf"
            }
            lappend loads $name $cload $phase
            set cload ""
            set phase ""
        }
    }
    if {[llength $loads] != 12} {
        error "deck: $bench does not run the four integrator loads"
    }
    return [dict create body $body params $params loads $loads]
}

# CELLS OF ONE CANDIDATE
# guarix writes the instance cells from the candidate's sizes in its own
# folder, and the block subcircuits come from xschem, which sizes never move.
proc deck::cells {sizes dir} {
    variable root
    file mkdir $dir
    deck::write_text [file join $dir ota_sizes.tcl] "set sizes [list $sizes]\n"
    file copy -force [file join $root designs ota.tcl] [file join $dir ota.tcl]
    if {[catch {exec tclsh [file join $root guarix netlists.tcl] [file join $dir ota.tcl] $dir} message]} {
        error "deck: netlist: $message"
    }
    set text ""
    foreach block {ota bias} {
        foreach path [lsort [glob -nocomplain -directory [file join $dir spice] ${block}_*.spice]] {
            append text [deck::read_text $path]
        }
        set block_path [file join $root build xschem $block.spice]
        if {![file exists $block_path]} {
            error "deck: $block_path is missing, run make blocks"
        }
        append text [deck::read_text $block_path]
    }
    return $text
}

# UNIQUE NAMES
# Every subcircuit that the text defines, and every call of one, takes the
# prefix. ngspice keeps the first of two equal names and ignores the second.
proc deck::prefixed {text prefix} {
    set names [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text]
    set defined [lmap {- name} $names {string tolower $name}]
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.subckt\s+)(\S+)(.*)$} $line -> head name tail]} {
            set line "$head${prefix}_$name$tail"
        } elseif {[regexp -nocase {^\s*x} $line]} {
            set words [regexp -all -inline {\S+} $line]
            for {set k [expr {[llength $words] - 1}]} {$k > 0} {incr k -1} {
                if {[string first = [lindex $words $k]] < 0} break
            }
            if {[string tolower [lindex $words $k]] in $defined} {
                lset words $k ${prefix}_[lindex $words $k]
                set line [join $words]
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

proc deck::fixture {prefix bench} {
    set text ".subckt ${prefix}_fixture vdd vcm\n"
    foreach line [dict get $bench body] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* $line] && [lindex $words end] in {ota bias}} {
            lset words end ${prefix}_[lindex $words end]
            set line [join $words]
        }
        append text $line\n
    }
    append text ".ends\n"
    return $text
}

proc deck::device {instance path type} {
    return "@m.$instance.xota.$path.msky130_fd_pr__${type}fet_01v8"
}

# DECK TEXT
# fixtures is a list of instance name, figure prefix and fixture subcircuit.
# The operating point is read with the bench's own parameters, then every
# load runs as in ota_ac. margins adds the devices' headroom and overdrive,
# noise the in-band input noise and the white floor.
proc deck::text {title corner seed mismatch bench fixtures margins noise} {
    variable devices
    variable noise_load
    variable white_band
    variable band
    set text "* $title\n"
    append text [corners::header $corner $seed $mismatch]
    append text ".include ota.param\n.include cells.spice\n"
    foreach param [dict get $bench params] {
        append text $param\n
    }
    append text "Vdd vdd 0 {vdd}\nVcm vcm 0 {vdd/2}\n"
    foreach {instance figure fixture} $fixtures {
        append text "$instance vdd vcm $fixture\n"
    }

    append text ".control\nop\n"
    foreach {instance figure fixture} $fixtures {
        append text "let ${figure}_vocm_mv = 1000 * (v($instance.outp) + v($instance.outn)) / 2\n"
        append text "let ${figure}_idd_ua = 1e6 * (i(v.$instance.vddota) + i(v.$instance.viota))\n"
        set names [list ${figure}_vocm_mv ${figure}_idd_ua]
        if {$margins} {
            set k 0
            foreach {path type} $devices {
                incr k
                set device [deck::device $instance $path $type]
                append text "let ${figure}_sat$k = abs($device\[vds\]) - abs($device\[vdsat\])\n"
                append text "let ${figure}_ov$k = abs($device\[vgs\]) - abs($device\[vth\])\n"
                lappend names ${figure}_sat$k ${figure}_ov$k
            }
        }
        append text "print [join $names]\n"
    }

    set first 1
    foreach {load cload phase} [dict get $bench loads] {
        append text "alterparam cload = $cload\nalterparam phase2 = $phase\nreset\nac dec 40 1 2G\n"
        foreach {instance figure fixture} $fixtures {
            append text "let ${figure}_vod = v($instance.outp) - v($instance.outn)\n"
            append text "let ${figure}_phase = 180 / pi * cph(${figure}_vod)\n"
            if {$first} {
                append text "meas ac ${figure}_gain_db find vdb(${figure}_vod) at=10\n"
            }
            append text "meas ac ${figure}_ugf_${load}_hz when vdb(${figure}_vod)=0\n"
            append text "meas ac ${figure}_phase_${load}_deg find ${figure}_phase when vdb(${figure}_vod)=0\n"
        }
        set first 0
        if {$noise && $load eq $noise_load} {
            lassign $band low high
            lassign $white_band white_low white_high
            foreach {instance figure fixture} $fixtures {
                set output "v($instance.outp,$instance.outn)"
                append text "noise $output v.$instance.vacp dec 20 $low $high\n"
                append text "let ${figure}_noise_uv = 1e6 * inoise_total\nprint ${figure}_noise_uv\n"
                append text "noise $output v.$instance.vacp dec 10 $white_low $white_high\n"
                append text "let ${figure}_white_nv = 1e9 * inoise_total / sqrt([expr {$white_high - $white_low}])\n"
                append text "print ${figure}_white_nv\n"
            }
        }
    }
    append text ".endc\n.end\n"
    return $text
}

# Figure names that a fixture must print
proc deck::names {bench margins noise} {
    variable devices
    set names {vocm_mv idd_ua gain_db}
    foreach {load cload phase} [dict get $bench loads] {
        lappend names ugf_${load}_hz phase_${load}_deg
    }
    if {$margins} {
        for {set k 1} {$k <= [llength $devices] / 2} {incr k} {
            lappend names sat$k ov$k
        }
    }
    if {$noise} {
        lappend names noise_uv white_nv
    }
    return $names
}

# RUN FOLDER
# cells is the text of every fixture's cells, already prefixed.
proc deck::folder {dir text cells} {
    variable root
    variable spiceinit
    file mkdir $dir
    set init ""
    foreach line [split [string trim $spiceinit] \n] {
        append init [string trim $line]\n
    }
    deck::write_text [file join $dir .spiceinit] $init
    deck::write_text [file join $dir cells.spice] $cells
    set param [file join $root build spice ota.param]
    if {![file exists $param]} {
        error "deck: $param is missing, run make blocks"
    }
    file copy -force $param [file join $dir ota.param]
    deck::write_text [file join $dir run.sp] $text
}

# LOG
# Returns the figures of each prefix as a dict, with a reason in place of the
# figures for a prefix that lacks one. A redefined subcircuit, an error line
# or a garbled figure line is an error of the whole run.
proc deck::names_unique {dir} {
    foreach name {run.log run.err} {
        foreach line [split [deck::read_text [file join $dir $name]] \n] {
            if {[regexp -nocase {redefinition of \.subckt} $line]} {
                return -code error -errorcode {DECK REDEFINED} \
                    "deck: $dir: a subcircuit is defined twice: [string trim $line]"
            }
        }
    }
}

proc deck::parse {dir prefixes names} {
    deck::names_unique $dir
    set out [deck::read_text [file join $dir run.log]]
    set err [deck::read_text [file join $dir run.err]]
    foreach line [split $out\n$err \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|aborted|singular matrix|timestep too small} $line]} {
            error "ngspice: [string trim $line]"
        }
    }

    set seen {}
    set number 0
    foreach line [split $out \n] {
        incr number
        if {![regexp {^\s*([A-Za-z]\w*?)_(\w+)\s*=(.*)$} $line -> prefix name value]} continue
        if {$prefix ni $prefixes} continue
        set value [string trim $value]
        if {![string is double -strict $value] || [catch {expr {double($value)}} parsed]
                || abs($parsed) > 1e300} {
            error "deck: $dir/run.log line $number is garbled: [string trim $line]"
        }
        if {[dict exists $seen $prefix $name] && [dict get $seen $prefix $name] != $parsed} {
            error "deck: $dir/run.log prints ${prefix}_$name twice with different values"
        }
        dict set seen $prefix $name $parsed
    }

    set result {}
    foreach prefix $prefixes {
        set missing {}
        foreach name $names {
            if {![dict exists $seen $prefix $name]} {
                lappend missing $name
            }
        }
        if {[llength $missing]} {
            dict set result $prefix [dict create reason "no figure [join $missing {, }]"]
        } else {
            dict set result $prefix [dict get $seen $prefix]
        }
    }
    return $result
}
