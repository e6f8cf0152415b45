namespace eval gx::layout {
    # Magic's own names of the sky130A types each check reads
    variable classes {
        ptap {psubdiff psubdiffcont}
        ntap {nsubdiff nsubdiffcont}
        li {locali viali polycont xpolycontact ndiffc pdiffc mvndiffc mvpdiffc psubdiffcont nsubdiffcont
            mvpsubdiffcont mvnsubdiffcont ndiodec pdiodec nndiodec mvndiodec mvpdiodec ndiodelvtc
            pdiodelvtc pdiodehvtc}
        m1 {metal1 viali via1}
        nfet {nmos scnmos npd npass nnmos mvnmos mvnnmos mvnmosesd nmoslvt nsonos}
        pfet {pmos scpmos scpmoshvt ppu mvpmos mvpmosesd pmoslvt pmosmvt pmoshvt}
        mim {mimcap mimcapcontact}
    }
    variable builtin {space checkpaint error_p error_s error_ps}
    variable lambda_nm 10
}

proc gx::layout::types {class} {
    variable classes
    return [dict get $classes $class]
}

# Every type name and alias in a Magic technology file
proc gx::layout::tech_names {techfile} {
    variable builtin
    set fd [open $techfile r]
    set text [::read $fd]
    close $fd
    set names $builtin
    set section {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$section eq {}} {
            if {$line in {types aliases}} { set section $line }
            continue
        }
        if {$line eq "end"} {
            set section {}
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$section eq "types"} {
            lappend names {*}[split [lindex $words 1] ,]
        } else {
            lappend names [lindex $words 0]
        }
    }
    return [lsort -unique $names]
}

# Read one .mag file and refuse anything Magic would not write. Coordinates
# leave in nm. With names given, a layer outside that list is refused too.
proc gx::layout::read_mag {path {names {}} {grid 5}} {
    variable lambda_nm
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set fd [open $path r]
    set lines [split [::read $fd] \n]
    close $fd
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    set cell [dict create path $path tech {} paint {} labels {} uses {}]
    set paint {}
    set scale_n 1
    set scale_d 1
    set section {}
    set use {}
    set number 0
    set ended 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        if {$ended} {
            error "$where: text after << end >>"
        }

        # HEADER
        if {$number == 1} {
            if {$line ne "magic"} {
                error "$where: no 'magic' header"
            }
            continue
        }
        if {$section eq {} && $use eq {}} {
            if {[regexp {^tech (\S+)$} $line -> tech]} {
                dict set cell tech $tech
                continue
            }
            if {[regexp {^magscale (\d+) (\d+)$} $line -> scale_n scale_d]} {
                if {$scale_n == 0 || $scale_d == 0} {
                    error "$where: bad magscale"
                }
                continue
            }
            if {[regexp {^timestamp \d+$} $line]} continue
        }

        # SUBCELL USES: use, optional array and timestamp, transform, box
        if {[regexp {^use\s+(\S+)(?:\s+(\S+))?(?:\s+(\S+))?\s*$} $line -> child id dir]} {
            set use [list $child $id $dir]
            set section {}
            continue
        }
        if {$use ne {}} {
            if {[regexp {^array( -?\d+){6}$} $line] || [regexp {^timestamp -?\d+$} $line]} continue
            if {[regexp {^transform( -?\d+){6}$} $line]} continue
            if {[regexp {^box( -?\d+){4}$} $line]} {
                dict lappend cell uses $use
                set use {}
                continue
            }
            error "$where: unknown line in a subcell use: $line"
        }

        # SECTIONS
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name eq "end"} {
                set ended 1
                continue
            }
            if {$name ni {labels properties} && [llength $names] && $name ni $names} {
                error "$where: unknown layer $name"
            }
            set section $name
            continue
        }
        if {$section eq {}} {
            error "$where: unknown line: $line"
        }
        if {[string index $line 0] eq "#"} continue

        if {$section eq "labels"} {
            if {[regexp {^port \d+( \S+)*$} $line]} continue
            set rlabel {^rlabel (\S+)(?: s)? (-?\d+ -?\d+ -?\d+ -?\d+) \d+ (.*)$}
            set flabel {^flabel (\S+)(?: s)? (-?\d+ -?\d+ -?\d+ -?\d+) \d+ \S+ \d+ -?\d+ -?\d+ -?\d+ (.*)$}
            if {![regexp $rlabel $line -> layer box text] && ![regexp $flabel $line -> layer box text]} {
                error "$where: bad label: $line"
            }
            set nm [gx::layout::to_nm $box $scale_n $scale_d $grid $where]
            dict lappend cell labels [concat [list $text $layer] $nm]
            continue
        }
        if {$section eq "properties"} {
            if {![regexp {^string \S+ } $line]} {
                error "$where: bad property: $line"
            }
            continue
        }
        if {[regexp {^tri } $line]} {
            error "$where: non-Manhattan geometry is not handled"
        }
        if {![regexp {^rect( .*)?$} $line -> box]} {
            error "$where: unknown line: $line"
        }
        if {![regexp {^( -?\d+){4}$} $box]} {
            error "$where: rect with a bad number: $line"
        }
        lassign [gx::layout::to_nm $box $scale_n $scale_d $grid $where] x1 y1 x2 y2
        if {$x2 < $x1 || $y2 < $y1} {
            error "$where: inverted rect: $line"
        }
        if {$x2 == $x1 || $y2 == $y1 || $section in {checkpaint error_p error_s error_ps}} continue
        dict lappend paint $section [list $x1 $y1 $x2 $y2]
    }
    if {$number == 0} {
        error "$path: empty file"
    }
    if {$use ne {}} {
        error "$path: file ends inside a subcell use"
    }
    if {!$ended} {
        error "$path: no << end >> line"
    }
    dict set cell paint $paint
    dict set cell unit_nm [expr {double($lambda_nm * $scale_n) / $scale_d}]
    return $cell
}

proc gx::layout::to_nm {values n d grid where} {
    variable lambda_nm
    set out {}
    foreach value $values {
        set scaled [expr {$value * $lambda_nm * $n}]
        if {$scaled % $d || ($scaled / $d) % $grid} {
            error "$where: coordinate $value is off the $grid nm grid"
        }
        lappend out [expr {$scaled / $d}]
    }
    return $out
}

# Every file of a hierarchy, children first. A subcell is looked for the way
# Magic does it: the use line's folder taken from the parent's folder, then
# the parent's folder, then the search path.
proc gx::layout::tree {path names tech {search {}} {seen {}}} {
    set path [file normalize $path]
    set cell [gx::layout::read_mag $path $names]
    if {[dict get $cell tech] ne $tech} {
        error "$path: technology '[dict get $cell tech]' is not $tech"
    }
    set name [file rootname [file tail $path]]
    dict set seen $name $path
    set files {}
    foreach use [dict get $cell uses] {
        lassign $use child id dir
        if {[dict exists $seen $child]} continue
        set here [file dirname $path]
        set candidates {}
        if {$dir ne {}} {
            lappend candidates [file join $here $dir $child.mag]
        }
        lappend candidates [file join $here $child.mag]
        foreach folder $search {
            lappend candidates [file join $folder $child.mag]
        }
        set found {}
        foreach candidate $candidates {
            if {[file isfile $candidate]} {
                set found $candidate
                break
            }
        }
        if {$found eq {}} {
            error "$path: subcell $child not found"
        }
        foreach file [gx::layout::tree $found $names $tech $search $seen] {
            if {$file ni $files} {
                lappend files $file
                dict set seen [file rootname [file tail $file]] $file
            }
        }
    }
    lappend files $path
    return $files
}

# Load a checked hierarchy into Magic, flatten it and read back the flat save.
# Children are loaded first from the files that were checked, so that Magic
# never picks another copy from its search path.
proc gx::layout::load_flat {path scratch} {
    set names [gx::layout::tech_names [tech filename]]
    set files [gx::layout::tree $path $names [tech name] [path search]]
    gx::layout::forget
    foreach file $files {
        load [file rootname $file] -silent
    }
    set flat gx_flat_scratch
    flatten $flat
    load $flat -silent
    save [file join $scratch $flat]
    return [gx::layout::read_mag [file join $scratch $flat.mag] $names]
}

# Drop every cell from Magic's memory, so that a later file of the same
# name is read from disk again. Magic keeps a cell that is still used, so
# the top cells go first, one level per pass.
proc gx::layout::forget {} {
    for {set pass 0} {$pass < 100} {incr pass} {
        set left [lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
        if {![llength $left]} return
        foreach name [cellname list topcells] {
            if {$name ne "(UNNAMED)"} {
                cellname delete $name
            }
        }
    }
    error "Magic still holds cells [join $left]"
}

# Rectangles that overlap or share an edge of nonzero length are connected,
# as in Magic. Returns lists of rectangles.
proc gx::layout::components {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} { lappend parent $i }
    set order [lsort -integer -index 0 -indices $rects]
    for {set a 0} {$a < $count} {incr a} {
        set i [lindex $order $a]
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            set j [lindex $order $b]
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {($ox > 0 && $oy >= 0) || ($ox >= 0 && $oy > 0)} {
                set ri [gx::layout::root $parent $i]
                set rj [gx::layout::root $parent $j]
                if {$ri != $rj} { lset parent $ri $rj }
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [gx::layout::root $parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc gx::layout::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# Rectangles of every type of a class
proc gx::layout::class_rects {cell class} {
    set rects {}
    dict for {type list} [dict get $cell paint] {
        if {$type in [gx::layout::types $class]} {
            lappend rects {*}$list
        }
    }
    return $rects
}

proc gx::layout::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc gx::layout::box_um {box} {
    set out {}
    foreach value $box { lappend out [gx::layout::um $value] }
    return [join $out]
}

proc gx::layout::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Paths from an environment variable, as a batch run of Magic takes no
# arguments of its own
proc gx::layout::inputs {variable} {
    if {![info exists ::env($variable)]} {
        return {}
    }
    return [regexp -all -inline {\S+} $::env($variable)]
}

proc gx::layout::scratch_dir {tag} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base $tag.[pid]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run a check on every file that GX_MAGS names and exit with the verdict. The
# check takes the flattened cell and a scratch folder and returns {lines pass}.
proc gx::layout::run {title usage check} {
    set tag [string tolower $title]
    if {[catch {
        set files [gx::layout::inputs GX_MAGS]
        if {![llength $files]} {
            puts $usage
            error "no layout given"
        }
        set scratch [gx::layout::scratch_dir gx_$tag]
        set pass 1
        foreach file $files {
            puts $file
            if {[catch {
                {*}$check [gx::layout::load_flat [file normalize $file] $scratch] $scratch
            } result]} {
                puts "  fail: $result"
                set pass 0
                continue
            }
            lassign $result lines ok
            puts [join $lines \n]
            if {!$ok} { set pass 0 }
        }
        file delete -force $scratch
        set pass
    } pass]} {
        puts "$tag: $pass"
        set pass 0
    }
    if {$pass} {
        puts "$title PASS"
        exit 0
    }
    puts "$title FAIL"
    exit 1
}
