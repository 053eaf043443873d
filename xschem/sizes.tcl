# Run in xschem before netlisting (xschem --tcl "source xschem/sizes.tcl"): the schematics'
# tcleval attributes read every size from design/dco_sizes.tcl, or from the file that
# PESPIRAL_SIZES names, through these procs.
if {[info exists ::env(PESPIRAL_SIZES)]} {
    source $::env(PESPIRAL_SIZES)
} else {
    source [file join [file dirname [file normalize [info script]]] .. design dco_sizes.tcl]
}

proc sz {group key} {
    return [dict get [set ::$group] $key]
}

# The tail copy is copies fingers of the unit diode's width
proc tail_copy_w {} {
    return [expr {[sz tail unit_w] * [sz tail copies]}]
}

# The first stage's copy is stage_fingers fingers of the IBIAS diode's width
proc stage_copy_w {} {
    return [expr {[sz tail diode_w] * [sz tail stage_fingers]}]
}
