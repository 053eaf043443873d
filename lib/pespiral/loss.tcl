namespace eval pespiral::loss {
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable pi [expr {acos(-1)}]
    variable cells 8                    ;# across the half width of a strip, for its eddy modes
    variable slices 10                  ;# through each layer of a strapped stack
    variable cache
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

# SCREENING
# Eigenvalues and eigenvectors of a symmetric matrix (list of rows) by cyclic Jacobi rotations.
# Returns {values vectors}, vectors as columns: entry i of vector n is [lindex $vectors i n].
proc pespiral::loss::eigen {matrix} {
    set n [llength $matrix]
    set a $matrix
    set v {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lrepeat $n 0.0]
        lset row $i 1.0
        lappend v $row
    }
    for {set sweep 0} {$sweep < 60} {incr sweep} {
        set off 0.0
        set diagonal 0.0
        for {set i 0} {$i < $n} {incr i} {
            set diagonal [expr {$diagonal + [lindex $a $i $i] ** 2}]
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                set off [expr {$off + [lindex $a $i $j] ** 2}]
            }
        }
        if {$off <= 1e-30 * $diagonal} {
            return [list [lmap i [lsearch -all $a *] {lindex $a $i $i}] $v]
        }
        for {set p 0} {$p < $n} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $n} {incr q} {
                set apq [lindex $a $p $q]
                if {$apq == 0.0} {
                    continue
                }
                set theta [expr {([lindex $a $q $q] - [lindex $a $p $p]) / (2.0 * $apq)}]
                set t [expr {($theta >= 0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $n} {incr k} {
                    set akp [lindex $a $k $p]
                    set akq [lindex $a $k $q]
                    lset a $k $p [expr {$c * $akp - $s * $akq}]
                    lset a $k $q [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $n} {incr k} {
                    set apk [lindex $a $p $k]
                    set aqk [lindex $a $q $k]
                    lset a $p $k [expr {$c * $apk - $s * $aqk}]
                    lset a $q $k [expr {$s * $apk + $c * $aqk}]
                }
                for {set k 0} {$k < $n} {incr k} {
                    set vkp [lindex $v $k $p]
                    set vkq [lindex $v $k $q]
                    lset v $k $p [expr {$c * $vkp - $s * $vkq}]
                    lset v $k $q [expr {$s * $vkp + $c * $vkq}]
                }
            }
        }
    }
    error "loss: the eigenvalues did not converge in 60 sweeps"
}

# Modes of a resistance R (a list, per unit length) and an inductance matrix L: the pairs {tau
# weight} of L v = tau R v with v' R v = 1, where weight is (drive . v)^2. A current driven by an
# EMF j w e is then sum over the modes of (e . v) v / (1 + j w tau).
proc pespiral::loss::modes {resistance inductance drive} {
    set n [llength $resistance]
    set scale [lmap r $resistance {expr {1.0 / sqrt($r)}}]
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            lappend row [expr {[lindex $scale $i] * [lindex $inductance $i $j] * [lindex $scale $j]}]
        }
        lappend matrix $row
    }
    lassign [eigen $matrix] values vectors
    set out {}
    for {set m 0} {$m < $n} {incr m} {
        set dot 0.0
        for {set i 0} {$i < $n} {incr i} {
            set dot [expr {$dot + [lindex $drive $i] * [lindex $scale $i] * [lindex $vectors $i $m]}]
        }
        lappend out [list [lindex $values $m] [expr {$dot * $dot}]]
    }
    return $out
}

# Sum over modes {tau weight} of weight / (1 + j q), q = w tau k, as {real imaginary}
proc pespiral::loss::response {modes f k} {
    variable pi
    set re 0.0
    set im 0.0
    foreach mode $modes {
        lassign $mode tau weight
        set q [expr {2.0 * $pi * $f * $tau * $k}]
        set d [expr {1.0 + $q * $q}]
        set re [expr {$re + $weight / $d}]
        set im [expr {$im - $weight * $q / $d}]
    }
    return [list $re $im]
}

# Cells of a cross-section for the screening: across the half width right of the centre line,
# finer toward the edge where the eddy current crowds, one cell through each layer. Each cell is
# {u z width thickness sheet}, in um and ohm.
proc pespiral::loss::section {width layers tech} {
    variable cells
    set edges {}
    for {set i 0} {$i <= $cells} {incr i} {
        set s [expr {double($i) / $cells}]
        lappend edges [expr {$width / 2.0 * (0.2 * $s + 0.8 * sin(acos(-1) * $s / 2.0))}]
    }
    set out {}
    foreach layer $layers {
        set t [pespiral::tech::layer $tech $layer thickness_um]
        set z [expr {[pespiral::tech::layer $tech $layer height_um] + $t / 2.0}]
        set rsh [dict get $tech $layer rsh_nom]
        for {set i 0} {$i < $cells} {incr i} {
            set a [lindex $edges $i]
            set b [lindex $edges [expr {$i + 1}]]
            lappend out [list [expr {($a + $b) / 2.0}] $z [expr {$b - $a}] $t $rsh]
        }
    }
    return $out
}

# Eddy modes of a strip (met5) or a strapped stretch (met5 over met4, joined all along) of the
# given width, at the kit's nominal sheets at tref, in a uniform field normal to the strip. The
# induced current is odd about the centre line, so only the right half is solved, each cell
# paired with its mirror. The weights are normalised by the unscreened response (equation 7 summed
# over both layers), so they add up to 1 and the first mode carries most of it. Cached by width
# and layers, because the modes hold for every frequency and corner.
proc pespiral::loss::eddy_modes {width layers tech} {
    variable mu0
    variable pi
    variable cache
    set key [list eddy $width $layers [dict get $tech met5 rsh_nom] [dict get $tech met4 rsh_nom]]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set cells [section $width $layers $tech]
    set resistance {}
    set drive {}
    set inductance {}
    set unscreened 0.0
    foreach a $cells {
        lassign $a u z w t rsh
        set r [expr {$rsh / ($w * 1e-6)}]
        lappend resistance $r
        lappend drive [expr {$u * 1e-6}]
        set unscreened [expr {$unscreened + ($u * 1e-6) ** 2 / $r}]
        set row {}
        foreach b $cells {
            lassign $b u2 z2 w2 t2
            set near [pespiral::inductance::gmd $u $z $w $t $u2 $z2 $w2 $t2]
            set far [pespiral::inductance::gmd $u $z $w $t [expr {-$u2}] $z2 $w2 $t2]
            lappend row [expr {$mu0 / (2.0 * $pi) * log($far / $near)}]
        }
        lappend inductance $row
    }
    set out {}
    foreach mode [modes $resistance $inductance $drive] {
        lassign $mode tau weight
        if {$weight / $unscreened > 1e-6} {
            lappend out [list $tau [expr {$weight / $unscreened}]]
        }
    }
    return [set cache($key) $out]
}

# Skin effect of a strapped stretch's line current through its stack (met4, the oxide between,
# met5), with the field of the strip's own current on its top and bottom faces, at the kit's
# nominal sheets at tref. Returns the modes of the admittance, {tau weight}, and the DC figures.
# Each layer is cut into slices through its thickness. A slice's mutual inductance per unit
# length and width is mu0 (D - |z1 - z2|) / 2, where D stands for the return path far away and
# drops out of the change with frequency.
proc pespiral::loss::stack_modes {tech} {
    variable mu0
    variable cache
    variable slices
    set key [list stack [dict get $tech met5 rsh_nom] [dict get $tech met4 rsh_nom]]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set z {}
    set resistance {}
    set self {}
    foreach layer {met4 met5} {
        set t [pespiral::tech::layer $tech $layer thickness_um]
        set bottom [pespiral::tech::layer $tech $layer height_um]
        set d [expr {$t / $slices}]
        for {set i 0} {$i < $slices} {incr i} {
            lappend z [expr {($bottom + ($i + 0.5) * $d) * 1e-6}]
            lappend resistance [expr {[dict get $tech $layer rsh_nom] * $t / $d}]
            lappend self [expr {$d * 1e-6 / 3.0}]
        }
    }
    set far 1e-4
    set inductance {}
    foreach zi $z si $self {
        set row {}
        foreach zj $z {
            set gap [expr {$zi == $zj ? $si : abs($zi - $zj)}]
            lappend row [expr {$mu0 / 2.0 * ($far - $gap)}]
        }
        lappend inductance $row
    }
    set conductance 0.0
    foreach r $resistance {
        set conductance [expr {$conductance + 1.0 / $r}]
    }
    set uniform 0.0
    foreach ri $resistance row $inductance {
        foreach rj $resistance m $row {
            set uniform [expr {$uniform + $m / ($ri * $rj * $conductance ** 2)}]
        }
    }
    set drive [lrepeat [llength $z] 1.0]
    set out [list [modes $resistance $inductance $drive] [expr {1.0 / $conductance}] $uniform]
    return [set cache($key) $out]
}

# Change of a strapped stretch's line impedance over its DC value, relative to that value, at f
# and the nominal sheets: {resistance reactance}. At a corner the excess is taken as this one
# times k^2, k the stack's sheet conductance over the nominal one, which is the first term of its
# expansion in the conductivity.
proc pespiral::loss::stack_excess {tech f} {
    variable pi
    lassign [stack_modes $tech] modes rdc uniform
    lassign [response $modes $f 1.0] re im
    set norm [expr {$re * $re + $im * $im}]
    set w [expr {2.0 * $pi * $f}]
    set r [expr {$re / $norm - $rdc}]
    set x [expr {-$im / $norm - $w * $uniform}]
    return [list [expr {$r / $rdc}] [expr {$x / $rdc}]]
}

# Ratio of a section's sheet conductance at a corner and temperature to the nominal one at tref:
# met5 alone, or met5 and met4 in parallel under a strap
proc pespiral::loss::conductance_ratio {tech layers corner temp} {
    set now 0.0
    set nominal 0.0
    foreach layer $layers {
        set now [expr {$now + 1.0 / [sheet $tech $layer $corner $temp]}]
        set nominal [expr {$nominal + 1.0 / [dict get $tech $layer rsh_nom]}]
    }
    return [expr {$now / $nominal}]
}

# Eddy impedance {resistance reactance} in ohm of parts whose unscreened loss (equation 7, first
# of each part) is given at f and the nominal sheets at tref. At a corner the unscreened loss
# scales as the sheet conductance k, and the eddy current's own inductance screens it mode by mode
# of the strip's cross-section, each mode's time constant scaling as k too. The same modes give
# the reactance that the screening takes off L.
proc pespiral::loss::eddy_impedance {parts layers tech f corner temp} {
    set k [conductance_ratio $tech $layers $corner $temp]
    set r 0.0
    set x 0.0
    foreach part $parts {
        lassign $part unscreened - width
        lassign [response [eddy_modes $width $layers $tech] $f $k] re im
        set r [expr {$r + $unscreened * $k * $re}]
        set x [expr {$x + $unscreened * $k * $im}]
    }
    return [list $r $x]
}

# Eddy resistance of records on one layer with no strap under them, in ohm
proc pespiral::loss::eddy {geometry records tech f corner temp {layer met5} {all {}}} {
    set parts [eddy_parts $geometry $records $tech $f nom [dict get $tech $layer tref] $layer $all]
    return [lindex [eddy_impedance $parts $layer $tech $f $corner $temp] 0]
}
