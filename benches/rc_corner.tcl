source [file join [file dirname [file normalize [info script]]] spice_text.tcl]

namespace eval rc_corner {
    # WIRING TABLE
    # name, Magic line in style ngspice, kit source, corner parameter, tc1, tc2.
    # Sheet resistances come from the continuous parameter files (sw_ names).
    # The contact models read rcn, rcl1 and so on, which only the rescap file
    # of the corner's res and cap pair defines (rescap: names).
    variable wiring {
        ndiff   {resist (*ndiff,nsd)/active}        {model rndiff}                          sw_rdn   tc1rsn   tc2rsn
        pdiff   {resist (*pdiff,*psd)/active}       {model rpdiff}                          sw_rdp   tc1rsp   tc2rsp
        mvndiff {resist (*mvndiff,mvnsd)/active}    {model rndiff_v5}                       sw_rdn   tc1rsn_h tc2rsn_h
        mvpdiff {resist (*mvpdiff,*mvpsd)/active}   {model rpdiff_v5}                       sw_rdp   tc1rsp_h tc2rsp_h
        nwell   {resist (nwell)/well}               {model rnwell}                          sw_rnw   tc1rsnw  tc2rsnw
        poly    {resist (allpolynonres)/active}     {subckt sky130_fd_pr__res_generic_po}   sw_rp1   tc1rsgpu tc2rsgpu
        li      {resist (allli)/locali}             {model sky130_fd_pr__res_generic_l1}    sw_rl1   tc1rl1   tc2rl1
        m1      {resist (allm1)/metal1}             {model sky130_fd_pr__res_generic_m1}    sw_sky130_fd_pr__res_generic_m1_rs tc1sky130_fd_pr__res_generic_m1 tc2sky130_fd_pr__res_generic_m1
        m2      {resist (allm2)/metal2}             {model sky130_fd_pr__res_generic_m2}    sw_sky130_fd_pr__res_generic_m2_rs tc1sky130_fd_pr__res_generic_m2 tc2sky130_fd_pr__res_generic_m2
        m3      {resist (allm3)/metal3}             {model sky130_fd_pr__res_generic_m3}    sw_sky130_fd_pr__res_generic_m3_rs tc1sky130_fd_pr__res_generic_m3 tc2sky130_fd_pr__res_generic_m3
        m4      {resist (allm4)/metal4}             {model sky130_fd_pr__res_generic_m4}    sw_sky130_fd_pr__res_generic_m4_rs tc1sky130_fd_pr__res_generic_m4 tc2sky130_fd_pr__res_generic_m4
        m5      {resist (allm5)/metal5}             {model sky130_fd_pr__res_generic_m5}    sw_sky130_fd_pr__res_generic_m5_rs tc1sky130_fd_pr__res_generic_m5 tc2sky130_fd_pr__res_generic_m5
        ndc     {contact ndc,nsc}                   {model mrcn}                            rescap:rcn    tc1rcn   tc2rcn
        ndic    {contact ndic,ndilvtc,nndic}        {model mrcn}                            rescap:rcn    tc1rcn   tc2rcn
        mvndc   {contact mvndc,mvnsc,mvndic}        {model mrcn}                            rescap:rcn    tc1rcn   tc2rcn
        pdc     {contact pdc,psc}                   {model mrcp}                            rescap:rcp    tc1rcp   tc2rcp
        pdic    {contact pdic,pdilvtc,pdihvtc}      {model mrcp}                            rescap:rcp    tc1rcp   tc2rcp
        mvpdc   {contact mvpdc,mvpsc,mvpdic}        {model mrcp}                            rescap:rcp    tc1rcp   tc2rcp
        pc      {contact pc,xpc}                    {model mrcp1}                           rescap:rcp1   tc1rcgp  tc2rcgp
        mcon    {contact mcon}                      {model mrcl1}                           rescap:rcl1   tc1rcl1  tc2rcl1
        via1    {contact m2c}                       {model mrcvia}                          rescap:rcvia  tc1rvia  tc2rvia
        via2    {contact m3c}                       {model mrcvia2}                         rescap:rcvia2 tc1rvia2 tc2rvia2
        via3    {contact via3}                      {model mrcvia3}                         rescap:rcvia3 tc1rvia3 tc2rvia3
        via4    {contact via4}                      {model mrcvia4}                         rescap:rcvia4 tc1rvia4 tc2rvia4
    }

    # Lines that keep their value. Resistor bodies are simulated by the kit's
    # own models, and the substrate, deep n-well, MiM contacts and RDL have no
    # kit parameter that matches Magic's value.
    variable kept {
        {resist (pwell,isosub)/well}
        {resist (dnwell)/dwell}
        {resist (rpw)/well}
        {resist ndiffres/active}
        {resist pdiffres/active}
        {resist mvndiffres/active}
        {resist mvpdiffres/active}
        {resist mrp1/active}
        {resist xhrpoly/active}
        {resist uhrpoly/active}
        {resist rmp/active}
        {resist mrdl/metali}
        {resist blocktypes}
        {resist obstypes}
        {resist comment}
        {contact mimcc}
        {contact mim2cc}
        {contact mrdlc}
    }

    # SIGNOFF_RES or SIGNOFF_CAP to the kit's file names and Magic's variant letters
    variable corners {typ nom high high low low}
    variable rescap {typ typical high high low low}
    variable letter {high h low l}
    variable tnom 27   ;# ngspice default, for an R that has no .model
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc rc_corner::spit {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc rc_corner::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc rc_corner::kit_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return [file join $::env(PDK_ROOT) sky130A libs.tech]
    }
    return /opt/pdk/sky130A/libs.tech
}

# KIT FILES
proc rc_corner::corner_values {path} {
    variable number
    set pattern "^\\.param\\s+(\\w+)\\s*=\\s*\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}\\s*(\\+.*)?\$"
    set values {}
    set count 0
    foreach line [split [spice_text::read $path] \n] {
        incr count
        if {[regexp {^\s*(\*.*)?$} $line]} continue
        if {![regexp $pattern [string trimright $line] -> name base step]} {
            error "$path:$count: cannot read '[string trim $line]'"
        }
        if {[dict exists $values $name]} {
            error "$path:$count: $name is given twice"
        }
        dict set values $name [expr {$base + $step}]
    }
    return $values
}

# Plain numbers of the .param statements in a rescap file, comments dropped
proc rc_corner::rescap_values {path} {
    variable number
    set values {}
    foreach line [spice_text::lines [spice_text::read $path]] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {![regexp -nocase {^\.param\M(.*)$} $line -> rest]} continue
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
            if {[regexp "^$number\$" $value]} {
                dict set values $name $value
            } else {
                dict set values $name {}
            }
        }
    }
    return $values
}

proc rc_corner::kit_models {path} {
    variable number
    set params {}
    set models {}
    set subckts {}
    set subckt ""
    foreach line [spice_text::lines [spice_text::read $path]] {
        set line [string trim $line]
        if {$subckt ne ""} {
            dict append subckts $subckt "$line\n"
            if {[regexp -nocase {^\.ends\M} $line]} {
                set subckt ""
            }
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set subckt $name
            dict set subckts $subckt "$line\n"
        }

        if {[regexp -nocase {^\.param\s+tc} $line]} {
            if {![regexp "^\\.param\\s+(tc\\w+)\\s*=\\s*($number)\$" $line -> name value]} {
                error "$path: cannot read '$line'"
            }
            dict set params $name $value
        } elseif {[regexp -nocase {^\.model\s} $line]} {
            if {![regexp {^\.model\s+(\S+)\s+(\w+)\s*(.*)$} $line -> name kind rest]} {
                error "$path: cannot read '$line'"
            }
            set pairs {(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)}
            if {[string trim [regsub -all $pairs $rest ""]] ne ""} {
                error "$path: cannot read '$line'"
            }
            set fields [dict create type $kind]
            foreach {- key value} [regexp -all -inline $pairs $rest] {
                dict set fields [string tolower $key] $value
            }
            dict set models $name $fields
        }
    }
    return [dict create params $params models $models subckts $subckts]
}

# The kit's own reading of a table row, checked against its .model or .subckt
proc rc_corner::kit_row {kit name source parameter tc1 tc2} {
    variable tnom
    variable number
    lassign $source kind kit_name
    set params [dict get $kit params]
    foreach tc [list $tc1 $tc2] {
        if {![dict exists $params $tc]} {
            error "models_resistors.spice has no $tc for $name"
        }
    }

    if {$kind eq "model"} {
        if {![dict exists $kit models $kit_name]} {
            error "models_resistors.spice has no .model $kit_name for $name"
        }
        set model [dict get $kit models $kit_name]
        if {[dict exists $model rsh]} {
            set value [dict get $model rsh]
        } elseif {[dict exists $model res]} {
            set value [dict get $model res]
        } else {
            error ".model $kit_name has neither rsh nor res"
        }
        if {![regexp "^\\{(\\w+)(\\*$number)?\\}\$" $value -> used]} {
            error ".model $kit_name has an unexpected value $value"
        }
        if {$used ne [regsub {^rescap:} $parameter {}]} {
            error ".model $kit_name reads $used, not $parameter as the table says for $name"
        }
        foreach key {tc1 tc2} tc [list $tc1 $tc2] {
            if {![dict exists $model $key] || [dict get $model $key] ne "{$tc}"} {
                error ".model $kit_name does not take $key from $tc as the table says for $name"
            }
        }
        if {![dict exists $model tref] || ![string is double -strict [dict get $model tref]]} {
            error ".model $kit_name has no plain tref"
        }
        set tref [dict get $model tref]
    } elseif {$kind eq "subckt"} {
        if {![dict exists $kit subckts $kit_name]} {
            error "models_resistors.spice has no .subckt $kit_name for $name"
        }
        set body [dict get $kit subckts $kit_name]
        foreach key {tc1 tc2} tc [list $tc1 $tc2] {
            if {![regexp "\\m$key\\s*=\\s*\\{$tc\\}" $body]} {
                error ".subckt $kit_name does not take $key from $tc as the table says for $name"
            }
        }
        if {![regexp "\\m$parameter\\M" $body]} {
            error ".subckt $kit_name does not read $parameter as the table says for $name"
        }
        set tref $tnom
    } else {
        error "unknown kit source $source for $name"
    }
    return [list [dict get $params $tc1] [dict get $params $tc2] $tref]
}

# FACTORS
# Magic's extraction variant for SIGNOFF_RES and SIGNOFF_CAP, () at typical
proc rc_corner::variant {} {
    variable letter
    set res [setting SIGNOFF_RES]
    set cap [setting SIGNOFF_CAP]
    if {$res eq "typ" && $cap eq "typ"} {
        return ()
    }
    if {![dict exists $letter $res] || ![dict exists $letter $cap]} {
        error "SIGNOFF_RES '$res' and SIGNOFF_CAP '$cap' name no extraction variant of Magic"
    }
    return ([dict get $letter $res]r[dict get $letter $cap]c)
}

# Dict of name to {Magic line, factor}, for SIGNOFF_RES, SIGNOFF_CAP and SIGNOFF_TEMP
proc rc_corner::factors {} {
    variable wiring
    variable corners
    variable rescap
    set res [setting SIGNOFF_RES]
    set cap [setting SIGNOFF_CAP]
    set temp [setting SIGNOFF_TEMP]
    foreach {name value} [list SIGNOFF_RES $res SIGNOFF_CAP $cap] {
        if {![dict exists $corners $value]} {
            error "$name is '$value', not one of [join [dict keys $corners] {, }]"
        }
    }
    if {![string is double -strict $temp]} {
        error "SIGNOFF_TEMP is '$temp', not a number"
    }
    variant

    set folder [file join [kit_root] combined continuous]
    set nominal [corner_values [file join $folder parameters_res_nom.spice]]
    set corner_file [file join $folder parameters_res_[dict get $corners $res].spice]
    set corner [corner_values $corner_file]
    set rescap_folder [file join [kit_root] combined rescap]
    set nominal_rescap_file [file join $rescap_folder res_typical__cap_typical.spice]
    set corner_rescap_file [file join $rescap_folder res_[dict get $rescap $res]__cap_[dict get $rescap $cap].spice]
    set nominal_rescap [rescap_values $nominal_rescap_file]
    set corner_rescap [rescap_values $corner_rescap_file]
    set kit [kit_models [file join $folder models_resistors.spice]]

    set factors {}
    foreach {name line source parameter tc1 tc2} $wiring {
        if {[regexp {^rescap:(\w+)$} $parameter -> key]} {
            set sources [list $nominal_rescap $nominal_rescap_file $corner_rescap $corner_rescap_file]
        } else {
            set key $parameter
            set sources [list $nominal parameters_res_nom.spice $corner $corner_file]
        }
        foreach {values path} $sources {
            if {![dict exists $values $key]} {
                error "[file tail $path] has no $key for $name"
            }
            if {[dict get $values $key] eq ""} {
                error "[file tail $path] gives $key for $name as no plain number"
            }
        }
        set ratio [expr {[dict get [lindex $sources 2] $key] / double([dict get [lindex $sources 0] $key])}]
        lassign [kit_row $kit $name $source $parameter $tc1 $tc2] linear quadratic tref
        set rise [expr {$temp - $tref}]
        set factor [expr {$ratio * (1.0 + $linear * $rise + $quadratic * $rise * $rise)}]
        if {!($factor > 0)} {
            error "$name has the factor $factor"
        }
        dict set factors $name [list $line $factor]
    }
    return $factors
}

# TECHNOLOGY COPY
proc rc_corner::variant_in {variants variant} {
    if {$variants eq "*"} {
        return 1
    }
    return [expr {$variant in [split $variants ,]}]
}

# Resist and contact lines of style ngspice, each as {number variants every words}
proc rc_corner::wiring_lines {text} {
    set found {}
    set section ""
    set style ""
    set variants *
    set every ()
    set count 0
    foreach line [split $text \n] {
        incr count
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$section eq "" && [regexp {^[a-z]} $line]} {
            set section $first
        } elseif {$section ne "" && $line eq "end"} {
            set section ""
        } elseif {$section eq "extract"} {
            switch -- $first {
                style {
                    set style [lindex $words 1]
                    set variants *
                    set every ()
                    if {[lindex $words 2] eq "variants"} {
                        set every [lindex $words 3]
                    }
                }
                variants {
                    set variants [lindex $words 1]
                }
                resist - contact {
                    if {$style eq "ngspice"} {
                        lappend found [list $count $variants $every $words]
                    }
                }
            }
        }
    }
    return $found
}

# Every line of the chosen variant takes its nominal value, the one of
# variant (), times its factor. Other variants keep the kit's lines.
proc rc_corner::write_tech {source target factors variant} {
    variable kept
    set scale {}
    dict for {name entry} $factors {
        lassign $entry line factor
        dict set scale $line $factor
    }
    set text [spice_text::read $source]
    set wiring [wiring_lines $text]

    set nominal {}
    foreach record $wiring {
        lassign $record count variants every words
        if {[variant_in $variants ()]} {
            dict set nominal [lrange $words 0 1] [lindex $words 2]
        }
    }

    set changes {}
    set seen {}
    foreach record $wiring {
        lassign $record count variants every words
        if {![variant_in $variants $variant]} continue
        set key [lrange $words 0 1]
        if {[dict exists $seen $key]} {
            error "$source:$count: '$key' is given twice in style ngspice$variant"
        }
        dict set seen $key $count
        if {$key in $kept} continue
        if {![dict exists $scale $key]} {
            error "$source:$count: '$key' is in neither the wiring table nor the kept list"
        }
        if {![dict exists $nominal $key]} {
            error "$source:$count: '$key' has no nominal value in style ngspice()"
        }
        set value [dict get $nominal $key]
        if {![string is entier -strict $value] || ![string is entier -strict [lindex $words 2]]} {
            error "$source:$count: '$key' has no whole number of milliohms"
        }
        # Magic reads milliohms as integers and drops a contact line that is not one
        set scaled [expr {max(1, round($value * [dict get $scale $key]))}]
        if {$scaled == [lindex $words 2]} continue
        set among [expr {$variants eq "*" ? $every : $variants}]
        set others [lsearch -all -inline -not -exact [split $among ,] $variant]
        dict set changes $count [list $scaled $variants $others]
    }

    set missing {}
    foreach key [concat [dict keys $scale] $kept] {
        if {![dict exists $seen $key]} {
            lappend missing "'$key'"
        }
    }
    if {[llength $missing]} {
        error "$source has no [join $missing {, }] in style ngspice$variant"
    }

    set out {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {![dict exists $changes $count]} {
            lappend out $line
            continue
        }
        lassign [dict get $changes $count] scaled variants others
        regexp {^\s*} $line indent
        set changed "$indent[join [lreplace [regexp -all -inline {\S+} $line] 2 2 $scaled]]"
        if {![llength $others]} {
            lappend out $changed
        } else {
            lappend out "variants $variant" $changed "variants [join $others ,]" $line "variants $variants"
        }
    }
    spit $target [join $out \n]
}

# EXTRACTION
# The layout as signoff hands it to Magic: text at the centre of each label
# and no pin shapes, so that each port's first resistor matches. Subcell uses
# are kept, with a relative path made absolute, since the copy is read from
# another folder. Returns the .mag text, the ports in order and the subcells.
proc rc_corner::point_labels {source} {
    set out {}
    set ports {}
    set subcells {}
    set label ""
    foreach line [split [spice_text::read $source] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            use {
                if {[llength $words] < 2 || [llength $words] > 4} {
                    error "$source has a use line that is not 'use CELL \[NAME \[PATH\]\]': $line"
                }
                lappend subcells [lindex $words 1]
                set path [lindex $words 3]
                if {$path ne "" && [string index $path 0] ni {/ $ ~}} {
                    set line [join [lreplace $words 3 3 [file normalize [file join [file dirname $source] $path]]]]
                }
            }
            flabel {
                error "$source has a font label, which is not read: $line"
            }
            rlabel {
                lassign $words - layer x1 y1 x2 y2 position
                set label [lindex $words 7]
                if {($x1 + $x2) % 2 || ($y1 + $y2) % 2} {
                    error "label $label of $source has its centre off the grid"
                }
                set x [expr {($x1 + $x2) / 2}]
                set y [expr {($y1 + $y2) / 2}]
                lappend out [join [list rlabel $layer $x $y $x $y $position {*}[lrange $words 7 end]]]
                continue
            }
            port {
                if {$label eq ""} {
                    error "$source has a port line without a label"
                }
                lappend ports [lindex $words 1] $label
                continue
            }
        }
        lappend out $line
    }
    if {[lindex $out end] eq ""} {
        set out [lrange $out 0 end-1]
    }
    if {[lindex $out end] ne "<< end >>"} {
        error "$source does not end with '<< end >>'"
    }

    set order {}
    foreach {index label} [lsort -integer -stride 2 -index 0 $ports] {
        lappend order $label
    }
    return [list "[join $out \n]\n" $order [lsort -unique $subcells]]
}

proc rc_corner::magic {tech folder script log} {
    set rc [file join [kit_root] magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    try {
        catch {exec magic -dnull -noconsole -T $tech -rcfile $rc $script </dev/null >& $log}
    } finally {
        cd $here
    }
    set text [spice_text::read [file join $folder $log]]
    # Magic reports a layout that it cannot read without raising an error
    set trouble {(?i)^(Error: .*|.*(format error|couldn't be read|creating new cell|is unavailable|has technology).*)$}
    if {[regexp -line $trouble $text problem]} {
        error "Magic failed in $folder/$log: $problem"
    }
    if {![string match "*SCRIPT FINISHED*" $text]} {
        error "Magic did not finish $folder/$script, see $log"
    }
}

# With resistance 0, the capacitance-only recipe that signoff uses for parasitics = "c"
proc rc_corner::extract {cell layout tech dir variant {resistance 1}} {
    set folder [file join $dir $cell]
    file mkdir [file join $folder layout]
    set source [file join $layout $cell.mag]
    lassign [point_labels $source] text ports subcells
    if {![llength $ports]} {
        error "$source has no ports"
    }

    # LAYOUT TO GDS, READ BACK AS CELL flat
    foreach file {flat.gds flat.ext flat.res.ext flat.spice} {
        file delete [file join $folder $file]
    }
    set wrap {crashbackups stop
if {[catch {
%s} problem]} { puts "Error: $problem" } else { puts "\nSCRIPT FINISHED" }
quit -noprompt
}
    if {![llength $subcells]} {
        spit [file join $folder layout flat.mag] $text
        set load {load layout/flat}
    } else {
        # The copy keeps the cell's name and is flattened into flat
        if {$cell eq "flat" || "flat" in $subcells} {
            error "$source is or places a cell called flat, the name of the flattened copy"
        }
        spit [file join $folder layout $cell.mag] $text
        # Flattened as signoff does, keeping the top cell's labels alone, so
        # that flat.ext holds every device for the count below. Magic finds
        # the subcells through addpath.
        set load [join [list [list addpath $layout] [list load layout/$cell] "select top cell" expand \
            "flatten -dotoplabels flat" "load flat"] \n]
    }
    spit [file join $folder gds.tcl] [format $wrap [string map [list @LOAD $load] {drc off
locking disable
@LOAD
select top cell
expand
gds write flat.gds
}]]
    magic $tech $folder gds.tcl gds.log

    # signoff extracts in the default style, which is variant ()
    set style [expr {$variant eq "()" ? "" : "extract style ngspice$variant"}]
    set steps [expr {$resistance ? {extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on} : {extract no resistance
extract do aliases
port makeall
extract all}}]
    spit [file join $folder extract.tcl] [format $wrap [string map [list @STYLE $style @STEPS $steps] {drc off
@STYLE
gds read flat.gds
if {[cellname list exists "flat"] eq 0} { error {the cell was not read} }
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
@STEPS
ext2spice -o flat.spice
}]]
    magic $tech $folder extract.tcl extract.log

    # NETLIST, RENAMED TO THE CELL WITH ITS PORTS IN LAYOUT ORDER
    set netlist [file join $folder flat.spice]
    if {![file exists $netlist]} {
        error "Magic wrote no netlist for $cell in $folder"
    }
    set body {}
    set inside 0
    foreach line [spice_text::lines [spice_text::read $netlist]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq "flat"} {
            set found [lrange $words 2 end]
            set inside 1
        } elseif {[string equal -nocase [lindex $words 0] .ends]} {
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$inside} {
        error "$netlist has no .subckt flat"
    }
    foreach port $ports {
        if {$port ni $found} {
            error "$netlist lacks the port $port of $cell"
        }
    }
    set devices [llength [regexp -all -inline -line {^device \S+ (?!Ignore|None)} [spice_text::read [file join $folder flat.ext]]]]
    set written [llength [lsearch -all -regexp $body {^[Xx]}]]
    if {$devices != $written} {
        error "$netlist holds $written of the $devices devices that Magic found in $cell"
    }
    if {$resistance && ![llength [lsearch -all -regexp $body {^[Rr]}]]} {
        error "$netlist holds no resistor"
    }
    if {$resistance} {
        set body [with_capacitance $body [extract $cell $layout $tech [file join $dir capacitance] $variant 0] $cell]
    }
    return "* $cell, extracted by Magic with the corner's wiring\n.subckt $cell [join $ports]\n[join $body \n]\n.ends $cell\n"
}

# Magic's resistance extraction counts each coupling capacitor about twice
# (1.85 times on the OTA's cascode nodes), so its capacitors are replaced by
# those of the capacitance-only extraction, each on its net's named node.
proc rc_corner::with_capacitance {body capacitance cell} {
    set nodes {}
    set kept {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [string index [lindex $words 0] 0] {
            C continue
            R { lappend nodes {*}[lrange $words 1 2] }
            X { lappend nodes {*}[lrange $words 1 4] }
        }
        lappend kept $line
    }
    set nodes [lsort -unique $nodes]
    set added 0
    foreach line [split $capacitance \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string equal -nocase [string index [lindex $words 0] 0] C]} continue
        foreach node [lrange $words 1 2] {
            if {$node ni $nodes && $node ne "0"} {
                error "the capacitance-only extraction of $cell has a node $node that the resistance extraction lacks"
            }
        }
        lappend kept $line
        incr added
    }
    if {!$added} {
        error "the capacitance-only extraction of $cell holds no capacitor"
    }
    return [fewer $kept]
}

# Nodes of a wire's resistor mesh that no device, capacitor or port touches
# are eliminated, fewest neighbours first (star to mesh, parallel conductances
# added). That is exact at DC and AC, and it cuts the OTA's 10 700 mesh nodes
# to a few hundred, which sets the time of an ngspice run.
proc rc_corner::fewer {body {most 12}} {
    set others {}
    set pinned {}
    set graph {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [string index [lindex $words 0] 0]]
        if {$first eq "R"} {
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]] || !([lindex $words 3] >= 0)} {
                error "cannot read the resistor '$line'"
            }
            lassign $words - a b value
            if {$a eq $b} continue
            # A zero-ohm piece is taken as a milliohm, which no figure can see
            set g [expr {1.0 / max($value, 1e-3)}]
            foreach {from to} [list $a $b $b $a] {
                set old 0.0
                if {[dict exists $graph $from $to]} {
                    set old [dict get $graph $from $to]
                }
                dict set graph $from $to [expr {$old + $g}]
            }
            continue
        }
        lappend others $line
        switch -- $first {
            X { set ends [lrange $words 1 end] }
            C { set ends [lrange $words 1 2] }
            default { set ends {} }
        }
        foreach node $ends {
            dict set pinned $node 1
        }
    }

    # ELIMINATION
    for {set degree 1} {$degree <= $most} {incr degree} {
        set again 1
        while {$again} {
            set again 0
            foreach node [dict keys $graph] {
                if {[dict exists $pinned $node] || ![dict exists $graph $node]} continue
                set neighbours [dict get $graph $node]
                if {[dict size $neighbours] > $degree} continue
                set total 0.0
                dict for {other g} $neighbours {
                    set total [expr {$total + $g}]
                }
                dict unset graph $node
                dict for {other g} $neighbours {
                    dict unset graph $other $node
                }
                set names [dict keys $neighbours]
                for {set i 0} {$i < [llength $names]} {incr i} {
                    for {set j [expr {$i + 1}]} {$j < [llength $names]} {incr j} {
                        set a [lindex $names $i]
                        set b [lindex $names $j]
                        set g [expr {[dict get $neighbours $a] * [dict get $neighbours $b] / $total}]
                        foreach {from to} [list $a $b $b $a] {
                            set old 0.0
                            if {[dict exists $graph $from $to]} {
                                set old [dict get $graph $from $to]
                            }
                            dict set graph $from $to [expr {$old + $g}]
                        }
                    }
                }
                set again 1
            }
        }
    }

    set out $others
    set count 0
    dict for {a neighbours} $graph {
        dict for {b g} $neighbours {
            if {[string compare $a $b] < 0} {
                lappend out "Rw[incr count] $a $b [format %.6g [expr {1.0 / $g}]]"
            }
        }
    }
    return $out
}

# BENCH
# The cells extracted with the corner's wiring into SIGNOFF_DIR/cells.spice
proc rc_corner::corner_cells {cells title {resistance 1}} {
    set dir [file normalize [setting SIGNOFF_DIR]]
    set factors [factors]
    set variant [variant]
    if {![file isdirectory $dir]} {
        error "SIGNOFF_DIR $dir is not a folder"
    }
    set layout build/mag
    if {[info exists ::env(GX_LAYOUT)] && $::env(GX_LAYOUT) ne ""} {
        set layout $::env(GX_LAYOUT)
    }
    set layout [file normalize $layout]

    set tech [file join $dir sky130A.tech]
    write_tech [file join [kit_root] magic sky130A.tech] $tech $factors $variant
    set text "* The cells of $title with the corner's wiring\n"
    foreach cell $cells {
        append text [extract $cell $layout $tech $dir $variant $resistance]
    }
    spit [file join $dir cells.spice] $text
    return $factors
}

# Lines "name = number" as print and echo write them, or as meas pads them,
# each given back as "name = number"
proc rc_corner::figures {text} {
    variable number
    set figures {}
    foreach {- name value} [regexp -all -inline -line "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)\\s*\$" $text] {
        lappend figures "$name = $value"
    }
    return $figures
}

# A post script reads run.log in SIGNOFF_DIR and prints more figures, as
# signoff's post does after a deck. signoff takes no post on a command bench.
proc rc_corner::run {deck cells {post ""}} {
    set dir [file normalize [setting SIGNOFF_DIR]]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set lines [split [spice_text::read $deck] \n]
    set factors [corner_cells $cells [file rootname [file tail $deck]]]

    # DECK AND SIMULATION
    spit [file join $dir run.sp] [join [list [lindex $lines 0] ".include $header" ".include cells.spice" {*}[lrange $lines 1 end]] \n]
    # The settings that signoff gives its own runs, which this file replaces
    spit [file join $dir .spiceinit] [join {
        "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" ""
    } \n]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    try {
        set failed [catch {exec ngspice -b run.sp </dev/null >& run.log}]
    } finally {
        cd $here
    }
    set output [spice_text::read [file join $dir run.log]]
    set problem ""
    regexp -line -nocase {^\s*error.*$} $output problem
    if {$failed || $problem ne ""} {
        error "ngspice failed on $dir/run.sp: [string trim $problem] (see run.log)"
    }
    set figures [figures $output]
    if {![llength $figures]} {
        error "ngspice printed no figure in $dir/run.log"
    }

    # POST SCRIPT
    if {$post ne ""} {
        if {[catch {exec bash -e -o pipefail -c $post </dev/null 2>@ stderr} printed]} {
            error "the post script '$post' failed: $printed"
        }
        set more [figures $printed]
        if {![llength $more]} {
            error "the post script '$post' printed no figure"
        }
        lappend figures {*}$more
    }

    print_factors $factors
    puts [join $figures \n]
}

proc rc_corner::print_factors {factors} {
    dict for {name entry} $factors {
        puts [format "factor_%s = %.10g" $name [lindex $entry 1]]
    }
}

proc rc_corner::main {arguments} {
    switch -- [lindex $arguments 0] {
        factors {
            if {[llength $arguments] != 1} {
                error "usage: tclsh benches/rc_corner.tcl factors"
            }
            print_factors [factors]
        }
        tech {
            if {[llength $arguments] != 2} {
                error "usage: tclsh benches/rc_corner.tcl tech FILE"
            }
            write_tech [file join [kit_root] magic sky130A.tech] [lindex $arguments 1] [factors] [variant]
        }
        match {
            if {[llength $arguments] != 2} {
                error "usage: tclsh benches/rc_corner.tcl match CELL"
            }
            set cell [lindex $arguments 1]
            set factors [corner_cells [list $cell] match_cap 0]
            set reader [file join [file dirname [info script]] match_cap.tcl]
            set ::env(SIGNOFF_NETLIST) [file join [file normalize $::env(SIGNOFF_DIR)] cells.spice]
            if {[catch {exec tclsh $reader $cell 2>@1} output]} {
                error $output
            }
            print_factors $factors
            puts $output
        }
        default {
            set post ""
            if {[lindex $arguments 0] eq "-post"} {
                set post [string trim [lindex $arguments 1]]
                set arguments [lrange $arguments 2 end]
                if {$post eq ""} {
                    error "-post takes a command"
                }
            }
            if {[llength $arguments] < 2} {
                error "usage: tclsh benches/rc_corner.tcl \[-post COMMAND\] DECK CELL \[CELL ...\]"
            }
            run [lindex $arguments 0] [lrange $arguments 1 end] $post
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rc_corner::main $::argv} message]} {
        puts stderr "rc_corner: $message"
        exit 1
    }
}
