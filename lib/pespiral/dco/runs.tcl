# Runs a deck and returns the values that ngspice printed, every one of keys among them
proc pespiral::dco::simulate {tech lines dir keys what} {
    lassign [pespiral::spice::run [join $lines \n] $dir [pespiral::spice::init $tech]] - values
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "dco: ngspice printed no $key for $what"
        }
    }
    return $values
}

# Control lines of an AC run at f that print the differential capacitance and conductance c1, g1
# to cN, gN of the first count ports (pi, ni)
proc pespiral::dco::admittance_lines {f count} {
    set lines [list ".control" "set num_threads=1" "ac lin 1 [number $f] [number $f]"]
    for {set j 1} {$j <= $count} {incr j} {
        lappend lines "let c$j = imag(1/(v(p$j) - v(n$j)))/(2*pi*[number $f])" \
            "let g$j = real(1/(v(p$j) - v(n$j)))" "print c$j g$j"
    }
    return [list {*}$lines ".endc" ".end"]
}

# FIXED CAPACITOR AND BANK UNITS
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
    set keys {}
    for {set j 1} {$j <= $i} {incr j} {
        lappend keys c$j g$j
    }
    set values [simulate $tech [list {*}$lines {*}[admittance_lines $f $i]] $dir $keys "the fixed capacitor"]
    return [lmap {c g} $keys {list [dict get $values $c] [dict get $values $g]}]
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
    set keys {}
    for {set j 1} {$j <= $i} {incr j} {
        lappend keys c$j g$j
    }
    set values [simulate $tech [list {*}$lines {*}[admittance_lines $f $i]] $dir $keys "the bank units"]
    return [lmap {c_on g_on c_off g_off} $keys {
        list [dict get $values $c_on] [dict get $values $g_on] [dict get $values $c_off] [dict get $values $g_off]
    }]
}

# SPIRAL
# Differential admittance of the three-port spiral model and its rails with CT and the substrate
# grounded, at each frequency, from one AC run. Returns a list of {f g b}.
proc pespiral::dco::spiral_sweep {model corner f0 freqs dir} {
    set tech [dict get $model tech]
    set lines [list "spiral admittance" [pespiral::spice::kit_header $tech [dict get $corner res]] \
        ".temp [dict get $corner temp]" [tank_spiral $model $corner $f0] \
        "X1 p n 0 0 tank_spiral" "I1 n p dc 0 ac 1" ".control" "set num_threads=1"]
    set keys {}
    set i 0
    foreach f $freqs {
        incr i
        lappend lines "ac lin 1 [number $f] [number $f]" "let g$i = real(1/(v(p) - v(n)))" \
            "let b$i = imag(1/(v(p) - v(n)))" "print g$i b$i"
        lappend keys g$i b$i
    }
    lappend lines ".endc" ".end"
    set values [simulate $tech $lines $dir $keys "the spiral"]
    return [lmap f $freqs {g b} $keys {list $f [dict get $values $g] [dict get $values $b]}]
}

# PAIR
# The cross-coupled pair at balance: drains held at VDD by ideal chokes, an ideal tail current.
# Returns the pair's differential admittance at f (g is negative) and one device's gm, gds, VGS
# and the tail node voltage. Pairs is a list of {w i_tail}.
proc pespiral::dco::pair_ac {tech corner pairs f dir} {
    set vdd [dict get $corner vdd]
    set lines [list "pair at balance" [header $tech $corner] "VDD vdd 0 [number $vdd]"]
    set i 0
    foreach pair $pairs {
        lassign $pair w current
        incr i
        set cells [core [groups [dict create pair_w $w]]]
        lappend lines "LP$i vdd p$i 1" "LN$i vdd n$i 1" \
            {*}[cards [dict get $cells dco_core devices] [list OUTP p$i OUTN n$i TAIL t$i VSS 0] $i] \
            "IT$i t$i 0 dc [number $current]" "IA$i n$i p$i dc 0 ac 1"
    }
    lappend lines ".control" "set num_threads=1" "op"
    set keys {}
    for {set j 1} {$j <= $i} {incr j} {
        lappend lines "let gm$j = @m.xa$j.msky130_fd_pr__nfet_01v8_lvt\[gm\]" \
            "let gds$j = @m.xa$j.msky130_fd_pr__nfet_01v8_lvt\[gds\]" "let vt$j = v(t$j)" "print gm$j gds$j vt$j"
    }
    lappend lines "ac lin 1 [number $f] [number $f]"
    for {set j 1} {$j <= $i} {incr j} {
        lappend lines "let g$j = real(1/(v(p$j) - v(n$j)))" \
            "let c$j = imag(1/(v(p$j) - v(n$j)))/(2*pi*[number $f])" "print g$j c$j"
        lappend keys gm$j gds$j vt$j g$j c$j
    }
    lappend lines ".endc" ".end"
    set values [simulate $tech $lines $dir $keys "the pair"]
    return [lmap {gm gds vt g c} $keys {
        dict create gm [dict get $values $gm] gds [dict get $values $gds] v_tail [dict get $values $vt] \
            g [dict get $values $g] c [dict get $values $c] vgs [expr {$vdd - [dict get $values $vt]}]
    }]
}

# SWING
# The core as the schematic draws it, on the spiral model and its rails, one copy for each count of
# tail units: the two-stage mirror from IBIAS, the tail copy and the enable switch, the pair, the
# coarse bank at a code, a count of fine units on and the fixed capacitor, with the next stage's
# budget across P and N. EN is high from the start, and a pulse of 2 mA for 0.3 ns puts each tank
# near its final swing, as in the startupmc bench. END starts at 0 in each copy, as the core has it
# at each rise of EN, so that the bypass holds the tail copy's gate at the unit diode's
# while the oscillation builds up; the filter alone would keep the gate's charge of the balanced
# point for its 14 us. The spiral model and the rails are written at
# bench_hz, as the benches take them. Sizes holds pair_w, en {w nf}, coarse {s w},
# fine {s w} and fixed. Returns, per count: swing_vpp over the last window, the largest Vgd and Vds
# of the pair, the frequency, the mean tail node, tail current and supply current.
proc pespiral::dco::core_swing {model tech corner sizes copies_list code fine stop window dir} {
    variable design
    set vdd [number [dict get $corner vdd]]
    set cells [core [groups $sizes]]
    set lines [list "core swing" [header $tech $corner] [tank_spiral $model $corner [dict get $design bench_hz]] \
        {*}[subckt $cells dco_unit_coarse unit_coarse "p n d db vdd"] \
        {*}[subckt $cells dco_unit_fine unit_fine "p n d db vdd"]]
    if {[dict exists $cells dco_fixed]} {
        lappend lines {*}[subckt $cells dco_fixed unit_fixed "p n vdd"]
    }
    lappend lines "VSUP sup 0 $vdd"
    set i 0
    foreach copies $copies_list {
        incr i
        lappend lines "VDD$i vdd$i 0 $vdd" "IB$i sup ib$i dc [number [dict get $design ibias]]" \
            {*}[core_lines [core [groups $sizes $copies]] $i $code $fine] \
            "CL$i p$i n$i [number [expr {[dict get $design load_side_F] / 2.0}]]" \
            "RL$i p$i n$i [number [expr {2.0 / [dict get $design load_side_S]}]]" \
            "XL$i p$i n$i vdd$i 0 tank_spiral" "IK$i n$i p$i pwl(0 0 0.1n 2m 0.3n 2m 0.4n 0)" ".ic v(ed$i)=0"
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
    set values [simulate $tech $lines $dir {} "the core"]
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

# Copy i of dco_core in the swing run, its banks at a coarse code and a count of fine units on. EN
# is tied to the copy's VDD, and the ammeter VX sits in the tail copy's drain.
proc pespiral::dco::core_lines {cells i code fine} {
    set nodes [list VDD vdd$i VSS 0 EN vdd$i IBIAS ib$i PB pb$i NB nb$i NG ng$i END ed$i REPLICA r$i ENABLED e$i \
        TAIL t$i XMT.TAIL x$i OUTP p$i OUTN n$i]
    set own [lmap device [dict get $cells dco_core devices] {
        expr {[dict exists $cells [lindex $device 1]] ? [continue] : $device}
    }]
    set lines [cards $own $nodes $i]
    set lines [linsert $lines [lsearch -glob $lines "XT$i *"] "VX$i t$i x$i 0"]
    set unit 0
    foreach device [dict get $cells dco_banks devices] {
        lassign $device name cell nets
        set gate [lindex $nets 2]
        if {[regexp {^C\[([0-9]+)\]$} $gate -> bit]} {
            set level [expr {($code >> $bit) & 1 ? "vdd$i" : 0}]
            lappend lines "XU${i}_[incr unit] p$i n$i $level $level vdd$i unit_coarse"
        } elseif {[regexp {^F\[([0-9]+)\]$} $gate -> j]} {
            set level [expr {$j < $fine ? "vdd$i" : 0}]
            lappend lines "XF${i}_$j p$i n$i $level $level vdd$i unit_fine"
        } else {
            lappend lines "XK$i p$i n$i vdd$i unit_fixed"
        }
    }
    return $lines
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
    set vdd [number [dict get $corner vdd]]
    set cells [core [groups [dict create en [list $en_w $en_nf]] $copies]]
    set nodes {IBIAS d REPLICA r TAIL x ENABLED e EN vdd END ed VSS 0}
    set lines [list "tail mirror" [header $tech $corner] "VDD vdd 0 $vdd" "VI sup 0 $vdd" \
        "IB sup d dc [number [dict get $design ibias]]" {*}[cards [dict get $cells dco_core devices] $nodes] \
        "VX x 0 dc [number $v_copy]" ".control" "set num_threads=1" "op" "let tail = -i(vx)" \
        "let vdsat = @m.xt.msky130_fd_pr__nfet_01v8_lvt\[vdsat\]" "let drop = v(e)" "let bias = -i(vdd)" \
        "print tail vdsat drop bias" ".endc" ".end"]
    set values [simulate $tech $lines $dir {tail vdsat drop bias} "the mirror"]
    return [lmap key {tail vdsat drop bias} {dict get $values $key}]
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
        set cells [core [groups [dict create en [list [expr {$finger * $count}] $count]]]]
        set switch [lsearch -inline -index 0 [dict get $cells dco_core devices] XME]
        lappend lines {*}[cards [list $switch] [list ENABLED d$i EN g VSS 0] $i] "IE$i 0 d$i dc [number $current]"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set j 1} {$j <= $i} {incr j} {
        lappend lines "let drop$j = v(d$j)" "print drop$j"
    }
    lappend lines ".endc" ".end"
    set values [simulate $tech $lines $dir {} "the enable switch"]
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
