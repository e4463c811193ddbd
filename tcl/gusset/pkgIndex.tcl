package ifneeded gusset 0.1 [list source [file join $dir gusset.tcl]]
