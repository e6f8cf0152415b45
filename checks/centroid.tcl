# Run in Magic: GX_MAGS lists the .mag files of gx_diffpair, gx_mirror and gx_caparray cells
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root guarix rules.tcl]
source [file join $root checks layout_read.tcl]

namespace eval gx::centroid {
    variable usage "usage: GX_MAGS='CELL.mag ...' magic -dnull -noconsole -rcfile \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/centroid.tcl </dev/null"
}

# Extract the flat cell that is loaded and return its transistors and MIM
# capacitors as {x y gate {diffusion nets} model}. The point x y (nm) lies
# inside the gate, as Magic gives each device by the first unit square of its
# gate. A capacitor's top plate stands as its gate and its bottom plate as
# its one diffusion net.
proc gx::centroid::extract_devices {cell scratch} {
    set name [file rootname [file tail [dict get $cell path]]]
    set extfile [file join $scratch $name.ext]
    file delete $extfile
    set here [pwd]
    cd $scratch
    set failed [catch {
        extract no all
        extract all
    } message]
    cd $here
    if {$failed} {
        error "extraction failed: $message"
    }
    if {![file isfile $extfile]} {
        error "extraction wrote no $name.ext"
    }

    set fd [open $extfile r]
    set lines [split [read $fd] \n]
    close $fd
    set scale [dict get $cell unit_nm]
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {![string match "device *" $line]} continue
        if {[catch {llength $line} count] || $count < 7} {
            error "$extfile line $number: unreadable device: $line"
        }
        lassign $line - kind model x1 y1 x2 y2
        if {$kind ni {msubckt csubckt}} {
            error "$extfile line $number: device kind $kind is not handled"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is integer -strict $value]} {
                error "$extfile line $number: unreadable device: $line"
            }
        }
        set rest [lrange $line 7 end]
        while {[llength $rest] && [string match *=* [lindex $rest 0]]} {
            set rest [lrange $rest 1 end]
        }

        # substrate, then name, length and attributes of each terminal
        set terminals [lrange $rest 1 end]
        if {[llength $terminals] < 6 || [llength $terminals] % 3} {
            error "$extfile line $number: unreadable device terminals: $line"
        }
        set nets {}
        foreach {net length attributes} $terminals {
            lappend nets $net
        }
        set x [expr {round(($x1 + 0.5) * $scale)}]
        set y [expr {round(($y1 + 0.5) * $scale)}]
        lappend devices [list $x $y [lindex $nets 0] [lrange $nets 1 end] $model]
    }
    return $devices
}

proc gx::centroid::check {cell scratch} {
    set grid $::gx::rule::grid
    set lines {}

    # GATES AND CAPACITOR PLATES
    set gates [gx::layout::components [concat [gx::layout::class_rects $cell nfet] [gx::layout::class_rects $cell pfet]]]
    lappend gates {*}[gx::layout::components [gx::layout::class_rects $cell mim]]
    if {![llength $gates]} {
        error "no transistor gates or capacitor plates"
    }

    # DEVICES BY GATE AND DRAIN NETS, DUMMIES LEFT OUT
    set groups {}
    set used {}
    set dummies 0
    foreach device [gx::centroid::extract_devices $cell $scratch] {
        lassign $device x y gate diffusions model
        set found -1
        set index 0
        foreach piece $gates {
            foreach rect $piece {
                lassign $rect x1 y1 x2 y2
                if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {
                    set found $index
                    break
                }
            }
            if {$found >= 0} break
            incr index
        }
        if {$found < 0} {
            error "extracted device at $x $y nm lies on no gate of the layout"
        }
        if {$found in $used} {
            error "two extracted devices on the gate at [gx::layout::box_um [gx::layout::bbox [lindex $gates $found]]] um"
        }
        lappend used $found
        if {[llength [lsort -unique [concat $gate $diffusions]]] == 1} {
            incr dummies
            continue
        }
        dict lappend groups [list $gate [lsort -unique $diffusions] $model] [lindex $gates $found]
    }
    if {[llength $used] != [llength $gates]} {
        error "[llength $gates] gates drawn but [llength $used] devices extracted"
    }
    if {[dict size $groups] < 2} {
        error "fewer than two matched devices"
    }

    # The source is the diffusion net that every matched device has; each
    # group is named by its gate and its other diffusion nets.
    set common {}
    set first 1
    dict for {key pieces} $groups {
        set nets [lindex $key 1]
        if {$first} {
            set common $nets
            set first 0
        } else {
            set common [lmap net $common { if {$net ni $nets} continue; set net }]
        }
    }

    # CENTROIDS
    set centroids {}
    dict for {key pieces} $groups {
        lassign $key gate nets model
        set drains [lmap net $nets { if {$net in $common} continue; set net }]
        if {![llength $drains]} { set drains $nets }
        set area 0.0
        set sx 0.0
        set sy 0.0
        foreach piece $pieces {
            foreach rect $piece {
                lassign $rect x1 y1 x2 y2
                set a [expr {double($x2 - $x1) * ($y2 - $y1)}]
                set area [expr {$area + $a}]
                set sx [expr {$sx + $a * ($x1 + $x2) / 2.0}]
                set sy [expr {$sy + $a * ($y1 + $y2) / 2.0}]
            }
        }
        set cx [expr {$sx / $area}]
        set cy [expr {$sy / $area}]
        lappend centroids [list $cx $cy]
        if {[string match *cap_mim* $model]} {
            set format "  capacitor top %s bottom %s: %d units, centroid %.2f %.2f nm"
        } else {
            set format "  device gate %s drain %s: %d gates, centroid %.2f %.2f nm"
        }
        lappend lines [format $format $gate [join $drains ,] [llength $pieces] $cx $cy]
    }
    if {$dummies} {
        lappend lines "  dummies left out: $dummies"
    }

    # LARGEST OFFSETS OVER EVERY PAIR
    set dx 0.0
    set dy 0.0
    set distance 0.0
    foreach a $centroids {
        foreach b $centroids {
            lassign $a ax ay
            lassign $b bx by
            set dx [expr {max($dx, abs($ax - $bx))}]
            set dy [expr {max($dy, abs($ay - $by))}]
            set distance [expr {max($distance, hypot($ax - $bx, $ay - $by))}]
        }
    }
    lappend lines [format "  largest offset dx %.2f dy %.2f nm, largest distance %.2f nm, limit %d nm in x and y" \
                       $dx $dy $distance $grid]

    # A small allowance absorbs rounding of the weighted means
    set pass [expr {$dx <= $grid + 1e-6 && $dy <= $grid + 1e-6}]
    if {!$pass} {
        lappend lines "  fail: centroids of matched devices differ by more than $grid nm"
    }
    return [list $lines $pass]
}

gx::layout::run CENTROID $gx::centroid::usage gx::centroid::check
