namespace eval gx {}

proc gx::spice {cell source} {
    set name [dict get $cell name]
    set text "* $name, written by guarix from $source\n"
    append text ".subckt $name [join [dict get $cell ports]]\n"
    foreach dev [dict get $cell devices] {
        lassign $dev dname model d g s b nf w l
        append text "X$dname $d $g $s $b $model L=[gx::um $l] W=[gx::um $w] nf=$nf\n"
    }
    foreach cap [dict get $cell caps] {
        lassign $cap cname top bottom w l
        append text "X$cname $top $bottom $gx::cap_model W=[gx::um $w] L=[gx::um $l]\n"
    }
    append text ".ends\n"
    return $text
}

# Bias of the matched cells' benches: the tail of each pair and the reference
# and ratio of each mirror, at the given drain current per finger
proc gx::bench_params {design cells finger source} {
    set text "* bench parameters, written by guarix from $source\n"
    foreach cell $cells {
        set name [dict get $cell name]
        set fingers {}
        foreach dev [dict get $cell devices] {
            dict set fingers [lindex $dev 0] [lindex $dev 6]
        }
        switch -- [lindex [dict get $design $name] 0] {
            gx_diffpair {
                set tail [expr {([dict get $fingers MA] + [dict get $fingers MB]) * $finger}]
                append text ".param ${name}_itail = [format %.6g $tail]\n"
            }
            gx_mirror {
                set reference [dict get $fingers MR]
                append text ".param ${name}_iref = [format %.6g [expr {$reference * $finger}]]\n"
                append text ".param ${name}_ratio = [format %.6g [expr {double([dict get $fingers MO]) / $reference}]]\n"
            }
        }
    }
    return $text
}
