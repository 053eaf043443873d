# UNITS
# Switch width for a unit of MIM side s that reaches the design's Q, from a reference unit at
# ss_hot: Q falls as the switch's resistance times the capacitance, so w scales with c_on / Q
proc pespiral::dco::switch_width {reference s} {
    variable design
    lassign $reference s_ref w_ref c_ref q_ref
    set c [expr {$c_ref * (($s + 0.15) / ($s_ref + 0.15)) ** 2}]
    set w [expr {$w_ref * $c / $c_ref * [dict get $design unit_q] / $q_ref}]
    return [expr {max([dict get $design pull_w], ceil($w / 0.01) * 0.01)}]
}

# Least or greatest MIM side that the kit's generator draws, as the sizing read it into tech
proc pespiral::dco::mim_side {tech which} {
    if {![dict exists $tech mim $which]} {
        error "dco: the tech figures hold no $which MIM side; the sizing reads it from the kit's generator"
    }
    return [dict get $tech mim $which]
}

# The smallest unit, its MIM side on a 0.05 um step, whose on-capacitance (measure on) or step
# between on and off (measure step) reaches target at the given corner, with the narrowest switch
# of those tried that reaches the design's Q there. Small units lose Q to the pull devices and the
# junctions, so the Q rule's width is only the first of several tried. Returns {s w figures}.
proc pespiral::dco::pick_unit {tech corner reference target measure what dir} {
    variable design
    set f [dict get $design unit_q_hz]
    lassign $reference s_ref w_ref c_ref
    set least [mim_side $tech least]
    set most [mim_side $tech most]
    set tried 0

    # Start a little under the side at which the reference's on-capacitance scales to the target
    set start [expr {($s_ref + 0.15) * sqrt(0.8 * $target / $c_ref) - 0.15}]
    set start [expr {max($least, floor($start / 0.05) * 0.05)}]
    for {set s $start} {$s <= $most && $tried < 40} {set s [expr {$s + 0.05}]} {
        set s [expr {round($s / 0.005) * 0.005}]
        incr tried
        set first [switch_width $reference $s]
        set candidates [lmap k {1.0 1.2 1.45 1.75 2.1 2.5 3.0} {list $s [expr {ceil($first * $k / 0.01) * 0.01}]}]
        foreach candidate $candidates figures [units $tech $corner $candidates $f [file join $dir $tried]] {
            lassign $figures c_on g_on c_off
            set q [expr {2.0 * acos(-1) * $f * $c_on / $g_on}]
            if {$q < [dict get $design unit_q]} {
                continue
            }
            set value [expr {$measure eq "on" ? $c_on : $c_on - $c_off}]
            if {$value >= $target} {
                if {$tried == 1 && $s <= $least && $value > $target} {
                    return [least_unit $tech $corner $candidate $target $measure $what [file join $dir least]]
                }
                return [list {*}$candidate $figures]
            }
            break
        }
    }
    error "dco: no $what unit up to a MIM of [number $s] um reaches [number [expr {$target * 1e15}]] fF at Q [dict get $design unit_q]"
}

# A unit at the least MIM side whose step is still above target. The side cannot shrink, so the
# switch is widened instead: its junctions raise the off-capacitance and so lower the step. The
# narrowest switch whose step falls to the target is kept.
proc pespiral::dco::least_unit {tech corner unit target measure what dir} {
    variable design
    lassign $unit s w
    set least [mim_side $tech least]
    if {$measure ne "step"} {
        error [format "dco: the %s unit would need a MIM under the kit's least side of %s um to bring its on-capacitance down to %s fF" \
            $what [number $least] [number [expr {$target * 1e15}]]]
    }
    set f [dict get $design unit_q_hz]
    set widths [lmap k {1.0 1.15 1.3 1.5 1.75 2.0 2.3 2.65 3.0 3.5 4.0 4.6 5.3 6.1 7.0 8.0} {
        expr {ceil($w * $k / 0.01) * 0.01}
    }]
    set candidates [lmap width $widths {list $s $width}]
    set low {}
    foreach candidate $candidates figures [units $tech $corner $candidates $f [file join $dir sweep]] {
        lassign $figures c_on - c_off
        set step [expr {$c_on - $c_off}]
        if {$step > $target} {
            set low [list [lindex $candidate 1] $step]
            continue
        }
        set high [list [lindex $candidate 1] $step $figures]
        if {$low eq {}} {
            return [list {*}$candidate $figures]
        }

        # The step falls smoothly with the width, so a few secant runs between the last two widths
        # land within half a percent under the target
        for {set run 0} {$run < 4 && [lindex $high 1] < 0.995 * $target} {incr run} {
            lassign $low w1 step1
            lassign $high w2 step2
            set between [expr {ceil(($w1 + ($w2 - $w1) * ($step1 - $target) / ($step1 - $step2)) / 0.01) * 0.01}]
            if {$between <= $w1 || $between >= $w2} {
                break
            }
            set figures [lindex [units $tech $corner [list [list $s $between]] $f [file join $dir secant$run]] 0]
            lassign $figures c_on - c_off
            if {$c_on - $c_off <= $target} {
                set high [list $between [expr {$c_on - $c_off}] $figures]
            } else {
                set low [list $between [expr {$c_on - $c_off}]]
            }
        }
        return [list $s [lindex $high 0] [lindex $high 2]]
    }
    error [format "dco: no %s unit at the kit's least MIM side of %s um brings the step down to %s fF; a switch of %s um still gives %s fF" \
        $what [number $least] [number [expr {$target * 1e15}]] [number [lindex $widths end]] [number [expr {$step * 1e15}]]]
}

# BANK
# Units and fixed capacitor for the band. The LSB's on-capacitance x and the fixed capacitance E
# are solved so that all units off just keep f_hi at ss_hot and all on just reach f_lo at
# ff_cold, each with the fine bank at mid code; a fixed capacitor is what keeps the band from
# growing wider than that. The fine unit starts from the larger of the step at the bottom of the
# band and the step of a unit of the kit's least MIM side. It is shrunk while the step passes its
# ceiling at any corner or crossing, with or without wiring, and grown while any corner's fine range
# falls short of its own largest coarse step with the DNL margin. Returns the units, the fixed
# capacitor, and the tank of each corner.
proc pespiral::dco::bank {tech corners sweeps pairs targets reference dir} {
    variable design
    set f_lo [dict get $targets f_lo]
    set fix {}
    foreach name [dict keys $corners] {
        dict set fix $name [expr {[dict get $pairs $name c] + [dict get $design load_side_F] / 2.0 + [dict get $design route_F]}]
    }
    set top [capacitance_at [dict get $sweeps ss_hot] [dict get $targets f_hi]]
    set bottom [capacitance_at [dict get $sweeps ff_cold] $f_lo]
    set delta_fine [expr {2.0 * [capacitance_at [dict get $sweeps ss_hot] $f_lo] * [dict get $design fine_low_hz] / $f_lo}]

    # A unit of the kit's least MIM side with the Q rule's switch is the smallest that needs no wider
    # switch, so the fine step starts from it where the estimate lies below
    set side [mim_side $tech least]
    lassign [lindex [units $tech [dict get $corners ss_hot] [list [list $side [switch_width [dict get $reference unit] $side]]] \
        [dict get $design unit_q_hz] [file join $dir natural]] 0] c_on - c_off
    set delta_fine [expr {max($delta_fine, $c_on - $c_off)}]

    for {set pass 0} {$pass < 8} {incr pass} {
        lassign [bank_unit $tech $corners [dict get $reference unit] $delta_fine step fine $dir] fine_s fine_w fine
        set mid {}
        dict for {name figures} $fine {
            lassign $figures c_on - c_off
            dict set mid $name [expr {16.0 * ($c_on + $c_off)}]
        }
        set a [expr {$top - [dict get $fix ss_hot] - [dict get $mid ss_hot]}]
        set b [expr {$bottom - [dict get $fix ff_cold] - [dict get $mid ff_cold]}]
        lassign [solve_lsb $reference $a $b] lsb extra on_ss
        lassign [bank_unit $tech $corners [dict get $reference unit] [expr {$lsb * $on_ss}] on coarse $dir] \
            coarse_s coarse_w coarse
        lassign [bank_fixed $tech $corners $extra $dir] fixed_s held
        set fit [bank_fit $sweeps $pairs $coarse $fine $held $targets]
        dict with fit {}
        if {$excess > 1.0} {
            if {$least / $excess < $floor} {
                break
            }
            set delta_fine [expr {$delta_fine / $excess * 0.98}]
            continue
        }
        if {$short <= 1.0} {
            break
        }
        set grow [expr {min($short * 1.02, 0.98 / $excess)}]
        if {$grow <= 1.001} {
            break
        }
        set delta_fine [expr {$delta_fine * $grow}]
    }

    # The fine step's ceiling comes first; the DNL margin takes what is left above no gap
    lassign [worst $dnl least] gap_corner least_dnl
    if {$least_dnl < 0.0} {
        error [format "dco: the fine range at %s falls %.1f %% short of the largest coarse step" $gap_corner [expr {-100.0 * $least_dnl}]]
    }
    if {$excess > 1.0 || $least < $floor} {
        error [format "dco: the fine step runs from %.2f to %.2f MHz and to %.2f MHz without wiring, outside %.2f to %.2f and %.2f MHz" \
            [expr {$least / 1e6}] [expr {$most / 1e6}] [expr {$most_bare / 1e6}] [expr {$floor / 1e6}] [expr {$cap / 1e6}] \
            [expr {$cap_bare / 1e6}]]
    }
    return [dict create fine [list $fine_s $fine_w] coarse [list $coarse_s $coarse_w] fixed $fixed_s \
        extra $held tank $tank band $band bare $bare lsb $lsb extra_F $extra dnl $least_dnl dnl_corner $gap_corner]
}

# The unit that pick_unit sizes at ss_hot for a target, and its figures at every corner. Returns
# {s w figures}, the figures by corner.
proc pespiral::dco::bank_unit {tech corners reference target measure what dir} {
    variable design
    lassign [pick_unit $tech [dict get $corners ss_hot] $reference $target $measure $what [file join $dir $what]] s w
    set figures {}
    dict for {name corner} $corners {
        dict set figures $name [lindex [units $tech $corner [list [list $s $w]] [dict get $design unit_q_hz] \
            [file join $dir ${what}_$name]] 0]
    }
    return [list $s $w $figures]
}

# LSB AND FIXED CAPACITANCE
# Per unit of the LSB's on-capacitance at tt, from the reference unit, for the capacitance a left
# for the coarse bank at the top of the band at ss_hot and b at its bottom at ff_cold. The fixed
# capacitor moves with the MIM's corner as an on-unit does. Returns the LSB, the fixed capacitance
# and the LSB's on-capacitance at ss_hot per unit of it at tt.
proc pespiral::dco::solve_lsb {reference a b} {
    lassign [dict get $reference tt] c_ref_tt
    lassign [dict get $reference ss_hot] c_on_ss - c_off_ss
    lassign [dict get $reference ff_cold] c_on_ff
    set off_ss [expr {31.0 * $c_off_ss / $c_ref_tt}]
    set on_ff [expr {31.0 * $c_on_ff / $c_ref_tt}]
    set e_ss [expr {$c_on_ss / $c_ref_tt}]
    set e_ff [expr {$c_on_ff / $c_ref_tt}]
    set det [expr {$e_ss * $on_ff - $e_ff * $off_ss}]
    set lsb [expr {($e_ss * $b - $e_ff * $a) / $det}]
    set extra [expr {($a - $off_ss * $lsb) / $e_ss}]
    if {$lsb <= 0 || $extra < 0} {
        error [format "dco: no bank covers the band: LSB %.3g F and fixed capacitance %.3g F" $lsb $extra]
    }
    return [list $lsb $extra $e_ss]
}

# The fixed capacitor: two MIMs of the side whose series capacitance is the extra at tt. Returns
# the side, 0 for none, and its {c g} at every corner.
proc pespiral::dco::bank_fixed {tech corners extra dir} {
    variable design
    set side 0.0
    set held {}
    foreach name [dict keys $corners] {
        dict set held $name {0.0 0.0}
    }
    if {$extra > 0} {
        set side [expr {max([mim_side $tech least], round((sqrt(2.0 * $extra / 2e-15) - 0.15) / 0.005) * 0.005)}]
        if {$side > [mim_side $tech most]} {
            error "dco: the fixed capacitor needs MIMs of [number $side] um, over the kit's greatest side of [number [mim_side $tech most]] um"
        }
        dict for {name corner} $corners {
            dict set held $name [lindex [fixed $tech $corner [list $side] [dict get $design unit_q_hz] \
                [file join $dir fixed_$name]] 0]
        }
    }
    return [list $side $held]
}

# BAND OF THE BANK
# The tank and band of every corner with and without the wiring allowance, and how far the fine
# step and range stand from their limits: excess over 1 where the step passes its ceiling, short
# over 1 where a fine range falls short of its corner's largest coarse step with the DNL margin
proc pespiral::dco::bank_fit {sweeps pairs coarse fine held targets} {
    variable design
    set checks [dict keys $coarse]

    # The wiring is not known before the layout, so the fine step's ceiling holds with none of
    # the allowance as well, where the step is greatest
    foreach name $checks {
        set figures [list [dict get $sweeps $name] [dict get $pairs $name] [dict get $coarse $name] \
            [dict get $fine $name] [dict get $held $name]]
        dict set tank $name [state {*}$figures]
        dict set band $name [band [dict get $tank $name]]
        dict set bare $name [band [state {*}$figures 0.0]]
    }

    # Each corner's fine range must cover its own largest coarse step, as the overlap row asks
    set short 0.0
    set dnl {}
    foreach name $checks {
        set state [dict get $tank $name]
        set coarse_step [expr {[dict get [point $state 0 16] f] - [dict get [point $state 1 16] f]}]
        set range [expr {[dict get [point $state 31 0] f] - [dict get [point $state 31 32] f]}]
        set short [expr {max($short, [dict get $design dnl_margin] * $coarse_step / $range)}]
        lappend dnl [list $name [expr {$range / $coarse_step - 1.0}]]
    }

    # The step's ceiling holds with the sizing's margin at the wiring allowance, and with a
    # smaller one without wiring, where the benches of the schematic stand
    set cap [expr {[dict get $targets step_max] / [dict get $design step_margin]}]
    set cap_bare [expr {[dict get $targets step_max] / [dict get $design step_margin_bare]}]
    set most [tcl::mathfunc::max {*}[lmap name $checks {dict get $band $name step_max}]]
    set most_bare [tcl::mathfunc::max {*}[lmap name $checks {dict get $bare $name step_max}]]
    return [dict create tank $tank band $band bare $bare short $short dnl $dnl cap $cap cap_bare $cap_bare \
        most $most most_bare $most_bare excess [expr {max($most / $cap, $most_bare / $cap_bare)}] \
        least [tcl::mathfunc::min {*}[lmap name $checks {dict get $band $name step_min}]] \
        floor [expr {[dict get $targets step_min] * [dict get $design step_margin]}]]
}
