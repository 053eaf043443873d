namespace eval pespiral::pimodel {
    variable kit_layer {met5 m5 met4 m4}
    variable temperatures {-40 27 125}  ;# C, where L's factor is taken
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
# the skin factor of equations 5 and 6 at f0 for a strip of resistivity rho and thickness t, and
# one screened eddy mode's resistance and reactance (r its unscreened loss and q its w0 tau, both at
# the nominal sheet, and k the sheet conductance over the nominal one)
proc pespiral::pimodel::functions {f} {
    return [list \
        ".param f0=[number $f]" \
        ".func pespiral_sheet(rs, tc1, tc2, dt) {rs*(1 + tc1*dt + tc2*dt*dt)}" \
        ".func pespiral_x(rho, t) {t/(2*sqrt(rho/(3.141592653589793*f0*1.2566370614359173e-06)))}" \
        ".func pespiral_skin(x) {x*(sinh(2*x) + sin(2*x))/(cosh(2*x) - cos(2*x))}" \
        ".func pespiral_eddy(r, q, k) {r*k/(1 + q*q*k*k)}" \
        ".func pespiral_eddy_x(r, q, k) {-r*k*q*k/(1 + q*q*k*k)}"]
}

# The kit's sheet resistance of a layer at the bench temperature, as an expression
proc pespiral::pimodel::sheet {tech layer} {
    set figures [dict get $tech $layer]
    return "pespiral_sheet([dict get $figures param], [dict get $figures tc1_param],\
        [dict get $figures tc2_param], temper - [number [dict get $figures tref]])"
}

# Sheet conductance of a section (met5, or met5 and met4 under a strap) over its nominal value at
# tref, as an expression
proc pespiral::pimodel::ratio {tech layers} {
    set now {}
    set nominal 0.0
    foreach layer $layers {
        lappend now "1/[sheet $tech $layer]"
        set nominal [expr {$nominal + 1.0 / [dict get $tech $layer rsh_nom]}]
    }
    return "([join $now " + "])/[number $nominal]"
}

# Line and eddy resistors of one branch, from node a to node b, names prefixed by tag. A stretch
# with a strap under it is one resistor of its met5 and met4 in parallel, with the stack's skin.
# Returns {lines reactance}, the reactance at f0 being what the screening takes off L, as an
# expression.
proc pespiral::pimodel::resistors {model records tag a b f} {
    set tech [dict get $model tech]
    set data [pespiral::quality::loss_data $model $records]
    set lines {}
    set node $a
    set count 0
    dict for {layer squares} [pespiral::loss::squares [dict get $data bare]] {
        if {$squares <= 0} {
            continue
        }
        set next ${tag}_[incr count]
        lappend lines "R[string index $layer 3]$tag $node $next \{[line $tech $layer $squares]\}"
        set node $next
    }
    set reactance {}
    if {[dict get $data strapped] ne {}} {
        set k [ratio $tech {met5 met4}]
        lassign [pespiral::loss::stack_excess $tech $f] excess excess_x
        set dc "[number [dict get $data squares]]/(1/[sheet $tech met5] + 1/[sheet $tech met4])"
        set next ${tag}_[incr count]
        lappend lines "RS$tag $node $next \{$dc*(1 + [number $excess]*($k)**2)\}"
        lappend reactance "$dc*[number $excess_x]*($k)**2"
        set node $next
    }

    # Eddy part, mode by mode, at the kit's nominal sheets and tref
    set scale [expr {($f / 1e9) ** 2}]
    set terms {}
    foreach layers {met5 {met5 met4}} key {eddy_bare eddy_strapped} {
        set k [ratio $tech $layers]
        foreach part [dict get $data $key] {
            lassign $part r - width
            foreach mode [pespiral::loss::eddy_modes $width $layers $tech] {
                lassign $mode tau weight
                set q [number [expr {2.0 * acos(-1) * $f * $tau}]]
                set arguments "[number [expr {$r * $scale * $weight}]], $q, $k"
                lappend terms "pespiral_eddy($arguments)"
                lappend reactance "pespiral_eddy_x($arguments)"
            }
        }
    }
    if {$terms eq {}} {
        set terms 0
    }
    lappend lines "RE$tag $node $b \{[join $terms " + "]\}"
    if {$reactance eq {}} {
        set reactance 0
    }
    return [list $lines [join $reactance " + "]]
}

# Line resistance of some squares of a layer with its skin factor, as an expression
proc pespiral::pimodel::line {tech layer squares} {
    set t [number [expr {[pespiral::tech::layer $tech $layer thickness_um] * 1e-6}]]
    set rsh [sheet $tech $layer]
    return "[number $squares]*$rsh*pespiral_skin(pespiral_x($rsh*$t, $t))"
}

# Factor on L at f0, one plus the reactance that the screening takes off over w0 L, as the
# instance value and temperature coefficients of an inductor. ngspice turns an inductor whose value
# holds temper into a behavioural source, which a K element cannot couple, so the factor is taken
# at -40, 27 and 125 C with the corner's sheets and written as the quadratic through those three
# (tnom 27 C). Between them the quadratic stays within 0.01 % of the factor.
proc pespiral::pimodel::factor {model reactance f} {
    variable temperatures
    set wl [number [expr {2.0 * acos(-1) * $f * [dict get $model L_H]}]]
    set lines {}
    foreach t $temperatures name {pespiral_cold pespiral_room pespiral_hot} {
        lappend lines ".param $name=\{1 + ([string map [list temper ($t)] $reactance])/$wl\}"
    }
    lassign $temperatures cold room hot
    set a [number [expr {$cold - $room}]]
    set b [number [expr {$hot - $room}]]
    lappend lines \
        ".param pespiral_tc2=\{((pespiral_hot/pespiral_room - 1)/$b - (pespiral_cold/pespiral_room - 1)/($a))/($b - ($a))\}" \
        ".param pespiral_tc1=\{(pespiral_cold/pespiral_room - 1)/($a) - pespiral_tc2*($a)\}"
    return $lines
}

# An inductor of DC value l scaled by that factor
proc pespiral::pimodel::inductor {name a b l} {
    return "$name $a $b \{[number $l]*pespiral_room\} tc1=\{pespiral_tc1\} tc2=\{pespiral_tc2\}"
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
        "* K, Cs, Cox, Csub and Rsub stay fixed over corners and temperature. The met5 and met4 line" \
        "* resistances follow the kit's sheet parameters with its tc1, tc2 and tref at the bench" \
        "* temperature. The eddy resistance is a sum over the modes of each strip's cross-section, each" \
        "* scaling as the sheet conductance k well below its own corner, which moves as 1/k. L is its DC" \
        "* value less what the screening takes off at f0, following k. Series R and L hold at f0 only."]
}

# Two-port pi model between P and N, substrate node SUB
proc pespiral::pimodel::two_port {model name f source} {
    check $model $f
    set lines [header "two-port pi" $name $f $source]
    lappend lines ".subckt $name P N SUB" {*}[functions $f]
    lassign [resistors $model [dict get $model path] B B_0 N $f] branch reactance
    lappend lines {*}[factor $model $reactance $f] [inductor L1 P B_0 [dict get $model L_H]] {*}$branch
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
    lassign [resistors $model [dict get $p records] BP BP_0 CT $f] first reactance_p
    lassign [resistors $model [dict get $n records] BN BN_0 N $f] second reactance_n
    lappend lines {*}[factor $model "$reactance_p + $reactance_n" $f]
    lappend lines [inductor LP P BP_0 [dict get $p L_H]] {*}$first
    lappend lines [inductor LN CT BN_0 [dict get $n L_H]] {*}$second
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
