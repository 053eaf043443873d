namespace eval bench {
    variable parameters {id gm gds cgg cgso cgdo cgbo cdd capbd}
    variable vgs_step 0.01
    variable vgs_points 121             ;# 0 to 1.2 V
    variable rail 1.2                   ;# pfet source and bulk
}

proc bench::kit_dir {} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "gmid sweep: $name is not set, so the PDK cannot be found"
        }
    }
    return [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined]
}

proc bench::kit_file {name} {
    set path [file join [kit_dir] $name]
    if {![file exists $path]} {
        error "gmid sweep: kit file missing: $path"
    }
    return $path
}

# MODEL BINS
# Ranges in um of every bin of the device's BSIM4 model, read from the kit's continuous models
proc bench::kit_bins {device} {
    set chan [open [kit_file [file join continuous models_fet.spice]] r]
    set text [read $chan]
    close $chan
    set start [string first ".subckt  sky130_fd_pr__$device " $text]
    set end [string first ".ends sky130_fd_pr__$device" $text]
    if {$start < 0 || $end < $start} {
        error "gmid sweep: no subcircuit sky130_fd_pr__$device in the kit's models_fet.spice"
    }
    set cards {}
    foreach line [split [string range $text $start $end] \n] {
        if {[string match -nocase .model* $line]} {
            lappend cards ""
        }
        if {[llength $cards] > 0} {
            lset cards end "[lindex $cards end] $line"
        }
    }
    set bins {}
    foreach card $cards {
        set bin {}
        foreach name {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$name\\s*=\\s*(\\S+)" $card -> value] || ![string is double -strict $value]} {
                error "gmid sweep: a model card of sky130_fd_pr__$device has no $name"
            }
            lappend bin [expr {$value * 1e6}]
        }
        lappend bins $bin
    }
    if {$bins eq {}} {
        error "gmid sweep: no model bins found for sky130_fd_pr__$device"
    }
    return $bins
}

proc bench::least_length {bins} {
    return [format %g [tcl::mathfunc::min {*}[lmap bin $bins {lindex $bin 0}]]]
}

# ngspice picks the bin with min <= value < max, so a length on a bin edge takes the upper bin
proc bench::check_size {device bins length width} {
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        if {$length >= $lmin - 1e-9 && $length < $lmax - 1e-9 && $width >= $wmin - 1e-9 && $width < $wmax - 1e-9} {
            return
        }
    }
    set lengths [lmap bin $bins {lrange $bin 0 1}]
    set widths [lmap bin $bins {lrange $bin 2 3}]
    error [format "gmid sweep: %s has no model bin for L %s um, W %s um (kit: L %g to %g um, W %g to %g um)" \
        $device $length $width [tcl::mathfunc::min {*}[concat {*}$lengths]] \
        [tcl::mathfunc::max {*}[concat {*}$lengths]] [tcl::mathfunc::min {*}[concat {*}$widths]] \
        [tcl::mathfunc::max {*}[concat {*}$widths]]]
}

# DECK
# One instance per length and VDS, all on one swept gate. The pfet's source and bulk sit on the
# rail and the swept sources are VSG and VSD, so both devices see positive sweep values.
proc bench::instances {lengths vds} {
    set list {}
    foreach length $lengths {
        foreach drain $vds {
            lappend list [list x[expr {[llength $list] + 1}] $length $drain]
        }
    }
    return $list
}

proc bench::vector {instance device parameter} {
    return "@m.$instance.msky130_fd_pr__$device\[$parameter\]"
}

proc bench::deck {device corner temp lengths vds finger_w} {
    variable parameters
    variable vgs_step
    variable rail
    set pfet [string match pfet* $device]
    set lines [list "* gm/ID sweep of sky130_fd_pr__$device at $corner, $temp C" \
        ".lib [kit_file sky130.lib.spice] $corner" ".temp $temp" ""]

    lappend lines "* BIAS"
    if {$pfet} {
        lappend lines "vdd rail 0 $rail" "vsg rail g 0"
    } else {
        lappend lines "vgs g 0 0"
    }
    foreach item [instances $lengths $vds] {
        lassign $item instance length drain
        set node d[string range $instance 1 end]
        lappend lines [expr {$pfet ? "v$node rail $node $drain" : "v$node $node 0 $drain"}]
    }

    lappend lines "" "* DEVICES"
    set saves {}
    foreach item [instances $lengths $vds] {
        lassign $item instance length drain
        set node d[string range $instance 1 end]
        set rails [expr {$pfet ? "rail rail" : "0 0"}]
        lappend lines "$instance $node g $rails sky130_fd_pr__$device l=$length w=$finger_w nf=1"
        foreach parameter $parameters {
            lappend saves ".save [vector $instance $device $parameter]"
        }
    }

    lappend lines "" {*}$saves "" ".control" "set num_threads=1" \
        "dc [expr {$pfet ? "vsg" : "vgs"}] 0 1.2 $vgs_step" \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=12"
    foreach item [instances $lengths $vds] {
        set instance [lindex $item 0]
        lappend lines "wrdata $instance.txt [join [lmap parameter $parameters {vector $instance $device $parameter}]]"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# RESULTS
# Rows of one instance from its wrdata file, checked against the sweep grid and with every
# parameter present and finite. BSIM4's cgg and cdd are intrinsic only, and cdd alone is
# slightly negative in saturation, so the overlaps and the drain junction are added to give the
# capacitances that an AC source at the gate or drain sees.
proc bench::instance_rows {dir instance device finger_w} {
    variable parameters
    variable vgs_step
    variable vgs_points
    set magnitudes [string match pfet* $device]
    set path [file join $dir $instance.txt]
    if {![file exists $path]} {
        error "gmid sweep: ngspice wrote no $path"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan

    set expected [list v-sweep {*}[lmap parameter $parameters {vector $instance $device $parameter}]]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $expected} {
        error "gmid sweep: $path has the columns '[lindex $lines 0]'"
    }
    if {[llength $lines] - 1 != $vgs_points} {
        error "gmid sweep: $path has [expr {[llength $lines] - 1}] sweep points, expected $vgs_points"
    }

    set rows {}
    set index 0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "gmid sweep: $path point $index: [llength $fields] values, expected [llength $expected]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "gmid sweep: $path point $index: value '$field'"
            }
        }
        lassign $fields sweep {*}$parameters
        if {abs($sweep - $index * $vgs_step) > 1e-9} {
            error "gmid sweep: $path point $index is at $sweep V, expected [expr {$index * $vgs_step}] V"
        }
        if {$id == 0.0 || $gds == 0.0} {
            error "gmid sweep: $path point $index: zero drain current or output conductance"
        }
        set values [list [expr {$id / $finger_w}] [expr {$gm / $id}] [expr {$gm / $gds}] \
            [expr {($cgg + $cgso + $cgdo + $cgbo) / $finger_w}] [expr {($cdd + $cgdo + $capbd) / $finger_w}]]
        if {$magnitudes} {
            set values [lmap value $values {expr {abs($value)}}]
        }
        lappend rows [list [format %.2f $sweep] {*}$values]
        incr index
    }
    return $rows
}

proc bench::table {dir device corner temp lengths vds finger_w} {
    set lines [list "pespiral-gmid 1" "kit $::env(PDK)" "device $device" "corner $corner" \
        "temp [format %g $temp]" "finger_w_um [format %g $finger_w]" \
        "columns l_um vds vgs id_per_w gm_id gm_gds cgg_per_w cdd_per_w"]
    foreach item [instances $lengths $vds] {
        lassign $item instance length drain
        foreach row [instance_rows $dir $instance $device $finger_w] {
            lassign $row vgs id_per_w gm_id gm_gds cgg_per_w cdd_per_w
            lappend lines [format "%g %g %s %.6e %.6e %.6e %.6e %.6e" $length $drain $vgs \
                $id_per_w $gm_id $gm_gds $cgg_per_w $cdd_per_w]
        }
    }
    return [join $lines \n]\n
}
