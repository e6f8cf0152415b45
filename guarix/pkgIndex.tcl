package ifneeded guarix 0.1 [list source [file join $dir guarix.tcl]]
