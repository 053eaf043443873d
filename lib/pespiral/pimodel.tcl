namespace eval pespiral::pimodel {
    variable kit_layer {met5 m5 met4 m4}
}

proc pespiral::pimodel::number {value} {
    return [format %.6g $value]
}

# Refuses a frequency at or above the self-resonance at the typical corner
proc pespiral::pimodel::check {model f} {
    if {![string is double -strict $f] || $f <= 0} {
        error "pimodel: frequency must be a positive number of Hz, got '$f'"
    }
    set srf [pespiral::quality::srf $model nom 27]
    if {$f >= $srf} {
        error [format "pimodel: %.4g GHz is at or above the self-resonant frequency %.4g GHz" \
            [expr {$f / 1e9}] [expr {$srf / 1e9}]]
    }
}

# The functions that every subcircuit carries: the kit's sheet resistance at the bench temperature,
# and the skin factor of equations 5 and 6 at f0 for a strip of resistivity rho and thickness t
proc pespiral::pimodel::functions {f} {
    return [list \
        ".param f0=[number $f]" \
        ".func pespiral_sheet(rs, tc1, tc2, dt) {rs*(1 + tc1*dt + tc2*dt*dt)}" \
        ".func pespiral_x(rho, t) {t/(2*sqrt(rho/(3.141592653589793*f0*1.2566370614359173e-06)))}" \
        ".func pespiral_skin(x) {x*(sinh(2*x) + sin(2*x))/(cosh(2*x) - cos(2*x))}" \
        ".func pespiral_eddy(r, q, k) {r*k/(1 + q*q*k*k)}"]
}

# The kit's sheet resistance of a layer at the bench temperature, as an expression
proc pespiral::pimodel::sheet {tech layer} {
    set figures [dict get $tech $layer]
    return "pespiral_sheet([dict get $figures param], [dict get $figures tc1_param],\
        [dict get $figures tc2_param], temper - [number [dict get $figures tref]])"
}

# Line and eddy resistors of one branch, from node a to node b, names prefixed by tag. A stretch
# with a strap under it is one resistor of its met5 and met4 line resistances in parallel.
proc pespiral::pimodel::resistors {model records tag a b f} {
    set tech [dict get $model tech]
    set geometry [dict get $model geometry]
    lassign [pespiral::quality::strapping $geometry $records] bare strapped
    set lines {}
    set node $a
    set count 0
    dict for {layer squares} [pespiral::loss::squares $bare] {
        if {$squares <= 0} {
            continue
        }
        set next ${tag}_[incr count]
        lappend lines "R[string index $layer 3]$tag $node $next \{[line $tech $layer $squares]\}"
        set node $next
    }
    if {$strapped ne {}} {
        set five [line $tech met5 [dict get [pespiral::loss::squares $strapped] met5]]
        set four [line $tech met4 [dict get [pespiral::loss::squares [pespiral::quality::relabel $strapped met4]] met4]]
        set next ${tag}_[incr count]
        lappend lines "RS$tag $node $next \{1/(1/($five) + 1/($four))\}"
        set node $next
    }

    # Eddy part at the kit's nominal sheet and tref. With k = rho_nom / rho, equation 7 scales as k
    # and f / fc as k too; a strap's part follows met4's sheet.
    set terms {}
    foreach layer {met5 met4} part_records [list $records [pespiral::quality::relabel $strapped met4]] {
        if {$part_records eq {}} {
            continue
        }
        set k [scale $tech $layer]
        foreach part [pespiral::loss::eddy_parts $geometry $part_records $tech $f nom \
                [dict get $tech $layer tref] $layer [dict get $model path]] {
            lassign $part r fc
            lappend terms "pespiral_eddy([number $r], [number [expr {$f / $fc}]], $k)"
        }
    }
    if {$terms eq {}} {
        set terms 0
    }
    lappend lines "RE$tag $node $b \{[join $terms " + "]\}"
    return $lines
}

# k = rho_nom / rho of a layer at the bench temperature, as an expression
proc pespiral::pimodel::scale {tech layer} {
    return "[number [dict get $tech $layer rsh_nom]]/[sheet $tech $layer]"
}

# Line resistance of some squares of a layer with its skin factor, as an expression
proc pespiral::pimodel::line {tech layer squares} {
    set t [number [expr {[pespiral::tech::layer $tech $layer thickness_um] * 1e-6}]]
    set rsh [sheet $tech $layer]
    return "[number $squares]*$rsh*pespiral_skin(pespiral_x($rsh*$t, $t))"
}

# Shunt branch at a port: Cox to an inner node, Csub and Rsub from there to the substrate
proc pespiral::pimodel::shunt {port cox csub rsub} {
    set lines [list "COX$port $port S$port [number $cox]"]
    if {$csub > 0} {
        lappend lines "CSUB$port S$port SUB [number $csub]"
    }
    lappend lines "RSUB$port S$port SUB [number $rsub]"
    return $lines
}

# Cox, Csub and Rsub at a node where the given halves end, each half's branch split between its ends
proc pespiral::pimodel::ends {halves} {
    set cox 0.0
    set csub 0.0
    set g 0.0
    foreach half $halves {
        set cox [expr {$cox + [dict get $half cox_F] / 2.0}]
        set csub [expr {$csub + [dict get $half csub_F] / 2.0}]
        set g [expr {$g + 1.0 / (2.0 * [dict get $half rsub_ohm])}]
    }
    return [list $cox $csub [expr {1.0 / $g}]]
}

proc pespiral::pimodel::header {kind name f source} {
    return [list \
        "* $name: $kind model at [number [expr {$f / 1e9}]] GHz, written by pespiral model from $source" \
        "* L, K, Cs, Cox, Csub and Rsub stay fixed over corners and temperature. The met5 and met4 line" \
        "* resistances follow the kit's sheet parameters with its tc1, tc2 and tref at the bench" \
        "* temperature. The eddy resistance scales as 1/rho of its layer (met5, or met4 under a strap) well" \
        "* below its corner frequency, which moves with rho. The series R holds at f0 only."]
}

# Two-port pi model between P and N, substrate node SUB
proc pespiral::pimodel::two_port {model name f source} {
    check $model $f
    set lines [header "two-port pi" $name $f $source]
    lappend lines ".subckt $name P N SUB" {*}[functions $f]
    lappend lines "L1 P B_0 [number [dict get $model L_H]]"
    lappend lines {*}[resistors $model [dict get $model path] B B_0 N $f]
    lappend lines "CS P N [number [dict get $model cs_F]]"
    foreach port {P N} {
        lappend lines {*}[shunt $port [expr {[dict get $model cox_F] / 2.0}] \
            [expr {[dict get $model csub_F] / 2.0}] [expr {[dict get $model rsub_ohm] * 2.0}]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Three-port model of the centre-tapped spiral: the half from P and the half to N, their coupling,
# Cs across P and N, the centre-tap exit's overlap from CT to each half, and a shunt branch at P,
# N and CT, each half's branch split between its two ends
proc pespiral::pimodel::three_port {model name f source} {
    check $model $f
    if {[dict get $model geometry params shape] ne "symmetric"} {
        error "pimodel: a three-port model needs a centre-tapped symmetric spiral"
    }
    set halves [dict get $model halves]
    set p [dict get $halves P]
    set n [dict get $halves N]
    set lines [header "three-port" $name $f $source]
    lappend lines ".subckt $name P N CT SUB" {*}[functions $f]
    lappend lines "LP P BP_0 [number [dict get $p L_H]]"
    lappend lines {*}[resistors $model [dict get $p records] BP BP_0 CT $f]
    lappend lines "LN CT BN_0 [number [dict get $n L_H]]"
    lappend lines {*}[resistors $model [dict get $n records] BN BN_0 N $f]
    lappend lines "KPN LP LN [format %.6f [dict get $halves K]]"
    lappend lines "CS P N [number [dict get $model cs_F]]"
    dict for {side c} [dict get $halves tap_F] {
        if {$c > 0} {
            lappend lines "CT$side CT $side [number $c]"
        }
    }
    foreach {port share} [list P [list $p] N [list $n] CT [list $p $n]] {
        lappend lines {*}[shunt $port {*}[ends $share]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}
