namespace eval pespiral::loss {
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable pi [expr {acos(-1)}]
}

# Sheet resistance of met5 or met4 at a resistor corner (nom, high, low) and temperature in C
proc pespiral::loss::sheet {tech layer corner temp} {
    if {![dict exists $tech $layer rsh_$corner]} {
        error "loss: no sheet resistance of $layer at corner '$corner'"
    }
    set figures [dict get $tech $layer]
    set dt [expr {$temp - [dict get $figures tref]}]
    return [expr {[dict get $figures rsh_$corner] * (1.0 + [dict get $figures tc1] * $dt
        + [dict get $figures tc2] * $dt * $dt)}]
}

# Re Z of a strip over its DC resistance, from the impedance of equations 5 and 6:
# with x = t / 2d this is x (sinh 2x + sin 2x) / (cosh 2x - cos 2x)
proc pespiral::loss::skin {thickness_um rho f} {
    variable mu0
    variable pi
    if {$f < 0 || $rho <= 0} {
        error "loss: skin factor needs f >= 0 and rho > 0"
    }
    if {$f == 0} {
        return 1.0
    }
    set depth [expr {sqrt(2.0 * $rho / (2.0 * $pi * $f * $mu0))}]
    set x [expr {$thickness_um * 1e-6 / (2.0 * $depth)}]

    # The closed form cancels badly at small x, where its series is exact to double precision
    if {$x < 1e-2} {
        return [expr {1.0 + 4.0 * $x ** 4 / 45.0}]
    }
    set y [expr {2.0 * $x}]
    return [expr {$x * (sinh($y) + sin($y)) / (cosh($y) - cos($y))}]
}

# Squares of each layer along the centre line of a set of path records
proc pespiral::loss::squares {records} {
    set out {met5 0.0 met4 0.0}
    foreach record $records {
        lassign $record - - layer width x1 y1 x2 y2
        if {![dict exists $out $layer]} {
            error "loss: path segment on unknown layer $layer"
        }
        dict set out $layer [expr {[dict get $out $layer] + (abs($x2 - $x1) + abs($y2 - $y1)) / $width}]
    }
    return $out
}

# Line resistance in ohm, both layers, at frequency f in Hz
proc pespiral::loss::line {records tech f corner temp} {
    set total 0.0
    dict for {layer count} [squares $records] {
        set rsh [sheet $tech $layer $corner $temp]
        set t [pespiral::tech::layer $tech $layer thickness_um]
        set total [expr {$total + $count * $rsh * [skin $t [expr {$rsh * $t * 1e-6}] $f]}]
    }
    return $total
}

# Turns of the met5 winding for the eddy sum: for each coil, a list of {d_um area_um2 width_um turn}
# in order from the innermost. d is the distance of the turn's sides from the coil's centre, which
# is l/8 for a whole square turn (equations 10 to 12) and stays right for a half turn.
proc pespiral::loss::turns {geometry records {layer met5}} {
    set params [dict get $geometry params]
    set shape [dict get $params shape]
    set centres {w1 0.0}
    if {$shape eq "pair"} {
        set shift [expr {[dict get $params outer] / 2.0 + [dict get $params distance] / 2.0}]
        set centres [list w1 [expr {-$shift}] w2 $shift]
    }
    foreach record $records {
        lassign $record - - on width x1 y1 x2 y2 dir turn piece
        if {$on ne $layer} {
            continue
        }
        set coil [expr {$shape eq "pair" ? $piece : "w1"}]
        if {![dict exists $centres $coil]} {
            error "loss: segment of unknown coil '$coil'"
        }
        set cx [dict get $centres $coil]
        set distance [expr {$dir in {+x -x} ? abs($y1) : abs($x1 - $cx)}]
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        set key [list $coil $turn]
        if {![info exists d($key)] || $distance > $d($key)} {
            set d($key) $distance
        }
        set volume($key) [expr {([info exists volume($key)] ? $volume($key) : 0.0) + $length * $width}]
        set w($key) $width
    }
    set out {}
    foreach key [lsort [array names d]] {
        lassign $key coil turn
        dict lappend out $coil [list $d($key) $volume($key) $w($key) $turn]
    }
    dict for {coil list} $out {
        dict set out $coil [lsort -real -index 0 $list]
    }
    return $out
}

# Field at turn n for 1 A, in T (equations 9 to 12), d in um
proc pespiral::loss::field {ds n} {
    variable mu0
    variable pi
    set scale [expr {$mu0 / (4.0 * $pi) * 1e6}]
    set dn [lindex $ds $n]
    set b [expr {(sqrt(5.0) / 2.0 + sqrt(2.0) / 4.0) / $dn}]
    for {set k 0} {$k < [llength $ds]} {incr k} {
        set dk [lindex $ds $k]
        if {$k < $n} {
            set b [expr {$b - hypot($dk, $dn - $dk) / ($dk * ($dn - $dk))
                + hypot($dk, $dn + $dk) / ($dk * ($dn + $dk)) + sqrt(2.0) * $dn / ($dn ** 2 - $dk ** 2)
                - hypot($dn - $dk, $dn + $dk) / ($dn ** 2 - $dk ** 2)}]
        } elseif {$k > $n} {
            set b [expr {$b + hypot($dk, $dk - $dn) / ($dk * ($dk - $dn))
                + hypot($dk, $dk + $dn) / ($dk * ($dk + $dn)) + sqrt(2.0) * $dn / ($dk ** 2 - $dn ** 2)
                + hypot($dk - $dn, $dk + $dn) / ($dk ** 2 - $dn ** 2)}]
        }
    }
    return [expr {$scale * $b}]
}

# Frequency at which a strip's eddy loop is as reactive as it is resistive. The eddy current of
# equation 7 runs along the strip, one way on each side of its centre line, with a sheet density
# that rises linearly across the width w. That loop has a resistance of w^3 / (12 sigma t) and an
# inductance of mu0 w^4 / (32 pi) per unit length (the double integral of x x' ln|x - x'| over the
# width is -w^4 / 16), so fc = 4 rho / (3 mu0 t w).
proc pespiral::loss::corner_frequency {width_um thickness_um rho} {
    variable mu0
    if {$width_um <= 0 || $thickness_um <= 0 || $rho <= 0} {
        error "loss: eddy corner needs a positive width, thickness and rho"
    }
    return [expr {4.0 * $rho / (3.0 * $mu0 * $thickness_um * 1e-6 * $width_um * 1e-6)}]
}

# Parts of the eddy resistance, one for each width of turn on the layer (met5, or met4 where a
# strap runs under the turns), as {r fc width}: r is equations 7 and 8 at f, fc the corner frequency
# of that width. Equation 7 gives the mean power for a field of peak B, so with B from a current of
# amplitude I the resistance is 2 Pa / I^2. The field at each turn comes from the distances of every
# turn among all (the whole path, by default the records themselves), so that a part of the path,
# such as its strapped stretches, takes the field of the whole winding.
proc pespiral::loss::eddy_parts {geometry records tech f corner temp {layer met5} {all {}}} {
    variable pi
    if {$all eq {}} {
        set all $records
    }
    set rsh [sheet $tech $layer $corner $temp]
    set t [pespiral::tech::layer $tech $layer thickness_um]
    set rho [expr {$rsh * $t * 1e-6}]
    set whole [turns $geometry $all met5]
    set own [turns $geometry $records $layer]
    if {[dict size $whole] == 0} {
        set whole $own
    }
    set parts {}
    dict for {coil list} $whole {
        set ds [lmap item $list {lindex $item 0}]
        set volumes {}
        if {[dict exists $own $coil]} {
            foreach item [dict get $own $coil] {
                dict set volumes [lindex $item 3] [lrange $item 1 2]
            }
        }
        for {set n 0} {$n < [llength $list]} {incr n} {
            lassign [lindex $list $n] dn - - turn
            if {$dn <= 0} {
                error "loss: turn $n of coil $coil has no distance from the centre"
            }
            if {![dict exists $volumes $turn]} {
                continue
            }
            lassign [dict get $volumes $turn] area width
            set b [field $ds $n]
            set volume [expr {$area * $t * 1e-18}]
            set power [expr {($pi * $width * 1e-6 * $f * $b) ** 2 / (6.0 * $rho) * $volume}]
            set key [format %.6f $width]
            dict set parts $key [expr {([dict exists $parts $key] ? [dict get $parts $key] : 0.0) + 2.0 * $power}]
        }
    }
    set out {}
    dict for {width r} $parts {
        lappend out [list $r [corner_frequency $width $t $rho] $width]
    }
    return $out
}

# Eddy resistance of the winding in ohm. Equation 7 holds while the eddy current is set by the
# strip's resistance alone. Near fc the loop's own inductance holds the current back, so each part
# is divided by 1 + (f / fc)^2, the response of a loop of that resistance and inductance.
proc pespiral::loss::eddy {geometry records tech f corner temp {layer met5} {all {}}} {
    set total 0.0
    foreach part [eddy_parts $geometry $records $tech $f $corner $temp $layer $all] {
        lassign $part r fc
        set total [expr {$total + $r / (1.0 + ($f / $fc) ** 2)}]
    }
    return $total
}
