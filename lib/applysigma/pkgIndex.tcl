package ifneeded applysigma 0.1 [list source [file join $dir applysigma.tcl]]
