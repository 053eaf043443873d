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

# A kit transistor with the drain and source areas of nf fingers of w / nf that share diffusion
proc pespiral::dco::fet {name d g s b model w l nf} {
    set finger [expr {double($w) / $nf}]
    set ad [expr {int(($nf + 1) / 2) * $finger * 0.29}]
    set as [expr {int(($nf + 2) / 2) * $finger * 0.29}]
    set pd [expr {2 * int(($nf + 1) / 2) * ($finger + 0.29)}]
    set ps [expr {2 * int(($nf + 2) / 2) * ($finger + 0.29)}]
    return [format "%s %s %s %s %s sky130_fd_pr__%s l=%s w=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $name $d $g $s $b $model [number $l] [number $w] $nf $ad $as $pd $ps]
}

# Fingers of at most finger um for a width
proc pespiral::dco::fingers {w finger} {
    return [expr {max(1, int(ceil($w / $finger - 1e-9)))}]
}

# BANK UNIT
# One differential unit between P and N: a MIM of side s on each node, the bottom plates joined by
# an nfet_01v8_lvt switch of width w, weak pull-ups to VDD while the unit is off and pull-downs to
# VSS while it is on
proc pespiral::dco::unit_lines {name s w} {
    variable design
    dict with design {}
    set nf [fingers $w $switch_finger]
    return [list ".subckt $name p n d db vdd" \
        "XCP p bp sky130_fd_pr__cap_mim_m3_1 w=[number $s] l=[number $s]" \
        "XCN n bn sky130_fd_pr__cap_mim_m3_1 w=[number $s] l=[number $s]" \
        [fet XS bp d bn 0 nfet_01v8_lvt $w $switch_l $nf] \
        [fet XUP bp d vdd vdd pfet_01v8 $pull_w $pull_l 1] [fet XUN bn d vdd vdd pfet_01v8 $pull_w $pull_l 1] \
        [fet XDP bp d 0 0 nfet_01v8 $pull_w $pull_l 1] [fet XDN bn d 0 0 nfet_01v8 $pull_w $pull_l 1] \
        ".ends $name"]
}

# The fixed capacitor: two MIMs of side s in series across P and N, their joint held at VSS by a
# weak pull-down so that it has a DC level. The joint is a virtual ground of the differential
# signal, so the pull-down costs no Q.
proc pespiral::dco::fixed_lines {name s} {
    variable design
    dict with design {}
    return [list ".subckt $name p n vdd" \
        "XCP p m sky130_fd_pr__cap_mim_m3_1 w=[number $s] l=[number $s]" \
        "XCN n m sky130_fd_pr__cap_mim_m3_1 w=[number $s] l=[number $s]" \
        [fet XDM m vdd 0 0 nfet_01v8 $pull_w $pull_l 1] ".ends $name"]
}

# Differential capacitance and conductance {c g} of fixed capacitors of each side at f
proc pespiral::dco::fixed {tech corner sides f dir} {
    set vdd [dict get $corner vdd]
    set lines [list "fixed capacitors" [header $tech $corner] "VDD vdd 0 [number $vdd]"]
    set i 0
    foreach s $sides {
        incr i
        lappend lines {*}[fixed_lines x$i $s] "X$i p$i n$i vdd x$i" "RP$i p$i vdd 1e8" "RN$i n$i vdd 1e8" \
            "I$i n$i p$i dc 0 ac 1"
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 [number $f] [number $f]"
    for {set j 1} {$j <= $i} {incr j} {
        lappend lines "let c$j = imag(1/(v(p$j) - v(n$j)))/(2*pi*[number $f])" \
            "let g$j = real(1/(v(p$j) - v(n$j)))" "print c$j g$j"
    }
    lappend lines ".endc" ".end"
    lassign [pespiral::spice::run [join $lines \n] $dir [pespiral::spice::init $tech]] - values
    set out {}
    for {set j 1} {$j <= $i} {incr j} {
        foreach key [list c$j g$j] {
            if {![dict exists $values $key]} {
                error "dco: ngspice printed no $key for the fixed capacitor"
            }
        }
        lappend out [list [dict get $values c$j] [dict get $values g$j]]
    }
    return $out
}

# Differential capacitance and conductance of units on and off at f, at one corner. Units is a list
# of {s w}; returns a list of {c_on g_on c_off g_off} in the same order.
proc pespiral::dco::units {tech corner units f dir} {
    set vdd [dict get $corner vdd]
    set lines [list "bank units" [header $tech $corner] "VDD vdd 0 [number $vdd]" "VON on 0 [number $vdd]" "VOFF off 0 0"]
    set i 0
    foreach unit $units {
        lassign $unit s w
        foreach state {on off} {
            incr i
            lappend lines {*}[unit_lines u$i $s $w]
            lappend lines "X$i p$i n$i $state $state vdd u$i" "RP$i p$i vdd 1e8" "RN$i n$i vdd 1e8" \
                "I$i n$i p$i dc 0 ac 1"
        }
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 [number $f] [number $f]"
    for {set j 1} {$j <= $i} {incr j} {
        lappend lines "let c$j = imag(1/(v(p$j) - v(n$j)))/(2*pi*[number $f])" \
            "let g$j = real(1/(v(p$j) - v(n$j)))" "print c$j g$j"
    }
    lappend lines ".endc" ".end"
    lassign [pespiral::spice::run [join $lines \n] $dir [pespiral::spice::init $tech]] - values
    set out {}
    for {set j 1} {$j <= $i} {incr j 2} {
        set k [expr {$j + 1}]
        foreach key [list c$j g$j c$k g$k] {
            if {![dict exists $values $key]} {
                error "dco: ngspice printed no $key for the bank units"
            }
        }
        lappend out [list [dict get $values c$j] [dict get $values g$j] [dict get $values c$k] [dict get $values g$k]]
    }
    return $out
}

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

# Differential admittance of the three-port spiral model and its rails with CT and the substrate
# grounded, at each frequency, from one AC run. Returns a list of {f g b}.
proc pespiral::dco::spiral_sweep {model corner f0 freqs dir} {
    set tech [dict get $model tech]
    set lines [list "spiral admittance" [pespiral::spice::kit_header $tech [dict get $corner res]] \
        ".temp [dict get $corner temp]" [tank_spiral $model $corner $f0] \
        "X1 p n 0 0 tank_spiral" "I1 n p dc 0 ac 1" ".control" "set num_threads=1"]
    set i 0
    foreach f $freqs {
        incr i
        lappend lines "ac lin 1 [number $f] [number $f]" "let g$i = real(1/(v(p) - v(n)))" \
            "let b$i = imag(1/(v(p) - v(n)))" "print g$i b$i"
    }
    lappend lines ".endc" ".end"
    lassign [pespiral::spice::run [join $lines \n] $dir [pespiral::spice::init $tech]] - values
    set out {}
    set i 0
    foreach f $freqs {
        incr i
        foreach key [list g$i b$i] {
            if {![dict exists $values $key]} {
                error "dco: ngspice printed no $key for the spiral"
            }
        }
        lappend out [list $f [dict get $values g$i] [dict get $values b$i]]
    }
    return $out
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

# PAIR
# The cross-coupled pair at balance: drains held at VDD by ideal chokes, an ideal tail current.
# Returns the pair's differential admittance at f (g is negative) and one device's gm, gds, VGS
# and the tail node voltage. Pairs is a list of {w i_tail}.
proc pespiral::dco::pair_ac {tech corner pairs f dir} {
    variable design
    set vdd [dict get $corner vdd]
    set lines [list "pair at balance" [header $tech $corner] "VDD vdd 0 [number $vdd]"]
    set i 0
    foreach pair $pairs {
        lassign $pair w current
        incr i
        set nf [fingers $w [dict get $design pair_finger]]
        lappend lines "LP$i vdd p$i 1" "LN$i vdd n$i 1" \
            [fet XA$i p$i n$i t$i 0 nfet_01v8_lvt $w [dict get $design pair_l] $nf] \
            [fet XB$i n$i p$i t$i 0 nfet_01v8_lvt $w [dict get $design pair_l] $nf] \
            "IT$i t$i 0 dc [number $current]" "IA$i n$i p$i dc 0 ac 1"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set j 1} {$j <= $i} {incr j} {
        lappend lines "let gm$j = @m.xa$j.msky130_fd_pr__nfet_01v8_lvt\[gm\]" \
            "let gds$j = @m.xa$j.msky130_fd_pr__nfet_01v8_lvt\[gds\]" "let vt$j = v(t$j)" "print gm$j gds$j vt$j"
    }
    lappend lines "ac lin 1 [number $f] [number $f]"
    for {set j 1} {$j <= $i} {incr j} {
        lappend lines "let g$j = real(1/(v(p$j) - v(n$j)))" \
            "let c$j = imag(1/(v(p$j) - v(n$j)))/(2*pi*[number $f])" "print g$j c$j"
    }
    lappend lines ".endc" ".end"
    lassign [pespiral::spice::run [join $lines \n] $dir [pespiral::spice::init $tech]] - values
    set out {}
    for {set j 1} {$j <= $i} {incr j} {
        foreach key [list gm$j gds$j vt$j g$j c$j] {
            if {![dict exists $values $key]} {
                error "dco: ngspice printed no $key for the pair"
            }
        }
        lappend out [dict create gm [dict get $values gm$j] gds [dict get $values gds$j] \
            v_tail [dict get $values vt$j] g [dict get $values g$j] c [dict get $values c$j] \
            vgs [expr {$vdd - [dict get $values vt$j]}]]
    }
    return $out
}

# SWING
# The core as the schematic draws it, on the spiral model and its rails, one copy for each count of
# tail units: the two-stage mirror from IBIAS, the tail copy and the enable switch, the pair, the
# coarse bank at a code, a count of fine units on and the fixed capacitor, with the next stage's
# budget across P and N. EN is high from the start, and a pulse of 2 mA for 0.3 ns puts each tank
# near its final swing, as in the startupmc bench. The spiral model and the rails are written at
# bench_hz, as the benches take them. Sizes holds pair_w, en {w nf}, coarse {s w},
# fine {s w} and fixed. Returns, per count: swing_vpp over the last window, the largest Vgd and Vds
# of the pair, the frequency, the mean tail node, tail current and supply current.
proc pespiral::dco::core_swing {model tech corner sizes copies_list code fine stop window dir} {
    variable design
    dict with design {}
    set vdd [number [dict get $corner vdd]]
    lassign [dict get $sizes coarse] coarse_s coarse_w
    lassign [dict get $sizes fine] fine_s fine_w
    lassign [dict get $sizes en] en_w en_nf
    set pair_w [dict get $sizes pair_w]
    set pair_nf [fingers $pair_w $pair_finger]
    set fixed_s [dict get $sizes fixed]
    set lines [list "core swing" [header $tech $corner] [tank_spiral $model $corner $bench_hz] \
        {*}[unit_lines unit_coarse $coarse_s $coarse_w] {*}[unit_lines unit_fine $fine_s $fine_w]]
    if {$fixed_s > 0} {
        lappend lines {*}[fixed_lines unit_fixed $fixed_s]
    }
    lappend lines "VSUP sup 0 $vdd"
    set i 0
    foreach copies $copies_list {
        incr i
        set replica [replica_width $en_w $copies]
        lappend lines "VDD$i vdd$i 0 $vdd" "IB$i sup ib$i dc [number $ibias]" \
            [fet XD$i ib$i ib$i 0 0 nfet_01v8_lvt $diode_w $diode_l 1] \
            [fet XC$i pb$i ib$i 0 0 nfet_01v8_lvt [expr {$diode_w * $stage_fingers}] $diode_l $stage_fingers] \
            [fet XPD$i pb$i pb$i vdd$i vdd$i pfet_01v8_lvt $pmirror_w $pmirror_l 1] \
            [fet XPC$i nb$i pb$i vdd$i vdd$i pfet_01v8_lvt $pmirror_w $pmirror_l 1] \
            [fet XN$i nb$i nb$i r$i 0 nfet_01v8_lvt $unit_w $unit_l 1] \
            [fet XR$i r$i vdd$i 0 0 nfet_01v8_lvt $replica $en_l 1] \
            "VX$i t$i x$i 0" [fet XT$i x$i nb$i e$i 0 nfet_01v8_lvt [expr {$unit_w * $copies}] $unit_l $copies] \
            [fet XE$i e$i vdd$i 0 0 nfet_01v8_lvt $en_w $en_l $en_nf] \
            [fet XA$i p$i n$i t$i 0 nfet_01v8_lvt $pair_w $pair_l $pair_nf] \
            [fet XB$i n$i p$i t$i 0 nfet_01v8_lvt $pair_w $pair_l $pair_nf]
        set unit 0
        for {set bit 0} {$bit < 5} {incr bit} {
            set gate [expr {($code >> $bit) & 1 ? "vdd$i" : 0}]
            for {set j 0} {$j < (1 << $bit)} {incr j} {
                lappend lines "XU${i}_[incr unit] p$i n$i $gate $gate vdd$i unit_coarse"
            }
        }
        for {set j 0} {$j < 32} {incr j} {
            set gate [expr {$j < $fine ? "vdd$i" : 0}]
            lappend lines "XF${i}_$j p$i n$i $gate $gate vdd$i unit_fine"
        }
        if {$fixed_s > 0} {
            lappend lines "XK$i p$i n$i vdd$i unit_fixed"
        }
        lappend lines "CL$i p$i n$i [number [expr {$load_side_F / 2.0}]]" \
            "RL$i p$i n$i [number [expr {2.0 / $load_side_S}]]" \
            "XL$i p$i n$i vdd$i 0 tank_spiral" "IK$i n$i p$i pwl(0 0 0.1n 2m 0.3n 2m 0.4n 0)"
    }
    set from [number [expr {$stop - $window}]]
    set to [number $stop]
    lappend lines ".control" "set num_threads=1" "tran 10p $to"
    for {set j 1} {$j <= $i} {incr j} {
        lappend lines "let d$j = v(p$j) - v(n$j)" \
            "meas tran hi$j max d$j from=$from to=$to" "meas tran lo$j min d$j from=$from to=$to" \
            "let gd$j = v(n$j) - v(p$j)" "meas tran vgd$j max gd$j from=$from to=$to" \
            "let ds$j = v(p$j) - v(t$j)" "meas tran vds$j max ds$j from=$from to=$to" \
            "meas tran tlo$j when d$j=0 rise=1 td=$from" "meas tran tfi$j when d$j=0 rise=11 td=$from" \
            "meas tran vt$j avg v(t$j) from=$from to=$to" "meas tran it$j avg i(vx$j) from=$from to=$to" \
            "meas tran is$j avg i(vdd$j) from=$from to=$to"
    }
    lappend lines ".endc" ".end"
    lassign [pespiral::spice::run [join $lines \n] $dir [pespiral::spice::init $tech]] - values
    set out {}
    set i 0
    foreach copies $copies_list {
        incr i
        foreach key [list hi$i lo$i vgd$i vds$i tlo$i tfi$i vt$i it$i is$i] {
            if {![dict exists $values $key]} {
                error "dco: ngspice printed no $key for the core with $copies tail units"
            }
        }
        lappend out [dict create copies $copies swing [expr {[dict get $values hi$i] - [dict get $values lo$i]}] \
            stress [expr {max([dict get $values vgd$i], [dict get $values vds$i])}] \
            f [expr {10.0 / ([dict get $values tfi$i] - [dict get $values tlo$i])}] v_tail [dict get $values vt$i] \
            current [dict get $values it$i] supply [expr {-[dict get $values is$i]}]]
    }
    return $out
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

# LOOP GAIN
# The pair's negative conductance at balance, gm / 2 less gds / 2, against the tank's conductance:
# what the fine bench measures as the real part of the tank's admittance with the tail biased and
# off. It reaches 1 at the start-up threshold, as gm / 2 against G + gds / 2 does.
proc pespiral::dco::loop_gain {pair g_tank} {
    return [expr {-[dict get $pair g] / $g_tank}]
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

# SIZING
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
# figure that the sizes file and the report need.
proc pespiral::dco::size {limits gmid_dir tech base candidates work {crossings {}}} {
    variable design
    dict set tech mim [pespiral::tech::mim_sides]
    set corners [pespiral::corners::read $limits]
    set rows [pespiral::corners::specs $limits]
    set targets [targets $rows]
    foreach name {tt ss_hot ff_cold} {
        set corner($name) [corner $corners $name]
        set temp [dict get $corner($name) temp]
        pespiral::gmid::load $gmid_dir nfet_01v8_lvt [dict get $corner($name) process] \
            [expr {$temp == round($temp) ? int(round($temp)) : $temp}]
    }
    set freqs [frequencies]
    set f_unit [dict get $design unit_q_hz]
    set log {}

    # REFERENCE DEVICES
    # A unit of 6 um MIMs with a 60 um switch and a pair of 100 um at 3.5 mA set the first estimates
    foreach name {tt ss_hot ff_cold} {
        set ref_unit($name) [lindex [units $tech $corner($name) {{6.0 60.0}} $f_unit [file join $work ref_unit_$name]] 0]
        set ref_pair($name) [lindex [pair_ac $tech $corner($name) {{100.0 3.5e-3}} 2.3e9 [file join $work ref_pair_$name]] 0]
    }
    lassign $ref_unit(ss_hot) c_on g_on
    set reference [dict create tt $ref_unit(tt) ss_hot $ref_unit(ss_hot) ff_cold $ref_unit(ff_cold) \
        unit [list 6.0 60.0 $c_on [expr {2.0 * acos(-1) * $f_unit * $c_on / $g_on}]]]

    # SPIRAL
    set chosen {}
    set spirals {}
    lassign $candidates turns_list width_list outer_list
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
                set row [spiral_score $model $corner(ss_hot) $corner(ff_cold) $ref_unit(tt) $ref_unit(ss_hot) \
                    $ref_unit(ff_cold) $ref_pair(ss_hot) $ref_pair(ff_cold) $targets $freqs \
                    [file join $work spiral_${turns}_${width}_$outer]]
                dict set row params $params
                dict set row area $area
                dict set row q [lmap name {tt ss_hot ff_cold} {spiral_q $model $corner($name) 2.4e9}]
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
    set model $chosen_model
    puts stderr [format "size: spiral of %s turns, %s um wide, outer %s um: L %.3f nH at DC, tank %.1f ohm at ss_hot" \
        [dict get $chosen params turns] [dict get $chosen params width] [dict get $chosen params outer] \
        [dict get $chosen L_nH] [dict get $chosen r_tank]]

    # The crossings judge the fine step and the overlap only; the bank is solved at the three corners
    set checks {tt ss_hot ff_cold}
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

    # BANK, PAIR AND TAIL
    # The bank depends on the pair's capacitance, the pair on the bank's loss through the loop
    # gain, and the tail on both through the swing, so they are sized in turn until the tail
    # current settles. The pair is sized for the loop gain at ss_hot on the lossiest tank (the
    # bottom of the band), and the tail for the swing there.
    set current 3.5e-3
    set pair_w 100.0
    for {set pass 0} {$pass < 8} {incr pass} {
        foreach name $checks {
            set pair($name) [lindex [pair_ac $tech $corner($name) [list [list $pair_w $current]] 2.3e9 \
                [file join $work pair_$name]] 0]
        }
        set bank [bank $tech [array get corner] [array get sweep] [array get pair] $targets $reference \
            [file join $work bank]]
        array set tank [dict get $bank tank]
        set bottom [point $tank(ss_hot) 31 32]
        set pair_w [pair_width $gmid_dir $tech $corner(ss_hot) $current [dict get $bottom g] \
            [dict get $targets loop_gain] [file join $work pair_width]]
        set pair(ss_hot) [lindex [pair_ac $tech $corner(ss_hot) [list [list $pair_w $current]] 2.3e9 \
            [file join $work pair_ss_hot]] 0]
        set state_ss [dict merge $tank(ss_hot) [state $sweep(ss_hot) $pair(ss_hot) \
            [dict get $tank(ss_hot) coarse] [dict get $tank(ss_hot) fine_unit] [dict get $bank extra ss_hot]]]
        set bottom [point $state_ss 31 32]
        lassign [enable_width $tech $corner(ss_hot) $current [file join $work enable]] en_w en_nf
        lassign [tail_for_swing $model $tech $corner(ss_hot) [core_sizes $bank $pair_w $en_w $en_nf] $current \
            [dict get $targets swing] [file join $work swing_ss_hot]] needed copies_at
        lappend log [format "pass %d: pair %.1f um at %.3f mA, tail node %.3f V, bottom of the band %.4f GHz; the swing target needs %.3f mA" \
            [expr {$pass + 1}] $pair_w [expr {$current * 1e3}] [dict get $pair(ss_hot) v_tail] \
            [expr {[dict get $bottom f] / 1e9}] [expr {$needed * 1e3}]]
        puts stderr "size: [lindex $log end]"
        set done [expr {abs($needed / $current - 1.0) < 0.015}]
        set current $needed
        if {$done} {
            break
        }
    }
    foreach name $checks {
        set pair($name) [lindex [pair_ac $tech $corner($name) [list [list $pair_w $current]] 2.3e9 \
            [file join $work pair_$name]] 0]
    }
    set bank [bank $tech [array get corner] [array get sweep] [array get pair] $targets $reference \
        [file join $work bank]]
    array set tank [dict get $bank tank]
    lassign [dict get $bank fine] fine_s fine_w
    lassign [dict get $bank coarse] coarse_s coarse_w
    foreach name $checks {
        set unit_figures($name) [list [dict get $tank($name) coarse] [dict get $tank($name) fine_unit]]
    }
    array set bare [dict get $bank bare]

    # ENABLE AND TAIL UNITS
    # The least count of tail units whose swing on the core reaches the target at the bottom of the
    # band at ss_hot, from the counts round the last pass's estimate
    lassign [enable_width $tech $corner(ss_hot) $current [file join $work enable]] en_w en_nf en_drop
    set sizes [core_sizes $bank $pair_w $en_w $en_nf]
    set copies [expr {int(ceil($copies_at - 1e-9))}]
    for {set try 0} {$try < 4} {incr try} {
        set runs [core_swing $model $tech $corner(ss_hot) $sizes [list [expr {$copies - 1}] $copies [expr {$copies + 1}]] \
            31 32 32e-9 10e-9 [file join $work copies_$try]]
        set met [lmap run $runs {expr {[dict get $run swing] >= [dict get $targets swing] ? [dict get $run copies] : [continue]}}]
        if {[llength $met] == 3} {
            incr copies -2
        } elseif {$met eq {}} {
            incr copies 2
        } else {
            set copies [lindex $met 0]
            set oscillation(ss_hot) [lindex $runs [expr {3 - [llength $met]}]]
            break
        }
    }
    if {![info exists oscillation(ss_hot)]} {
        error "dco: no count of tail units near [number $copies_at] settles the swing at ss_hot"
    }
    set current [dict get $oscillation(ss_hot) current]

    # CHECKS AT EVERY CORNER
    foreach name $checks {
        set band($name) [band $tank($name)]
        set top [point $tank($name) 0 16]
        set low [point $tank($name) 31 16]
        set gain($name) [expr {min([loop_gain $pair($name) [dict get $top g]], [loop_gain $pair($name) [dict get $low g]])}]
    }

    # Swing and stress on the core at the top of the band at ff_cold and mid-band at tt. The copy's
    # drain sits at the tail node's mean in oscillation, where the mirror is read for its vdsat, the
    # enable switch's drop and the mirror's own branches.
    foreach {name code fine} {ff_cold 0 0 tt 16 16} {
        set oscillation($name) [lindex [core_swing $model $tech $corner($name) $sizes [list $copies] $code $fine \
            32e-9 10e-9 [file join $work check_$name]] 0]
    }
    foreach {name code fine} {ss_hot 31 32 ff_cold 0 0 tt 16 16} {
        dict set oscillation($name) f_ac [dict get [point $tank($name) $code $fine] f]
        set tail($name) [dict get $oscillation($name) current]
        set vcopy($name) [dict get $oscillation($name) v_tail]
        lassign [mirror $tech $corner($name) $copies $en_w $en_nf $vcopy($name) \
            [file join $work mirror_$name]] - vdsat($name) drop($name) bias($name)
    }

    # TANK Q
    # At tt and the code nearest 2.4 GHz, with the tail off, for the met5 spiral and for the same
    # spiral with met4 strapped under its turns
    set nearest {}
    for {set code 0} {$code < 32} {incr code} {
        set at [point $tank(tt) $code 16]
        if {$nearest eq {} || abs([dict get $at f] - 2.4e9) < abs([dict get $nearest f] - 2.4e9)} {
            set nearest [dict merge $at [dict create code $code]]
        }
    }
    set f_q [dict get $nearest f]
    set g_rest [expr {[dict get $nearest g] - [conductance $sweep(tt) $f_q]}]
    set l_q [pespiral::quality::inductance $model $f_q nom 27]
    set q_tank [expr {1.0 / (2.0 * acos(-1) * $f_q * $l_q * [dict get $nearest g])}]
    set q_plain_form [expr {1.0 / (2.0 * acos(-1) * $f_q * $l_q \
        * ([lindex [pespiral::quality::differential $model $f_q nom 27] 0] + $g_rest))}]

    return [dict create targets $targets rows $rows spirals $spirals chosen $chosen model $model \
        en [list $en_w $en_nf $en_drop] copies $copies tail [array get tail] vdsat [array get vdsat] \
        drop [array get drop] bias [array get bias] vcopy [array get vcopy] band [array get band] gain [array get gain] oscillation [array get oscillation] \
        q_tank $q_tank q_plain_form $q_plain_form f_q $f_q code_q [dict get $nearest code] \
        units [array get unit_figures] fixed [dict get $bank fixed] extra [dict get $bank extra] dnl [dict get $bank dnl] dnl_corner [dict get $bank dnl_corner] \
        fine [list $fine_s $fine_w] coarse [list $coarse_s $coarse_w] pair_w $pair_w current $current \
        checks $checks bare [array get bare] mim [dict get $tech mim] \
        rails [lmap name $checks {list $name [rail $tech $corner($name) 2.4e9]}] \
        log $log tank [array get tank] pair [array get pair] sweep [array get sweep] corner [array get corner]]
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

# Pair width for the loop gain at one corner, from the gm/ID table of its process and temperature,
# then confirmed on the transistor and widened a finger at a time where the table fell short
proc pespiral::dco::pair_width {gmid_dir tech corner current g_tank target dir} {
    variable design
    set temp [dict get $corner temp]
    set table [pespiral::gmid::load $gmid_dir nfet_01v8_lvt [dict get $corner process] \
        [expr {$temp == round($temp) ? int(round($temp)) : $temp}]]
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

# MIRROR AND ENABLE
# Two stages. The IBIAS diode's copy of stage_fingers fingers feeds a pfet_01v8_lvt mirror of 1:1,
# whose output feeds an nfet unit diode of unit_w by unit_l; the tail copy is copies such units.
# The second stage runs at stage_fingers times IBIAS, so that the tail copy's large gate is driven
# from a stiffer node than the IBIAS diode and the tail recovers quickly when EN switches. The
# enable switch sits in the copy's source, where its gate sees the whole supply and no body effect.
# A replica of 1 / copies of it, always on, sits in the unit diode's source, so that both sources
# rise alike and the ratio holds. Returns the copy's current, its vdsat, the drop across the enable
# switch, with the copy's drain held at v_copy, and the current that the mirror's own branches draw
# from VDD.
proc pespiral::dco::mirror {tech corner copies en_w en_nf v_copy dir} {
    variable design
    dict with design {}
    set vdd [number [dict get $corner vdd]]
    set replica [replica_width $en_w $copies]
    set lines [list "tail mirror" [header $tech $corner] "VDD vdd 0 $vdd" "VI sup 0 $vdd" \
        "IB sup d dc [number $ibias]" [fet XD d d 0 0 nfet_01v8_lvt $diode_w $diode_l 1] \
        [fet XC pb d 0 0 nfet_01v8_lvt [expr {$diode_w * $stage_fingers}] $diode_l $stage_fingers] \
        [fet XPD pb pb vdd vdd pfet_01v8_lvt $pmirror_w $pmirror_l 1] \
        [fet XPC nb pb vdd vdd pfet_01v8_lvt $pmirror_w $pmirror_l 1] \
        [fet XN nb nb r 0 nfet_01v8_lvt $unit_w $unit_l 1] \
        [fet XR r vdd 0 0 nfet_01v8_lvt $replica $en_l 1] \
        [fet XT x nb e 0 nfet_01v8_lvt [expr {$unit_w * $copies}] $unit_l $copies] \
        [fet XE e vdd 0 0 nfet_01v8_lvt $en_w $en_l $en_nf] \
        "VX x 0 dc [number $v_copy]" ".control" "set num_threads=1" "op" "let tail = -i(vx)" \
        "let vdsat = @m.xt.msky130_fd_pr__nfet_01v8_lvt\[vdsat\]" "let drop = v(e)" "let bias = -i(vdd)" \
        "print tail vdsat drop bias" ".endc" ".end"]
    lassign [pespiral::spice::run [join $lines \n] $dir [pespiral::spice::init $tech]] - values
    foreach key {tail vdsat drop bias} {
        if {![dict exists $values $key]} {
            error "dco: ngspice printed no $key for the mirror"
        }
    }
    return [list [dict get $values tail] [dict get $values vdsat] [dict get $values drop] [dict get $values bias]]
}

# Width of the enable switch's replica in the unit diode's source: 1 / copies of the switch, on
# the 0.01 um grid and no narrower than the pull devices
proc pespiral::dco::replica_width {en_w copies} {
    variable design
    return [expr {max([dict get $design pull_w], round(double($en_w) / $copies / 0.01) * 0.01)}]
}

# The narrowest enable switch, in whole fingers, whose drop at the tail current stays within
# en_drop at one corner. Returns {w fingers drop}.
proc pespiral::dco::enable_width {tech corner current dir} {
    variable design
    set finger [dict get $design switch_finger]
    set counts {2 4 6 8 10 12 14 16 20 24 28 32 40 48 56 64}
    set lines [list "enable switch" [header $tech $corner] "VG g 0 [number [dict get $corner vdd]]"]
    set i 0
    foreach count $counts {
        incr i
        lappend lines [fet XE$i d$i g 0 0 nfet_01v8_lvt [expr {$finger * $count}] [dict get $design en_l] $count] \
            "IE$i 0 d$i dc [number $current]"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set j 1} {$j <= $i} {incr j} {
        lappend lines "let drop$j = v(d$j)" "print drop$j"
    }
    lappend lines ".endc" ".end"
    lassign [pespiral::spice::run [join $lines \n] $dir [pespiral::spice::init $tech]] - values
    set i 0
    foreach count $counts {
        incr i
        if {![dict exists $values drop$i]} {
            error "dco: ngspice printed no drop$i for the enable switch"
        }
        if {[dict get $values drop$i] <= [dict get $design en_drop]} {
            return [list [expr {$finger * $count}] $count [dict get $values drop$i]]
        }
    }
    error "dco: no enable switch up to [lindex $counts end] fingers keeps the drop within [dict get $design en_drop] V"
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
        "# diode (nfet_01v8_lvt), the tail copy of copies units and the enable switch" \
        [format "%-40s;# A at ss_hot" "dict set tail current [number [dict get $result current]]"] \
        "dict set tail ibias [number $ibias]" "dict set tail diode_w $diode_w" "dict set tail diode_l $diode_l" \
        [format "%-40s;# fingers of the diode's size" "dict set tail stage_fingers $stage_fingers"] \
        "dict set tail pmirror_w $pmirror_w" "dict set tail pmirror_l $pmirror_l" \
        "dict set tail unit_w $unit_w" "dict set tail unit_l $unit_l" \
        [format "%-40s;# fingers of the unit's size" "dict set tail copies [dict get $result copies]"] \
        "dict set tail enable_w [number $en_w]" "dict set tail enable_l $en_l" "dict set tail enable_nf $en_nf" \
        [format "%-40s;# in the unit diode's source, always on" "dict set tail replica_w [number [replica_width $en_w [dict get $result copies]]]"]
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
proc pespiral::dco::report_text {result} {
    variable design
    array set band [dict get $result band]
    array set gain [dict get $result gain]
    array set tail [dict get $result tail]
    array set osc [dict get $result oscillation]
    array set pair [dict get $result pair]
    array set tank [dict get $result tank]
    array set units [dict get $result units]
    array set corner [dict get $result corner]
    array set vdsat [dict get $result vdsat]
    array set drop [dict get $result drop]
    array set bias [dict get $result bias]
    array set vcopy [dict get $result vcopy]
    set targets [dict get $result targets]
    set rows [dict get $result rows]
    set chosen [dict get $result chosen]
    set params [dict merge $pespiral::geometry::defaults [dict get $chosen params]]
    set model [dict get $result model]
    lassign [dict get $result coarse] coarse_s coarse_w
    lassign [dict get $result fine] fine_s fine_w
    set L [pespiral::quality::inductance $model 2.4e9 nom 27]
    set k [expr {1.380649e-23}]
    set rails [pespiral::rails::figures $pespiral::rails::budget]
    lassign [pespiral::rails::inductance [dict get $model tech] $rails] rail_l rail_m

    set lines [list "# Sizing of the DCO" ""]
    lappend lines "Written by \`make size\` (bin/pespiral size) from signoff/dco.limits.toml, the gm/ID tables of" \
        "build/gmid and the tool's spiral model. Every figure below comes from that run. The sizes are in" \
        "design/dco_sizes.tcl." ""

    # SPIRAL
    lappend lines "## Spiral" "" \
        "Each candidate is a symmetric spiral with the spacing, markers, guard ring, strap ([dict get $params strap])" \
        "and shield ([dict get $params shield]) of the previous sizes." \
        "A candidate must fit [format %.0f [expr {[dict get $design area_share] * 100}]] % of the area row with a core of [format %.0f [dict get $design core_um2]] um2," \
        "and a bank built from the reference unit must reach the bottom of the band at ff_cold while" \
        "keeping the top at ss_hot. The wiring allowance of [format %.0f [expr {[dict get $design route_F] * 1e15}]] fF may move the top of the band by at most" \
        "[format %.0f [expr {[dict get $design wiring_shift] * 100}]] %, which bounds L from above: a tank of little capacitance is at the mercy of" \
        "the extraction. Of the candidates left, the spiral with the highest tank resistance at the bottom" \
        "of the band at ss_hot wins, because that corner sets the tail current." ""
    lappend lines "| turns | width (um) | outer (um) | L (nH) | area (um2) | feasible | R tank at ss_hot (ohm) | spiral Q tt | ss_hot | ff_cold |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    set ranked [lsort -real -decreasing -command {apply {{a b} {
        expr {[dict get $a r_tank] < [dict get $b r_tank] ? -1 : ([dict get $a r_tank] > [dict get $b r_tank] ? 1 : 0)}
    }}} [dict get $result spirals]]
    foreach row [lrange $ranked 0 9] {
        set p [dict get $row params]
        lappend lines [format "| %s | %s | %s | %.3f | %.0f | %s | %s | %.2f | %.2f | %.2f |" [dict get $p turns] [dict get $p width] \
            [dict get $p outer] [dict get $row L_nH] [dict get $row area] \
            [expr {[dict get $row feasible] ? "yes" : "no"}] \
            [expr {[dict get $row feasible] ? [format %.1f [dict get $row r_tank]] : "-"}] {*}[dict get $row q]]
    }
    lappend lines "" [format "The choice is %s turns of %s um at an outer size of %s um: L at 2.4 GHz (tt) = %.4f nH, Q at 2.4 GHz (tt, port 2 grounded) %.2f." \
        [dict get $params turns] [dict get $params width] [dict get $params outer] [expr {$L * 1e9}] \
        [dict get [pespiral::quality::at $model 2.4e9 nom 27] q]] ""

    # BANK
    lappend lines "## Bank" "" \
        "Each unit is a MIM of the given side on each tank node, the bottom plates joined by an" \
        "nfet_01v8_lvt switch, with pfet_01v8 pull-ups and nfet_01v8 pull-downs of" \
        "[dict get $design pull_w] by [dict get $design pull_l] um. The switch is sized for Q [dict get $design unit_q] at" \
        "[format %g [expr {[dict get $design unit_q_hz] / 1e9}]] GHz at ss_hot. The figures are differential, from AC runs of one unit." "" \
        "No MIM side is under [number [dict get $result mim least]] um, the least side of the kit's Magic generator for" \
        "cap_mim_m3_1, which raises a smaller side with only a note. Where a unit of that side would step" \
        "more than the bank needs, the side stays and the switch is widened past the Q rule: its junctions" \
        "raise the off-capacitance and so lower the step." ""
    lappend lines "| unit | MIM side (um) | switch (um) | corner | C on (fF) | Q on | C off (fF) | step (fF) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach name {tt ss_hot ff_cold} {
        foreach {what s w figures} [list "coarse LSB" $coarse_s $coarse_w [lindex $units($name) 0] fine $fine_s $fine_w [lindex $units($name) 1]] {
            lassign $figures c_on g_on c_off
            lappend lines [format "| %s | %s | %s | %s | %.2f | %.1f | %.2f | %.2f |" $what [number $s] [number $w] $name [expr {$c_on * 1e15}] \
                [expr {2.0 * acos(-1) * [dict get $design unit_q_hz] * $c_on / $g_on}] [expr {$c_off * 1e15}] \
                [expr {($c_on - $c_off) * 1e15}]]
        }
    }
    array set extra [dict get $result extra]
    if {[dict get $result fixed] > 0} {
        lappend lines "" [format "The fixed capacitor is two MIMs of %s um in series across P and N: %.1f fF at tt, %.1f fF at ss_hot and %.1f fF at ff_cold." \
            [number [dict get $result fixed]] [expr {[lindex $extra(tt) 0] * 1e15}] [expr {[lindex $extra(ss_hot) 0] * 1e15}] \
            [expr {[lindex $extra(ff_cold) 0] * 1e15}]] \
            "Without it the LSB that reaches the bottom of the band would leave the top far above the band, and the fine" \
            "range at the bottom, which shrinks as f cubed, would no longer cover the coarse step at the top."
    }
    lappend lines ""

    # BAND
    lappend lines "## Band, loop gain and swing by corner" "" \
        "The band comes from the spiral model's admittance (three-port, CT grounded) with the pair at balance, the bank" \
        "units above, [format %.0f [expr {[dict get $design route_F] * 1e15}]] fF of wiring and the next stage" \
        "([format %.0f [expr {[dict get $design load_side_F] * 1e15}]] fF and [format %.0f [expr {[dict get $design load_side_S] * 1e6}]] uS a side)." \
        [format "Each tank rail is budgeted as %.0f um of %.0f um met4 from the spiral's pin to the far end of the banks, %.0f um" \
            [dict get $rails length] [dict get $rails width] [dict get $rails gap]] \
        [format "from the other, taken whole at the kit's met4 sheet and temperature terms: %s ohm a rail." \
            [join [lmap item [lrange [dict get $result rails] 0 2] {format "%.3f at %s" [lindex $item 1] [lindex $item 0]}] ", "]] \
        [format "Each rail is %.1f pH, %.1f pH of it shared with the other, so the pair adds %.1f pH to the tank. The" \
            [expr {$rail_l * 1e3}] [expr {$rail_m * 1e3}] [expr {2.0 * ($rail_l - $rail_m) * 1e3}]] \
        "rails' subcircuit (pespiral rails) sits between the spiral and P and N in every run of the sizing and" \
        "in every bench, so the core's layout must keep each rail at or under that figure." \
        "The loop gain is the pair's negative conductance at balance (gm / 2 less gds / 2) against the tank's" \
        "conductance, at the top and the bottom of the band, the lesser of the two; the fine bench measures" \
        "the same ratio from the tank's admittance with the tail biased and off." \
        "The coarse rows are at fine code 16. The sizing aims [format %.0f [expr {[dict get $design f_margin] * 100}]] % inside the rows," \
        [format "at %.3f and %.3f GHz." [expr {[dict get $targets f_hi] / 1e9}] [expr {[dict get $targets f_lo] / 1e9}]] ""
    lappend lines "| corner | fmax (GHz) | fmin (GHz) | fine step (MHz) | overlap (MHz) | loop gain | tail (mA) | swing (Vpp) | stress (V) |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach name {tt ss_hot ff_cold} {
        lappend lines [format "| %s | %.4f | %.4f | %.3f to %.3f | %.1f | %.2f | %.3f | %.3f | %.3f |" $name \
            [expr {[dict get $band($name) fmax] / 1e9}] [expr {[dict get $band($name) fmin] / 1e9}] \
            [expr {[dict get $band($name) step_min] / 1e6}] [expr {[dict get $band($name) step_max] / 1e6}] \
            [expr {[dict get $band($name) overlap] / 1e6}] $gain($name) [expr {$tail($name) * 1e3}] \
            [dict get $osc($name) swing] [dict get $osc($name) stress]]
    }
    array set bare [dict get $result bare]
    lappend lines "" "The fine step and the overlap are also held at the crossings of signoff/crossings.toml, and the" \
        "step's ceiling without any wiring, where the benches of the schematic stand: the step at most" \
        [format "%.3f MHz with the wiring allowance (%.0f %% under the row) and %.3f MHz without it (%.0f %% under)." \
            [expr {[dict get $targets step_max] / [dict get $design step_margin] / 1e6}] \
            [expr {(1.0 - 1.0 / [dict get $design step_margin]) * 100}] \
            [expr {[dict get $targets step_max] / [dict get $design step_margin_bare] / 1e6}] \
            [expr {(1.0 - 1.0 / [dict get $design step_margin_bare]) * 100}]] \
        "Each corner's fine range must cover its own largest coarse step, as the overlap row asks." "" \
        "| corner | fmax (GHz) | fmin (GHz) | fine step (MHz) | fine step without wiring (MHz) | overlap (MHz) |" \
        "|---|---|---|---|---|---|"
    foreach name [dict get $result checks] {
        lappend lines [format "| %s | %.4f | %.4f | %.3f to %.3f | %.3f | %.1f |" $name \
            [expr {[dict get $band($name) fmax] / 1e9}] [expr {[dict get $band($name) fmin] / 1e9}] \
            [expr {[dict get $band($name) step_min] / 1e6}] [expr {[dict get $band($name) step_max] / 1e6}] \
            [expr {[dict get $bare($name) step_max] / 1e6}] [expr {[dict get $band($name) overlap] / 1e6}]]
    }
    lappend lines "" "Swing and stress come from transient runs of the core as the schematic draws it, the mirror, the" \
        "tail units, the enable switch, the pair, both banks and the fixed capacitor, on the spiral model and its" \
        "rails with the next stage's budget across P and N, as the startupmc bench runs it: EN high from the start," \
        "a 2 mA pulse of 0.3 ns, and the window from 22 to 32 ns. ss_hot is at coarse 31 and fine 32, ff_cold at" \
        "coarse 0 and fine 0, tt at coarse 16 and fine 16. The transient frequency differs from the AC resonance by:" ""
    foreach name {tt ss_hot ff_cold} {
        lappend lines [format "- %s: %.4f GHz against %.4f GHz, %.2f %%" $name [expr {[dict get $osc($name) f] / 1e9}] \
            [expr {[dict get $osc($name) f_ac] / 1e9}] [expr {([dict get $osc($name) f] / [dict get $osc($name) f_ac] - 1.0) * 100.0}]]
    }
    lappend lines ""

    # PAIR AND TAIL
    lassign [dict get $result en] en_w en_nf en_drop
    lappend lines "## Pair, tail and mirror" ""
    lappend lines "The tail is sized for [format %.3f [dict get $targets swing]] Vpp at the bottom of the band at ss_hot, [format %.0f [expr {([dict get $design swing_margin] - 1.0) * 100}]] % over the" \
        "swing row, on the core's swing runs above. Each pass sizes the bank and the pair for its tail current, then" \
        "runs the core with counts of tail units round it and reads the current at the target swing." \
        "doc/dco.md gives the mismatch runs that set that margin and the mirror's sizes." ""
    foreach line [dict get $result log] {
        lappend lines "- $line"
    }
    lappend lines [format "- Pair: two nfet_01v8_lvt of %s um by %s um (%d fingers). At ss_hot and balance gm = %.2f mS, gds = %.3f mS, VGS = %.3f V, tail node %.3f V." \
        [number [dict get $result pair_w]] [dict get $design pair_l] [fingers [dict get $result pair_w] [dict get $design pair_finger]] \
        [expr {[dict get $pair(ss_hot) gm] * 1e3}] [expr {[dict get $pair(ss_hot) gds] * 1e3}] [dict get $pair(ss_hot) vgs] \
        [dict get $pair(ss_hot) v_tail]]
    lappend lines [format "- Tail: %.3f mA at ss_hot. The %s by %s um IBIAS diode drives a copy of %d fingers into a 1:1 pfet_01v8_lvt mirror of %s by %s um, whose output biases a unit diode of %s by %s um; the tail copy is %d such units (ratio %d to IBIAS)." \
        [expr {[dict get $result current] * 1e3}] [dict get $design diode_w] [dict get $design diode_l] \
        [dict get $design stage_fingers] [dict get $design pmirror_w] [dict get $design pmirror_l] \
        [dict get $design unit_w] [dict get $design unit_l] [dict get $result copies] \
        [expr {[dict get $result copies] * [dict get $design stage_fingers]}]]
    lappend lines "- The second stage runs at [dict get $design stage_fingers] times IBIAS so that the tail copy's gate is driven from a stiffer node than the IBIAS diode: the tail then settles within tens of nanoseconds when EN switches, where a single stage took hundreds."
    lappend lines [format "- Enable switch: %s um by %s um (%d fingers) in the copy's source, %.1f mV at ss_hot, with a replica of 1 / %d of it, always on, in the unit diode's source." \
        [number $en_w] [dict get $design en_l] $en_nf [expr {$en_drop * 1e3}] [dict get $result copies]]
    foreach name {tt ss_hot ff_cold} {
        lappend lines [format "- %s: the copy gives %.3f mA with its drain at the tail node's mean in oscillation (%.3f V, %.3f V at balance) and its source %.1f mV up, %.0f mV over its vdsat." $name \
            [expr {$tail($name) * 1e3}] $vcopy($name) [dict get $pair($name) v_tail] [expr {$drop($name) * 1e3}] \
            [expr {($vcopy($name) - $drop($name) - $vdsat($name)) * 1e3}]]
    }
    set worst_current [expr {$tail(ff_cold) * (1.0 + [dict get $design current_sigma3]) + $bias(ff_cold)}]
    lappend lines [format "- Current row: %.3f mA at ff_cold, the tail with the mirror's 3 sigma (%.1f %%) added and the mirror's own %.3f mA from VDD, against %.1f mA." \
        [expr {$worst_current * 1e3}] [expr {[dict get $design current_sigma3] * 100}] [expr {$bias(ff_cold) * 1e3}] \
        [expr {[dict get $targets current] * 1e3}]] ""

    # BUDGET
    set g_ss [dict get [point $tank(ss_hot) 31 32] g]
    set g_tt [dict get [point $tank(tt) 16 16] g]
    set g_ff [dict get [point $tank(ff_cold) 0 0] g]
    set f_ss [dict get [point $tank(ss_hot) 31 32] f]
    set c_ss [dict get [point $tank(ss_hot) 31 32] c]
    set g_neg [expr {[dict get $pair(ss_hot) gm] / 2.0 - [dict get $pair(ss_hot) gds] / 2.0}]
    set c_all [expr {1.0 / ((2.0 * acos(-1) * $f_ss) ** 2 * $L)}]
    set rate [expr {($g_neg - $g_ss) / (2.0 * $c_all)}]
    set kick [expr {sqrt($k * 398.15 / $c_all)}]
    set start [expr {log([dict get $osc(ss_hot) swing] / 2.0 / $kick) / $rate}]
    set amplitude [expr {[dict get $osc(tt) swing] / 2.0}]
    set power [expr {$amplitude ** 2 / 2.0 * $g_tt}]
    set q_tt [expr {1.0 / (2.0 * acos(-1) * [dict get $osc(tt) f_ac] * $L * $g_tt)}]
    set leeson [expr {10.0 * log10(2.0 * 3.0 * $k * 300.15 / $power * ([dict get $osc(tt) f_ac] / (2.0 * $q_tt * 1e6)) ** 2)}]
    set rs_tt [dict get [pespiral::quality::at $model 2.4e9 nom 27] rs]
    set rs_ss [dict get [pespiral::quality::at $model 2.4e9 high 125] rs]
    set rs_ff [dict get [pespiral::quality::at $model 2.4e9 low -40] rs]
    lassign [lindex $units(tt) 0] cl_on - cl_off
    lassign [lindex $units(tt) 1] cf_on - cf_off
    set area [dict get $chosen area]
    # Worst corner of each figure
    set names {tt ss_hot ff_cold}
    set pick {{values which} {pespiral::dco::worst $values $which}}
    lassign [apply $pick [lmap n $names {list $n [dict get $band($n) fmax]}] least] top_corner top
    lassign [apply $pick [lmap n $names {list $n [dict get $band($n) fmin]}] greatest] bottom_corner bottom
    lassign [apply $pick [lmap n $names {list $n [dict get $band($n) step_min]}] least] least_step_corner least_step
    lassign [apply $pick [lmap n $names {list $n [dict get $band($n) step_max]}] greatest] most_step_corner most_step
    lassign [apply $pick [lmap n $names {list $n [dict get $band($n) overlap]}] least] overlap_corner overlap
    lassign [apply $pick [lmap n $names {list $n [dict get $osc($n) swing]}] least] swing_corner swing
    lassign [apply $pick [lmap n $names {list $n $tail($n)}] greatest] current_corner current
    lassign [apply $pick [lmap n $names {list $n $gain($n)}] least] gain_corner least_gain
    lassign [apply $pick [lmap n $names {list $n [dict get $osc($n) stress]}] greatest] stress_corner stress
    set worst_current [expr {$current * (1.0 + [dict get $design current_sigma3]) + $bias($current_corner)}]

    lappend lines "## Budget" "" \
        "The plan's first cut beside the tool's figures. The setting corner is the worst of tt, ss_hot and" \
        "ff_cold for the row, and the margin is to the specification's row where there is one." ""
    lappend lines "| quantity | first cut | tool | setting corner | margin to the row |" "|---|---|---|---|---|"
    lappend lines [format "| L, differential | 3.0 nH | %.3f nH | - | - |" [expr {$L * 1e9}]]
    lappend lines [format "| inductor series R at 2.4 GHz | 6.5 ohm tt, 8.6 to 10 ss_hot, 3.9 ff_cold | %.2f tt, %.2f ss_hot, %.2f ff_cold | ss_hot | - |" $rs_tt $rs_ss $rs_ff]
    array set rail [concat {*}[dict get $result rails]]
    lappend lines [format "| tank rails at 2.4 GHz, each | 0.47 ohm tt (100 um of 10 um met4) | %.3f tt, %.3f ss_hot, %.3f ff_cold (%.0f um of %.0f um met4) | ss_hot | - |" \
        $rail(tt) $rail(ss_hot) $rail(ff_cold) [dict get $rails length] [dict get $rails width]]
    lappend lines [format "| tank C, differential | 1.16 to 1.88 pF | %.3f to %.3f pF at tt | tt | - |" \
        [expr {(1.0 / ((2.0 * acos(-1) * [dict get $band(tt) fmax]) ** 2 * $L)) * 1e12}] \
        [expr {(1.0 / ((2.0 * acos(-1) * [dict get $band(tt) fmin]) ** 2 * $L)) * 1e12}]]
    lappend lines [format "| coarse range | 2.12 to 2.70 GHz at tt | %.3f to %.3f GHz at tt; fmax %.4f GHz, fmin %.4f GHz | %s (fmax), %s (fmin) | %+.1f %% (fmax), %+.1f %% (fmin) |" \
        [expr {[dict get $band(tt) fmin] / 1e9}] [expr {[dict get $band(tt) fmax] / 1e9}] [expr {$top / 1e9}] [expr {$bottom / 1e9}] \
        $top_corner $bottom_corner [expr {($top / ([pespiral::corners::limit $rows coarse_fmax min] * 1e9) - 1.0) * 100}] \
        [expr {(1.0 - $bottom / ([pespiral::corners::limit $rows coarse_fmin max] * 1e9)) * 100}]]
    lappend lines [format "| coarse LSB | 23 fF differential | %.2f fF at tt | ff_cold | - |" [expr {($cl_on - $cl_off) * 1e15}]]
    lappend lines [format "| fine step | 2.45 fF, 1.4 to 2.9 MHz | %.2f fF at tt, %.3f to %.3f MHz | %s (least), %s (greatest) | %+.0f %% (least), %+.0f %% (greatest) |" \
        [expr {($cf_on - $cf_off) * 1e15}] [expr {$least_step / 1e6}] [expr {$most_step / 1e6}] $least_step_corner $most_step_corner \
        [expr {($least_step / [dict get $targets step_min] - 1.0) * 100}] [expr {(1.0 - $most_step / [dict get $targets step_max]) * 100}]]
    lappend lines [format "| overlap of fine range and coarse step | above 0 with 30 %% DNL | %.1f MHz; at %s the fine range is %.0f %% over the largest coarse step | %s | %.1f MHz over 0 |" \
        [expr {$overlap / 1e6}] [dict get $result dnl_corner] [expr {[dict get $result dnl] * 100}] $overlap_corner [expr {$overlap / 1e6}]]
    lappend lines [format "| tank R, differential | 165 ohm ss_hot, 270 tt, 520 ff_cold | %.0f ss_hot (coarse 31), %.0f tt (16), %.0f ff_cold (0) | ss_hot | - |" \
        [expr {1.0 / $g_ss}] [expr {1.0 / $g_tt}] [expr {1.0 / $g_ff}]]
    lappend lines [format "| tail current | 3.5 mA, 3.7 at most | %.3f mA, %.3f with 3 sigma and the mirror's branches | %s | %+.1f %% |" \
        [expr {$current * 1e3}] [expr {$worst_current * 1e3}] $current_corner [expr {(1.0 - $worst_current / [dict get $targets current]) * 100}]]
    lappend lines [format "| swing | 0.7 Vpp ss_hot, at most 2.3 ff_cold | %.3f Vpp ss_hot, %.3f tt, %.3f ff_cold | %s | %+.1f %% |" \
        [dict get $osc(ss_hot) swing] [dict get $osc(tt) swing] [dict get $osc(ff_cold) swing] $swing_corner \
        [expr {($swing / [pespiral::corners::limit $rows swing min] - 1.0) * 100}]]
    lappend lines [format "| small-signal loop gain | at least 1.65 ss_hot | %.2f ss_hot, %.2f tt, %.2f ff_cold | %s | %+.0f %% |" \
        $gain(ss_hot) $gain(tt) $gain(ff_cold) $gain_corner [expr {($least_gain / [pespiral::corners::limit $rows startup_gain min] - 1.0) * 100}]]
    lappend lines [format "| start-up | under 50 ns ss_hot | %.1f ns from the thermal level | ss_hot | - |" [expr {$start * 1e9}]]
    lappend lines [format "| device voltage | at most 1.4 V ff_cold | %.3f V | %s | %+.0f %% |" $stress $stress_corner \
        [expr {(1.0 - $stress / [dict get $targets stress]) * 100}]]
    lappend lines [format "| area | 0.093 mm2 | %.4f mm2 (spiral field and a %.0f um2 core) | - | %+.0f %% |" [expr {$area * 1e-6}] \
        [dict get $design core_um2] [expr {(1.0 - $area / [dict get $targets area]) * 100}]]
    lappend lines [format "| tank Q (stretch) | not reached | %.2f at tt, %.3f GHz (code %d), tail off | tt | %+.0f %% |" \
        [dict get $result q_tank] [expr {[dict get $result f_q] / 1e9}] [dict get $result code_q] \
        [expr {([dict get $result q_tank] / [pespiral::corners::limit $rows tank_q min] - 1.0) * 100}]]
    lappend lines [format "| phase noise at 1 MHz | -116 dBc/Hz by Leeson, F = 3 | %.1f dBc/Hz by Leeson, F = 3, at tt | tt | %+.1f dB |" \
        $leeson [expr {[pespiral::corners::limit $rows phase_noise max] - $leeson}]]

    # DIFFERENCES
    lappend lines "" "## Differences from the first cut" ""
    set eddy_ff [dict get [pespiral::quality::at $model 2.4e9 low -40] rs_eddy]
    set notes [list \
        [expr {abs($rs_ff / 3.9 - 1.0)}] [format "The series R at ff_cold is %.2f ohm against 3.9. Its eddy part (%.2f ohm) would grow as 1/rho, but at ff_cold the eddy loop's own inductance holds it back above about 1.5 GHz; the first cut scaled the whole resistance with the sheet." $rs_ff $eddy_ff] \
        [expr {abs(($cf_on - $cf_off) * 1e15 / 2.45 - 1.0)}] [format "The fine unit steps %.2f fF against 2.45 fF. Its MIM is the kit's least side, and the step is set by its switch, which the fine step's ceiling at seven corners bounds from above and the overlap at each corner from below." [expr {($cf_on - $cf_off) * 1e15}]] \
        [expr {abs(1.0 / $g_ff / 520.0 - 1.0)}] [format "The tank R at ff_cold is %.0f ohm against 520. %s" [expr {1.0 / $g_ff}] \
            [expr {1.0 / $g_ff > 520.0 ? "The eddy loss of the tool's spiral is held back by the eddy loop's own inductance, most at ff_cold, where the first cut scaled it as 1/rho."
                : "The bank's off units and the next stage load the tank."}]] \
        [expr {abs([dict get $osc(ff_cold) swing] / 2.3 - 1.0)}] [format "The swing at ff_cold is %.3f Vpp against up to 2.3. The tail is set by the swing at ss_hot, and the tank at ff_cold is %s resistive than the first cut's." \
            [dict get $osc(ff_cold) swing] [expr {1.0 / $g_ff > 520.0 ? "more" : "less"}]] \
        [expr {abs($stress / 1.4 - 1.0)}] [format "The stress is %.3f V against 1.4 V, from the %s swing at ff_cold." $stress \
            [expr {[dict get $osc(ff_cold) swing] > 2.3 ? "larger" : "smaller"}]] \
        [expr {abs($area / 93000.0 - 1.0)}] [format "The area is %.4f mm2 against 0.093. The chosen spiral (%s turns of %s um, outer %s um) gives the highest tank resistance of the candidates within %.0f %% of the area row, and a higher resistance lowers the tail." \
            [expr {$area * 1e-6}] [dict get $params turns] [dict get $params width] [dict get $params outer] [expr {[dict get $design area_share] * 100}]]]
    set count 0
    foreach {difference note} $notes {
        if {$difference > 0.10 && $note ne ""} {
            lappend lines "- $note"
            incr count
        }
    }
    if {$count == 0} {
        lappend lines "Every figure lies within 10 % of the first cut."
    }
    lappend lines ""
    lappend lines "" "## Tank Q" "" \
        [format "The loaded tank Q with the tail off is %.2f at tt and %.3f GHz (code %d), against the stretch row's %s;" \
            [dict get $result q_tank] [expr {[dict get $result f_q] / 1e9}] [dict get $result code_q] \
            [pespiral::corners::limit $rows tank_q min]] \
        [format "the pi model's closed form (CT open) with the same bank and load gives %.2f. The spiral's strap is %s" \
            [dict get $result q_plain_form] [dict get $params strap]] \
        "and its shield [dict get $params shield] (doc/dco.md records the attempts)." ""
    return [join $lines \n]\n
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
    set f_unit [dict get $design unit_q_hz]
    set f_hi [dict get $targets f_hi]
    set f_lo [dict get $targets f_lo]
    set checks [dict keys $corners]
    foreach name $checks {
        set corner($name) [dict get $corners $name]
        set sweep($name) [dict get $sweeps $name]
        set fix($name) [expr {[dict get $pairs $name c] + [dict get $design load_side_F] / 2.0 + [dict get $design route_F]}]
    }
    set top [capacitance_at $sweep(ss_hot) $f_hi]
    set bottom [capacitance_at $sweep(ff_cold) $f_lo]
    set delta_fine [expr {2.0 * [capacitance_at $sweep(ss_hot) $f_lo] * [dict get $design fine_low_hz] / $f_lo}]

    # A unit of the kit's least MIM side with the Q rule's switch is the smallest that needs no wider
    # switch, so the fine step starts from it where the estimate lies below
    set least [mim_side $tech least]
    lassign [lindex [units $tech $corner(ss_hot) [list [list $least [switch_width [dict get $reference unit] $least]]] \
        $f_unit [file join $dir natural]] 0] c_on - c_off
    set delta_fine [expr {max($delta_fine, $c_on - $c_off)}]

    for {set pass 0} {$pass < 8} {incr pass} {

        # FINE UNIT
        lassign [pick_unit $tech $corner(ss_hot) [dict get $reference unit] $delta_fine step fine [file join $dir fine]] fine_s fine_w
        foreach name $checks {
            set fine($name) [lindex [units $tech $corner($name) [list [list $fine_s $fine_w]] $f_unit \
                [file join $dir fine_$name]] 0]
            lassign $fine($name) c_on - c_off
            set mid($name) [expr {16.0 * ($c_on + $c_off)}]
        }

        # LSB AND FIXED CAPACITANCE
        # Per unit of the LSB's on-capacitance at tt, from the reference unit; the fixed
        # capacitor moves with the MIM's corner as an on-unit does
        lassign [dict get $reference tt] c_ref_tt
        lassign [dict get $reference ss_hot] c_on_ss - c_off_ss
        lassign [dict get $reference ff_cold] c_on_ff
        set off_ss [expr {31.0 * $c_off_ss / $c_ref_tt}]
        set on_ff [expr {31.0 * $c_on_ff / $c_ref_tt}]
        set e_ss [expr {$c_on_ss / $c_ref_tt}]
        set e_ff [expr {$c_on_ff / $c_ref_tt}]
        set a [expr {$top - $fix(ss_hot) - $mid(ss_hot)}]
        set b [expr {$bottom - $fix(ff_cold) - $mid(ff_cold)}]
        set det [expr {$e_ss * $on_ff - $e_ff * $off_ss}]
        set lsb [expr {($e_ss * $b - $e_ff * $a) / $det}]
        set extra [expr {($a - $off_ss * $lsb) / $e_ss}]
        if {$lsb <= 0 || $extra < 0} {
            error [format "dco: no bank covers the band: LSB %.3g F and fixed capacitance %.3g F" $lsb $extra]
        }
        lassign [pick_unit $tech $corner(ss_hot) [dict get $reference unit] [expr {$lsb * $e_ss}] on coarse \
            [file join $dir coarse]] coarse_s coarse_w
        foreach name $checks {
            set coarse($name) [lindex [units $tech $corner($name) [list [list $coarse_s $coarse_w]] $f_unit \
                [file join $dir coarse_$name]] 0]
        }

        # The fixed capacitor: two MIMs of the side whose series capacitance is the extra at tt
        set fixed_s 0.0
        foreach name $checks {
            set held($name) {0.0 0.0}
        }
        if {$extra > 0} {
            set fixed_s [expr {max([mim_side $tech least], round((sqrt(2.0 * $extra / 2e-15) - 0.15) / 0.005) * 0.005)}]
            if {$fixed_s > [mim_side $tech most]} {
                error "dco: the fixed capacitor needs MIMs of [number $fixed_s] um, over the kit's greatest side of [number [mim_side $tech most]] um"
            }
            foreach name $checks {
                set held($name) [lindex [fixed $tech $corner($name) [list $fixed_s] $f_unit [file join $dir fixed_$name]] 0]
            }
        }

        # BAND
        # The wiring is not known before the layout, so the fine step's ceiling holds with none of
        # the allowance as well, where the step is greatest
        foreach name $checks {
            set tank($name) [state $sweep($name) [dict get $pairs $name] $coarse($name) $fine($name) $held($name)]
            set band($name) [band $tank($name)]
            set bare($name) [band [state $sweep($name) [dict get $pairs $name] $coarse($name) $fine($name) $held($name) 0.0]]
        }
        # Each corner's fine range must cover its own largest coarse step, as the overlap row asks
        set short 0.0
        set dnl {}
        foreach name $checks {
            set coarse_step [expr {[dict get [point $tank($name) 0 16] f] - [dict get [point $tank($name) 1 16] f]}]
            set range [expr {[dict get [point $tank($name) 31 0] f] - [dict get [point $tank($name) 31 32] f]}]
            set short [expr {max($short, [dict get $design dnl_margin] * $coarse_step / $range)}]
            lappend dnl [list $name [expr {$range / $coarse_step - 1.0}]]
        }

        # The step's ceiling holds with the sizing's margin at the wiring allowance, and with a
        # smaller one without wiring, where the benches of the schematic stand
        set cap [expr {[dict get $targets step_max] / [dict get $design step_margin]}]
        set cap_bare [expr {[dict get $targets step_max] / [dict get $design step_margin_bare]}]
        set most [tcl::mathfunc::max {*}[lmap name $checks {dict get $band($name) step_max}]]
        set most_bare [tcl::mathfunc::max {*}[lmap name $checks {dict get $bare($name) step_max}]]
        set excess [expr {max($most / $cap, $most_bare / $cap_bare)}]
        set least [tcl::mathfunc::min {*}[lmap name $checks {dict get $band($name) step_min}]]
        set floor [expr {[dict get $targets step_min] * [dict get $design step_margin]}]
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
        extra [array get held] tank [array get tank] band [array get band] bare [array get bare] lsb $lsb extra_F $extra \
        dnl $least_dnl dnl_corner $gap_corner]
}
