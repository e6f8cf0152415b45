# OTA design variables: device, size, least, greatest, step (um or fingers)
# Matched devices share one variable for both sides. Finger steps follow the
# primitives: the two-row pair in eights, the load pair in fours, the tail
# mirror in twos, and the cascodes in fours so that the bias replicas take
# whole even halves.
set variables {
    {pair nf  8   32  8}
    {pair w   0.5 4   0.01}
    {pair l   0.5 4   0.01}
    {tail nf  2   8   2}
    {tail w   0.5 4   0.01}
    {tail l   0.5 4   0.01}
    {casn nf  4   12  4}
    {casn w   0.5 4   0.01}
    {casn l   0.15 2  0.01}
    {casp nf  4   12  4}
    {casp w   0.5 5   0.01}
    {casp l   0.15 2  0.01}
    {load nf  4   12  4}
    {load w   0.5 5   0.01}
    {load l   0.5 4   0.01}
}

namespace eval sizing {}

proc sizing::ranges {variables} {
    set ranges {}
    foreach variable $variables {
        lassign $variable device size least greatest
        lappend ranges [list $least $greatest]
    }
    return $ranges
}

# Nearest value on the variable's grid, counted from its least value
proc sizing::snap {variable value} {
    lassign $variable device size least greatest step
    set steps [expr {round((double($value) - $least) / $step)}]
    set steps [expr {max(0, min($steps, round((double($greatest) - $least) / $step)))}]
    set snapped [expr {$least + $steps * double($step)}]
    if {$size eq "nf"} {
        return [expr {int(round($snapped))}]
    }
    return [expr {round($snapped * 1000.0) / 1000.0}]
}

# Sizes of one candidate as the dict that designs/ota_sizes.tcl holds
proc sizing::sizes {variables values} {
    set sizes {}
    foreach variable $variables value $values {
        lassign $variable device size
        dict set sizes $device $size $value
    }
    return $sizes
}
