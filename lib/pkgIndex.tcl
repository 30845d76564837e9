package ifneeded rechold 0.1 [list source [file join $dir rechold.tcl]]
