namespace eval gx {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules params cell mos ring transistors tgate caparray netlist} {
    source [file join $gx::home $part.tcl]
}

# Build every instance of a design dict, then write all files at once, so a
# refused parameter leaves nothing behind
proc gx::build {design source outdir {magic 0} {finger {}}} {
    set cells {}
    dict for {name entry} $design {
        lassign $entry generator params
        if {[info commands ::gx::$generator] eq ""} {
            error "$name: unknown generator $generator"
        }
        lappend cells [gx::$generator $name $params]
    }
    if {$finger ne ""} {
        if {![string is double -strict $finger] || $finger <= 0} {
            error "the drain current per finger is not a positive number: $finger"
        }
        set bench [gx::bench_params $design $cells $finger $source]
    }
    file mkdir [file join $outdir spice]
    foreach cell $cells {
        set fd [open [file join $outdir spice [dict get $cell name].spice] w]
        puts -nonewline $fd [gx::spice $cell $source]
        close $fd
    }
    if {$finger ne ""} {
        set fd [open [file join $outdir spice bench.param] w]
        puts -nonewline $fd $bench
        close $fd
    }
    if {$magic} {
        file mkdir [file join $outdir mag]
        foreach cell $cells {
            gx::magic_write $cell [file join $outdir mag]
        }
    }
    return $cells
}

package provide guarix 0.1
