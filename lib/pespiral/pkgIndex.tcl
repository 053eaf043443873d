package ifneeded pespiral 0.1 [list apply {dir {
    foreach file {tech geometry inductance netlist parasitics loss quality pimodel corners spice mag readback pair choose gmid rails
            dco/design dco/cards dco/runs dco/tank dco/bank dco/size dco/report centroid fingers} {
        source [file join $dir $file.tcl]
    }
    package provide pespiral 0.1
}} $dir]
