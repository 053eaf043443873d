namespace eval pespiral::netlist {}

# Schematic of a drawn spiral: the chain of res_generic_m5 markers, each with the W and L that the
# layout draws, and the guard ring's port
proc pespiral::netlist::spiral {geometry cell source} {
    set ports {}
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] eq "port"} {
            lappend ports [lindex $record 1]
        }
    }
    if {$ports eq {}} {
        error "netlist: the geometry has no ports"
    }
    set lines [list "* $cell, written by pespiral netlist from $source" ".subckt $cell [join $ports]"]
    set count 0
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] ne "seg" || [lindex $record 1] ne "marker"} {
            continue
        }
        lassign $record - - layer width x1 y1 x2 y2 - - name from to
        if {$layer ne "met5"} {
            error "netlist: marker $name is on $layer, not met5"
        }
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        lappend lines [format "%s %s %s sky130_fd_pr__res_generic_m5 w=%s l=%s" $name $from $to \
            [pespiral::geometry::fmt $width] [pespiral::geometry::fmt $length]]
        incr count
    }
    if {$count == 0} {
        error "netlist: the geometry has no markers"
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}
