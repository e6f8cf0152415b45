# Run from the repository root: tclsh study/ota_layout_margin/capacitance.tcl CORNER
source [file join [file dirname [file normalize [info script]]] margin.tcl]
lassign $argv corner
set run $margin::run

# OPERATING POINT
# The schematic's node voltages on the heaviest integrating load (P2 on)
set nodes {
    x1 xsch.xota.x1  x2 xsch.xota.x2  y1 xsch.xota.y1  y2 xsch.xota.y2
    tail xsch.xota.tail  sp_b xsch.xota.sp_b  sn_b xsch.xota.sn_b
    sp_t xsch.xota.sp_t  sn_t xsch.xota.sn_t
    outp xsch.outp  outn xsch.outn  inp xsch.inp  inn xsch.inn
    vcasn xsch.vcasn  vcasp xsch.vcasp  cmc xsch.cmc  vcm vcm  vdd vdd
}
set dir [file join $run op_$corner]
margin::deck $dir $corner 1 0 [list sch [margin::schematic]]
set text [deck::read_text [file join $dir run.sp]]
set prints [join [lmap {name node} $nodes {format "let op_%s = v(%s)\nprint op_%s" $name $node $name}] \n]
regsub {\nop\n} $text "\nop\n$prints\nquit\n" text
deck::write_text [file join $dir run.sp] $text
margin::run $dir
set volts {0 0}
foreach line [split [deck::read_text [file join $dir run.log]] \n] {
    if {[regexp {^op_(\w+) = (\S+)} $line -> name value]} {
        dict set volts $name $value
    }
}

# PORT VIEWS
# Each view places one cell twice, as drawn by the schematic and as
# extracted, with every port held at its operating point. drive gives the
# AC sign of each driven port and nets the ports whose current is read.
# The pair, the loads and the capacitor array are driven differentially,
# so capacitance between their two sides counts twice, as it does for the
# differential signal. The switches are in phase 2: xs3 on with both sides
# on OUTP, xs1 off with its A side on OUTP.
set views {
    pair   ota_pair      {DA x1 DB x2 GA inp GB inn S tail B 0}     {DA 1 DB -1}          {X1 DA X2 DB}
    casn_a ota_casn      {D outn G vcasn S x1 B 0}                  {S 1}                 {X1 S}
    casn_b ota_casn      {D outp G vcasn S x2 B 0}                  {S 1}                 {X2 S}
    load   ota_load      {DA y1 DB y2 GA cmc GB cmc S vdd B vdd}    {DA 1 DB -1}          {Y1 DA Y2 DB}
    casp_a ota_casp      {D outn G vcasp S y1 B vdd}                {S 1}                 {Y1 S}
    casp_b ota_casp      {D outp G vcasp S y2 B vdd}                {S 1}                 {Y2 S}
    casnd_a ota_casn     {D outn G vcasn S x1 B 0}                  {D 1}                 {OUTN D}
    casnd_b ota_casn     {D outp G vcasn S x2 B 0}                  {D 1}                 {OUTP D}
    caspd_a ota_casp     {D outn G vcasp S y1 B vdd}                {D 1}                 {OUTN D}
    caspd_b ota_casp     {D outp G vcasp S y2 B vdd}                {D 1}                 {OUTP D}
    caps   ota_cmfb_caps {TOP1 cmc BOT1 outp TOP2 cmc BOT2 outn TOP3 sp_t BOT3 sp_b TOP4 sn_t BOT4 sn_b B 0}
                         {BOT1 1 BOT3 1 BOT2 -1 BOT4 -1}            {OUTP {BOT1 BOT3} OUTN {BOT2 BOT4}}
    xs3    ota_switch    {A sp_b Z outp EN vdd ENB 0 VDD vdd VSS 0} {A 1 Z 1}             {OUTP {A Z}}
    xs7    ota_switch    {A sn_b Z outn EN vdd ENB 0 VDD vdd VSS 0} {A 1 Z 1}             {OUTN {A Z}}
    xs1    ota_switch    {A sp_b Z vcm EN 0 ENB vdd VDD vdd VSS 0}  {A 1}                 {OUTP A}
    xs5    ota_switch    {A sn_b Z vcm EN 0 ENB vdd VDD vdd VSS 0}  {A 1}                 {OUTN A}
}

# PORT DECK
set schematic [margin::schematic]
set extracted [margin::extracted $schematic]
set text "* layout margin: port capacitance at $corner\n[corners::header $corner 1 0]"
foreach cell $margin::cells {
    foreach {prefix source} [list s $schematic e $extracted] {
        lassign [margin::split_subckt $source $cell] body
        append text [regsub -nocase {^(\s*\.subckt\s+)} [join $body \n] "\\1${prefix}_"]\n
    }
}
set measures {}
foreach {view cell ports drive nets} $views {
    foreach prefix {s e} {
        set pins {}
        dict for {port node} $ports {
            set sign [expr {[dict exists $drive $port] ? [dict get $drive $port] : 0}]
            set pin ${prefix}_${view}_$port
            append text "V$pin $pin 0 dc [dict get $volts $node] ac $sign\n"
            lappend pins $pin
        }
        append text "X${prefix}_$view [join $pins] ${prefix}_$cell\n"
    }
    dict for {net list} $nets {
        foreach port $list {
            lappend measures $view $net $port [dict get $drive $port]
        }
    }
}
append text ".control\nac lin 1 1e6 1e6\n"
foreach {view net port sign} $measures {
    foreach prefix {s e} {
        set name c${prefix}_${view}_$port
        append text "let $name = [expr {-$sign}] * 1e15 * imag(i(v${prefix}_${view}_$port)) / (2 * pi * 1e6)\n"
        append text "print $name\n"
    }
}
append text ".endc\n.end\n"
set dir [file join $run ports_$corner]
file delete -force $dir
deck::folder $dir $text ""
margin::run $dir

# DEVICE PART
set values {}
foreach line [split [deck::read_text [file join $dir run.log]] \n] {
    if {[regexp {^(c[se]_\w+) = (\S+)} $line -> name value]} {
        set name [string tolower $name]
        dict set values $name $value
    }
}
set device {}
foreach net $margin::nets {
    dict set device $net 0.0
}
foreach {view net port sign} $measures {
    set name [string tolower ${view}_$port]
    set drawn [dict get $values cs_$name]
    set found [dict get $values ce_$name]
    set added [expr {$found - $drawn}]
    dict set device $net [expr {[dict get $device $net] + $added}]
    puts [format "port %-8s %-4s %-5s schematic %7.2f fF extracted %7.2f fF added %6.2f fF" \
        $view $port $net $drawn $found $added]
}

# WIRING PART
# Per-length capacitance of a 0.3 um met2 wire over field, from the area and
# fringe values of the default extraction style of the tech file.
set tech [deck::read_text $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
regexp {defaultareacap\s+allm2\s+metal2\s+(\S+)} $tech -> area
regexp {defaultperimeter\s+allm2\s+metal2\s+(\S+)} $tech -> fringe
set width 0.3
set per_um [expr {($width * $area + 2 * $fringe) / 1000.0}]
puts [format "met2 width %.2f um: area %s aF/um2, fringe %s aF/um, %.4f fF/um" $width $area $fringe $per_um]

set bbox {}
foreach line [split [deck::read_text [file join $run build extract.log]] \n] {
    if {[regexp {^bbox (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> cell x1 y1 x2 y2]} {
        dict set bbox $cell [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        puts [format "cell %-14s %6.2f x %6.2f um" $cell {*}[dict get $bbox $cell]]
    }
}
lassign [dict get $bbox ota_pair] pair_w pair_h
lassign [dict get $bbox ota_casn] casn_w casn_h
lassign [dict get $bbox ota_casp] casp_w casp_h
lassign [dict get $bbox ota_load] load_w load_h
lassign [dict get $bbox ota_cmfb_caps] caps_w caps_h
lassign [dict get $bbox ota_switch] switch_w switch_h
set gap 2.0   ;# um between abutting cells

# Floorplan: the cascodes of each side stand over a quarter of the pair's
# width, the load over the middle, the capacitor array and switches beside
# the pair. Each length is the vertical run between cell centres plus the
# horizontal jog.
set stack [expr {$casn_h / 2 + $gap + $casp_h / 2}]
set length [dict create \
    X1 [expr {$pair_h / 2 + $gap + $casn_h / 2 + $pair_w / 4}] \
    Y1 [expr {$load_h / 2 + $gap + $casp_h / 2 + $pair_w / 4}] \
    OUTP [expr {$stack + $pair_w / 4 + $gap + $caps_h / 2 + $switch_h}]]
dict set length X2 [dict get $length X1]
dict set length Y2 [dict get $length Y1]
dict set length OUTN [dict get $length OUTP]

# TABLE
set total {}
set wiring {}
puts [format "%-5s %9s %9s %9s %9s" net device_ff length_um wiring_ff total_ff]
foreach net $margin::nets {
    set wire [expr {[dict get $length $net] * $per_um}]
    dict set wiring $net [format %.2f $wire]
    dict set total $net [format %.2f [expr {[dict get $device $net] + $wire}]]
    puts [format "%-5s %9.2f %9.1f %9.2f %9.2f" $net [dict get $device $net] [dict get $length $net] \
        $wire [dict get $total $net]]
}
deck::write_text [file join $run added.tcl] "set added {$total}\nset wiring {$wiring}\n"
