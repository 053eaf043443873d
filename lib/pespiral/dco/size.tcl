# SIZING
# The whole sizing. Base holds the spiral's fixed drawing figures (spacing, markers, tap, guard
# ring); the candidates are lists of turns, widths and outer sizes. Returns a dict of every size and
# figure that the sizes file and the report need.
proc pespiral::dco::size {limits gmid_dir tech base candidates work {crossings {}}} {
    dict set tech mim [pespiral::tech::mim_sides]
    set corners [pespiral::corners::read $limits]
    set rows [pespiral::corners::specs $limits]
    set targets [targets $rows]
    set checks {tt ss_hot ff_cold}
    foreach name $checks {
        set corner($name) [corner $corners $name]
        gmid_table $gmid_dir $corner($name)
    }
    set freqs [frequencies]
    set reference [references $tech [array get corner] $work]
    set spiral [choose_spiral $tech $base $candidates [array get corner] $reference $targets $freqs $work]
    set model [dict get $spiral model]

    # The crossings judge the fine step and the overlap only; the bank is solved at the three corners
    foreach item $crossings {
        set name [dict get $item name]
        if {$name in $checks} {
            error "dco: crossing $name repeats a corner of the specification"
        }
        set corner($name) $item
        lappend checks $name
    }
    foreach name $checks {
        set sweep($name) [spiral_sweep $model $corner($name) [dict get $targets f_lo] $freqs [file join $work sweep_$name]]
    }

    # Pair and bank at the settled tail
    lassign [passes $model $tech $gmid_dir $checks [array get corner] [array get sweep] $targets \
        [dict get $reference reference] $work] current pair_w copies_at log
    foreach name $checks {
        set pair($name) [lindex [pair_ac $tech $corner($name) [list [list $pair_w $current]] 2.3e9 \
            [file join $work pair_$name]] 0]
    }
    set bank [bank $tech [array get corner] [array get sweep] [array get pair] $targets [dict get $reference reference] \
        [file join $work bank]]
    array set tank [dict get $bank tank]
    foreach name $checks {
        set unit_figures($name) [list [dict get $tank($name) coarse] [dict get $tank($name) fine_unit]]
    }

    # Enable switch and tail units
    lassign [enable_width $tech $corner(ss_hot) $current [file join $work enable]] en_w en_nf en_drop
    set sizes [core_sizes $bank $pair_w $en_w $en_nf]
    lassign [tail_units $model $tech $corner(ss_hot) $sizes $copies_at [dict get $targets swing] $work] copies run

    # CHECKS AT EVERY CORNER
    foreach name $checks {
        set band($name) [band $tank($name)]
        set top [point $tank($name) 0 16]
        set low [point $tank($name) 31 16]
        set gain($name) [expr {min([loop_gain $pair($name) [dict get $top g]], [loop_gain $pair($name) [dict get $low g]])}]
    }
    set operation [operation $model $tech [array get corner] [array get tank] $sizes $copies $en_w $en_nf $run $work]

    return [dict merge $operation [tank_q $model $tank(tt) $sweep(tt)] [dict create targets $targets rows $rows \
        spirals [dict get $spiral spirals] chosen [dict get $spiral row] model $model \
        en [list $en_w $en_nf $en_drop] copies $copies gain [array get gain] band [array get band] \
        current [dict get $operation oscillation ss_hot current] \
        units [array get unit_figures] fixed [dict get $bank fixed] extra [dict get $bank extra] dnl [dict get $bank dnl] \
        dnl_corner [dict get $bank dnl_corner] fine [dict get $bank fine] coarse [dict get $bank coarse] pair_w $pair_w \
        checks $checks bare [dict get $bank bare] mim [dict get $tech mim] \
        rails [lmap name $checks {list $name [rail $tech $corner($name) 2.4e9]}] \
        log $log tank [array get tank] pair [array get pair] sweep [array get sweep] corner [array get corner]]]
}

# The gm/ID table of nfet_01v8_lvt at a corner's process and temperature
proc pespiral::dco::gmid_table {gmid_dir corner} {
    set temp [dict get $corner temp]
    return [pespiral::gmid::load $gmid_dir nfet_01v8_lvt [dict get $corner process] \
        [expr {$temp == round($temp) ? int(round($temp)) : $temp}]]
}

# REFERENCE DEVICES
# A unit of 6 um MIMs with a 60 um switch and a pair of 100 um at 3.5 mA set the first estimates.
# Returns the unit and the pair at each corner by name, and the reference for the bank: the unit's
# figures at each corner and the unit itself as {s w c_on q} at ss_hot.
proc pespiral::dco::references {tech corners work} {
    variable design
    set f_unit [dict get $design unit_q_hz]
    set out {}
    foreach name {tt ss_hot ff_cold} {
        set corner [dict get $corners $name]
        dict set out unit $name [lindex [units $tech $corner {{6.0 60.0}} $f_unit [file join $work ref_unit_$name]] 0]
        dict set out pair $name [lindex [pair_ac $tech $corner {{100.0 3.5e-3}} 2.3e9 [file join $work ref_pair_$name]] 0]
    }
    lassign [dict get $out unit ss_hot] c_on g_on
    dict set out reference [dict merge [dict get $out unit] \
        [dict create unit [list 6.0 60.0 $c_on [expr {2.0 * acos(-1) * $f_unit * $c_on / $g_on}]]]]
    return $out
}

# SPIRAL
# Every candidate within the area, scored on the reference devices. The feasible one with the
# highest tank resistance is chosen. Returns the chosen row, its model and every candidate's row.
proc pespiral::dco::choose_spiral {tech base candidates corners reference targets freqs work} {
    variable design
    set chosen {}
    set spirals {}
    lassign $candidates turns_list width_list outer_list
    set units [lmap name {tt ss_hot ff_cold} {dict get $reference unit $name}]
    set pairs [lmap name {ss_hot ff_cold} {dict get $reference pair $name}]
    foreach turns $turns_list {
        foreach width $width_list {
            foreach outer $outer_list {
                set params [dict merge $base [dict create shape symmetric turns $turns width $width outer $outer]]
                if {[catch {pespiral::geometry::build $params $tech} geometry]} {
                    continue
                }
                set field [expr {$outer + 2.0 * ([dict get $params guard_gap] + [dict get $params guard_width])}]
                set area [expr {$field ** 2 + [dict get $design core_um2]}]
                if {$area > [dict get $design area_share] * [dict get $targets area]} {
                    continue
                }
                set model [pespiral::quality::prepare $geometry $tech]
                set row [spiral_score $model [dict get $corners ss_hot] [dict get $corners ff_cold] {*}$units {*}$pairs \
                    $targets $freqs [file join $work spiral_${turns}_${width}_$outer]]
                dict set row params $params
                dict set row area $area
                dict set row q [lmap name {tt ss_hot ff_cold} {spiral_q $model [dict get $corners $name] 2.4e9}]
                lappend spirals $row
                if {[dict get $row feasible] && ($chosen eq {} || [dict get $row r_tank] > [dict get $chosen r_tank])} {
                    set chosen $row
                    set chosen_model $model
                }
            }
        }
    }
    if {$chosen eq {}} {
        error "dco: no spiral candidate can cover the band within the area"
    }
    puts stderr [format "size: spiral of %s turns, %s um wide, outer %s um: L %.3f nH at DC, tank %.1f ohm at ss_hot" \
        [dict get $chosen params turns] [dict get $chosen params width] [dict get $chosen params outer] \
        [dict get $chosen L_nH] [dict get $chosen r_tank]]
    return [dict create row $chosen model $chosen_model spirals $spirals]
}

# BANK, PAIR AND TAIL
# The bank depends on the pair's capacitance, the pair on the bank's loss through the loop gain,
# and the tail on both through the swing, so they are sized in turn until the tail current
# settles. The pair is sized for the loop gain at ss_hot on the lossiest tank (the bottom of the
# band), and the tail for the swing there. Returns the current, the pair's width, the count of
# tail units at the target swing and a line for each pass.
proc pespiral::dco::passes {model tech gmid_dir checks corners sweeps targets reference work} {
    set ss [dict get $corners ss_hot]
    set current 3.5e-3
    set pair_w 100.0
    set log {}
    for {set pass 0} {$pass < 8} {incr pass} {
        set pairs {}
        foreach name $checks {
            dict set pairs $name [lindex [pair_ac $tech [dict get $corners $name] [list [list $pair_w $current]] 2.3e9 \
                [file join $work pair_$name]] 0]
        }
        set bank [bank $tech $corners $sweeps $pairs $targets $reference [file join $work bank]]
        set tank [dict get $bank tank ss_hot]
        set bottom [point $tank 31 32]
        set pair_w [pair_width $gmid_dir $tech $ss $current [dict get $bottom g] \
            [dict get $targets loop_gain] [file join $work pair_width]]
        set pair [lindex [pair_ac $tech $ss [list [list $pair_w $current]] 2.3e9 [file join $work pair_ss_hot]] 0]
        set state [dict merge $tank [state [dict get $sweeps ss_hot] $pair [dict get $tank coarse] \
            [dict get $tank fine_unit] [dict get $bank extra ss_hot]]]
        set bottom [point $state 31 32]
        lassign [enable_width $tech $ss $current [file join $work enable]] en_w en_nf
        lassign [tail_for_swing $model $tech $ss [core_sizes $bank $pair_w $en_w $en_nf] $current \
            [dict get $targets swing] [file join $work swing_ss_hot]] needed copies
        lappend log [format "pass %d: pair %.1f um at %.3f mA, tail node %.3f V, bottom of the band %.4f GHz; the swing target needs %.3f mA" \
            [expr {$pass + 1}] $pair_w [expr {$current * 1e3}] [dict get $pair v_tail] \
            [expr {[dict get $bottom f] / 1e9}] [expr {$needed * 1e3}]]
        puts stderr "size: [lindex $log end]"
        set done [expr {abs($needed / $current - 1.0) < 0.015}]
        set current $needed
        if {$done} {
            break
        }
    }
    return [list $current $pair_w $copies $log]
}

# The sizes that the core's swing runs take from the bank, the pair and the enable switch
proc pespiral::dco::core_sizes {bank pair_w en_w en_nf} {
    return [dict create pair_w $pair_w en [list $en_w $en_nf] coarse [dict get $bank coarse] \
        fine [dict get $bank fine] fixed [dict get $bank fixed]]
}

# Tail current and count of tail units at which the core's swing at the bottom of the band reaches
# the target, from runs over a spread of counts round the estimate; where the target lies outside
# the spread it is moved, at most twice
proc pespiral::dco::tail_for_swing {model tech corner sizes estimate target dir} {
    variable design
    set center [expr {$estimate / ([dict get $design ibias] * [dict get $design stage_fingers])}]
    for {set try 0} {$try < 3} {incr try} {
        set counts [lsort -integer -unique [lmap k {0.9 1.0 1.1} {expr {max(1, int(round($k * $center)))}}]]
        set runs [core_swing $model $tech $corner $sizes $counts 31 32 32e-9 10e-9 [file join $dir $try]]
        set swings [lmap run $runs {dict get $run swing}]
        set least [tcl::mathfunc::min {*}$swings]
        set most [tcl::mathfunc::max {*}$swings]
        if {$target >= $least && $target <= $most} {
            set current [interpolate [lmap run $runs {list [dict get $run swing] [dict get $run current]}] $target]
            set copies [interpolate [lmap run $runs {list [dict get $run swing] [dict get $run copies]}] $target]
            return [list $current $copies $runs]
        }

        # The swing of a current-limited pair grows as its tail, so the nearest run sets the next centre
        set edge [lindex $runs [expr {$target < $least ? 0 : "end"}]]
        if {[dict get $edge swing] <= 0} {
            error "dco: the core does not oscillate with [dict get $edge copies] tail units"
        }
        set center [expr {[dict get $edge copies] * $target / [dict get $edge swing]}]
    }
    error [format "dco: no count of tail units from %d to %d gives %.3f Vpp" [lindex $counts 0] [lindex $counts end] $target]
}

# The whole sizing. Base holds the spiral's fixed drawing figures (spacing, markers, tap, guard
# ring); the candidates are lists of turns, widths and outer sizes. Returns a dict of every size and

# ENABLE AND TAIL UNITS
# The least count of tail units whose swing on the core reaches the target at the bottom of the
# band at ss_hot, from the counts round the last pass's estimate. Returns the count and its run.
proc pespiral::dco::tail_units {model tech corner sizes estimate target work} {
    set copies [expr {int(ceil($estimate - 1e-9))}]
    for {set try 0} {$try < 4} {incr try} {
        set runs [core_swing $model $tech $corner $sizes [list [expr {$copies - 1}] $copies [expr {$copies + 1}]] \
            31 32 32e-9 10e-9 [file join $work copies_$try]]
        set met [lmap run $runs {expr {[dict get $run swing] >= $target ? [dict get $run copies] : [continue]}}]
        if {[llength $met] == 3} {
            incr copies -2
        } elseif {$met eq {}} {
            incr copies 2
        } else {
            return [list [lindex $met 0] [lindex $runs [expr {3 - [llength $met]}]]]
        }
    }
    error "dco: no count of tail units near [number $estimate] settles the swing at ss_hot"
}

# OPERATION
# Swing and stress on the core at the top of the band at ff_cold and mid-band at tt, beside the
# run at ss_hot. The copy's drain sits at the tail node's mean in oscillation, where the mirror is
# read for its vdsat, the enable switch's drop and the mirror's own branches.
proc pespiral::dco::operation {model tech corners tanks sizes copies en_w en_nf run work} {
    set out [dict create oscillation [dict create ss_hot $run]]
    foreach {name code fine} {ff_cold 0 0 tt 16 16} {
        dict set out oscillation $name [lindex [core_swing $model $tech [dict get $corners $name] $sizes [list $copies] \
            $code $fine 32e-9 10e-9 [file join $work check_$name]] 0]
    }
    foreach {name code fine} {ss_hot 31 32 ff_cold 0 0 tt 16 16} {
        dict set out oscillation $name f_ac [dict get [point [dict get $tanks $name] $code $fine] f]
        set swing [dict get $out oscillation $name]
        dict set out tail $name [dict get $swing current]
        dict set out vcopy $name [dict get $swing v_tail]
        lassign [mirror $tech [dict get $corners $name] $copies $en_w $en_nf [dict get $swing v_tail] \
            [file join $work mirror_$name]] - vdsat drop bias
        dict set out vdsat $name $vdsat
        dict set out drop $name $drop
        dict set out bias $name $bias
    }
    return $out
}

# TANK Q
# At tt and the code nearest 2.4 GHz, with the tail off, for the met5 spiral and for the same
# spiral with met4 strapped under its turns
proc pespiral::dco::tank_q {model tank sweep} {
    set nearest {}
    for {set code 0} {$code < 32} {incr code} {
        set at [point $tank $code 16]
        if {$nearest eq {} || abs([dict get $at f] - 2.4e9) < abs([dict get $nearest f] - 2.4e9)} {
            set nearest [dict merge $at [dict create code $code]]
        }
    }
    set f_q [dict get $nearest f]
    set g_rest [expr {[dict get $nearest g] - [conductance $sweep $f_q]}]
    set l_q [pespiral::quality::inductance $model $f_q nom 27]
    set q_tank [expr {1.0 / (2.0 * acos(-1) * $f_q * $l_q * [dict get $nearest g])}]
    set q_plain_form [expr {1.0 / (2.0 * acos(-1) * $f_q * $l_q \
        * ([lindex [pespiral::quality::differential $model $f_q nom 27] 0] + $g_rest))}]
    return [dict create q_tank $q_tank q_plain_form $q_plain_form f_q $f_q code_q [dict get $nearest code]]
}

# Pair width for the loop gain at one corner, from the gm/ID table of its process and temperature,
# then confirmed on the transistor and widened a finger at a time where the table fell short
proc pespiral::dco::pair_width {gmid_dir tech corner current g_tank target dir} {
    variable design
    set table [gmid_table $gmid_dir $corner]
    set l [dict get $design pair_l]
    set drain 0.6
    set id [expr {$current / 2.0}]
    set loop {{table l drain gm_id id g_tank} {
        set vgs [pespiral::gmid::vgs_for $table $l $drain $gm_id]
        set gm [expr {$gm_id * $id}]
        set gds [expr {$gm / [dict get [pespiral::gmid::at $table $l $drain $vgs] gm_gds]}]
        return [expr {($gm - $gds) / 2.0 / $g_tank}]
    }}
    for {set pass 0} {$pass < 2} {incr pass} {

        # The table's span of gm/ID on the branch above its peak, in steps of 0.1 / V
        set span {}
        for {set gm_id 2.0} {$gm_id <= 30.0} {set gm_id [expr {$gm_id + 0.1}]} {
            if {![catch {apply $loop $table $l $drain $gm_id $id $g_tank}]} {
                lappend span $gm_id
            }
        }
        if {$span eq {}} {
            error "dco: the gm/ID table of [dict get $corner name] gives no point at L $l um and VDS $drain V"
        }
        set low [lindex $span 0]
        set high [lindex $span end]
        if {[apply $loop $table $l $drain $high $id $g_tank] < $target} {
            error [format "dco: a tail of %.3f mA cannot reach a loop gain of %.2f at any gm/ID of the table" \
                [expr {$current * 1e3}] $target]
        }
        if {[apply $loop $table $l $drain $low $id $g_tank] >= $target} {
            set high $low
        }
        for {set i 0} {$i < 40 && $high - $low > 1e-3} {incr i} {
            set middle [expr {($low + $high) / 2.0}]
            if {[apply $loop $table $l $drain $middle $id $g_tank] < $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set sized [pespiral::gmid::size $table $l $drain $high $id]
        set drain [expr {min(0.9, max(0.3, [dict get $sized vgs]))}]
    }
    # The layout splits each device into four equal blocks (ABBA in two rows crossed), so the
    # fingers come in fours and the two devices share one centroid
    set finger [dict get $design pair_finger]
    set blocks [dict get $design pair_blocks]
    set w [expr {int(ceil([fingers [dict get $sized w_um] $finger] / double($blocks))) * $blocks * $finger}]
    for {set i 0} {$i < 10} {incr i} {
        set figures [lindex [pair_ac $tech $corner [list [list $w $current]] 2.3e9 $dir] 0]
        if {[loop_gain $figures $g_tank] >= $target} {
            return $w
        }
        set w [expr {$w + $blocks * $finger}]
    }
    error "dco: the pair does not reach a loop gain of $target with 40 more fingers"
}

