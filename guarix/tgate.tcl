namespace eval gx {
    variable tgate_gap 1000   ;# from the ntap ring's well to the ptap ring
}

proc gx::tgate_table {} {
    return {
        {wn width 8}
        {ln length 0.15}
        {nfn count 6}
        {wp width 8}
        {lp length 0.15}
        {nfp count 12}
    }
}

# One device of the switch in its own ring, buses A and Z and its gate
proc gx::tgate_half {type w l nf gate net} {
    set row [gx::row $type $w $l [list [list M $nf]] 0 A {M Z} [list M $gate] Z $gate]
    set half [gx::assemble half {} $row]
    gx::ring_around half [expr {$type eq "nfet" ? "ptap" : "ntap"}] $net
    return $half
}

# TRANSMISSION GATE
# The nfet sits in a ptap ring on VSS and the pfet above it in an ntap ring on
# VDD. A and Z of both rows are joined by met3 straps at the right.
proc gx::gx_tgate {name params} {
    set p [gx::params gx_tgate [gx::tgate_table] $params]
    dict with p {}

    set lower [gx::tgate_half nfet $wn $ln $nfn EN VSS]
    set upper [gx::tgate_half pfet $wp $lp $nfp ENB VDD]
    lassign [gx::bbox $lower] nx1 ny1 nx2 ny2
    lassign [gx::bbox $upper] px1 py1 px2 py2
    set cell [gx::cell_new $name {A Z EN ENB VDD VSS}]
    gx::merge cell $lower
    gx::merge cell [gx::transform $upper [expr {$nx1 - $px1}] [expr {$ny2 + $gx::tgate_gap - $py1}]]
    gx::strap cell {A Z}
    gx::label_buses cell {A Z EN ENB}

    gx::device cell MN [gx::model nfet] Z EN A VSS $nfn [expr {$wn * $nfn}] $ln
    gx::device cell MP [gx::model pfet] Z ENB A VDD $nfp [expr {$wp * $nfp}] $lp
    return $cell
}
