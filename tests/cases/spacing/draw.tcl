# Run in Magic from the folder that holds small.mag and mid.mag, drawn by magic/spiral.tcl, with
# PESPIRAL_GEOMETRY naming the geometry file of small. Writes the cases of tests/spacing.test there.

# Ring edges and the half width of its cut, from the guard records of the geometry file
proc read_ring {path} {
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set ring [dict create outer 0 inner 0 cut 1e9]
    foreach line $lines {
        switch -- [lindex $line 0] {
            guard {
                lassign [lrange $line 1 4] x1 y1 x2 y2
                dict set ring outer [expr {max([dict get $ring outer], $y2)}]
                dict set ring inner [expr {max([dict get $ring inner], $y1)}]
                if {$x1 > 0 && $y1 > 0} {
                    dict set ring cut [expr {min([dict get $ring cut], $x1)}]
                }
            }
            port {
                if {[lindex $line 1] eq "VSS"} {
                    dict set ring vss [lrange $line 3 4]
                }
            }
        }
    }
    if {![dict exists $ring vss] || [dict get $ring cut] == 1e9} {
        error "$path has no guard ring or no VSS port"
    }
    return $ring
}

proc um_box {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc place {top args} {
    load $top
    foreach {cell x y} $args {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    save $top
}

proc copy_cell {from to} {
    file copy -force $from.mag $to.mag
    load $to
}

proc cut_short {from to} {
    set chan [open $from rb]
    set data [read $chan]
    close $chan
    set chan [open $to wb]
    puts -nonewline $chan [string range $data 0 [expr {[string length $data] / 2}]]
    close $chan
}

if {[catch {
    set ring [read_ring $env(PESPIRAL_GEOMETRY)]
    set outer [dict get $ring outer]
    set inner [dict get $ring inner]
    set cut [dict get $ring cut]
    set layers psd,psc,locali,viali,metal1

    # PROPERTY
    # The drawn inner radius of small is 42 um, and 5 nm either way is allowed
    foreach {cell value} {small_noprop "" small_nan nan small_text 70um small_inf inf small_negative -42
            small_over 42.006 small_under 41.994 small_edge 42.005} {
        copy_cell small $cell
        property pespiral_inner_um $value
        save $cell
    }

    # GUARD RING
    copy_cell small small_closed
    um_box -$cut $inner $cut $outer
    paint psd
    paint locali
    paint metal1
    save small_closed

    # A second cut in the bottom side, clear of the terminals and the centre-tap exit
    copy_cell small small_twice
    set x [expr {-$outer / 2.0}]
    um_box [expr {$x - 2}] -$outer [expr {$x + 2}] -$inner
    erase $layers
    save small_twice

    copy_cell small small_noring
    um_box -$outer -$outer $outer $outer
    erase $layers
    save small_noring

    copy_cell small small_side
    um_box $inner -$outer $outer $outer
    erase $layers
    save small_side

    copy_cell small small_vdd
    lassign [dict get $ring vss] x y
    um_box [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    select area labels
    setlabel text VDD
    save small_vdd

    # TOP CELLS
    # small has an inner radius of 42 um and an outer size of 120 um, mid 52 um and 140 um
    place pair_limit small 0 0 small 162 0
    place pair_under small 0 0 small 161.99 0
    place unequal_small_mid_limit small 0 0 mid 182 0
    place unequal_small_mid_under small 0 0 mid 181.99 0
    place unequal_mid_small_limit mid 0 0 small 182 0
    place unequal_mid_small_under mid 0 0 small 181.99 0
    place single small 0 0
    place ring_missing small_noring 0 0
    place ring_closed small_closed 0 0
    place ring_twice small_twice 0 0
    place ring_side small_side 0 0
    place ring_vdd small_vdd 0 0
    place property_missing small_noprop 0 0
    foreach name {nan text inf negative over under edge} {
        place property_$name small_$name 0 0
    }

    load rotated
    getcell small 90 child 0 0 parent 300um 100um
    save rotated

    load single
    gds write single.gds

    # A marked met5 line with no winding
    load no_spiral
    um_box 0 0 8 60
    paint metal5
    um_box 0 20 8 22
    paint rm5
    save no_spiral

    # Both cut short in the middle
    cut_short small.mag garbled.mag
    cut_short single.gds garbled.gds
} message]} {
    puts "draw: $message"
    exit 1
}
exit 0
