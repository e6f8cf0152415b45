# Run in Magic: GX_MAGS lists the .mag files to check
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks layout_read.tcl]

namespace eval gx::ringcheck {
    variable usage "usage: GX_MAGS='CELL.mag ...' magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/ringcheck.tcl </dev/null"
    variable bits {tap 1 li 2 m1 4}
}

# Overlaps of two rectangle lists
proc gx::ringcheck::clip {rects piece} {
    lassign [gx::layout::bbox $piece] px1 py1 px2 py2
    set out {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 <= $px1 || $x1 >= $px2 || $y2 <= $py1 || $y1 >= $py2} continue
        foreach part $piece {
            lassign $part a b c d
            set ox1 [expr {max($x1, $a)}]
            set oy1 [expr {max($y1, $b)}]
            set ox2 [expr {min($x2, $c)}]
            set oy2 [expr {min($y2, $d)}]
            if {$ox1 < $ox2 && $oy1 < $oy2} {
                lappend out [list $ox1 $oy1 $ox2 $oy2]
            }
        }
    }
    return $out
}

# Raster on the compressed coordinates of every rectangle, with one empty
# cell all round. Each cell holds the bits of the layers that cover it.
proc gx::ringcheck::raster {layers} {
    variable bits
    set xs {}
    set ys {}
    dict for {layer rects} $layers {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set grid [lrepeat [expr {$nx * $ny}] 0]
    dict for {layer rects} $layers {
        set bit [dict get $bits $layer]
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set i1 [lsearch -sorted -integer -exact $xs $x1]
            set i2 [lsearch -sorted -integer -exact $xs $x2]
            set j1 [lsearch -sorted -integer -exact $ys $y1]
            set j2 [lsearch -sorted -integer -exact $ys $y2]
            for {set j $j1} {$j < $j2} {incr j} {
                for {set i $i1} {$i < $i2} {incr i} {
                    set k [expr {$j * $nx + $i}]
                    lset grid $k [expr {[lindex $grid $k] | $bit}]
                }
            }
        }
    }
    return [dict create xs $xs ys $ys nx $nx ny $ny grid $grid]
}

# Label the free cells (no bit of mask) by region, 8-connected, because
# paint that meets only at a corner is not connected in Magic. Region 1 is
# the outside, as cell 0 is always free. Returns the labels and the count.
proc gx::ringcheck::regions {raster mask} {
    dict with raster {}
    set labels [lrepeat [expr {$nx * $ny}] 0]
    set count 0
    for {set start 0} {$start < $nx * $ny} {incr start} {
        if {[lindex $labels $start] || ([lindex $grid $start] & $mask)} continue
        incr count
        lset labels $start $count
        set stack [list $start]
        while {[llength $stack]} {
            set k [lindex $stack end]
            set stack [lreplace $stack end end]
            set i [expr {$k % $nx}]
            set j [expr {$k / $nx}]
            foreach {di dj} {-1 -1 0 -1 1 -1 -1 0 1 0 -1 1 0 1 1 1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                set n [expr {$b * $nx + $a}]
                if {[lindex $labels $n] || ([lindex $grid $n] & $mask)} continue
                lset labels $n $count
                lappend stack $n
            }
        }
    }
    return [list $labels $count]
}

# Cell of the raster that holds a point, or -1 outside it
proc gx::ringcheck::cell_at {raster x y} {
    dict with raster {}
    if {$x < [lindex $xs 0] || $x >= [lindex $xs end] || $y < [lindex $ys 0] || $y >= [lindex $ys end]} {
        return -1
    }
    set i [lsearch -sorted -real -bisect $xs $x]
    set j [lsearch -sorted -real -bisect $ys $y]
    return [expr {$j * $nx + $i}]
}

# One piece of tap paint with the li and met1 that sit on it. The inner
# region is free of li and met1 on the ring and 8-connected, so one cell of
# it shows whether li, then met1, cuts it off from the outside.
proc gx::ringcheck::ring {piece li m1} {
    set raster [gx::ringcheck::raster [dict create tap $piece li $li m1 $m1]]
    lassign [gx::ringcheck::regions $raster 1] inner count
    set result [dict create raster $raster inner $inner holes [expr {$count - 1}] open {}]
    if {$count != 2} {
        return $result
    }
    set probe [lsearch -exact -integer $inner 2]
    foreach layer {li met1} bit {2 4} {
        lassign [gx::ringcheck::regions $raster $bit] labels
        if {[lindex $labels $probe] == 1} {
            dict lappend result open $layer
        }
    }
    return $result
}

proc gx::ringcheck::net {cell type piece} {
    set layers [concat [gx::layout::types $type] [gx::layout::types li] [gx::layout::types m1]]
    set names {}
    foreach label [dict get $cell labels] {
        lassign $label text layer x1 y1 x2 y2
        if {$layer ni $layers} continue
        foreach rect $piece {
            lassign $rect a b c d
            if {min($x2, $c) >= max($x1, $a) && min($y2, $d) >= max($y1, $b)} {
                lappend names $text
                break
            }
        }
    }
    if {![llength $names]} {
        return -
    }
    return [join [lsort -unique $names] ,]
}

# Check one flattened cell. Returns the report lines and 1 for a pass.
proc gx::ringcheck::check {cell {scratch {}}} {
    set lines {}
    set pass 1
    set li [gx::layout::class_rects $cell li]
    set m1 [gx::layout::class_rects $cell m1]

    # RINGS
    set closed {ptap {} ntap {}}
    set count 0
    foreach type {ptap ntap} {
        foreach piece [gx::layout::components [gx::layout::class_rects $cell $type]] {
            incr count
            set result [gx::ringcheck::ring $piece [gx::ringcheck::clip $li $piece] [gx::ringcheck::clip $m1 $piece]]
            set where "[gx::layout::box_um [gx::layout::bbox $piece]] um"
            set holes [dict get $result holes]
            if {$holes == 0} {
                set state "open in tap"
            } elseif {$holes > 1} {
                set state "encloses $holes regions"
            } elseif {[llength [dict get $result open]]} {
                set state "open in [join [dict get $result open] { and }]"
            } else {
                set state closed
                dict lappend closed $type [dict get $result raster] [dict get $result inner]
            }
            lappend lines "  ring $type net [gx::ringcheck::net $cell $type $piece] box $where: $state"
            if {$state ne "closed"} {
                lappend lines "  fail: $type ring at $where: $state"
                set pass 0
            }
        }
    }
    if {$count == 0} {
        lappend lines "  fail: no guard ring"
        set pass 0
    }

    # DEVICES
    foreach fet {nfet pfet} type {ptap ntap} {
        set gates [gx::layout::components [gx::layout::class_rects $cell $fet]]
        set outside 0
        foreach gate $gates {
            # A gate and tap share Magic's active plane and never overlap,
            # so one point places the whole gate.
            lassign [lindex $gate 0] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            set in 0
            foreach {raster inner} [dict get $closed $type] {
                set k [gx::ringcheck::cell_at $raster $x $y]
                if {$k >= 0 && [lindex $inner $k] == 2} {
                    set in 1
                    break
                }
            }
            if {!$in} {
                lappend lines "  fail: $fet at [gx::layout::box_um [gx::layout::bbox $gate]] um is outside every closed $type ring"
                incr outside
                set pass 0
            }
        }
        if {[llength $gates]} {
            lappend lines "  $fet: [llength $gates] gates, [expr {[llength $gates] - $outside}] inside a closed $type ring"
        }
    }
    return [list $lines $pass]
}

gx::layout::run RINGCHECK $gx::ringcheck::usage gx::ringcheck::check
