namespace eval pespiral::dco {
    # Figures of the design that the specification does not give. The switches take fingers of up
    # to 6 um so that the coarse unit keeps the bank within the spiral cell's width.
    variable design {
        ibias 25e-6
        f_margin 0.04
        swing_margin 1.10
        loop_gain 1.65
        unit_q 40.0
        unit_q_hz 2.5e9
        bench_hz 2.4e9
        route_F 60e-15
        load_side_F 19e-15
        load_side_S 2e-4
        fine_low_hz 1.1e6
        dnl_margin 1.3
        step_margin 1.1
        step_margin_bare 1.03
        pair_l 0.15
        pair_finger 5.0
        pair_blocks 4
        switch_l 0.15
        switch_finger 6.0
        pull_w 0.42
        pull_l 1.0
        diode_w 8.0
        diode_l 2.0
        stage_fingers 2
        pmirror_w 32.0
        pmirror_l 2.0
        unit_w 8.0
        unit_l 1.0
        filter_turns 32
        filter_segment 18
        filter_l 581.23
        bypass_w 20
        bypass_l 0.35
        bypass_nf 4
        delay_turns 8
        delay_segment 18
        delay_l 146.11
        delay_mim 16
        clear_w 1.0
        clear_l 0.15
        inverter_n_w 0.42
        inverter_p_w 0.84
        inverter_l 0.15
        en_l 0.15
        en_drop 0.025
        wiring_shift 0.03
        current_sigma3 0.06
        core_um2 30000.0
        area_share 0.9
    }
}

# CORNERS
# The design's corners with the kit's model header and temperature for each
proc pespiral::dco::corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "dco: no corner named $name in the specification"
}

proc pespiral::dco::header {tech corner} {
    return [join [list [pespiral::spice::corner_header $tech [dict get $corner process] \
        [dict get $corner res] [dict get $corner cap]] ".temp [dict get $corner temp]"] \n]
}

proc pespiral::dco::number {value} {
    return [format %.6g $value]
}

# WORST CORNER
# The entry of a list of {corner value} with the least or the greatest value
proc pespiral::dco::worst {values which} {
    if {$values eq {}} {
        error "dco: no values to pick the worst from"
    }
    set best [lindex $values 0]
    foreach item [lrange $values 1 end] {
        if {($which eq "least" && [lindex $item 1] < [lindex $best 1])
                || ($which eq "greatest" && [lindex $item 1] > [lindex $best 1])} {
            set best $item
        }
    }
    return $best
}

# TARGETS
# Targets of the sizing from the specification's rows and the design's margins. Frequencies in Hz.
proc pespiral::dco::targets {rows} {
    variable design
    set m [dict get $design f_margin]
    return [dict create \
        f_hi [expr {[pespiral::corners::limit $rows coarse_fmax min] * 1e9 * (1.0 + $m)}] \
        f_lo [expr {[pespiral::corners::limit $rows coarse_fmin max] * 1e9 * (1.0 - $m)}] \
        swing [expr {[pespiral::corners::limit $rows swing min] * [dict get $design swing_margin]}] \
        loop_gain [dict get $design loop_gain] \
        current [expr {[pespiral::corners::limit $rows core_current max] * 1e-3}] \
        stress [pespiral::corners::limit $rows device_voltage max] \
        area [pespiral::corners::limit $rows area max] \
        step_min [expr {[pespiral::corners::limit $rows fine_step_min min] * 1e6}] \
        step_max [expr {[pespiral::corners::limit $rows fine_step_max max] * 1e6}]]
}

proc pespiral::dco::frequencies {} {
    set out {}
    for {set f 1.5e9} {$f <= 4.0001e9} {set f [expr {$f + 0.025e9}]} {
        lappend out $f
    }
    return $out
}

# Interpolated value of y at x on a list of {x y} ordered by x
proc pespiral::dco::interpolate {points x} {
    set points [lsort -real -index 0 $points]
    if {$x < [lindex $points 0 0] || $x > [lindex $points end 0]} {
        error "dco: $x is outside [lindex $points 0 0] to [lindex $points end 0]"
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a x1 y1
        lassign $b x2 y2
        if {$x <= $x2} {
            return [expr {$x2 == $x1 ? $y1 : $y1 + ($y2 - $y1) * ($x - $x1) / ($x2 - $x1)}]
        }
    }
}
