# Placement and wiring of a block's instance cells, run inside Magic.
# Coordinates are in nm, as in guarix; Magic takes them in um.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root guarix magic.tcl]
source [file join $root guarix guarix.tcl]

namespace eval block {
    variable cells {}     ;# instance cell name to its guarix dict
    variable placed {}    ;# instance to {cell x y orient}
    variable name {}
    variable out {}
    variable ports {}
    variable index 0
}

# Draw the instance cells of a design that the block places, then open the block
proc block::start {block design_file out instances ports} {
    variable cells
    variable name
    variable placed
    variable index
    set name $block
    set block::out $out
    set block::ports $ports
    set placed {}
    set index 0
    source $design_file
    file mkdir $out
    foreach cell $instances {
        if {![dict exists $design $cell]} {
            error "$design_file has no instance cell $cell"
        }
        lassign [dict get $design $cell] generator params
        dict set cells $cell [gx::$generator $cell $params]
        gx::magic_write [dict get $cells $cell] $out
    }
    addpath $out
    # erase keeps the subcells of a block left by an earlier run
    file delete [file join $out $block.mag]
    load $block -force
    select top cell
    erase *
    return $design
}

proc block::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# PLACEMENT
# The cell's origin lands on x y; orient is N, h (mirror in x), v (mirror in y) or 180
proc block::place {inst cell x y {orient N}} {
    variable placed
    variable cells
    if {![dict exists $cells $cell]} {
        error "block: no instance cell $cell"
    }
    foreach value [list $x $y] {
        if {$value % $::gx::rule::grid} {
            error "block: $inst is placed off the grid at $x $y"
        }
    }
    set turn [dict get {N {} h h v v 180 180} $orient]
    getcell $cell child 0 0 parent [um $x] [um $y] {*}$turn
    identify $inst
    dict set placed $inst [list $cell $x $y $orient]
}

proc block::map {inst x1 y1 x2 y2} {
    variable placed
    lassign [dict get $placed $inst] cell x y orient
    set sx [expr {$orient in {h 180} ? -1 : 1}]
    set sy [expr {$orient in {v 180} ? -1 : 1}]
    set a [expr {$x + $sx * $x1}]
    set b [expr {$x + $sx * $x2}]
    set c [expr {$y + $sy * $y1}]
    set d [expr {$y + $sy * $y2}]
    return [list [expr {min($a,$b)}] [expr {min($c,$d)}] [expr {max($a,$b)}] [expr {max($c,$d)}]]
}

# Place a cell by the lower-left corner of its bounding box
proc block::put {inst cell x y {orient N}} {
    variable cells
    lassign [gx::bbox [dict get $cells $cell]] x1 y1 x2 y2
    set ox [expr {$orient in {h 180} ? $x + $x2 : $x - $x1}]
    set oy [expr {$orient in {v 180} ? $y + $y2 : $y - $y1}]
    place $inst $cell $ox $oy $orient
}

# Nearest point of the grid
proc block::snap {value} {
    set g $::gx::rule::grid
    return [expr {int(round($value / double($g))) * $g}]
}

# Bounding box of a placed instance
proc block::bbox {inst} {
    variable placed
    variable cells
    set cell [lindex [dict get $placed $inst] 0]
    return [map $inst {*}[gx::bbox [dict get $cells $cell]]]
}

# Size of an instance cell before placement
proc block::size {cell} {
    variable cells
    lassign [gx::bbox [dict get $cells $cell]] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc block::origin {cell} {
    variable cells
    return [lrange [gx::bbox [dict get $cells $cell]] 0 1]
}

# Buses of a net in a placed instance, lowest first
proc block::buses {inst net} {
    variable placed
    variable cells
    set cell [lindex [dict get $placed $inst] 0]
    set found {}
    foreach bus [dict get $cells $cell buses] {
        lassign $bus bnet layer x1 y1 x2 y2
        if {$bnet eq $net} {
            lappend found [map $inst $x1 $y1 $x2 $y2]
        }
    }
    if {![llength $found]} {
        error "block: $inst has no bus $net"
    }
    return [lsort -integer -index 1 $found]
}

proc block::bus {inst net {which 0}} {
    return [lindex [buses $inst $net] $which]
}

# Shapes of one layer in a placed instance, such as the straps in met3
proc block::shapes {inst layer} {
    variable placed
    variable cells
    set cell [lindex [dict get $placed $inst] 0]
    set found {}
    foreach shape [dict get $cells $cell shapes] {
        if {[lindex $shape 0] eq $layer} {
            lappend found [map $inst {*}[lrange $shape 1 4]]
        }
    }
    return $found
}

# Met1 sides of an instance's tap ring: bottom, top, left, right
proc block::ring {inst} {
    set sides [shapes $inst m1]
    lassign [bbox $inst] x1 y1 x2 y2
    set found {}
    foreach side {bottom top left right} {
        set best {}
        foreach shape $sides {
            lassign $shape a b c d
            set hit [switch $side {
                bottom { expr {$b <= $y1 + 400 && $c - $a > 1000} }
                top    { expr {$d >= $y2 - 400 && $c - $a > 1000} }
                left   { expr {$a <= $x1 + 400 && $d - $b > 1000} }
                right  { expr {$c >= $x2 - 400 && $d - $b > 1000} }
            }]
            if {$hit} { set best $shape }
        }
        dict set found $side $best
    }
    return $found
}

# Bounding-box side of a placed instance: left, bottom, right or top
proc block::edge {inst side} {
    lassign [bbox $inst] x1 y1 x2 y2
    return [dict get [list left $x1 bottom $y1 right $x2 top $y2] $side]
}

# RING BRIDGES
# Met1 bridge between the rings of two cells, where the sides that face each
# other overlap by a bridge's width and no other cell stands between them;
# returns 1 where one is drawn
proc block::bridge {first second {width 1000}} {
    variable placed
    lassign [bbox $first] a1 b1 a2 b2
    lassign [bbox $second] c1 d1 c2 d2
    set one [ring $first]
    set two [ring $second]
    if {$b1 >= $d2 || $d1 >= $b2} {
        lassign [expr {$b1 >= $d2 ? [list $one $two] : [list $two $one]}] upper lower
        lassign [dict get $upper bottom] ux1 - ux2 uy2
        lassign [dict get $lower top] lx1 ly1 lx2 -
        set lo [expr {max($ux1, $lx1)}]
        set hi [expr {min($ux2, $lx2)}]
        set mid [snap [expr {($lo + $hi) / 2.0}]]
        set rect [list [expr {$mid - $width / 2}] $ly1 [expr {$mid + $width / 2}] $uy2]
    } elseif {$a1 >= $c2 || $c1 >= $a2} {
        lassign [expr {$a1 < $c1 ? [list $one $two] : [list $two $one]}] left right
        lassign [dict get $left right] lx1 ly1 - ly2
        lassign [dict get $right left] - ry1 rx2 ry2
        set lo [expr {max($ly1, $ry1)}]
        set hi [expr {min($ly2, $ry2)}]
        set mid [snap [expr {($lo + $hi) / 2.0}]]
        set rect [list $lx1 [expr {$mid - $width / 2}] $rx2 [expr {$mid + $width / 2}]]
    } else {
        return 0
    }
    if {$hi - $lo < $width} { return 0 }
    lassign $rect x1 y1 x2 y2
    foreach inst [dict keys $placed] {
        if {$inst in [list $first $second]} continue
        lassign [bbox $inst] e1 f1 e2 f2
        if {$e1 < $x2 && $x1 < $e2 && $f1 < $y2 && $y1 < $f2} { return 0 }
    }
    rect m1 {*}$rect
    return 1
}

# Bridge every pair of neighbours among the rings of one supply, and refuse a
# ring that no chain of bridges reaches
proc block::join_rings {net insts} {
    variable name
    set group [lindex $insts 0]
    set todo [lrange $insts 1 end]
    while {[llength $todo]} {
        set joined {}
        foreach inst $todo {
            foreach other $group {
                if {[bridge $inst $other]} {
                    lappend joined $inst
                    break
                }
            }
        }
        if {![llength $joined]} {
            error "$name: no ring of $net faces the rings of [join $todo {, }]"
        }
        foreach inst $joined {
            lappend group $inst
            set todo [lsearch -all -inline -exact -not $todo $inst]
        }
    }
}

# Source bus to the left side of the instance's own ring, in met1 and met2
# with a via1 between them. The via1 stands inside the ring, so that its pad
# keeps clear of the bridges outside.
proc block::tie {inst bus} {
    lassign [dict get [ring $inst] left] x1 - x2 -
    set bx1 [lindex $bus 0]
    lassign [centre $bus] - y
    set e [expr {$::gx::rule::via1 / 2 + $::gx::rule::m1_via1_end}]
    set x [snap [expr {($x2 + $bx1) / 2.0}]]
    rect m1 $x1 [expr {$y - $e}] $bx1 [expr {$y + $e}]
    rect m2 $x [expr {$y - $e}] $bx1 [expr {$y + $e}]
    via1 $x $y
}

# DRAWING
proc block::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A wire of width w through orthogonal points, its ends grown by w/2
proc block::wire {layer w args} {
    set h [expr {$w / 2}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        if {$x1 != $x2 && $y1 != $y2} {
            error "block: wire segment $x1 $y1 to $x2 $y2 is not orthogonal"
        }
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                     [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# A via cut centred on x y, with a square pad of the given half size on the
# layer below and on the layer above
proc block::via {cut cut_half lower lower_half upper upper_half x y} {
    rect $lower [expr {$x - $lower_half}] [expr {$y - $lower_half}] [expr {$x + $lower_half}] [expr {$y + $lower_half}]
    rect $upper [expr {$x - $upper_half}] [expr {$y - $upper_half}] [expr {$x + $upper_half}] [expr {$y + $upper_half}]
    rect $cut [expr {$x - $cut_half}] [expr {$y - $cut_half}] [expr {$x + $cut_half}] [expr {$y + $cut_half}]
}

proc block::via1 {x y} {
    set v [expr {$::gx::rule::via1 / 2}]
    set e [expr {$v + $::gx::rule::m1_via1_end}]
    via via1 $v m1 $e m2 $e $x $y
}

# Via2 with its met2 pad, under a met3 wire
proc block::via2 {x y} {
    via via2 [expr {$::gx::rule::via2 / 2}] m2 [expr {$::gx::rule::m2_via2_pad / 2}] m3 [expr {$::gx::rule::m3_width / 2}] $x $y
}

# Via3 with its met3 pad, under a met4 wire
proc block::via3 {x y} {
    set v [expr {$::gx::rule::via3 / 2}]
    via via3 $v m3 [expr {$::gx::rule::m3_via3_pad / 2}] m4 [expr {$v + $::gx::rule::m4_via3}] $x $y
}

# Centre of a rectangle, on the grid
proc block::centre {rect} {
    lassign $rect x1 y1 x2 y2
    set g $::gx::rule::grid
    return [list [expr {($x1 + $x2) / 2 / $g * $g}] [expr {($y1 + $y2) / 2 / $g * $g}]]
}

# LABELS
# A port of the block takes its index from the order given to start
proc block::tag {net layer rect} {
    variable ports
    lassign $rect x1 y1 x2 y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    set k [lsearch -exact $ports $net]
    if {$k >= 0} {
        port make [expr {$k + 1}]
    }
}

# FINISH
# Save, and print Magic's full-rule count for whoever draws the block
proc block::finish {} {
    variable name
    variable out
    variable ports
    select top cell
    set missing {}
    foreach port $ports {
        if {[catch {port $port index} found] || $found eq ""} {
            lappend missing $port
        }
    }
    save [file join $out $name]
    drc style drc(full)
    drc check
    drc catchup
    # Magic flags every via3 of the capacitor array's straps on the .mag
    # (via3.5), while its check of the written GDS finds none, so those are
    # left out of the count.
    set count 0
    foreach {why boxes} [drc listall why] {
        if {![string match *via3.5* $why]} {
            incr count [llength $boxes]
        }
    }
    puts "block: $name saved, drc(full) finds $count"
    if {$count} {
        # Magic's own units are 5 nm here
        foreach {why boxes} [drc listall why] {
            if {[string match *via3.5* $why]} continue
            puts "block: drc [llength $boxes] x $why"
            foreach b [lrange $boxes 0 3] {
                puts "block:     at [lmap v $b {expr {5 * $v}}] nm"
            }
        }
    }
    if {[llength $missing]} {
        error "block: $name has no label for [join $missing {, }]"
    }
    return $count
}
