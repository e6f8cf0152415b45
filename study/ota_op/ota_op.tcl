set study [file dirname [file normalize [info script]]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

set corners {tt ss_1v62_m40 ss_1v62_125 ff_1v98_m40 ff_1v98_125}
set swing_corners {ss_1v62_m40 ss_1v62_125}
set probe_corners {ss_1v62_m40 ss_1v62_125}

# DEVICES
# block, path inside the block, type, role. Dummies and switches are left out.
set devices {
    ota  xpair.xma      n  "input A"
    ota  xpair.xmb      n  "input B"
    ota  xtail.xmr      n  "IBIAS diode"
    ota  xtail.xmo      n  "tail"
    ota  xcasn.xm1    n  "NMOS cascode A"
    ota  xcasn.xm2    n  "NMOS cascode B"
    ota  xcasp.xm1    p  "PMOS cascode A"
    ota  xcasp.xm2    p  "PMOS cascode B"
    ota  xload.xma      p  "load A"
    ota  xload.xmb      p  "load B"
    bias xpa.xmr        p  "IBIAS diode"
    bias xpa.xmo        p  "IOTA1 source"
    bias xpb.xmr        p  "ND feed"
    bias xpb.xmo        p  "IOTA2 source"
    bias xpc.xmr        p  "VCMI feed"
    bias xpc.xmo        p  "VCASN feed"
    bias xnd.xmr        n  "ND diode"
    bias xnd.xmo        n  "VCMFB sink"
    bias xne.xm1        n  "VCASP sink"
    bias xma.xm1        n  "pair replica"
    bias xmb.xm1        n  "tail drop"
    bias xmc.xm1        n  "NMOS cascode replica"
    bias xme.xm1        n  "NMOS cascode drop"
    bias xmf.xm1        p  "load drop"
    bias xmg.xm1        p  "PMOS cascode replica"
    bias xr7.xm1        p  "load replica"
    bias xr5.xm1        p  "PMOS cascode replica"
}
set device_figures {id vgs vth vds vdsat gm gds gmbs}
set output_figures {cdd cds csd css cgdo cgso capbd capbs gm gds}

# Devices at OUTN, the output of side A, with the terminal that touches it
set outn_devices {
    xcasn.xm1 n drain
    xcasp.xm1 p drain
    xs7.xmn     n switch
    xs7.xmp     p switch
    xs5.xmn     n source
    xs5.xmp     p source
}

# Devices of the signal path, whose headroom is followed along the swing
set signal_devices {
    xtail.xmo n  xpair.xma n  xpair.xmb n  xcasn.xm1 n  xcasn.xm2 n
    xcasp.xm1 p  xcasp.xm2 p  xload.xma p  xload.xmb p
}

# Table 2 of the FUZYE paper, in mV
set min_saturation 70
set min_overdrive {n 50 p 100}

# IBIAS is the bias cell's diode, IBO the OTA's IBIAS pin
set nodes {
    VCMI vcmi  VCASN vcasn  VCASP vcasp  VCMFB vcmfb  CMC cmc  INP inp  INN inn
    TAIL xota.tail  X1 xota.x1  X2 xota.x2  Y1 xota.y1  Y2 xota.y2
    OUTP outp  OUTN outn  ND xbias.nd  SR xbias.sr  XR xbias.xr  YP xbias.yp
    YR xbias.yr  IBIAS ibias  IBO ibo
}

set loads {i1p1 0.776 1  i1p2 0.531 2  i2p1 0.354 1  i2p2 0.647 2}

proc fail {message} {
    puts stderr "ota_op: $message"
    exit 1
}

proc instance {block path type} {
    return "m.x$block.$path.msky130_fd_pr__${type}fet_01v8"
}

# CORNERS
# The corner table is read from the sign-off configuration, so a corner here
# is exactly the corner the ota_ac figures are signed off at.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] sizing corners.tcl]

proc corner {name} {
    if {[catch {corners::corner $name} row]} {
        fail [string map {"corners: " ""} $row]
    }
    return $row
}

proc header {name} {
    if {[catch {corners::header $name 1 0} text]} {
        fail [string map {"corners: " ""} $text]
    }
    return "* written by study/ota_op/ota_op.tcl\n$text"
}

proc read_text {path} {
    if {[catch {open $path} fd]} {
        fail "cannot read $path"
    }
    set text [read $fd]
    close $fd
    return $text
}

proc write_text {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc spiceinit {dir} {
    write_text $dir/.spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
}

# Title line, then the corner, then the rest of the deck
proc compose {deck name includes} {
    set lines [split [read_text $deck] \n]
    set text "[lindex $lines 0]\n[header $name]"
    foreach include $includes {
        append text ".include $include\n"
    }
    append text [join [lrange $lines 1 end] \n]
    return $text
}

# COPY OF THE BENCH
# Every statement of benches/ota_ac.sp after its title must appear in our deck
# in the same order, so a change of the bench stops the study.
proc statements {text} {
    set out {}
    foreach line [lrange [split $text \n] 1 end] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend out $line
    }
    return $out
}

proc check_copy {bench copy} {
    set ours [statements [read_text $copy]]
    set at 0
    foreach line [statements [read_text $bench]] {
        set found [lsearch -exact -start $at $ours $line]
        if {$found < 0} {
            fail "$copy no longer follows $bench at: $line"
        }
        set at [expr {$found + 1}]
    }
}

# SPLIT OFFSET
# The bench plants vplant on INP alone, which also lifts the input common
# mode by vplant/2. This variant of our copy plants half on each input, so
# the common mode stays at VCMI: Vplant carries half and Eplantn repeats it
# in series with INN.
proc split_deck {copy name includes} {
    global signal_devices
    set text [compose $copy $name $includes]
    set text [string range $text 0 [string first "\n.control" $text]]
    set title "* ota_op split: the ota_ac circuit with the planted offset split between the inputs"
    set text "$title[string range $text [string first \n $text] end]"
    foreach {old new} {
        "Vplant inp inpp {vplant}\n" "Vplant inp inpp {vplant}\nEplantn innp inn inp inpp 1\n"
        "Lfbn fbn inn 1G\n" "Lfbn fbn innp 1G\n"
    } {
        if {[string first $old $text] < 0} {
            fail "$copy has no line [string trim $old]"
        }
        set text [string map [list $old $new] $text]
    }
    set headroom {}
    foreach {path type} $signal_devices {
        set name [instance ota $path $type]
        lappend headroom "@$name\[vds\]" "@$name\[vdsat\]"
    }
    append text ".control\n"
    append text "save v(outp) v(outn) v(inp) v(inn) [join $headroom]\n"
    append text "option reltol=1e-9 vntol=1e-12 abstol=1e-15\n"
    append text "dc vplant -0.3 0.3 0.0025\n"
    append text "wrdata split.dat v(outp) v(outn) v(inp) v(inn)\n"
    append text "wrdata headroom.dat [join $headroom]\n"
    append text ".endc\n.end\n"
    return $text
}

# CMFB CAPACITOR UNITS
# Unit instance names of capacitor k (TOPk BOTk) in the cells' netlist
proc cap_units {cells index} {
    set units {}
    set inside 0
    foreach line [split [read_text $cells] \n] {
        if {[regexp -nocase {^\.subckt\s+ota_cmfb_caps\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase "^(XC\\w+)\\s+TOP$index\\s+BOT$index\\s" $line -> unit]} {
            lappend units [string tolower $unit]
        }
    }
    if {![llength $units]} {
        fail "no units of CMFB capacitor $index in $cells"
    }
    return $units
}

# PRINT LINES OF THE RUN DECK
proc op_prints {cells} {
    global devices device_figures nodes
    set text "* written by study/ota_op/ota_op.tcl\n"
    foreach {block path type role} $devices {
        set name [instance $block $path $type]
        append text "print [join [lmap figure $device_figures {string cat @$name\[$figure\]}]]\n"
    }
    append text "print [join [lmap {label node} $nodes {string cat v($node)}]]\n"
    append text "print i(vddota) i(viota)\n"
    append text [cap_prints $cells]
    return $text
}

proc cap_prints {cells} {
    global outn_devices output_figures
    set text "* written by study/ota_op/ota_op.tcl\n"
    foreach {path type terminal} $outn_devices {
        set name [instance ota $path $type]
        append text "print [join [lmap figure $output_figures {string cat @$name\[$figure\]}]]\n"
    }
    foreach {path type} {xs8.xmn n xs8.xmp p} {
        set name [instance ota $path $type]
        append text "print @$name\[gds\]\n"
    }
    set name [instance ota xpair.xma n]
    append text "print @$name\[gm\]\n"
    foreach index {2 4} {
        foreach unit [cap_units $cells $index] {
            append text "print @c.xota.xcaps.$unit.c1\[capacitance\]\n"
        }
    }
    return $text
}

# LOG OF A RUN
# Returns a dict of section to a dict of name to value. The figures printed
# before the first section line belong to section op.
proc read_log {path} {
    set figures {}
    set section op
    foreach line [split [read_text $path] \n] {
        if {[regexp {^section (\w+)$} $line -> section]} continue
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            fail "$path: $line"
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            fail "$path: $name is not a number: $value"
        }
        if {[dict exists $figures $section $name] && [dict get $figures $section $name] != $value} {
            fail "$path: $name printed twice with different values"
        }
        dict set figures $section $name $value
    }
    return $figures
}

# ngspice writes its notes and errors apart from the figures
proc check_errors {path} {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {error|fatal|abort|singular|too many iterations} $line]} {
            fail "$path: $line"
        }
    }
}

proc figure {figures section name} {
    set name [string tolower $name]
    if {![dict exists $figures $section $name]} {
        fail "figure $name missing from section $section"
    }
    return [dict get $figures $section $name]
}

proc device_figure {figures section block path type figure} {
    return [figure $figures $section "@[instance $block $path $type]\[$figure\]"]
}

# Figures printed by the bench's own lines may land in any section
proc bench_figure {figures name} {
    dict for {section values} $figures {
        if {[dict exists $values $name]} {
            return [dict get $values $name]
        }
    }
    fail "bench figure $name missing"
}

# ARITHMETIC
proc parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

proc db {gain} {
    return [expr {20.0 * log10(abs($gain))}]
}

# Least-squares line through points {x y ...}: returns slope and intercept
proc line_fit {points} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $det == 0} {
        fail "line fit needs two distinct abscissas"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Columns of a wrdata file as lists, the abscissa once. A sweep that stopped
# early leaves fewer rows than asked.
proc read_columns {path count rows} {
    set columns [lrepeat [expr {$count + 1}] {}]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 2 * $count} {
            fail "$path: expected [expr {2 * $count}] columns: $line"
        }
        lset columns 0 end+1 [lindex $values 0]
        for {set k 0} {$k < $count} {incr k} {
            lset columns [expr {$k + 1}] end+1 [lindex $values [expr {2 * $k + 1}]]
        }
    }
    if {[llength [lindex $columns 0]] != $rows} {
        fail "$path holds [llength [lindex $columns 0]] points, expected $rows"
    }
    return $columns
}

# Linear interpolation of y at x along a curve whose x is monotonic
proc interpolate {xs ys x} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x0 [lindex $xs [expr {$k - 1}]]
        set x1 [lindex $xs $k]
        if {($x0 - $x) * ($x1 - $x) <= 0 && $x0 != $x1} {
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return ""
}

# SWING
# Incremental gain in dB against vod by central differences, then the range
# around vod = 0 over which the gain holds both limits. Returns the centre
# gain, the low and high ends, and what limits each end.
proc incremental_gain {vod vid} {
    set points {}
    for {set k 1} {$k < [llength $vod] - 1} {incr k} {
        set dvod [expr {[lindex $vod [expr {$k + 1}]] - [lindex $vod [expr {$k - 1}]]}]
        set dvid [expr {[lindex $vid [expr {$k + 1}]] - [lindex $vid [expr {$k - 1}]]}]
        if {$dvid == 0} {
            fail "vid does not move around vod = [lindex $vod $k]"
        }
        lappend points [lindex $vod $k] [db [expr {max($dvod / $dvid, 1e-6)}]]
    }
    return $points
}

proc swing_range {points floor_db drop_db} {
    set best ""
    set centre 0
    set k 0
    foreach {x y} $points {
        if {$best eq "" || abs($x) < $best} {
            set best [expr {abs($x)}]
            set centre $k
        }
        incr k
    }
    set centre_db [lindex $points [expr {2 * $centre + 1}]]
    set limit [expr {max($floor_db, $centre_db - $drop_db)}]
    set why [expr {$floor_db >= $centre_db - $drop_db ? "floor" : "drop"}]
    set ends {}
    foreach step {-1 1} {
        set k $centre
        set end ""
        while {1} {
            set next [expr {$k + $step}]
            if {$next < 0 || $next >= [llength $points] / 2} {
                set end [list [lindex $points [expr {2 * $k}]] "sweep end"]
                break
            }
            set y [lindex $points [expr {2 * $next + 1}]]
            if {$y < $limit} {
                set x0 [lindex $points [expr {2 * $k}]]
                set y0 [lindex $points [expr {2 * $k + 1}]]
                set x1 [lindex $points [expr {2 * $next}]]
                set x [expr {$x0 + ($x1 - $x0) * ($y0 - $limit) / ($y0 - $y)}]
                set end [list $x $why]
                break
            }
            set k $next
        }
        lappend ends $end
    }
    return [list $centre_db {*}$ends]
}

# PROBE
# Vth where the gate voltage meets the model's vth, and gm/gds and gm/Id at
# a drain current, interpolated on the log of the current
proc threshold {vgs vth} {
    set diff [lmap v $vgs t $vth {expr {$v - $t}}]
    set value [interpolate $diff $vth 0.0]
    if {$value eq ""} {
        fail "gate sweep does not cross the threshold"
    }
    return $value
}

proc at_current {id gm gds current} {
    set logs [lmap i $id {expr {log(max($i, 1e-30))}}]
    set ratio [lmap g $gm d $gds {expr {$g / $d}}]
    set gm_id [lmap g $gm i $id {expr {$g / max($i, 1e-30)}}]
    set target [expr {log($current)}]
    set a [interpolate $logs $ratio $target]
    set b [interpolate $logs $gm_id $target]
    if {$a eq "" || $b eq ""} {
        fail "gate sweep does not reach [format %.3g $current] A"
    }
    return [list $a $b]
}

# SIZES FROM THE NETLIST
# Total width, length and fingers of a device, read from the subcircuit its
# block instance names
proc device_size {cells block path} {
    set text [read_text $cells/$block.spice]
    lassign [split $path .] instance device
    set cell ""
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$block\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase "^$instance\\s" $line]} {
            set cell [lindex $line end]
        }
    }
    if {$cell eq ""} {
        fail "no instance $instance in block $block"
    }
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase "^$device\\s" $line]} {
            foreach key {W L nf} {
                if {![regexp -nocase "\\m$key=(\\S+)" $line -> value]} {
                    fail "no $key on $block $path"
                }
                dict set size $key $value
            }
            return $size
        }
    }
    fail "no device $device in $cell"
}

# OUTPUT CAPACITANCE
# Capacitance at OUTN in one section, against AC ground, with CMC taken as a
# differential ground. Returns a dict of part to farads.
proc output_caps {figures section phase cells} {
    global outn_devices
    set parts {}
    foreach {path type terminal} $outn_devices {
        foreach figure {cdd cds csd css cgdo cgso capbd capbs} {
            set $figure [device_figure $figures $section ota $path $type $figure]
        }
        set drain [expr {$cdd + $cgdo + $capbd}]
        set source [expr {$css + $cgso + $capbs}]
        set merged [expr {$cdd + $cds + $csd + $css + $cgdo + $cgso + $capbd + $capbs}]
        lassign [split $path .] instance
        # A closed switch ties both of its ends to OUTN
        if {$terminal eq "drain"} {
            add parts "$instance drain" $drain
        } elseif {$terminal eq "switch"} {
            add parts "$instance drain" [expr {$phase == 2 ? $merged : $drain}]
        } elseif {$phase == 2} {
            add parts "$instance source" $source
        }
    }
    set indexes [expr {$phase == 2 ? {2 4} : {2}}]
    foreach index $indexes {
        set total 0.0
        foreach unit [cap_units $cells/ota.spice $index] {
            set total [expr {$total + [figure $figures $section "@c.xota.xcaps.$unit.c1\[capacitance\]"]}]
        }
        dict set parts "C$index" $total
    }
    return $parts
}

proc add {dictVar key value} {
    upvar 1 $dictVar parts
    if {[dict exists $parts $key]} {
        set value [expr {[dict get $parts $key] + $value}]
    }
    dict set parts $key $value
}

proc total {parts} {
    set sum 0.0
    dict for {part value} $parts {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# REPORT
proc report {build} {
    global corners swing_corners probe_corners devices loads nodes
    global min_saturation min_overdrive study pdk
    set cells $build/cells
    set pi [expr {acos(-1)}]

    set logs {}
    foreach name $corners {
        dict set logs $name [read_log $build/$name/run.log]
        foreach err {run.err split.err} {
            check_errors $build/$name/$err
        }
    }
    foreach name $probe_corners {
        check_errors $build/probe_$name/run.err
    }

    puts "# written by study/ota_op/run.sh"
    puts ""
    puts "The ota_ac bench (benches/ota_ac.sp) was copied into study/ota_op/ota_op.sp with"
    puts "prints of the operating point after its op and after each of its four AC runs,"
    puts "and a DC sweep of vplant at the end. The cells are build/spice/ota.param,"
    puts "bias.spice and ota.spice as they stood at the start of the run. Corners are"
    puts "those of the sign-off corner tables, with the PDK under $pdk."
    puts ""
    puts [format "%-12s %-4s %6s %6s %-5s %s" corner proc vdd temp res cap]
    foreach name $corners {
        set row [corner $name]
        puts [format "%-12s %-4s %6s %6s %-5s %s" $name [dict get $row process] \
            [dict get $row vdd] [dict get $row temp] [dict get $row res] [dict get $row cap]]
    }

    # OPERATING POINT
    puts ""
    puts "1. OPERATING POINT"
    puts ""
    puts "Read after the bench's op (phase 2 switches closed, 0.647 pF load). Vgs, Vth,"
    puts "Vds and Vdsat of a pfet are magnitudes. Sizes are total width, length and"
    puts "fingers, in um."
    puts ""
    puts [format "%-6s %-12s %-1s %-22s %7s %5s %3s" block device t role W L nf]
    foreach {block path type role} $devices {
        set size [device_size $cells $block $path]
        puts [format "%-6s %-12s %-1s %-22s %7s %5s %3s" $block $path $type $role \
            [dict get $size W] [dict get $size L] [dict get $size nf]]
    }
    puts ""
    puts "Node voltages in mV (IBIAS is the bias cell's diode, IBO the OTA's IBIAS pin)"
    puts [format "%-6s[string repeat { %12s} [llength $corners]]" node {*}$corners]
    foreach {label node} $nodes {
        set row [format "%-6s" $label]
        foreach name $corners {
            append row [format " %12.1f" [expr {1000 * [figure [dict get $logs $name] op v($node)]}]]
        }
        puts $row
    }

    set misses {}
    set worst {}
    foreach name $corners {
        set figures [dict get $logs $name]
        puts ""
        puts "Devices at $name (voltages in mV, Id in uA, gm and gds in uS, gm/Id in 1/V)"
        puts [format "%-5s %-12s %8s %6s %6s %6s %6s %6s %7s %8s %8s %6s" \
            block device Id Vgs Vth Vov Vds Vdsat Vds-Vdsat gm gds gm/Id]
        foreach {block path type role} $devices {
            foreach figure {id vgs vth vds vdsat gm gds} {
                set $figure [device_figure $figures op $block $path $type $figure]
            }
            set overdrive [expr {1000 * ($vgs - $vth)}]
            set headroom [expr {1000 * ($vds - $vdsat)}]
            puts [format "%-5s %-12s %8.3f %6.0f %6.0f %6.0f %6.0f %6.0f %7.0f %8.2f %8.4f %6.2f" \
                $block $path [expr {1e6 * $id}] [expr {1000 * $vgs}] [expr {1000 * $vth}] \
                $overdrive [expr {1000 * $vds}] [expr {1000 * $vdsat}] $headroom \
                [expr {1e6 * $gm}] [expr {1e6 * $gds}] [expr {$gm / $id}]]
            set saturation_margin [expr {$headroom - $min_saturation}]
            set overdrive_margin [expr {$overdrive - [dict get $min_overdrive $type]}]
            if {$saturation_margin < 0} {
                lappend misses [format "%-12s %-5s %-12s Vds - Vdsat = %4.0f mV" $name $block $path $headroom]
            }
            if {$overdrive_margin < 0} {
                lappend misses [format "%-12s %-5s %-12s Vgs - Vth   = %4.0f mV (%sfet)" $name $block $path $overdrive $type]
            }
            if {$saturation_margin <= $overdrive_margin} {
                dict set worst "$block $path" $name [format "%+5.0f s" $saturation_margin]
            } else {
                dict set worst "$block $path" $name [format "%+5.0f o" $overdrive_margin]
            }
        }
    }
    puts ""
    puts "Worst margin against Table 2 of the FUZYE paper, in mV: s is Vds - Vdsat"
    puts "against 70 mV, o is Vgs - Vth against 50 mV (nfet) or 100 mV (pfet). A"
    puts "negative margin is a miss."
    puts [format "%-18s[string repeat { %12s} [llength $corners]]" device {*}$corners]
    dict for {device row} $worst {
        set line [format "%-18s" $device]
        foreach name $corners {
            append line [format " %12s" [dict get $row $name]]
        }
        puts $line
    }
    puts ""
    puts "Misses ([llength $misses])"
    foreach miss $misses {
        puts "  $miss"
    }

    # GAIN
    puts ""
    puts "2. GAIN FROM gm AND ro"
    puts ""
    puts "Side A at the op: 1 xpair.xma, 3 xcasn.xm1, 5 xcasp.xm1, 7 xload.xma, ro = 1/gds,"
    puts "gmb from the model (BSIM4 gmbs). A = gm1 (Rdown || Rup), bench gain_db at 10 Hz."
    puts "gm in uS, ro and R in Mohm."
    puts [format "%-12s %6s %6s %5s %6s %6s %5s %6s %6s %7s %7s %7s %7s %7s %6s" \
        corner gm1 gm3 gmb3 gm5 gmb5 ro1 ro3 ro5 ro7 Rdown Rup "A hand" bench diff]
    foreach name $corners {
        set figures [dict get $logs $name]
        foreach {label path type} {1 xpair.xma n 3 xcasn.xm1 n 5 xcasp.xm1 p 7 xload.xma p} {
            set gm$label [device_figure $figures op ota $path $type gm]
            set gmb$label [device_figure $figures op ota $path $type gmbs]
            set ro$label [expr {1.0 / [device_figure $figures op ota $path $type gds]}]
        }
        set down [expr {$ro1 + $ro3 + ($gm3 + $gmb3) * $ro3 * $ro1}]
        set up [expr {$ro7 + $ro5 + ($gm5 + $gmb5) * $ro5 * $ro7}]
        set hand [db [expr {$gm1 * [parallel $down $up]}]]
        set bench [bench_figure $figures gain_db]
        puts [format "%-12s %6.1f %6.1f %5.1f %6.1f %6.1f %5.2f %6.2f %6.2f %7.2f %7.1f %7.1f %7.2f %7.2f %+6.2f" \
            $name [expr {1e6 * $gm1}] [expr {1e6 * $gm3}] [expr {1e6 * $gmb3}] [expr {1e6 * $gm5}] \
            [expr {1e6 * $gmb5}] [expr {1e-6 * $ro1}] [expr {1e-6 * $ro3}] [expr {1e-6 * $ro5}] \
            [expr {1e-6 * $ro7}] [expr {1e-6 * $down}] [expr {1e-6 * $up}] $hand $bench \
            [expr {$hand - $bench}]]
    }

    # UGF
    puts ""
    puts "3. UGF FROM gm OVER THE LOAD"
    puts ""
    puts "Cout is the capacitance at OUTN against AC ground from the op of each AC run,"
    puts "with CMC as a differential ground: drain of xcasn.xm1 and xcasp.xm1 (cdd + cgdo +"
    puts "capbd), CMFB capacitor C2 (two units from OUTN to CMC), and the switch xs7 at"
    puts "OUTN. In phase 2 xs7 is closed, so all of xs7 (both ends), the open xs5 at SN_B"
    puts "and capacitor C4 (OUTN to CMC through xs8) are added. The netlists carry no"
    puts "diffusion areas, so capbd and capbs are the gate-edge junction only. The fit"
    puts "is 1/(2 pi ugf) = (CL + Cout)/gm over the four loads, and again over the two"
    puts "loads of each phase."
    set name tt
    set figures [dict get $logs $name]
    foreach phase {1 2} section {i1p1 i2p2} {
        set parts [output_caps $figures $section $phase $cells]
        set text "Parts of Cout at tt in phase $phase, fF:"
        dict for {part value} $parts {
            append text [format " %s %.1f," $part [expr {1e15 * $value}]]
        }
        puts ""
        puts "[string trimright $text ,], total [format %.1f [expr {1e15 * [total $parts]}]]"
    }
    puts ""
    puts "Cout in fF and gm in uS. op p1 and op p2 are counted from the op, fit and fit gm"
    puts "come from the line over the four loads, fit p1, fit p2, gm p1 and gm p2 from the"
    puts "lines over the two loads of each phase, and resid is the largest misfit of the"
    puts "four-load line."
    puts [format "%-12s %6s %7s %7s %7s %7s %7s %7s %7s %7s %7s %6s" corner gm1 "op p1" "op p2" \
        "fit" "fit gm" "fit p1" "fit p2" "gm p1" "gm p2" "p2-p1" "resid"]
    set summaries {}
    foreach name $corners {
        set figures [dict get $logs $name]
        set gm [device_figure $figures op ota xpair.xma n gm]
        set points {}
        set by_phase {1 {} 2 {}}
        foreach {load cload phase} $loads {
            set ugf [bench_figure $figures ugf_${load}_hz]
            set y [expr {1.0 / (2 * $pi * $ugf)}]
            lappend points [expr {$cload * 1e-12}] $y
            dict lappend by_phase $phase [expr {$cload * 1e-12}] $y
            dict set op_cout $name $load [total [output_caps $figures $load $phase $cells]]
            dict set op_cout $name p$phase [dict get $op_cout $name $load]
        }
        lassign [line_fit $points] slope intercept
        set fit_cout [expr {$intercept / $slope}]
        set residual 0.0
        foreach {x y} $points {
            set residual [expr {max($residual, abs($y - $slope * $x - $intercept) / $y)}]
        }
        lassign [line_fit [dict get $by_phase 1]] slope1 intercept1
        lassign [line_fit [dict get $by_phase 2]] slope2 intercept2
        dict set fits $name [list $slope $fit_cout]
        puts [format "%-12s %6.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %7.1f %5.2f%%" $name \
            [expr {1e6 * $gm}] [expr {1e15 * [dict get $op_cout $name p1]}] \
            [expr {1e15 * [dict get $op_cout $name p2]}] [expr {1e15 * $fit_cout}] \
            [expr {1e6 / $slope}] [expr {1e15 * $intercept1 / $slope1}] \
            [expr {1e15 * $intercept2 / $slope2}] [expr {1e6 / $slope1}] [expr {1e6 / $slope2}] \
            [expr {1e15 * ($intercept2 / $slope2 - $intercept1 / $slope1)}] [expr {100 * $residual}]]
    }
    puts ""
    puts "Closed CMFB switches in phase 2 (load i2p2): resistance of xs7 (OUTN to SN_B)"
    puts "and xs8 (SN_T to CMC) from the gds of both devices, and the corner of xs7"
    puts "with C4. Where that corner is far under the ugf, C4 is not seen at the ugf."
    puts [format "%-12s %8s %9s %9s %9s %9s" corner OUTN "xs7 kohm" "xs8 kohm" "fc MHz" "ugf MHz"]
    foreach name $corners {
        set figures [dict get $logs $name]
        foreach instance {xs7 xs8} {
            set conductance 0.0
            foreach {device type} {xmn n xmp p} {
                set conductance [expr {$conductance + [device_figure $figures i2p2 ota $instance.$device $type gds]}]
            }
            set r$instance [expr {1.0 / $conductance}]
        }
        set c4 [dict get [output_caps $figures i2p2 2 $cells] C4]
        puts [format "%-12s %8.3f %9.1f %9.1f %9.2f %9.2f" $name [figure $figures op v(outn)] \
            [expr {$rxs7 / 1e3}] [expr {$rxs8 / 1e3}] [expr {1e-6 / (2 * $pi * $rxs7 * $c4)}] \
            [expr {[bench_figure $figures ugf_i2p2_hz] / 1e6}]]
    }
    puts ""
    puts "ugf in MHz: bench, gm1 over CL + Cout(op) and over CL + Cout(fit of four)"
    puts [format "%-12s %-5s %6s %3s %8s %8s %7s %8s %7s" corner load CL ph bench "op" "err" "fit" "err"]
    foreach name $corners {
        set figures [dict get $logs $name]
        set gm [device_figure $figures op ota xpair.xma n gm]
        lassign [dict get $fits $name] slope fit_cout
        foreach {load cload phase} $loads {
            set bench [expr {[bench_figure $figures ugf_${load}_hz] / 1e6}]
            set op [expr {$gm / (2 * $pi * ($cload * 1e-12 + [dict get $op_cout $name $load])) / 1e6}]
            set fit [expr {$gm / (2 * $pi * ($cload * 1e-12 + $fit_cout)) / 1e6}]
            puts [format "%-12s %-5s %6.3f %3d %8.2f %8.2f %+6.1f%% %8.2f %+6.1f%%" $name $load $cload $phase \
                $bench $op [expr {100 * ($op / $bench - 1)}] $fit [expr {100 * ($fit / $bench - 1)}]]
        }
    }

    # FOM AND CURRENT
    puts ""
    puts "4. FOM AND SUPPLY CURRENT"
    puts ""
    puts "fom = ugf_mhz * cload_pf / (idd_ua / 1000) on load i2p2 from the printed figures,"
    puts "next to benches/ota_judge.tcl figures run on the same log. idd_ua is the"
    puts "bench's supply plus reference current of the OTA, against the drain currents"
    puts "of the tail (xtail.xmo) and the IBIAS diode (xtail.xmr). Currents in uA."
    puts [format "%-12s %8s %6s %8s %8s %8s %8s %8s %8s %8s %7s" corner ugf_mhz CL idd_ua "fom" judge \
        tail diode sum loads "idd-sum"]
    foreach name $corners {
        set figures [dict get $logs $name]
        set ugf [expr {[bench_figure $figures ugf_i2p2_hz] / 1e6}]
        set cload [bench_figure $figures cload_i2p2_pf]
        set idd [bench_figure $figures idd_ua]
        set fom [expr {$ugf * $cload / ($idd / 1000.0)}]
        set judge [judge_fom $build/$name]
        set tail [expr {1e6 * [device_figure $figures op ota xtail.xmo n id]}]
        set diode [expr {1e6 * [device_figure $figures op ota xtail.xmr n id]}]
        set load_sum [expr {1e6 * ([device_figure $figures op ota xload.xma p id] + [device_figure $figures op ota xload.xmb p id])}]
        puts [format "%-12s %8.3f %6.3f %8.3f %8.1f %8.1f %8.3f %8.3f %8.3f %8.3f %7.3f" $name $ugf $cload $idd \
            $fom $judge $tail $diode [expr {$tail + $diode}] $load_sum [expr {$idd - $tail - $diode}]]
    }

    # SWING
    puts ""
    puts "5. OUTPUT SWING"
    puts ""
    puts "The planted offset is swept from -0.6 V to 0.6 V in 5 mV steps with .dc"
    puts "(reltol 1e-9), vid = v(inp) - v(inn) at the OTA pins, and the gain is"
    puts "d(vod)/d(vid) by central differences. The bench's vplant also moves the input"
    puts "common mode by vplant/2, so the sweep is run again with the offset split"
    puts "between the two inputs (a variant of our copy, see split_deck in ota_op.tcl)."
    puts "The range is where the gain holds 55 dB and stays within 6 dB of its value at"
    puts "vod = 0, and each end names the limit it hit. The modulator needs 0.28 V at"
    puts "-6 dBFS and 0.38 V at -1 dBFS. vod in V, gain in dB."
    foreach file {swing.dat split.dat} title {
        "Planted on INP alone, as the bench does (input common mode at VCMI + vplant/2)"
        "Planted half on each input (input common mode held at VCMI)"
    } {
        puts ""
        puts $title
        puts [format "%-12s %7s %7s %8s %-9s %8s %-9s %7s %7s %7s %7s" corner "at 0" "AC" low limit high limit \
            "-0.38" "-0.28" "+0.28" "+0.38"]
        foreach name $corners {
            set mark [expr {$name in $swing_corners ? "" : " (context)"}]
            puts "[swing_row $build/$name/$file [bench_figure [dict get $logs $name] gain_db] $name]$mark"
        }
    }
    puts ""
    puts "A limit named drop is the 6 dB fall from the gain at vod = 0, floor is 55 dB,"
    puts "and sweep end means the gain held to the end of the sweep."
    puts ""
    puts "Split sweep: vod in V at which a signal-path device crosses Vds - Vdsat = 70 mV,"
    puts "nearest to vod = 0 on each side, the four nearest listed (tail, pair, cascodes"
    puts "and loads followed)."
    puts [format "%-12s[string repeat { %18s} 4]" corner first second third fourth]
    foreach name $corners {
        set crossings [headroom_crossings $build/$name]
        set row [format "%-12s" $name]
        foreach crossing [lrange $crossings 0 3] {
            lassign $crossing vod device
            append row [format " %18s" [format "%s %+.3f" [string map {.xm1 {}} $device] $vod]]
        }
        puts $row
    }

    # PROBE
    puts ""
    puts "6. DEVICE PROBE"
    puts ""
    puts "Single devices at ss, 1.62 V, Vds = 0.4 V, source and bulk at ground (pfet at"
    puts "VDD), gate swept in 2 mV steps. Vth is the model's vth where Vgs meets it."
    puts "gm/gds and gm/Id are interpolated on log Id. The plan quotes nfet Vth 0.68 to"
    puts "0.72 V, pfet |Vth| 1.12 to 1.14 V and nfet gm/gds near 120 in weak inversion,"
    puts "taken here as 100 nA on W/L 2/1 and within 15 % of 120. Vth is compared with"
    puts "the plan after rounding to its two decimals."
    puts [format "%-12s %-5s %-5s %6s %-5s %9s %9s %9s %9s" corner type W/L Vth plan "gm/gds" "gm/Id" \
        "gm/gds" "gm/Id"]
    puts [format "%-12s %-5s %-5s %6s %-5s %19s %19s" "" "" "" "V" "" "at 100 nA" "at 10 uA"]
    foreach name $probe_corners {
        lassign [read_columns $build/probe_$name/nfet.dat 8 801] vgs id05 vth05 gm05 gds05 id10 vth10 gm10 gds10
        foreach size {05 10} wl {2/0.5 2/1} {
            set vth [threshold $vgs [set vth$size]]
            set holds [within $vth 0.68 0.72]
            lassign [at_current [set id$size] [set gm$size] [set gds$size] 1e-7] weak_ratio weak_gm_id
            lassign [at_current [set id$size] [set gm$size] [set gds$size] 1e-5] strong_ratio strong_gm_id
            puts [format "%-12s %-5s %-5s %6.3f %-5s %9.1f %9.1f %9.1f %9.1f" $name nfet $wl $vth $holds \
                $weak_ratio $weak_gm_id $strong_ratio $strong_gm_id]
            if {$size eq "10"} {
                dict set weak $name [expr {abs($weak_ratio / 120.0 - 1) <= 0.15 ? "holds" : "no"}]
            }
        }
        lassign [read_columns $build/probe_$name/pfet.dat 4 801] vsg id05 vth05 id10 vth10
        foreach size {05 10} wl {4/0.5 4/1} {
            set vth [threshold $vsg [set vth$size]]
            set holds [within $vth 1.12 1.14]
            puts [format "%-12s %-5s %-5s %6.3f %s" $name pfet $wl $vth $holds]
        }
        puts [format "%-12s gm/gds near 120 at 100 nA on nfet 2/1: %s" $name [dict get $weak $name]]
    }
}

# A threshold against the plan's range, at the plan's two decimals
proc within {value low high} {
    set rounded [format %.2f $value]
    return [expr {$rounded >= $low && $rounded <= $high ? "holds" : "no"}]
}

# Points where Vds - Vdsat of each signal-path device crosses 70 mV, nearest
# to vod = 0 on each side, sorted by distance from vod = 0
proc headroom_crossings {dir} {
    global signal_devices min_saturation
    set count [expr {[llength $signal_devices] / 2}]
    lassign [read_columns $dir/split.dat 4 241] planted outp outn
    set vod [lmap p $outp n $outn {expr {$p - $n}}]
    set columns [lrange [read_columns $dir/headroom.dat [expr {2 * $count}] 241] 1 end]
    set crossings {}
    set k 0
    foreach {path type} $signal_devices {
        set margin [lmap d [lindex $columns [expr {2 * $k}]] s [lindex $columns [expr {2 * $k + 1}]] {
            expr {$d - $s - $min_saturation / 1000.0}
        }]
        incr k
        set found {}
        for {set j 1} {$j < [llength $margin]} {incr j} {
            set m0 [lindex $margin [expr {$j - 1}]]
            set m1 [lindex $margin $j]
            if {($m0 >= 0) != ($m1 >= 0)} {
                set v0 [lindex $vod [expr {$j - 1}]]
                set v1 [lindex $vod $j]
                lappend found [expr {$v0 + ($v1 - $v0) * $m0 / ($m0 - $m1)}]
            }
        }
        foreach side {-1 1} {
            set nearest ""
            foreach v $found {
                if {$v * $side > 0 && ($nearest eq "" || abs($v) < abs($nearest))} {
                    set nearest $v
                }
            }
            if {$nearest ne ""} {
                lappend crossings [list $nearest $path]
            }
        }
    }
    set crossings [lsort -command {apply {{a b} {
        expr {abs([lindex $a 0]) < abs([lindex $b 0]) ? -1 : abs([lindex $a 0]) > abs([lindex $b 0])}
    }}} $crossings]
    return $crossings
}

# One row of the swing table from a wrdata file of outp, outn, inp and inn
proc swing_row {path ac_db name} {
    lassign [read_columns $path 4 241] planted outp outn inp inn
    set vod [lmap p $outp n $outn {expr {$p - $n}}]
    set vid [lmap p $inp n $inn {expr {$p - $n}}]
    set points [incremental_gain $vod $vid]
    lassign [swing_range $points 55.0 6.0] centre low high
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set at {}
    foreach v {-0.38 -0.28 0.28 0.38} {
        set gain [interpolate $xs $ys $v]
        lappend at [expr {$gain eq "" ? "out" : [format %.1f $gain]}]
    }
    return [format "%-12s %7.2f %7.2f %8.3f %-9s %8.3f %-9s %7s %7s %7s %7s" $name $centre $ac_db \
        {*}$low {*}$high {*}$at]
}

# fom of benches/ota_judge.tcl on a run folder's log
proc judge_fom {dir} {
    global env
    set env(SIGNOFF_DIR) $dir
    if {[catch {exec tclsh benches/ota_judge.tcl figures 2>@1} output]} {
        fail "ota_judge.tcl failed on $dir: $output"
    }
    if {![regexp -line {^fom = (\S+)$} $output -> fom]} {
        fail "ota_judge.tcl printed no fom for $dir"
    }
    return $fom
}

# SELF TEST
proc near {a b what} {
    if {abs($a - $b) > 1e-9 * max(1.0, abs($b))} {
        fail "selftest: $what is $a, expected $b"
    }
}

proc selftest {} {
    lassign [line_fit {1 3 2 5 3 7 4 9}] slope intercept
    near $slope 2.0 "slope"
    near $intercept 1.0 "intercept"
    near [parallel 2.0 2.0] 1.0 "parallel"
    near [db 1000.0] 60.0 "db"
    near [interpolate {0 1 2} {0 10 30} 1.5] 20.0 "interpolation"
    near [threshold {0.6 0.7 0.8} {0.7 0.7 0.7}] 0.7 "threshold"

    # Gain of 60 dB flat to |vod| = 0.3, then falling 20 dB per 0.1 V
    set points {}
    for {set k -50} {$k <= 50} {incr k} {
        set x [expr {$k * 0.01}]
        set y [expr {abs($x) <= 0.3 ? 60.0 : 60.0 - 200.0 * (abs($x) - 0.3)}]
        lappend points $x $y
    }
    lassign [swing_range $points 55.0 6.0] centre low high
    near $centre 60.0 "centre gain"
    near [lindex $low 0] -0.325 "low end"
    near [lindex $high 0] 0.325 "high end"
    if {[lindex $high 1] ne "floor"} {
        fail "selftest: high end limited by [lindex $high 1], expected floor"
    }

    # A straight vod = 1000 vid gives 60 dB at every inner point
    set vod {}
    set vid {}
    for {set k -5} {$k <= 5} {incr k} {
        lappend vod [expr {$k * 0.1}]
        lappend vid [expr {$k * 1e-4}]
    }
    foreach {x y} [incremental_gain $vod $vid] {
        near $y 60.0 "incremental gain at $x"
    }

    # The log reader takes sections and refuses a garbled figure
    set path [file join [pwd] build/ota_op/selftest.log]
    file mkdir [file dirname $path]
    write_text $path "vocm_mv = 9.0e+02\nsection i2p2\n@m.x\[gm\] = 1e-05\n"
    set figures [read_log $path]
    near [figure $figures op vocm_mv] 900.0 "op figure"
    near [figure $figures i2p2 @m.x\[gm\]] 1e-5 "section figure"
    write_text $path "gain_db = nan\n"
    if {![catch {exec tclsh [info script] readlog $path 2>@1}]} {
        fail "selftest: a figure that is not a number was read"
    }
    file delete $path
    puts "selftest passed"
}

# MAIN
lassign $argv mode
switch -- $mode {
    deck {
        if {[llength $argv] != 4} { fail "usage: ota_op.tcl deck CORNER DIR CELLS" }
        lassign $argv mode name dir cells
        check_copy benches/ota_ac.sp $study/ota_op.sp
        file mkdir $dir
        spiceinit $dir
        set cells [file normalize $cells]
        write_text $dir/run.sp [compose $study/ota_op.sp $name \
            [list $cells/ota.param $cells/bias.spice $cells/ota.spice]]
        write_text $dir/split.sp [split_deck $study/ota_op.sp $name \
            [list $cells/ota.param $cells/bias.spice $cells/ota.spice]]
        write_text $dir/op_prints.inc [op_prints $cells/ota.spice]
        write_text $dir/cap_prints.inc [cap_prints $cells/ota.spice]
    }
    probe {
        if {[llength $argv] != 3} { fail "usage: ota_op.tcl probe CORNER DIR" }
        lassign $argv mode name dir
        file mkdir $dir
        spiceinit $dir
        write_text $dir/probe.sp [compose $study/probe.sp $name {}]
    }
    report {
        if {[llength $argv] != 2} { fail "usage: ota_op.tcl report DIR" }
        report [lindex $argv 1]
    }
    readlog {
        read_log [lindex $argv 1]
    }
    selftest {
        selftest
    }
    corners {
        puts $corners
    }
    probes {
        puts $probe_corners
    }
    default {
        fail "usage: ota_op.tcl deck CORNER DIR CELLS | probe CORNER DIR | report DIR | selftest | corners | probes"
    }
}
