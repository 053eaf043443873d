namespace eval pespiral::dco {
    variable report_template [file join [file dirname [file normalize [info script]]] report.md.in]
}

# SIZES FILE
proc pespiral::dco::sizes_text {result base} {
    variable design
    dict with design {}
    set params [dict merge $pespiral::geometry::defaults [dict get $result chosen params]]
    lassign [dict get $result coarse] coarse_s coarse_w
    lassign [dict get $result fine] fine_s fine_w
    lassign [dict get $result en] en_w en_nf
    set lines [list \
        "# Written by `make size` (bin/pespiral size) from signoff/dco.limits.toml, the gm/ID tables and" \
        "# the spiral model. design/sizing.md gives the reasons; run the sizing again rather than edit." \
        "" "# SPIRAL"]
    foreach {key note} {shape "" turns "" outer "um, outer edge to outer edge" width "" spacing "" \
            marker_length "res_generic_m5 marker along the winding" \
            tap_width "centre-tap exit on met4, carries the DC supply only" \
            guard_gap "spiral outer edge to the guard ring" guard_width "" guard_cut "" \
            strap "met4 under the turns, via4 all along, none for none" \
            shield "patterned li1 shield under the spiral, none for none"} {
        set line [format "dict set spiral %-14s %s" $key [dict get $params $key]]
        if {$note ne ""} {
            set line [format "%-40s;# %s" $line $note]
        }
        lappend lines $line
    }
    set pair_nf [fingers [dict get $result pair_w] $pair_finger]
    lappend lines "" "# PAIR, each of the two nfet_01v8_lvt" \
        [format "dict set pair w %s" [number [dict get $result pair_w]]] \
        "dict set pair l $pair_l" "dict set pair nf $pair_nf"
    lappend lines "" "# TAIL: the IBIAS diode and its copy (nfet_01v8_lvt), a 1:1 pfet_01v8_lvt mirror, the unit" \
        "# diode (nfet_01v8_lvt), the tail copy of copies units, the enable switch and the filter on the" \
        "# tail copy's gate with its bypass, and the clear of the bypass's gate" \
        [format "%-40s;# A at ss_hot" "dict set tail current [number [dict get $result current]]"] \
        "dict set tail ibias [number $ibias]" "dict set tail diode_w $diode_w" "dict set tail diode_l $diode_l" \
        [format "%-40s;# fingers of the diode's size" "dict set tail stage_fingers $stage_fingers"] \
        "dict set tail pmirror_w $pmirror_w" "dict set tail pmirror_l $pmirror_l" \
        "dict set tail unit_w $unit_w" "dict set tail unit_l $unit_l" \
        [format "%-40s;# fingers of the unit's size" "dict set tail copies [dict get $result copies]"] \
        "dict set tail enable_w [number $en_w]" "dict set tail enable_l $en_l" "dict set tail enable_nf $en_nf" \
        [format "%-40s;# in the unit diode's source, always on" "dict set tail replica_w [number [replica_width $en_w [dict get $result copies]]]"] \
        [format "%-40s;# xhigh_po snake from NB to the tail copy's gate" "dict set tail filter_turns $filter_turns"] \
        [format "%-40s;# um, each turn" "dict set tail filter_segment $filter_segment"] \
        [format "%-40s;# um, the length that Magic extracts from the snake" "dict set tail filter_l $filter_l"] \
        [format "%-40s;# pfet_01v8_lvt across the filter while END is low" "dict set tail bypass_w $bypass_w"] \
        "dict set tail bypass_l $bypass_l" "dict set tail bypass_nf $bypass_nf" \
        [format "%-40s;# xhigh_po snake from EN to END" "dict set tail delay_turns $delay_turns"] \
        [format "%-40s;# um, each turn" "dict set tail delay_segment $delay_segment"] \
        [format "%-40s;# um, the length that Magic extracts from the snake" "dict set tail delay_l $delay_l"] \
        [format "%-40s;# side of the MIM from END to VSS, um" "dict set tail delay_mim $delay_mim"] \
        [format "%-40s;# nfet_01v8 from END to VSS while EN is low" "dict set tail clear_w $clear_w"] \
        "dict set tail clear_l $clear_l" \
        [format "%-40s;# EN's inverter onto the clear's gate, nfet_01v8" "dict set tail inverter_n_w $inverter_n_w"] \
        [format "%-40s;# and pfet_01v8" "dict set tail inverter_p_w $inverter_p_w"] \
        "dict set tail inverter_l $inverter_l"
    foreach {bank units s w note} [list coarse 31 $coarse_s $coarse_w "31 units, 2^k of them for bit k" \
            fine 32 $fine_s $fine_w "32 units, thermometer"] {
        lappend lines "" "# [string toupper $bank] BANK, $note" \
            "dict set $bank units $units" \
            [format "%-40s;# side of each MIM, um" "dict set $bank mim [number $s]"] \
            "dict set $bank switch_w [number $w]" "dict set $bank switch_l $switch_l" \
            "dict set $bank switch_nf [fingers $w $switch_finger]" \
            "dict set $bank pull_w $pull_w" "dict set $bank pull_l $pull_l"
    }
    lappend lines "" "# FIXED CAPACITOR, two MIMs in series across P and N, the joint held at VSS" \
        [format "%-40s;# side of each MIM, um, 0 for none" "dict set fixed mim [number [dict get $result fixed]]"] \
        "dict set fixed pull_w $pull_w" "dict set fixed pull_l $pull_l"
    set rails [pespiral::rails::figures $pespiral::rails::budget]
    lappend lines "" "# TANK RAILS, met4 from the spiral's P and N to the far end of the banks" \
        [format "%-40s;# um, each" "dict set rails length [number [dict get $rails length]]"] \
        "dict set rails width [number [dict get $rails width]]" \
        [format "%-40s;# between the two rails" "dict set rails gap [number [dict get $rails gap]]"]
    return [join $lines \n]\n
}

# REPORT
# design/sizing.md: report.md.in beside this file, filled with the sizing's figures
proc pespiral::dco::report_text {result} {
    variable report_template
    set chan [open $report_template r]
    set template [read $chan]
    close $chan
    set L [pespiral::quality::inductance [dict get $result model] 2.4e9 nom 27]
    set fields {}
    foreach section {spiral bank band tail budget differences} {
        set fields [dict merge $fields [report_$section $result $L]]
    }
    return [fill $template $fields]
}

# A template's optional blocks kept or dropped and its fields filled in. A block runs from a line
# "<!-- if NAME -->" to a line "<!-- end -->" and is kept where the field NAME is true.
proc pespiral::dco::fill {template fields} {
    set kept {}
    set block ""
    foreach line [split $template \n] {
        if {[regexp {^<!-- if (\w+) -->$} $line -> name]} {
            if {$block ne ""} {
                error "dco: the report's block $name opens inside block $block"
            }
            if {![dict exists $fields $name]} {
                error "dco: the report has no field $name for its block"
            }
            set block $name
            set keep [dict get $fields $name]
        } elseif {$line eq "<!-- end -->"} {
            if {$block eq ""} {
                error "dco: the report closes a block that it did not open"
            }
            set block ""
        } elseif {$block eq "" || $keep} {
            lappend kept $line
        }
    }
    if {$block ne ""} {
        error "dco: the report's block $block is not closed"
    }
    return [apply {{fields text} {
        dict with fields {}
        if {[catch {subst -nocommands -nobackslashes $text} filled]} {
            error "dco: the report's template: $filled"
        }
        return $filled
    }} $fields [join $kept \n]]
}

# SPIRAL
proc pespiral::dco::report_spiral {result L} {
    variable design
    set model [dict get $result model]
    set params [dict merge $pespiral::geometry::defaults [dict get $result chosen params]]
    set ranked [lsort -real -decreasing -command {apply {{a b} {
        expr {[dict get $a r_tank] < [dict get $b r_tank] ? -1 : ([dict get $a r_tank] > [dict get $b r_tank] ? 1 : 0)}
    }}} [dict get $result spirals]]
    set rows {}
    foreach row [lrange $ranked 0 9] {
        set p [dict get $row params]
        lappend rows [format "| %s | %s | %s | %.3f | %.0f | %s | %s | %.2f | %.2f | %.2f |" [dict get $p turns] [dict get $p width] \
            [dict get $p outer] [dict get $row L_nH] [dict get $row area] \
            [expr {[dict get $row feasible] ? "yes" : "no"}] \
            [expr {[dict get $row feasible] ? [format %.1f [dict get $row r_tank]] : "-"}] {*}[dict get $row q]]
    }
    return [dict create strap [dict get $params strap] shield [dict get $params shield] \
        area_share [format %.0f [expr {[dict get $design area_share] * 100}]] \
        core_um2 [format %.0f [dict get $design core_um2]] \
        route_fF [format %.0f [expr {[dict get $design route_F] * 1e15}]] \
        wiring_shift [format %.0f [expr {[dict get $design wiring_shift] * 100}]] \
        spiral_rows [join $rows \n] turns [dict get $params turns] width [dict get $params width] \
        outer [dict get $params outer] L_choice [format %.4f [expr {$L * 1e9}]] \
        q_choice [format %.2f [dict get [pespiral::quality::at $model 2.4e9 nom 27] q]]]
}

# BANK
proc pespiral::dco::report_bank {result L} {
    variable design
    array set units [dict get $result units]
    array set extra [dict get $result extra]
    lassign [dict get $result coarse] coarse_s coarse_w
    lassign [dict get $result fine] fine_s fine_w
    set rows {}
    foreach name {tt ss_hot ff_cold} {
        foreach {what s w figures} [list "coarse LSB" $coarse_s $coarse_w [lindex $units($name) 0] fine $fine_s $fine_w [lindex $units($name) 1]] {
            lassign $figures c_on g_on c_off
            lappend rows [format "| %s | %s | %s | %s | %.2f | %.1f | %.2f | %.2f |" $what [number $s] [number $w] $name [expr {$c_on * 1e15}] \
                [expr {2.0 * acos(-1) * [dict get $design unit_q_hz] * $c_on / $g_on}] [expr {$c_off * 1e15}] \
                [expr {($c_on - $c_off) * 1e15}]]
        }
    }
    return [dict create pull_w [dict get $design pull_w] pull_l [dict get $design pull_l] unit_q [dict get $design unit_q] \
        unit_q_GHz [format %g [expr {[dict get $design unit_q_hz] / 1e9}]] mim_least [number [dict get $result mim least]] \
        unit_rows [join $rows \n] fixed [expr {[dict get $result fixed] > 0}] fixed_side [number [dict get $result fixed]] \
        fixed_tt [format %.1f [expr {[lindex $extra(tt) 0] * 1e15}]] fixed_ss [format %.1f [expr {[lindex $extra(ss_hot) 0] * 1e15}]] \
        fixed_ff [format %.1f [expr {[lindex $extra(ff_cold) 0] * 1e15}]]]
}

# BAND
proc pespiral::dco::report_band {result L} {
    variable design
    array set band [dict get $result band]
    array set bare [dict get $result bare]
    array set gain [dict get $result gain]
    array set tail [dict get $result tail]
    array set osc [dict get $result oscillation]
    set targets [dict get $result targets]
    set rails [pespiral::rails::figures $pespiral::rails::budget]
    lassign [pespiral::rails::inductance [dict get $result model tech] $rails] rail_l rail_m
    foreach name {tt ss_hot ff_cold} {
        lappend corner_rows [format "| %s | %.4f | %.4f | %.3f to %.3f | %.1f | %.2f | %.3f | %.3f | %.3f |" $name \
            [expr {[dict get $band($name) fmax] / 1e9}] [expr {[dict get $band($name) fmin] / 1e9}] \
            [expr {[dict get $band($name) step_min] / 1e6}] [expr {[dict get $band($name) step_max] / 1e6}] \
            [expr {[dict get $band($name) overlap] / 1e6}] $gain($name) [expr {$tail($name) * 1e3}] \
            [dict get $osc($name) swing] [dict get $osc($name) stress]]
    }
    foreach name [dict get $result checks] {
        lappend check_rows [format "| %s | %.4f | %.4f | %.3f to %.3f | %.3f | %.1f |" $name \
            [expr {[dict get $band($name) fmax] / 1e9}] [expr {[dict get $band($name) fmin] / 1e9}] \
            [expr {[dict get $band($name) step_min] / 1e6}] [expr {[dict get $band($name) step_max] / 1e6}] \
            [expr {[dict get $bare($name) step_max] / 1e6}] [expr {[dict get $band($name) overlap] / 1e6}]]
    }
    set fields [dict create load_fF [format %.0f [expr {[dict get $design load_side_F] * 1e15}]] \
        load_uS [format %.0f [expr {[dict get $design load_side_S] * 1e6}]] \
        rail_length [format %.0f [dict get $rails length]] rail_width [format %.0f [dict get $rails width]] \
        rail_gap [format %.0f [dict get $rails gap]] \
        rail_ohms [join [lmap item [lrange [dict get $result rails] 0 2] {format "%.3f at %s" [lindex $item 1] [lindex $item 0]}] ", "] \
        rail_pH [format %.1f [expr {$rail_l * 1e3}]] rail_shared_pH [format %.1f [expr {$rail_m * 1e3}]] \
        rails_pH [format %.1f [expr {2.0 * ($rail_l - $rail_m) * 1e3}]] \
        f_margin [format %.0f [expr {[dict get $design f_margin] * 100}]] \
        f_hi [format %.3f [expr {[dict get $targets f_hi] / 1e9}]] f_lo [format %.3f [expr {[dict get $targets f_lo] / 1e9}]] \
        corner_rows [join $corner_rows \n] check_rows [join $check_rows \n] \
        step_cap [format %.3f [expr {[dict get $targets step_max] / [dict get $design step_margin] / 1e6}]] \
        step_margin [format %.0f [expr {(1.0 - 1.0 / [dict get $design step_margin]) * 100}]] \
        step_cap_bare [format %.3f [expr {[dict get $targets step_max] / [dict get $design step_margin_bare] / 1e6}]] \
        step_margin_bare [format %.0f [expr {(1.0 - 1.0 / [dict get $design step_margin_bare]) * 100}]]]
    foreach {name short} {tt tt ss_hot ss ff_cold ff} {
        dict set fields f_tran_$short [format %.4f [expr {[dict get $osc($name) f] / 1e9}]]
        dict set fields f_ac_$short [format %.4f [expr {[dict get $osc($name) f_ac] / 1e9}]]
        dict set fields f_shift_$short [format %.2f [expr {([dict get $osc($name) f] / [dict get $osc($name) f_ac] - 1.0) * 100.0}]]
    }
    return $fields
}

# PAIR, TAIL AND MIRROR
proc pespiral::dco::report_tail {result L} {
    variable design
    dict with design {}
    array set pair [dict get $result pair]
    array set tail [dict get $result tail]
    array set vdsat [dict get $result vdsat]
    array set drop [dict get $result drop]
    array set bias [dict get $result bias]
    array set vcopy [dict get $result vcopy]
    set targets [dict get $result targets]
    set copies [dict get $result copies]
    lassign [dict get $result en] en_w en_nf en_drop
    set fields [dict create swing_target [format %.3f [dict get $targets swing]] \
        swing_margin [format %.0f [expr {($swing_margin - 1.0) * 100}]] \
        passes [join [lmap line [dict get $result log] {string cat "- " $line}] \n] \
        pair_w [number [dict get $result pair_w]] pair_l $pair_l pair_nf [fingers [dict get $result pair_w] $pair_finger] \
        pair_gm [format %.2f [expr {[dict get $pair(ss_hot) gm] * 1e3}]] \
        pair_gds [format %.3f [expr {[dict get $pair(ss_hot) gds] * 1e3}]] \
        pair_vgs [format %.3f [dict get $pair(ss_hot) vgs]] pair_tail [format %.3f [dict get $pair(ss_hot) v_tail]] \
        tail_mA [format %.3f [expr {[dict get $result current] * 1e3}]] diode_w $diode_w diode_l $diode_l \
        stage_fingers $stage_fingers pmirror_w $pmirror_w pmirror_l $pmirror_l unit_w $unit_w unit_l $unit_l \
        copies $copies ratio [expr {$copies * $stage_fingers}] \
        enable_w [number $en_w] enable_l $en_l enable_nf $en_nf enable_drop [format %.1f [expr {$en_drop * 1e3}]] \
        filter_l $filter_l bypass_w $bypass_w bypass_l $bypass_l delay_l $delay_l delay_mim $delay_mim \
        clear_w $clear_w clear_l $clear_l]
    foreach {name short} {tt tt ss_hot ss ff_cold ff} {
        dict set fields copy_mA_$short [format %.3f [expr {$tail($name) * 1e3}]]
        dict set fields copy_drain_$short [format %.3f $vcopy($name)]
        dict set fields balance_tail_$short [format %.3f [dict get $pair($name) v_tail]]
        dict set fields copy_source_$short [format %.1f [expr {$drop($name) * 1e3}]]
        dict set fields copy_headroom_$short [format %.0f [expr {($vcopy($name) - $drop($name) - $vdsat($name)) * 1e3}]]
    }
    return [dict merge $fields [dict create \
        row_current_ff [format %.3f [expr {($tail(ff_cold) * (1.0 + $current_sigma3) + $bias(ff_cold)) * 1e3}]] \
        current_sigma [format %.1f [expr {$current_sigma3 * 100}]] mirror_bias_ff [format %.3f [expr {$bias(ff_cold) * 1e3}]] \
        current_limit [format %.1f [expr {[dict get $targets current] * 1e3}]]]]
}

# BUDGET
# The plan's first cut beside the tool's figures, each row at the worst of the three corners
proc pespiral::dco::report_budget {result L} {
    variable design
    array set band [dict get $result band]
    array set gain [dict get $result gain]
    array set tail [dict get $result tail]
    array set osc [dict get $result oscillation]
    array set bias [dict get $result bias]
    array set rail [concat {*}[dict get $result rails]]
    set targets [dict get $result targets]
    set rows [dict get $result rows]
    set model [dict get $result model]
    set rails [pespiral::rails::figures $pespiral::rails::budget]
    lassign [tank_figures $result] g_ss g_tt g_ff f_ss
    lassign [lindex [dict get $result units tt] 0] cl_on - cl_off
    lassign [lindex [dict get $result units tt] 1] cf_on - cf_off
    set area [dict get $result chosen area]

    # Start-up from the thermal level at ss_hot, and Leeson's phase noise at tt
    set k 1.380649e-23
    set pair [dict get $result pair ss_hot]
    set g_neg [expr {[dict get $pair gm] / 2.0 - [dict get $pair gds] / 2.0}]
    set c_all [expr {1.0 / ((2.0 * acos(-1) * $f_ss) ** 2 * $L)}]
    set rate [expr {($g_neg - $g_ss) / (2.0 * $c_all)}]
    set kick [expr {sqrt($k * 398.15 / $c_all)}]
    set start [expr {log([dict get $osc(ss_hot) swing] / 2.0 / $kick) / $rate}]
    set amplitude [expr {[dict get $osc(tt) swing] / 2.0}]
    set power [expr {$amplitude ** 2 / 2.0 * $g_tt}]
    set q_tt [expr {1.0 / (2.0 * acos(-1) * [dict get $osc(tt) f_ac] * $L * $g_tt)}]
    set leeson [expr {10.0 * log10(2.0 * 3.0 * $k * 300.15 / $power * ([dict get $osc(tt) f_ac] / (2.0 * $q_tt * 1e6)) ** 2)}]

    # Worst corner of each figure
    set names {tt ss_hot ff_cold}
    lassign [worst [lmap n $names {list $n [dict get $band($n) fmax]}] least] top_corner top
    lassign [worst [lmap n $names {list $n [dict get $band($n) fmin]}] greatest] bottom_corner bottom
    lassign [worst [lmap n $names {list $n [dict get $band($n) step_min]}] least] least_step_corner least_step
    lassign [worst [lmap n $names {list $n [dict get $band($n) step_max]}] greatest] most_step_corner most_step
    lassign [worst [lmap n $names {list $n [dict get $band($n) overlap]}] least] overlap_corner overlap
    lassign [worst [lmap n $names {list $n [dict get $osc($n) swing]}] least] swing_corner swing
    lassign [worst [lmap n $names {list $n $tail($n)}] greatest] current_corner current
    lassign [worst [lmap n $names {list $n $gain($n)}] least] gain_corner least_gain
    lassign [worst [lmap n $names {list $n [dict get $osc($n) stress]}] greatest] stress_corner stress
    set worst_current [expr {$current * (1.0 + [dict get $design current_sigma3]) + $bias($current_corner)}]

    return [dict create L_nH [format %.3f [expr {$L * 1e9}]] \
        rs_tt [format %.2f [dict get [pespiral::quality::at $model 2.4e9 nom 27] rs]] \
        rs_ss [format %.2f [dict get [pespiral::quality::at $model 2.4e9 high 125] rs]] \
        rs_ff [format %.2f [dict get [pespiral::quality::at $model 2.4e9 low -40] rs]] \
        rail_tt [format %.3f $rail(tt)] rail_ss [format %.3f $rail(ss_hot)] rail_ff [format %.3f $rail(ff_cold)] \
        c_top [format %.3f [expr {(1.0 / ((2.0 * acos(-1) * [dict get $band(tt) fmax]) ** 2 * $L)) * 1e12}]] \
        c_bottom [format %.3f [expr {(1.0 / ((2.0 * acos(-1) * [dict get $band(tt) fmin]) ** 2 * $L)) * 1e12}]] \
        fmin_tt [format %.3f [expr {[dict get $band(tt) fmin] / 1e9}]] fmax_tt [format %.3f [expr {[dict get $band(tt) fmax] / 1e9}]] \
        top [format %.4f [expr {$top / 1e9}]] bottom [format %.4f [expr {$bottom / 1e9}]] \
        top_corner $top_corner bottom_corner $bottom_corner \
        top_margin [format %+.1f [expr {($top / ([pespiral::corners::limit $rows coarse_fmax min] * 1e9) - 1.0) * 100}]] \
        bottom_margin [format %+.1f [expr {(1.0 - $bottom / ([pespiral::corners::limit $rows coarse_fmin max] * 1e9)) * 100}]] \
        lsb_step [format %.2f [expr {($cl_on - $cl_off) * 1e15}]] fine_step [format %.2f [expr {($cf_on - $cf_off) * 1e15}]] \
        least_step [format %.3f [expr {$least_step / 1e6}]] most_step [format %.3f [expr {$most_step / 1e6}]] \
        least_step_corner $least_step_corner most_step_corner $most_step_corner \
        least_step_margin [format %+.0f [expr {($least_step / [dict get $targets step_min] - 1.0) * 100}]] \
        most_step_margin [format %+.0f [expr {(1.0 - $most_step / [dict get $targets step_max]) * 100}]] \
        overlap [format %.1f [expr {$overlap / 1e6}]] dnl_corner [dict get $result dnl_corner] \
        dnl [format %.0f [expr {[dict get $result dnl] * 100}]] overlap_corner $overlap_corner \
        r_ss [format %.0f [expr {1.0 / $g_ss}]] r_tt [format %.0f [expr {1.0 / $g_tt}]] r_ff [format %.0f [expr {1.0 / $g_ff}]] \
        current [format %.3f [expr {$current * 1e3}]] worst_current [format %.3f [expr {$worst_current * 1e3}]] \
        current_corner $current_corner \
        current_margin [format %+.1f [expr {(1.0 - $worst_current / [dict get $targets current]) * 100}]] \
        swing_ss [format %.3f [dict get $osc(ss_hot) swing]] swing_tt [format %.3f [dict get $osc(tt) swing]] \
        swing_ff [format %.3f [dict get $osc(ff_cold) swing]] swing_corner $swing_corner \
        swing_row_margin [format %+.1f [expr {($swing / [pespiral::corners::limit $rows swing min] - 1.0) * 100}]] \
        gain_ss [format %.2f $gain(ss_hot)] gain_tt [format %.2f $gain(tt)] gain_ff [format %.2f $gain(ff_cold)] \
        gain_corner $gain_corner \
        gain_margin [format %+.0f [expr {($least_gain / [pespiral::corners::limit $rows startup_gain min] - 1.0) * 100}]] \
        start [format %.1f [expr {$start * 1e9}]] stress [format %.3f $stress] stress_corner $stress_corner \
        stress_margin [format %+.0f [expr {(1.0 - $stress / [dict get $targets stress]) * 100}]] \
        area [format %.4f [expr {$area * 1e-6}]] area_margin [format %+.0f [expr {(1.0 - $area / [dict get $targets area]) * 100}]] \
        q_tank [format %.2f [dict get $result q_tank]] f_q [format %.3f [expr {[dict get $result f_q] / 1e9}]] \
        code_q [format %d [dict get $result code_q]] \
        q_margin [format %+.0f [expr {([dict get $result q_tank] / [pespiral::corners::limit $rows tank_q min] - 1.0) * 100}]] \
        leeson [format %.1f $leeson] leeson_margin [format %+.1f [expr {[pespiral::corners::limit $rows phase_noise max] - $leeson}]] \
        q_row [pespiral::corners::limit $rows tank_q min] q_plain_form [format %.2f [dict get $result q_plain_form]]]
}

# Tank conductance at the three swing runs' codes (ss_hot at coarse 31 and fine 32, tt at 16 and
# 16, ff_cold at 0 and 0) and the frequency at ss_hot
proc pespiral::dco::tank_figures {result} {
    array set tank [dict get $result tank]
    set bottom [point $tank(ss_hot) 31 32]
    return [list [dict get $bottom g] [dict get [point $tank(tt) 16 16] g] [dict get [point $tank(ff_cold) 0 0] g] \
        [dict get $bottom f]]
}

# DIFFERENCES
# The figures that lie more than 10 % from the plan's first cut
proc pespiral::dco::report_differences {result L} {
    set model [dict get $result model]
    set rs_ff [dict get [pespiral::quality::at $model 2.4e9 low -40] rs]
    lassign [lindex [dict get $result units tt] 1] cf_on - cf_off
    set r_ff [expr {1.0 / [lindex [tank_figures $result] 2]}]
    set swing_ff [dict get $result oscillation ff_cold swing]
    set stress [lindex [worst [lmap n {tt ss_hot ff_cold} {list $n [dict get $result oscillation $n stress]}] greatest] 1]
    set area [dict get $result chosen area]
    set differs {}
    foreach {name difference} [list rs_ff_differs [expr {abs($rs_ff / 3.9 - 1.0)}] \
            fine_step_differs [expr {abs(($cf_on - $cf_off) * 1e15 / 2.45 - 1.0)}] \
            r_ff_differs [expr {abs($r_ff / 520.0 - 1.0)}] swing_ff_differs [expr {abs($swing_ff / 2.3 - 1.0)}] \
            stress_differs [expr {abs($stress / 1.4 - 1.0)}] area_differs [expr {abs($area / 93000.0 - 1.0)}]] {
        dict set differs $name [expr {$difference > 0.10}]
    }
    return [dict merge $differs [dict create \
        rs_eddy_ff [format %.2f [dict get [pespiral::quality::at $model 2.4e9 low -40] rs_eddy]] \
        r_ff_over [expr {[dict get $differs r_ff_differs] && $r_ff > 520.0}] \
        r_ff_under [expr {[dict get $differs r_ff_differs] && !($r_ff > 520.0)}] \
        tank_ff_compared [expr {$r_ff > 520.0 ? "more" : "less"}] \
        swing_ff_compared [expr {$swing_ff > 2.3 ? "larger" : "smaller"}] \
        alike [expr {![tcl::mathop::+ {*}[dict values $differs]]}]]]
}
