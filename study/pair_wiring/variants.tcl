# Run in Magic: GX_OUT names the build folder
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root guarix magic.tcl]
source [file join $root guarix guarix.tcl]

# ONE-ROW PAIRS, ONE PER BUS CHOICE
# tag: drain bus order, gate bus order, buses spanning the row, source
# shields beyond the drain and the gate buses in bus pitches (0 for none)
set choices {
    a {{DA DB} {GA GB} 0 {0 0}}
    b {{DB DA} {GB GA} 0 {0 0}}
    c {{DA DB} {GA GB} 1 {0 0}}
    d {{DB DA} {GB GA} 1 {0 0}}
    e {{DA DB} {GB GA} 0 {0 0}}
    f {{DA DB} {GB GA} 1 {0 0}}
    g {{DA DB} {GA GB} 1 {1 1}}
    h {{DB DA} {GB GA} 1 {1 1}}
    i {{DA DB} {GA GB} 1 {0 1}}
    j {{DA DB} {GA GB} 1 {2 1}}
    k {{DA DB} {GA GB} 1 {3 1}}
    l {{DA DB} {GA GB} 1 {4 1}}
}
set pairs {
    n {nfet 1000 500 4}
    p {pfet 420 150 8}
}

proc variant {name type w l nf dorder gorder span shield} {
    set order [gx::cc_sequence A [expr {$nf / 2}] B [expr {$nf / 2}]]
    set row [gx::pair_row $type $w $l $order $dorder $gorder $span $shield]
    set cell [gx::assemble $name {DA DB GA GB S B} $row]
    gx::finish cell $type 1
    gx::add_devices cell $type $w $l [list A $nf B $nf] {A {DA GA S} B {DB GB S}} 2
    return $cell
}

file mkdir [file join $env(GX_OUT) mag] [file join $env(GX_OUT) spice]
foreach {pair device} $pairs {
    foreach {tag choice} $choices {
        set name pair_${pair}_$tag
        set cell [variant $name {*}$device {*}$choice]
        gx::magic_write $cell [file join $env(GX_OUT) mag]
        set fd [open [file join $env(GX_OUT) spice $name.spice] w]
        puts -nonewline $fd [gx::spice $cell [info script]]
        close $fd
    }
}
quit -noprompt
