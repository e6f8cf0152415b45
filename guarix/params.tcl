namespace eval gx {}

# Check a parameter dict against a generator's table and return it complete.
# Each table row is {key kind default}; a default of "-" marks a required key.
# Lengths come in um and leave in nm.
proc gx::params {gen table given} {
    if {[catch {dict size $given}]} {
        error "$gen: parameters are not a dict"
    }
    set known {}
    foreach row $table {
        lappend known [lindex $row 0]
    }
    dict for {key value} $given {
        if {$key ni $known} {
            error "$gen: unknown parameter $key"
        }
    }

    set out {}
    foreach row $table {
        lassign $row key kind default
        if {[dict exists $given $key]} {
            set value [dict get $given $key]
        } elseif {$default eq "-"} {
            error "$gen: missing parameter $key"
        } else {
            set value $default
        }
        dict set out $key [gx::param_value $gen $key $kind $value]
    }
    return $out
}

proc gx::param_value {gen key kind value} {
    switch -glob -- $kind {
        width - length - dim {
            if {![string is double -strict $value]} {
                error "$gen: parameter $key is not a number: $value"
            }
            set nm [expr {double($value) * 1000.0}]
            set steps [expr {round($nm / $gx::rule::grid)}]
            if {abs($nm - $steps * $gx::rule::grid) > 1e-6} {
                error "$gen: parameter $key is off the $gx::rule::grid nm grid: $value"
            }
            set nm [expr {$steps * $gx::rule::grid}]
            if {$kind eq "width" && $nm < $gx::rule::w_min} {
                error "$gen: parameter $key is below the minimum width [gx::um $gx::rule::w_min] um: $value"
            }
            if {$kind eq "length" && $nm < $gx::rule::l_min} {
                error "$gen: parameter $key is below the minimum length [gx::um $gx::rule::l_min] um: $value"
            }
            if {$kind eq "dim" && $nm < 0} {
                error "$gen: parameter $key is negative: $value"
            }
            return $nm
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                error "$gen: parameter $key is not a whole count of at least 1: $value"
            }
            return [expr {int($value)}]
        }
        count0 {
            if {![string is integer -strict $value] || $value < 0} {
                error "$gen: parameter $key is not a whole count: $value"
            }
            return [expr {int($value)}]
        }
        counts {
            if {[catch {llength $value} length] || $length < 2} {
                error "$gen: parameter $key is not a list of two or more counts: $value"
            }
            foreach count $value {
                if {![string is integer -strict $count] || $count < 1} {
                    error "$gen: parameter $key holds $count, which is not a whole count of at least 1"
                }
            }
            return [lmap count $value {expr {int($count)}}]
        }
        bool {
            if {![string is boolean -strict $value]} {
                error "$gen: parameter $key is not a boolean: $value"
            }
            return [expr {$value ? 1 : 0}]
        }
        net {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$gen: parameter $key is not a net name: $value"
            }
            return $value
        }
        enum:* {
            set choices [split [string range $kind 5 end] ,]
            if {$value ni $choices} {
                error "$gen: parameter $key must be one of [join $choices {, }]: $value"
            }
            return $value
        }
        default {
            error "$gen: parameter table has an unknown kind $kind"
        }
    }
}

proc gx::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}
