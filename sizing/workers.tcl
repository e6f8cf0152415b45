package require Tcl 8.6

namespace eval workers {
    variable timer /usr/bin/time
    variable running 0
    variable queue {}
    variable results {}
    variable tick 0
    variable cost {starts 0 core 0.0 wall 0.0 peak 0}
    variable said {}              ;# what each running pipe has printed
}

proc workers::ngspice {} {
    set path [auto_execok ngspice]
    if {$path eq ""} {
        error "ngspice: not found on PATH"
    }
    return [lindex $path 0]
}

proc workers::cores {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# ONE NGSPICE
# The shell stays the parent of the run and prints its exit status on the
# pipe, so the pipe ends when the run ends. A shell that execs the run
# instead closes the pipe at once, and the blocking close then held every
# other finished run unreaped until the oldest one ended.
proc workers::start {dir} {
    variable timer
    variable said
    if {![file executable $timer]} {
        error "workers: $timer is missing, it records each run's time and memory"
    }
    set program [workers::ngspice]
    set here [pwd]
    cd $dir
    try {
        set pipe [open |[list sh -c {"$@" >run.log 2>run.err; echo "status $?"} sh \
            $timer -f "%e %U %S %M" -o time.txt $program -b run.sp] r]
    } finally {
        cd $here
    }
    dict set said $pipe ""
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list workers::ended $pipe $dir]
}

proc workers::ended {pipe dir} {
    variable running
    variable results
    variable tick
    variable said
    dict append said $pipe [read $pipe]
    if {![eof $pipe]} return
    set text [dict get $said $pipe]
    dict unset said $pipe
    fconfigure $pipe -blocking 1
    set status ok
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "ngspice exited with status [lindex $code 2]: [workers::first_error $dir]"
        } else {
            set status "ngspice: $message"
        }
    } elseif {![regexp {status (\d+)} $text -> code]} {
        set status "ngspice: the run ended without an exit status"
    } elseif {$code != 0} {
        set status "ngspice exited with status $code: [workers::first_error $dir]"
    }
    workers::account $dir
    dict set results $dir $status
    incr running -1
    incr tick
}

# The first three lines of the log that name an error
proc workers::first_error {dir} {
    set found {}
    foreach name {run.err run.log} {
        if {[catch {open [file join $dir $name]} fd]} continue
        set text [read $fd]
        close $fd
        foreach line [split $text \n] {
            if {[regexp -nocase {error|fatal|aborted|could not|unknown} $line]
                    && [llength $found] < 3} {
                lappend found [string trim $line]
            }
        }
    }
    if {![llength $found]} {
        return "no message in the log"
    }
    return [join $found " / "]
}

# COST
# wall and core seconds, ngspice starts and the largest resident size in kB
proc workers::account {dir} {
    variable cost
    dict incr cost starts
    if {[catch {open [file join $dir time.txt]} fd]} {
        error "workers: $dir/time.txt is missing"
    }
    set lines [split [string trim [read $fd]] \n]
    close $fd
    if {![regexp {^(\S+) (\S+) (\S+) (\d+)$} [lindex $lines end] -> wall user system peak]} {
        error "workers: cannot read $dir/time.txt: [lindex $lines end]"
    }
    dict set cost wall [expr {[dict get $cost wall] + $wall}]
    dict set cost core [expr {[dict get $cost core] + $user + $system}]
    dict set cost peak [expr {max([dict get $cost peak], $peak)}]
}

# Runs ngspice in every folder, at most count at once, and returns each
# folder's status: ok, or the reason it failed.
proc workers::run {dirs count} {
    variable running
    variable results
    variable tick
    set results {}
    set queue $dirs
    while {[llength $queue] || $running > 0} {
        while {[llength $queue] && $running < $count} {
            set queue [lassign $queue dir]
            workers::start $dir
            incr running
        }
        vwait [namespace current]::tick
    }
    return $results
}

# BATCHES WITH HALVING
# Each batch is a dict of dir, units (figure prefixes), names (figures each
# unit must print) and build, a command that writes a folder for a list of
# units. A failing deck is rerun in halves until the failing unit stands
# alone, and that unit gets the reason in place of its figures. A redefined
# subcircuit is a fault of the flow, not of a candidate, and stops the run.
proc workers::batches {batches count} {
    set pending {}
    set index 0
    foreach batch $batches {
        lappend pending [list $index [dict get $batch units] [dict get $batch dir]]
        incr index
    }
    set found [lrepeat [llength $batches] {}]
    while {[llength $pending]} {
        set dirs {}
        foreach item $pending {
            lassign $item index units dir
            set batch [lindex $batches $index]
            file delete -force $dir
            {*}[dict get $batch build] $dir $units
            lappend dirs $dir
        }
        set status [workers::run $dirs $count]
        set next {}
        foreach item $pending {
            lassign $item index units dir
            set batch [lindex $batches $index]
            set reason [dict get $status $dir]
            deck::names_unique $dir
            if {$reason eq "ok"} {
                try {
                    set figures [deck::parse $dir $units [dict get $batch names]]
                    set merged [lindex $found $index]
                    dict for {unit value} $figures {
                        dict set merged $unit $value
                    }
                    lset found $index $merged
                    continue
                } trap {DECK REDEFINED} {message} {
                    error $message
                } on error {message} {
                    set reason $message
                }
            }
            if {[llength $units] == 1} {
                set merged [lindex $found $index]
                dict set merged [lindex $units 0] [dict create reason $reason]
                lset found $index $merged
                continue
            }
            set half [expr {[llength $units] / 2}]
            lappend next [list $index [lrange $units 0 [expr {$half - 1}]] ${dir}a]
            lappend next [list $index [lrange $units $half end] ${dir}b]
        }
        set pending $next
    }
    return $found
}
