namespace eval pespiral::pair {
    # Table 2 of Modeling and Analysis of CMOS Differential Inductors and Series-Connected
    # Inductors, in SI units
    variable names {
        L_self R_self L_p R_p C_p C_ox1 C_sub1 R_sub1 C_ox2 C_sub2 R_sub2
        C_ox1' C_sub1' R_sub1' L1 R1 L2 R2 C_d R_c C_c K_m
    }
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable eps0 8.8541878128e-12
}

# PARAMETER SETS
# A parameter set file: "NAME VALUE" lines in SI units, # comments. Every name of Table 2 must be
# there once, with a positive value.
proc pespiral::pair::read_set {path} {
    variable names
    if {![file exists $path]} {
        error "pair: parameter set not found: $path"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set set {}
    set count 0
    foreach line $lines {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words name value
        if {[llength $words] != 2 || ![string is double -strict $value]
                || [string tolower $value] in {nan inf -inf +inf}} {
            error "pair: $path:$count: garbled line: $line"
        }
        if {$name ni $names} {
            error "pair: $path:$count: unknown parameter '$name'"
        }
        if {[dict exists $set $name]} {
            error "pair: $path:$count: parameter $name given twice"
        }
        if {$value <= 0} {
            error "pair: $path:$count: $name must be positive"
        }
        dict set set $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $set $name]} {
            error "pair: $path has no parameter $name"
        }
    }
    return $set
}

proc pespiral::pair::number {value} {
    return [format %.6g $value]
}

# One coil of the fitted set between nodes a and b: L_self in series with R_self, which is bridged
# by the skin branch R_p and L_p, and C_p across the coil. The figure of the reference did not
# survive; this reading puts the lone coil's differential resonance at 6.56 GHz against the 6.4 GHz
# measured, where R_p and L_p as a second R-L branch in parallel with the first would give 7.29 GHz.
proc pespiral::pair::coil {set tag a b} {
    dict with set {}
    return [list \
        "LS$tag $a ${tag}_1 [number $L_self]" \
        "RS$tag ${tag}_1 $b [number $R_self]" \
        "RP$tag ${tag}_1 ${tag}_2 [number $R_p]" \
        "LP$tag ${tag}_2 $b [number $L_p]" \
        "CP$tag $a $b [number $C_p]"]
}

proc pespiral::pair::shunt {tag node cox csub rsub} {
    return [list \
        "COX$tag $node S$tag [number $cox]" \
        "CSUB$tag S$tag SUB [number $csub]" \
        "RSUB$tag S$tag SUB [number $rsub]"]
}

# The lone coil of the fitted set as a two-port, C_ox1 at port A and C_ox2 at port B
proc pespiral::pair::single_subckt {set name} {
    dict with set {}
    set lines [list ".subckt $name A B SUB"]
    lappend lines {*}[coil $set C A B]
    lappend lines {*}[shunt A A $C_ox1 $C_sub1 $R_sub1] {*}[shunt B B $C_ox2 $C_sub2 $R_sub2]
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# The series pair of the fitted set, from P through lead L1 R1, coil A, the junction M, coil B
# and lead L2 R2 to N. The primed shunt, about four times C_ox1, is read as a coil's port 1 with
# its 32 um lead, so it sits at both outer ports, and the junction carries each coil's C_ox2
# branch. This puts the pair's differential resonance at 5.56 GHz against the 5.4 GHz measured,
# where the primed branch at the junction would give 6.03 GHz. C_d joins the coils' outer ports and
# C_c with R_c their substrate nodes. The coils wind the same way side by side, so their coupling
# K_m opposes.
proc pespiral::pair::fitted_subckt {set name} {
    dict with set {}
    set lines [list ".subckt $name P N SUB"]
    lappend lines "LL1 P L1_1 [number $L1]" "RL1 L1_1 A [number $R1]"
    lappend lines {*}[coil $set A A M] {*}[coil $set B M B]
    lappend lines "LL2 B L2_1 [number $L2]" "RL2 L2_1 N [number $R2]"
    lappend lines "KM LSA LSB [number [expr {-$K_m}]]"
    lappend lines {*}[shunt A A ${C_ox1'} ${C_sub1'} ${R_sub1'}] \
        {*}[shunt MA M $C_ox2 $C_sub2 $R_sub2] {*}[shunt MB M $C_ox2 $C_sub2 $R_sub2] \
        {*}[shunt B B ${C_ox1'} ${C_sub1'} ${R_sub1'}]
    lappend lines "CD A B [number $C_d]" "CC SA SB [number $C_c]" "RC SA SB [number $R_c]"
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# OUR OWN PAIR
# Coupling of two coils of a pair across the distance d between their facing sides, each coil
# outer um wide. C_d is the kit's met5 sidewall term, sidewall / (d + offset) per um of facing
# side; Magic drops it beyond its 8 um halo, but the pair's spacing is far wider than that. C_c and
# R_c are a slab of substrate of the stated depth, as wide as a coil, between the coils' centres.
proc pespiral::pair::coupling {geometry tech} {
    variable eps0
    set params [dict get $geometry params]
    if {[dict get $params shape] ne "pair"} {
        error "pair: coupling needs a series pair, not a [dict get $params shape] spiral"
    }
    set outer [expr {[dict get $params outer] * 1e-6}]
    set d [dict get $params distance]
    set met5 [dict get $tech layers met5]
    set cd [expr {[dict get $met5 sidewall_aF] / ($d + [dict get $met5 sidewall_offset_um])
        * [dict get $params outer] * 1e-18}]
    set sub [dict get $tech substrate]
    set rho [expr {[dict get $sub rho_ohm_cm] * 1e-2}]
    set depth [expr {[dict get $sub depth_um] * 1e-6}]
    set centres [expr {$outer + $d * 1e-6}]
    set rc [expr {$rho * $centres / ($depth * $outer)}]
    set cc [expr {[dict get $sub eps_r] * $eps0 * $depth * $outer / $centres}]
    return [dict create C_d $cd R_c $rc C_c $cc]
}

# Our own pair at f0: each coil's L, line and eddy resistors, the coils' coupling, Cs of each
# coil's exit under its own turns, the shunt branches at P, the junction and N, and the coupling
# of the two coils across their spacing
proc pespiral::pair::own_subckt {model name f} {
    set geometry [dict get $model geometry]
    set halves [dict get $model halves]
    set coupling [coupling $geometry [dict get $model tech]]
    set lines [list ".subckt $name P N SUB" {*}[pespiral::pimodel::functions $f]]
    set coils {}
    set reactance {}
    foreach {tag a b} {A P M B M N} {
        set half [dict get $halves [expr {$tag eq "A" ? "P" : "N"}]]
        lassign [pespiral::pimodel::resistors $model [dict get $half records] $tag ${tag}_0 $b $f] branch x
        lappend coils [pespiral::pimodel::inductor LS$tag $a ${tag}_0 [dict get $half L_H]] {*}$branch \
            "CP$tag $a $b [number [expr {[dict get $model cs_F] / 2.0}]]"
        lappend reactance $x
    }
    lappend lines {*}[pespiral::pimodel::factor $model [join $reactance " + "] $f] {*}$coils
    lappend lines "KM LSA LSB [format %.6f [dict get $halves K]]"
    set p [dict get $halves P]
    set n [dict get $halves N]
    foreach {tag node share} [list A P [list $p] M M [list $p $n] B N [list $n]] {
        lappend lines {*}[shunt $tag $node {*}[pespiral::pimodel::ends $share]]
    }
    lappend lines "CD P N [number [dict get $coupling C_d]]" \
        "CC SA SB [number [dict get $coupling C_c]]" "RC SA SB [number [dict get $coupling R_c]]"
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# EQUATIONS 1 AND 2
# Cpara over Ceq from the self-resonances of the pair and of its lone coil (equation 1)
proc pespiral::pair::cpara {f_pair f_single} {
    if {$f_pair <= 0 || $f_single <= 0 || $f_pair >= $f_single} {
        error "pair: equation 1 needs 0 < f_pair < f_single, got $f_pair and $f_single"
    }
    return [expr {(($f_single / $f_pair) ** 2 - 1.0) / 2.0}]
}

# K = Ldiff / (2 Lse) - 1 (equation 2)
proc pespiral::pair::metric {l_diff l_single} {
    if {$l_single <= 0} {
        error "pair: the lone coil's inductance must be positive, got $l_single"
    }
    return [expr {$l_diff / (2.0 * $l_single) - 1.0}]
}

# Differential impedance of a pair subcircuit (P, N, SUB) and single-ended impedance of a lone
# coil (A driven, B and SUB grounded) at each frequency, and the pair's differential
# self-resonance from a sweep of points up to high_hz. Returns a dict: srf, and rows of
# {f Ldiff Qdiff Lse K}.
proc pespiral::pair::measure {header pair single freqs high_hz dir} {
    set lines [list "series pair: differential and lone-coil impedance" $header $pair $single]
    lappend lines "XP p n 0 [lindex [regexp -inline {\.subckt (\S+)} $pair] 1]" "IP n p dc 0 ac 1" "RP n 0 1e12"
    lappend lines "XS a 0 0 [lindex [regexp -inline {\.subckt (\S+)} $single] 1]" "IS 0 a dc 0 ac 1"
    lappend lines ".control" "set num_threads=1"
    lappend lines "ac lin 20001 [number [expr {$high_hz / 20000.0}]] [number $high_hz]" \
        "let zi = imag(v(p) - v(n))" "meas ac srf when zi=0 fall=1"
    set i 0
    foreach f $freqs {
        incr i
        lappend lines "ac lin 1 [number $f] [number $f]" \
            "let ld$i = imag(v(p) - v(n))/(2*pi*[number $f])" \
            "let qd$i = imag(v(p) - v(n))/real(v(p) - v(n))" \
            "let ls$i = imag(v(a))/(2*pi*[number $f])" "print ld$i qd$i ls$i"
    }
    lappend lines ".endc" ".end"
    lassign [pespiral::spice::run [join $lines \n] $dir] - values
    if {![dict exists $values srf]} {
        error "pair: no differential self-resonance below [number [expr {$high_hz / 1e9}]] GHz"
    }
    set rows {}
    set i 0
    foreach f $freqs {
        incr i
        foreach key [list ld$i qd$i ls$i] {
            if {![dict exists $values $key]} {
                error "pair: ngspice printed no $key"
            }
        }
        lassign [list [dict get $values ld$i] [dict get $values qd$i] [dict get $values ls$i]] ld qd ls
        lappend rows [list $f $ld $qd $ls [metric $ld $ls]]
    }
    return [dict create srf [dict get $values srf] rows $rows]
}

# Self-resonance of the fitted set's lone coil, driven differentially as the reference measured it
proc pespiral::pair::single_srf {set high_hz dir} {
    set single [single_subckt $set fitted_coil]
    set deck [join [list "lone coil: differential resonance" $single \
        "XS a b 0 fitted_coil" "IS b a dc 0 ac 1" "RB b 0 1e12" ".control" "set num_threads=1" \
        "ac lin 20001 [number [expr {$high_hz / 20000.0}]] [number $high_hz]" \
        "let zi = imag(v(a) - v(b))" "meas ac srf when zi=0 fall=1" ".endc" ".end"] \n]
    lassign [pespiral::spice::run $deck $dir] - values
    if {![dict exists $values srf]} {
        error "pair: the lone coil has no self-resonance below [number [expr {$high_hz / 1e9}]] GHz"
    }
    return [dict get $values srf]
}

# REPORTS
proc pespiral::pair::table {rows} {
    set lines [list [format "%-8s %-9s %-7s %-9s %-8s" f_GHz Ldiff_nH Qdiff Lse_nH K_pct]]
    foreach row $rows {
        lassign $row f ld qd ls k
        lappend lines [format "%-8.3f %-9.4f %-7.3f %-9.4f %-+8.3f" [expr {$f / 1e9}] [expr {$ld * 1e9}] \
            $qd [expr {$ls * 1e9}] [expr {$k * 100.0}]]
    }
    return $lines
}

# The fitted set of the reference: its resonances beside the measured ones, Cpara, and K over f
proc pespiral::pair::fitted_report {set freqs dir} {
    set pair [measure "" [fitted_subckt $set fitted_pair] [single_subckt $set fitted_coil] $freqs 20e9 \
        [file join $dir fitted]]
    set single [single_srf $set 20e9 [file join $dir fitted_coil]]
    set lines {}
    lappend lines [format "differential self-resonance of the pair: %.3f GHz (measured by the reference: 5.4 GHz)" \
        [expr {[dict get $pair srf] / 1e9}]]
    lappend lines [format "differential self-resonance of the lone coil: %.3f GHz (measured: 6.4 GHz)" \
        [expr {$single / 1e9}]]
    lappend lines [format "Cpara / Ceq by equation 1: %.4f from 5.4 and 6.4 GHz, %.4f from the model's resonances" \
        [cpara 5.4e9 6.4e9] [cpara [dict get $pair srf] $single]]
    lappend lines "" {*}[table [dict get $pair rows]]
    return [list [dict create srf [dict get $pair srf] single_srf $single rows [dict get $pair rows]] \
        [join $lines \n]]
}

# Our own pair at each distance: L, the differential resonance and K over frequency, against a lone
# coil of the same sizes
proc pespiral::pair::own_report {params distances freqs f0 tech dir} {
    set coil [dict merge $params {shape square}]
    dict unset coil distance
    set single [pespiral::quality::prepare [pespiral::geometry::build $coil $tech] $tech]
    set single_text [pespiral::pimodel::two_port $single own_coil $f0 "the lone coil"]
    set lines {}
    set results {}
    foreach d $distances {
        set geometry [pespiral::geometry::build [dict merge $params [list shape pair distance $d]] $tech]
        set model [pespiral::quality::prepare $geometry $tech]
        set coupling [coupling $geometry $tech]
        set measured [measure [pespiral::spice::kit_header $tech nom] [own_subckt $model own_pair $f0] $single_text $freqs \
            60e9 [file join $dir own_$d]]
        lappend lines [format "d = %g um: L %.4f nH (lone coil %.4f nH), K_m %.4f, C_d %.3f fF, C_c %.2f fF, R_c %.0f ohm, differential SRF %.3f GHz" \
            $d [expr {[dict get $model L_H] * 1e9}] [expr {[dict get $single L_H] * 1e9}] \
            [dict get $model halves K] [expr {[dict get $coupling C_d] * 1e15}] \
            [expr {[dict get $coupling C_c] * 1e15}] [dict get $coupling R_c] \
            [expr {[dict get $measured srf] / 1e9}]]
        lappend lines {*}[table [dict get $measured rows]] ""
        dict set results $d [dict merge $measured [dict create L_H [dict get $model L_H] K_m [dict get $model halves K]]]
    }
    return [list $results [join $lines \n]]
}
