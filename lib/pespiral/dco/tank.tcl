# SPIRAL
# Resistance of one tank rail at a corner, at the rails' budget
proc pespiral::dco::rail {tech corner f} {
    return [pespiral::rails::resistance $tech [pespiral::rails::figures $pespiral::rails::budget] \
        [dict get $corner res] [dict get $corner temp] $f]
}

# The spiral model as the tank sees it: the rails' subcircuit between the spiral and P and N, as in
# every bench
proc pespiral::dco::tank_spiral {model corner f0} {
    set tech [dict get $model tech]
    return [join [list [pespiral::pimodel::three_port $model tank_winding $f0 "the sizing"] \
        [pespiral::rails::subckt $tech [pespiral::rails::figures $pespiral::rails::budget] tank_rails $f0 "the sizing"] \
        ".subckt tank_spiral P N CT SUB" "XW PW NW CT SUB tank_winding" "XR PW NW P N tank_rails" \
        ".ends tank_spiral"] \n]
}

# Resonance where the spiral's susceptance and that of a capacitance C cancel, interpolated on a sweep
proc pespiral::dco::resonance {sweep c} {
    set previous {}
    foreach point $sweep {
        lassign $point f g b
        set total [expr {$b + 2.0 * acos(-1) * $f * $c}]
        if {$previous ne {} && [lindex $previous 1] < 0 && $total >= 0} {
            lassign $previous f1 t1
            return [expr {$f1 + ($f - $f1) * (-$t1) / ($total - $t1)}]
        }
        set previous [list $f $total]
    }
    error [format "dco: no resonance with %.4g pF between %.4g and %.4g GHz" [expr {$c * 1e12}] \
        [expr {[lindex $sweep 0 0] / 1e9}] [expr {[lindex $sweep end 0] / 1e9}]]
}

# Linear interpolation of the spiral's conductance at f
proc pespiral::dco::conductance {sweep f} {
    set previous {}
    foreach point $sweep {
        lassign $point fp g
        if {$previous ne {} && $fp >= $f} {
            lassign $previous f1 g1
            return [expr {$g1 + ($g - $g1) * ($f - $f1) / ($fp - $f1)}]
        }
        set previous [list $fp $g]
    }
    error "dco: $f Hz is outside the spiral sweep"
}

# Capacitance across P and N that brings the spiral to resonance at f
proc pespiral::dco::capacitance_at {sweep f} {
    set previous {}
    foreach point $sweep {
        lassign $point fp g b
        if {$previous ne {} && $fp >= $f} {
            lassign $previous f1 b1
            set b [expr {$b1 + ($b - $b1) * ($f - $f1) / ($fp - $f1)}]
            return [expr {-$b / (2.0 * acos(-1) * $f)}]
        }
        set previous [list $fp $b]
    }
    error "dco: $f Hz is outside the spiral sweep"
}

# The spiral's own differential Q at f and a corner, CT open, from the pi model's closed form
proc pespiral::dco::spiral_q {model corner f} {
    lassign [pespiral::quality::differential $model $f [dict get $corner res] [dict get $corner temp]] g
    set l [pespiral::quality::inductance $model $f [dict get $corner res] [dict get $corner temp]]
    return [expr {1.0 / (2.0 * acos(-1) * $f * $l * $g)}]
}

# One spiral candidate: whether a bank can cover the band with it, the least coarse LSB that does,
# and the tank resistance at the bottom of the band at ss_hot, where the swing is set. The bank is
# estimated from the reference unit, scaled by capacitance.
proc pespiral::dco::spiral_score {model ss ff unit_tt unit_ss unit_ff pair_ss pair_ff targets freqs dir} {
    variable design
    set f_lo [dict get $targets f_lo]
    set f_hi [dict get $targets f_hi]
    set sweep_ss [spiral_sweep $model $ss $f_lo $freqs [file join $dir ss]]
    set sweep_ff [spiral_sweep $model $ff $f_lo $freqs [file join $dir ff]]
    set out [dict create L_nH [expr {[dict get $model L_H] * 1e9}] feasible 0 lsb 0 r_tank 0 f31_ss 0]
    if {[catch {capacitance_at $sweep_ss $f_hi} c_top] || [catch {capacitance_at $sweep_ff $f_lo} c_bottom]} {
        return $out
    }

    # The wiring allowance must not move the top of the band by more than wiring_shift, which
    # bounds L from above: a tank of little capacitance is at the mercy of the extraction
    dict set out c_top $c_top
    if {[dict get $design route_F] / (2.0 * $c_top) > [dict get $design wiring_shift]} {
        return $out
    }
    lassign $unit_tt c_on_tt
    lassign $unit_ss c_on_ss g_on_ss c_off_ss
    lassign $unit_ff c_on_ff - c_off_ff
    set fixed_ss [expr {[dict get $pair_ss c] + [dict get $design load_side_F] / 2.0 + [dict get $design route_F]}]
    set fixed_ff [expr {[dict get $pair_ff c] + [dict get $design load_side_F] / 2.0 + [dict get $design route_F]}]

    # The fine bank at mid code: 16 units on and 16 off, each of the step at the bottom of the band
    set delta_fine [expr {2.0 * $c_bottom * [dict get $design fine_low_hz] / $f_lo}]
    set fine_on [expr {$delta_fine / (1.0 - $c_off_ss / $c_on_ss)}]
    set fine_ss [expr {16.0 * $fine_on * (1.0 + $c_off_ss / $c_on_ss) * $c_on_ss / $c_on_tt}]
    set fine_ff [expr {16.0 * $fine_on * (1.0 + $c_off_ff / $c_on_ff) * $c_on_ff / $c_on_tt}]

    # LSB on-capacitance and fixed capacitance at tt, as the bank solves them
    set off_ss [expr {31.0 * $c_off_ss / $c_on_tt}]
    set on_ff [expr {31.0 * $c_on_ff / $c_on_tt}]
    set e_ss [expr {$c_on_ss / $c_on_tt}]
    set e_ff [expr {$c_on_ff / $c_on_tt}]
    set a [expr {$c_top - $fixed_ss - $fine_ss}]
    set b [expr {$c_bottom - $fixed_ff - $fine_ff}]
    set lsb [expr {($e_ss * $b - $e_ff * $a) / ($e_ss * $on_ff - $e_ff * $off_ss)}]
    set extra [expr {($a - $off_ss * $lsb) / $e_ss}]
    dict set out lsb $lsb
    dict set out extra $extra

    # A negative fixed capacitance means that the units' off-capacitance alone pulls the top
    # below f_hi once they reach the bottom
    if {$lsb <= 0 || $extra < 0} {
        return $out
    }
    set c31 [expr {$fixed_ss + $fine_ss + $extra * $e_ss + 31.0 * $lsb * $c_on_ss / $c_on_tt}]
    if {[catch {resonance $sweep_ss $c31} f31]} {
        return $out
    }
    set g_bank [expr {31.0 * $lsb / $c_on_tt * $g_on_ss * ($f31 / [dict get $design unit_q_hz]) ** 2}]
    set g [expr {[conductance $sweep_ss $f31] + $g_bank + [dict get $design load_side_S] / 2.0}]
    return [dict merge $out [dict create feasible 1 r_tank [expr {1.0 / $g}] f31_ss $f31 \
        g_spiral [conductance $sweep_ss $f31]]]
}

# TANK
# The tank at one corner: the spiral sweep, the fixed capacitance and conductance across P and N,
# and the two kinds of bank unit as {c_on g_on c_off g_off}. Returns C and G of the whole bank and
# the fixed part at a coarse code (0 to 31) and a count of fine units on.
proc pespiral::dco::tank {state code fine} {
    dict with state {}
    set c $c_fix
    set g $g_fix
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [expr {1 << $bit}]
        set on [expr {($code >> $bit) & 1}]
        lassign $coarse c_on g_on c_off g_off
        set c [expr {$c + $weight * ($on ? $c_on : $c_off)}]
        set g [expr {$g + $weight * ($on ? $g_on : $g_off)}]
    }
    lassign $fine_unit c_on g_on c_off g_off
    set c [expr {$c + $fine * $c_on + (32 - $fine) * $c_off}]
    set g [expr {$g + $fine * $g_on + (32 - $fine) * $g_off}]
    return [list $c $g]
}

# Frequency, tank conductance and loop gain at a coarse code and fine count. The unit conductances
# were taken at unit_q_hz and grow as f squared.
proc pespiral::dco::point {state code fine} {
    variable design
    lassign [tank $state $code $fine] c g_bank
    set f [resonance [dict get $state sweep] $c]
    set scale [expr {($f / [dict get $design unit_q_hz]) ** 2}]
    set g [expr {[conductance [dict get $state sweep] $f] + $g_bank * $scale}]
    return [dict create f $f c $c g $g]
}

# Every tuning figure of the specification at one corner, from the tank alone
proc pespiral::dco::band {state} {
    set top [point $state 0 16]
    set bottom [point $state 31 16]
    set steps {}
    foreach code {0 31} {
        foreach fine {0 31} {
            set a [dict get [point $state $code $fine] f]
            set b [dict get [point $state $code [expr {$fine + 1}]] f]
            lappend steps [expr {$a - $b}]
        }
    }
    set ranges {}
    set coarse_steps {}
    for {set code 0} {$code < 32} {incr code} {
        lappend ranges [expr {[dict get [point $state $code 0] f] - [dict get [point $state $code 32] f]}]
        if {$code < 31} {
            lappend coarse_steps [expr {[dict get [point $state $code 16] f] - [dict get [point $state [expr {$code + 1}] 16] f]}]
        }
    }
    return [dict create fmax [dict get $top f] fmin [dict get $bottom f] \
        step_min [tcl::mathfunc::min {*}$steps] step_max [tcl::mathfunc::max {*}$steps] \
        overlap [expr {[tcl::mathfunc::min {*}$ranges] - [tcl::mathfunc::max {*}$coarse_steps]}] \
        g_top [dict get $top g] g_bottom [dict get $bottom g] c_top [dict get $top c] c_bottom [dict get $bottom c]]
}

# The tank of one corner for the band and loop-gain figures
proc pespiral::dco::state {sweep pair coarse fine {extra {0.0 0.0}} {route ""}} {
    variable design
    lassign $extra c_extra g_extra
    if {$route eq ""} {
        set route [dict get $design route_F]
    }
    return [dict create sweep $sweep coarse $coarse fine_unit $fine \
        c_fix [expr {[dict get $pair c] + [dict get $design load_side_F] / 2.0 + $route + $c_extra}] \
        g_fix [expr {[dict get $design load_side_S] / 2.0 + $g_extra}]]
}

# LOOP GAIN
# The pair's negative conductance at balance, gm / 2 less gds / 2, against the tank's conductance:
# what the fine bench measures as the real part of the tank's admittance with the tail biased and
# off. It reaches 1 at the start-up threshold, as gm / 2 against G + gds / 2 does.
proc pespiral::dco::loop_gain {pair g_tank} {
    return [expr {-[dict get $pair g] / $g_tank}]
}
