package ifneeded odeum::figures 1.0 [list source [file join $dir figures.tcl]]
