namespace eval corners {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tables {signoff/corners.limits.toml signoff/crossings.limits.toml}
}

# CORNER TABLE
# Read from the sign-off limits, so that a corner of the flow is exactly the
# corner that signoff judges the OTA at.
proc corners::table {} {
    variable root
    variable tables
    set table {}
    foreach path $tables {
        if {[catch {open [file join $root $path]} fd]} {
            error "corners: cannot read $path"
        }
        set text [read $fd]
        close $fd
        set current {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {[dict exists $current name]} {
                    dict set table [dict get $current name] $current
                }
                set current [expr {$line eq {[[corner]]} ? {kind corner} : {}}]
                continue
            }
            if {![dict exists $current kind]} continue
            if {[regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                dict set current $key $value
            }
        }
        if {[dict exists $current name]} {
            dict set table [dict get $current name] $current
        }
    }
    return $table
}

proc corners::names {} {
    return [dict keys [corners::table]]
}

proc corners::corner {name} {
    set table [corners::table]
    if {![dict exists $table $name]} {
        error "corners: no corner $name in the sign-off tables"
    }
    set row [dict get $table $name]
    foreach key {process vdd temp} {
        if {![dict exists $row $key]} {
            error "corners: corner $name has no $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $row $key]} {
            dict set row $key nom
        }
    }
    return $row
}

# MODEL HEADER
# mismatch 1 turns on the kit's device mismatch, which every instance draws
# for itself from the deck's seed.
proc corners::header {name seed mismatch} {
    set row [corners::corner $name]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set lib $pdk/sky130A/libs.tech/combined
    dict with row {}
    set rescap [string map {nom typical} "res_${res}__cap_${cap}"]
    set text "* corner $name: $process, $vdd V, $temp C, res $res, cap $cap\n"
    append text ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]\n"
    foreach line {MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        append text ".param $line\n"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice \
            continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        if {![file exists $lib/$file]} {
            error "corners: missing model file $lib/$file"
        }
        append text ".include $lib/$file\n"
    }
    append text ".option seed=$seed\n.temp $temp\n.param vdd=$vdd\n"
    return $text
}
