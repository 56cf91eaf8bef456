package ifneeded asaki 0.1 [list source [file join $dir asaki.tcl]]
