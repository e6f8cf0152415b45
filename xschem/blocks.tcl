# Run in tclsh: writes the .sch and .sym of every block beside this file.
# Every symbol pin carries a net label, so the schematics are generated from
# the connection tables below and are not drawn by hand.
set here [file dirname [file normalize [info script]]]

# OTA
set blocks(ota,ports) {
    INP in INN in OUTP out OUTN out IBIAS in VCASN in VCASP in VCMFB in VCM in
    CMC inout P1 in P1B in P2 in P2B in VDD inout VSS inout
}
set blocks(ota,about) {telescopic cascode OTA with switched-capacitor CMFB}
set blocks(ota,instances) {
    xpair   gx_diffpair.sym     ota_pair      {DA X1 DB X2 GA INP GB INN S TAIL B VSS}
    xtail   gx_mirror_diode.sym ota_tail      {DREF IBIAS DOUT TAIL S VSS B VSS}
    xcasn   gx_shared_ring.sym  ota_casn      {D1 OUTN G1 VCASN S1 X1 D2 OUTP G2 VCASN S2 X2 B VSS}
    xcasp   gx_shared_ring.sym  ota_casp      {D1 OUTN G1 VCASP S1 Y1 D2 OUTP G2 VCASP S2 Y2 B VDD}
    xload   gx_diffpair.sym     ota_load      {DA Y1 DB Y2 GA CMC GB CMC S VDD B VDD}
    xcaps   gx_caparray4.sym    ota_cmfb_caps {TOP1 CMC BOT1 OUTP TOP2 CMC BOT2 OUTN TOP3 SP_T BOT3 SP_B TOP4 SN_T BOT4 SN_B B VSS}
    xs1     gx_tgate.sym        ota_switch    {A SP_B Z VCM EN P1 ENB P1B VDD VDD VSS VSS}
    xs2     gx_tgate.sym        ota_switch    {A SP_T Z VCMFB EN P1 ENB P1B VDD VDD VSS VSS}
    xs3     gx_tgate.sym        ota_switch    {A SP_B Z OUTP EN P2 ENB P2B VDD VDD VSS VSS}
    xs4     gx_tgate.sym        ota_switch    {A SP_T Z CMC EN P2 ENB P2B VDD VDD VSS VSS}
    xs5     gx_tgate.sym        ota_switch    {A SN_B Z VCM EN P1 ENB P1B VDD VDD VSS VSS}
    xs6     gx_tgate.sym        ota_switch    {A SN_T Z VCMFB EN P1 ENB P1B VDD VDD VSS VSS}
    xs7     gx_tgate.sym        ota_switch    {A SN_B Z OUTN EN P2 ENB P2B VDD VDD VSS VSS}
    xs8     gx_tgate.sym        ota_switch    {A SN_T Z CMC EN P2 ENB P2B VDD VDD VSS VSS}
}

# BIAS CELL
set blocks(bias,ports) {
    IBIAS in IOTA1 out IOTA2 out VCASN out VCASP out VCMFB out VCMI out VDD inout VSS inout
}
set blocks(bias,about) {IBIAS diode, one mirror output per OTA, replica bias voltages}
set blocks(bias,instances) {
    xpa     gx_mirror_diode.sym bias_mirror_pd {DREF IBIAS DOUT IOTA1 S VDD B VDD}
    xpb     gx_mirror.sym       bias_mirror_p  {DREF ND DOUT IOTA2 G IBIAS S VDD B VDD}
    xpc     gx_mirror.sym       bias_mirror_p  {DREF VCMI DOUT VCASN G IBIAS S VDD B VDD}
    xnd     gx_mirror_diode.sym bias_mirror_nd {DREF ND DOUT VCMFB S VSS B VSS}
    xne     gx_mos.sym          bias_sink      {D VCASP G ND S VSS B VSS}
    xma     gx_mos.sym          bias_pair_rep  {D VCMI G VCMI S SR B VSS}
    xmb     gx_mos.sym          bias_tail_drop {D SR G VCMI S VSS B VSS}
    xmc     gx_mos.sym          bias_casn_rep  {D VCASN G VCASN S XR B VSS}
    xme     gx_mos.sym          bias_casn_drop {D XR G VCASN S VSS B VSS}
    xmf     gx_mos.sym          bias_load_drop {D YP G VCASP S VDD B VDD}
    xmg     gx_mos.sym          bias_casp_rep  {D VCASP G VCASP S YP B VDD}
    xr7     gx_mos.sym          bias_load_rep  {D YR G VCMFB S VDD B VDD}
    xr5     gx_mos.sym          bias_casp_rep  {D VCMFB G VCASP S YR B VDD}
}

# COMPARATOR
set blocks(comparator,ports) {INP in INN in CLK in D out DB out VDD inout VSS inout}
set blocks(comparator,about) {StrongARM latch and NOR SR latch, evaluating while CLK is high}
set blocks(comparator,instances) {
    xtail   gx_mos.sym          comparator_tail  {D CS G CLK S VSS B VSS}
    xpair   gx_diffpair.sym     comparator_pair  {DA FA DB FB GA INP GB INN S CS B VSS}
    xlatn   gx_shared_ring.sym  comparator_latn  {D1 LA G1 LB S1 FA D2 LB G2 LA S2 FB B VSS}
    xlatp   gx_diffpair.sym     comparator_latp  {DA LA DB LB GA LB GB LA S VDD B VDD}
    xrl     gx_shared_ring.sym  comparator_reset {D1 LA G1 CLK S1 VDD D2 LB G2 CLK S2 VDD B VDD}
    xrf     gx_shared_ring.sym  comparator_reset {D1 FA G1 CLK S1 VDD D2 FB G2 CLK S2 VDD B VDD}
    xbufn   gx_shared_ring.sym  comparator_bufn  {D1 SA G1 LA S1 VSS D2 RA G2 LB S2 VSS B VSS}
    xbufp   gx_shared_ring.sym  comparator_bufp  {D1 SA G1 LA S1 VDD D2 RA G2 LB S2 VDD B VDD}
    xnorn1  gx_shared_ring.sym  comparator_norn  {D1 D G1 RA S1 VSS D2 D G2 DB S2 VSS B VSS}
    xnorp1  gx_shared_ring.sym  comparator_norp  {D1 M1 G1 RA S1 VDD D2 D G2 DB S2 M1 B VDD}
    xnorn2  gx_shared_ring.sym  comparator_norn  {D1 DB G1 SA S1 VSS D2 DB G2 D S2 VSS B VSS}
    xnorp2  gx_shared_ring.sym  comparator_norp  {D1 M2 G1 SA S1 VDD D2 DB G2 D S2 M2 B VDD}
}

# CLOCK GENERATOR
set blocks(clkgen,ports) {
    CLK in PHI1 out PHI1B out PHI1E out PHI1EB out PHI2 out PHI2B out PHI2E out PHI2EB out
    VDD inout VSS inout
}
set blocks(clkgen,about) {non-overlapping two-phase clocks with early phases and complements}
set blocks(clkgen,instances) {
    xclkn   gx_mos.sym          clkgen_clkn   {D CLKB G CLK S VSS B VSS}
    xclkp   gx_mos.sym          clkgen_clkp   {D CLKB G CLK S VDD B VDD}
}
foreach {side in feedback} {1 CLKB PHI2 2 CLK PHI1} {
    set phase PHI$side
    append blocks(clkgen,instances) [string map [list @ $side IN $in FB $feedback PH $phase] {
    xnor@n  gx_shared_ring.sym  clkgen_norn   {D1 A@ G1 IN S1 VSS D2 A@ G2 FB S2 VSS B VSS}
    xnor@p  gx_shared_ring.sym  clkgen_norp   {D1 M@ G1 IN S1 VDD D2 A@ G2 FB S2 M@ B VDD}
    xdly@n  gx_shared_ring.sym  clkgen_dlyn   {D1 B@ G1 A@ S1 VSS D2 C@ G2 B@ S2 VSS B VSS}
    xdly@p  gx_shared_ring.sym  clkgen_dlyp   {D1 B@ G1 A@ S1 VDD D2 C@ G2 B@ S2 VDD B VDD}
    xearly@n gx_shared_ring.sym clkgen_earlyn {D1 PHEB G1 C@ S1 VSS D2 PHE G2 PHEB S2 VSS B VSS}
    xearly@p gx_shared_ring.sym clkgen_earlyp {D1 PHEB G1 C@ S1 VDD D2 PHE G2 PHEB S2 VDD B VDD}
    xskew@n gx_shared_ring.sym  clkgen_skewn  {D1 K@ G1 PHE S1 VSS D2 J@ G2 K@ S2 VSS B VSS}
    xskew@p gx_shared_ring.sym  clkgen_skewp  {D1 K@ G1 PHE S1 VDD D2 J@ G2 K@ S2 VDD B VDD}
    xlate@n gx_shared_ring.sym  clkgen_laten  {D1 PHB G1 J@ S1 VSS D2 PH G2 PHB S2 VSS B VSS}
    xlate@p gx_shared_ring.sym  clkgen_latep  {D1 PHB G1 J@ S1 VDD D2 PH G2 PHB S2 VDD B VDD}
}]
}

set header "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"

proc symbol_pins {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 name]} {
            dict set pins $name [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    return $pins
}

proc fmt {value} {
    return [expr {$value == int($value) ? int($value) : $value}]
}

# SCHEMATIC
# Instances stand in a grid of four columns with a net label on every pin,
# and the port pins stand in a column at the left in port order.
proc schematic {block} {
    global here header blocks
    set lines [list [string trimright $header] "K {}" "V {}" "S {}" "E {}"]
    set y 0
    foreach {port dir} $blocks($block,ports) {
        set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
        lappend lines "C {$sym} -300 $y 0 0 {name=p_[string tolower $port] lab=$port}"
        incr y 40
    }
    set k 0
    foreach {inst sym cell nets} $blocks($block,instances) {
        set x [expr {($k % 4) * 400}]
        set y [expr {($k / 4) * 300}]
        lappend lines "C {$sym} $x $y 0 0 {name=$inst cell=$cell}"
        set pins [symbol_pins [file join $here $sym]]
        if {[lsort [dict keys $pins]] ne [lsort [dict keys $nets]]} {
            error "$inst: the table names [lsort [dict keys $nets]] but $sym has [lsort [dict keys $pins]]"
        }
        dict for {pin net} $nets {
            lassign [dict get $pins $pin] px py
            set flip [expr {$px > 0 ? 1 : 0}]
            lappend lines "C {lab_pin.sym} [fmt [expr {$x + $px}]] [fmt [expr {$y + $py}]] 0 $flip {name=l_${inst}_[string tolower $pin] lab=$net}"
        }
        incr k
    }
    return [join $lines \n]\n
}

# SYMBOL
# A box with the inputs at the left and the outputs and supplies at the right
proc block_symbol {block} {
    global header blocks
    set left {}
    set right {}
    foreach {port dir} $blocks($block,ports) {
        if {$dir eq "in"} { lappend left $port } else { lappend right [list $port $dir] }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set height [expr {$rows * 20 + 20}]
    set lines [list [string trimright $header] "K {type=subcircuit" "format=\"@name @pinlist @symname\"" \
        "template=\"name=x1\"}" "V {}" "S {}" "E {}"]
    lappend lines "B 4 -80 -20 80 $height {}"
    set y 0
    foreach port $left {
        lappend lines "L 4 -100 $y -80 $y {}"
        lappend lines "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$port dir=in}"
        lappend lines "T {$port} -75 [expr {$y - 6}] 0 0 0.15 0.15 {}"
        incr y 20
    }
    set y 0
    foreach entry $right {
        lassign $entry port dir
        lappend lines "L 4 80 $y 100 $y {}"
        lappend lines "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$port dir=$dir}"
        lappend lines "T {$port} 75 [expr {$y - 6}] 0 1 0.15 0.15 {}"
        incr y 20
    }
    lappend lines "T {@symname} -75 [expr {$height + 5}] 0 0 0.2 0.2 {}"
    lappend lines "T {@name} -75 -40 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}

# A symbol lists its pins in port order, so write them in that order
proc ordered_symbol {block} {
    global blocks
    set text [block_symbol $block]
    set body {}
    set pins {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^B 5 .*name=(\w+)} $line -> name]} {
            dict set pins $name $line
        } else {
            lappend body $line
        }
    }
    set out {}
    foreach line $body {
        lappend out $line
        if {[string match "B 4 *" $line]} {
            foreach {port dir} $blocks($block,ports) {
                lappend out [dict get $pins $port]
            }
        }
    }
    return [join $out \n]\n
}

set outdir [expr {[llength $argv] ? [lindex $argv 0] : $here}]
foreach block {ota bias comparator clkgen} {
    foreach {ext text} [list sch [schematic $block] sym [ordered_symbol $block]] {
        set fd [open [file join $outdir $block.$ext] w]
        puts -nonewline $fd $text
        close $fd
    }
}
