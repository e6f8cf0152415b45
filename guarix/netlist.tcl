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
