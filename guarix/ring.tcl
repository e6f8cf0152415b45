namespace eval gx {}

# Four rectangles between the box grown by din and by dout
proc gx::annulus {cellvar layer box din dout} {
    upvar 1 $cellvar cell
    lassign $box x1 y1 x2 y2
    set ox1 [expr {$x1 - $dout}]; set oy1 [expr {$y1 - $dout}]
    set ox2 [expr {$x2 + $dout}]; set oy2 [expr {$y2 + $dout}]
    set ix1 [expr {$x1 - $din}];  set iy1 [expr {$y1 - $din}]
    set ix2 [expr {$x2 + $din}];  set iy2 [expr {$y2 + $din}]
    gx::rect cell $layer $ox1 $oy1 $ox2 $iy1
    gx::rect cell $layer $ox1 $iy2 $ox2 $oy2
    gx::rect cell $layer $ox1 $iy1 $ix1 $iy2
    gx::rect cell $layer $ix2 $iy1 $ox2 $iy2
}

# Closed tap ring whose inner edge is the box; type is ptap or ntap
proc gx::ring {cellvar type net box} {
    upvar 1 $cellvar cell
    set tw $::gx::rule::tap_width
    set centre [expr {$tw / 2}]
    set tap [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set tapc [expr {$type eq "ptap" ? "psc" : "nsc"}]

    gx::annulus cell $tap $box 0 $tw
    set c1 $::gx::rule::tap_licon
    set c2 [expr {$c1 + $::gx::rule::licon}]
    gx::annulus cell $tapc $box $c1 $c2
    gx::annulus cell li $box [expr {$centre - $::gx::rule::ring_li / 2}] [expr {$centre + $::gx::rule::ring_li / 2}]
    gx::annulus cell mcon $box $c1 $c2
    set m1 [expr {$::gx::rule::ring_m1 / 2}]
    gx::annulus cell m1 $box [expr {$centre - $m1}] [expr {$centre + $m1}]

    if {$type eq "ntap"} {
        lassign $box x1 y1 x2 y2
        set g [expr {$tw + $::gx::rule::nwell_ntap}]
        gx::rect cell nwell [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }

    lassign $box x1 y1 x2 y2
    set ly1 [expr {$y1 - $centre - $m1}]
    set ly2 [expr {$y1 - $centre + $m1}]
    gx::add_label cell $net m1 $x1 $ly1 [expr {$x1 + $::gx::rule::ring_m1}] $ly2
}

# Ring around everything drawn so far, at the inner clearance
proc gx::ring_around {cellvar type net} {
    upvar 1 $cellvar cell
    lassign [gx::bbox $cell] x1 y1 x2 y2
    set c $::gx::rule::ring_clear
    gx::ring cell $type $net [list [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]]
}

proc gx::ring_table {} {
    return {
        {width dim -}
        {height dim -}
        {net net B}
        {device bool 0}
    }
}

proc gx::gx_ring_ptap {name params} {
    return [gx::ring_cell gx_ring_ptap ptap $name $params]
}

proc gx::gx_ring_ntap {name params} {
    return [gx::ring_cell gx_ring_ntap ntap $name $params]
}

# With device set, a minimum transistor whose body is the ring's net sits in
# the middle, so that LVS sees the ring tap the substrate or well.
proc gx::ring_cell {gen type name params} {
    set p [gx::params $gen [gx::ring_table] $params]
    set net [dict get $p net]
    set box [list 0 0 [dict get $p width] [dict get $p height]]
    if {![dict get $p device]} {
        set cell [gx::cell_new $name [list $net]]
        gx::ring cell $type $net $box
        return $cell
    }

    set fet [expr {$type eq "ptap" ? "nfet" : "pfet"}]
    set inner [gx::gx_mos $name [list type $fet w 0.42 l 0.15 nf 2 ring 0]]
    lassign [gx::bbox $inner] x1 y1 x2 y2
    set c $::gx::rule::ring_clear
    set dx [expr {([dict get $p width] - ($x2 - $x1)) / 2}]
    set dy [expr {([dict get $p height] - ($y2 - $y1)) / 2}]
    if {$dx < $c || $dy < $c} {
        error "$gen: parameters width and height leave no room for the device"
    }
    set dx [expr {$dx / $::gx::rule::grid * $::gx::rule::grid}]
    set dy [expr {$dy / $::gx::rule::grid * $::gx::rule::grid}]
    set cell [gx::transform $inner [expr {$dx - $x1}] [expr {$dy - $y1}]]
    dict set cell ports [list $net D G S]
    set devices {}
    foreach dev [dict get $cell devices] {
        lappend devices [lreplace $dev 5 5 $net]
    }
    dict set cell devices $devices
    dict set cell shapes [lsearch -all -inline -not -index 0 [dict get $cell shapes] [expr {$fet eq "pfet" ? "nwell" : "pwell"}]]
    dict set cell labels [lsearch -all -inline -not -index 0 [dict get $cell labels] B]
    gx::ring cell $type $net $box
    return $cell
}

# TWO DEVICES IN ONE SHARED RING
# Two ring-0 transistors placed side by side as a block places them, with
# their wells labelled B under the block's own tap ring.

proc gx::shared_table {} {
    return {
        {type enum:nfet,pfet nfet}
        {w width -}
        {l length -}
        {nf count 2}
    }
}

proc gx::gx_shared_ring {name params} {
    set p [gx::params gx_shared_ring [gx::shared_table] $params]
    dict with p {}
    set cell [gx::cell_new $name {D1 G1 S1 D2 G2 S2 B}]
    set x 0
    foreach k {1 2} {
        set member [gx::gx_mos M$k [list type $type w [gx::um $w] l [gx::um $l] nf $nf ring 0]]
        set member [gx::rename_nets $member [list D D$k G G$k S S$k M1 M$k]]
        lassign [gx::bbox $member] x1 y1 x2 y2
        gx::merge cell [gx::transform $member [expr {$x - $x1}] [expr {-$y1}]]
        set x [expr {$x + $x2 - $x1 + $::gx::rule::ring_clear}]
    }
    gx::ring_around cell [expr {$type eq "nfet" ? "ptap" : "ntap"}] B
    return $cell
}

# Rename the nets of a cell's labels, buses and devices, and its devices, by one map
proc gx::rename_nets {cell map} {
    set renamed {{map name} {expr {[dict exists $map $name] ? [dict get $map $name] : $name}}}
    set labels {}
    foreach label [dict get $cell labels] {
        lappend labels [lreplace $label 0 0 [apply $renamed $map [lindex $label 0]]]
    }
    set buses {}
    foreach bus [dict get $cell buses] {
        lappend buses [lreplace $bus 0 0 [apply $renamed $map [lindex $bus 0]]]
    }
    set devices {}
    foreach dev [dict get $cell devices] {
        lassign $dev dname model d g s b nf w l
        set nets {}
        foreach net [list $d $g $s] {
            lappend nets [apply $renamed $map $net]
        }
        lappend devices [list [apply $renamed $map $dname] $model {*}$nets $b $nf $w $l]
    }
    dict set cell labels $labels
    dict set cell buses $buses
    dict set cell devices $devices
    return $cell
}
