namespace eval gx {}

# A cell under construction is a dict:
#   name, ports (ordered), shapes {layer x1 y1 x2 y2}, labels {text layer x1 y1 x2 y2},
#   devices {name model d g s b nf w l}, caps {name top bottom w l},
#   buses {net layer x1 y1 x2 y2}

proc gx::cell_new {name ports} {
    return [dict create name $name ports $ports shapes {} labels {} devices {} caps {} buses {}]
}

proc gx::rect {cellvar layer x1 y1 x2 y2} {
    upvar 1 $cellvar cell
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    dict lappend cell shapes [list $layer $x1 $y1 $x2 $y2]
}

proc gx::add_label {cellvar text layer x1 y1 x2 y2} {
    upvar 1 $cellvar cell
    dict lappend cell labels [list $text $layer $x1 $y1 $x2 $y2]
}

proc gx::device {cellvar name model d g s b nf w l} {
    upvar 1 $cellvar cell
    dict lappend cell devices [list $name $model $d $g $s $b $nf $w $l]
}

proc gx::add_cap {cellvar name top bottom w l} {
    upvar 1 $cellvar cell
    dict lappend cell caps [list $name $top $bottom $w $l]
}

proc gx::bus {cellvar net layer x1 y1 x2 y2} {
    upvar 1 $cellvar cell
    dict lappend cell buses [list $net $layer $x1 $y1 $x2 $y2]
}

proc gx::bbox {cell {layers *}} {
    set box {}
    foreach shape [dict get $cell shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layers ne "*" && $layer ni $layers} continue
        if {$box eq {}} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box a b c d
            set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] \
                         [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
        }
    }
    return $box
}

# Move every shape, label and bus of a cell, optionally mirroring y first
proc gx::transform {cell dx dy {flip 0}} {
    set sign [expr {$flip ? -1 : 1}]
    foreach key {shapes labels buses} first {1 2 2} {
        set moved {}
        foreach item [dict get $cell $key] {
            set head [lrange $item 0 $first-1]
            lassign [lrange $item $first end] x1 y1 x2 y2
            set ya [expr {$sign * $y1 + $dy}]
            set yb [expr {$sign * $y2 + $dy}]
            lappend moved [concat $head [list [expr {$x1 + $dx}] [expr {min($ya,$yb)}] \
                                              [expr {$x2 + $dx}] [expr {max($ya,$yb)}]]]
        }
        dict set cell $key $moved
    }
    return $cell
}

proc gx::merge {cellvar other} {
    upvar 1 $cellvar cell
    foreach key {shapes labels devices caps buses} {
        dict set cell $key [concat [dict get $cell $key] [dict get $other $key]]
    }
}
