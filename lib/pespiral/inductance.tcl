namespace eval pespiral::inductance {
    # mu0 / 4 pi in nH per um
    variable k 1e-4
    # Gauss-Legendre points through the thickness, for the mean distance between unlike sections
    variable gauss {-0.7745966692414834 0.5555555555555556 0.0 0.8888888888888888 0.7745966692414834 0.5555555555555556}
    variable distances
}

# Self-inductance of a straight bar (Greenhouse, after Grover), lengths in um, result in nH
proc pespiral::inductance::bar {length width thickness} {
    variable k
    set wt [expr {$width + $thickness}]
    return [expr {2.0 * $k * $length * (log(2.0 * $length / $wt) + 0.50049 + $wt / (3.0 * $length))}]
}

# Mutual inductance of two parallel filaments along one axis, [a1, a2] and [b1, b2], at distance d
proc pespiral::inductance::filaments {a1 a2 b1 b2 d} {
    variable k
    set sum 0.0
    foreach {x sign} [list [expr {$a2 - $b1}] 1 [expr {$a1 - $b1}] -1 [expr {$a2 - $b2}] -1 \
            [expr {$a1 - $b2}] 1] {
        set r [expr {abs(double($x)) / $d}]
        set sum [expr {$sum + $sign * (abs($x) * log($r + sqrt($r * $r + 1.0)) - hypot($x, $d))}]
    }
    return [expr {$k * $sum}]
}

# Geometric mean distance between two rectangular cross-sections, given by their centres
# (transverse u, height z), widths and thicknesses
proc pespiral::inductance::gmd {u1 z1 w1 t1 u2 z2 w2 t2} {
    variable gauss
    set d [expr {hypot($u2 - $u1, $z2 - $z1)}]

    # Same layer side by side: Greenhouse's series in d / w
    if {abs($z2 - $z1) < 1e-9 && abs($w2 - $w1) < 1e-9 && abs($t2 - $t1) < 1e-9} {
        if {$d < 1e-9} {
            return [expr {0.2235 * ($w1 + $t1)}]
        }
        if {$d >= $w1} {
            set r [expr {($d / $w1) ** 2}]
            return [expr {exp(log($d) - 1.0 / (12.0 * $r) - 1.0 / (60.0 * $r ** 2)
                - 1.0 / (168.0 * $r ** 3) - 1.0 / (360.0 * $r ** 4) - 1.0 / (660.0 * $r ** 5))}]
        }
    }

    # Otherwise the mean of ln r, exact across the two widths and by Gauss points through the
    # thicknesses, so that sections which overlap in plan give no zero distance
    set a1 [expr {$u1 - $w1 / 2.0}]
    set a2 [expr {$u1 + $w1 / 2.0}]
    set b1 [expr {$u2 - $w2 / 2.0}]
    set b2 [expr {$u2 + $w2 / 2.0}]
    set sum 0.0
    foreach {pa wa} $gauss {
        foreach {pb wb} $gauss {
            set h [expr {($z2 + $pb * $t2 / 2.0) - ($z1 + $pa * $t1 / 2.0)}]
            set mean [expr {([strip [expr {$a2 - $b1}] $h] - [strip [expr {$a1 - $b1}] $h]
                - [strip [expr {$a2 - $b2}] $h] + [strip [expr {$a1 - $b2}] $h]) / ($w1 * $w2)}]
            set sum [expr {$sum + $wa * $wb / 4.0 * $mean}]
        }
    }
    return [expr {exp($sum)}]
}

# Second antiderivative in s of ln sqrt(s^2 + h^2)
proc pespiral::inductance::strip {s h} {
    set s [expr {double($s)}]
    set h [expr {abs(double($h))}]
    if {$h < 1e-12} {
        return [expr {$s == 0 ? 0.0 : 0.5 * ($s * $s * log(abs($s)) - 1.5 * $s * $s)}]
    }
    set r2 [expr {$s * $s + $h * $h}]
    return [expr {0.5 * (0.5 * ($s * $s - $h * $h) * log($r2) - 1.5 * $s * $s + 2.0 * $h * $s * atan($s / $h))}]
}

# One path segment as {axis sign along-start along-end transverse z width thickness weight}, the
# weight being its share of the current
proc pespiral::inductance::bar_of {record tech {weight 1.0}} {
    lassign $record - - layer width x1 y1 x2 y2 dir
    set t [pespiral::tech::layer $tech $layer thickness_um]
    set z [expr {[pespiral::tech::layer $tech $layer height_um] + $t / 2.0}]
    if {$dir in {+x -x}} {
        return [list x [expr {$dir eq "+x" ? 1 : -1}] [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] \
            $y1 $z $width $t $weight]
    }
    return [list y [expr {$dir eq "+y" ? 1 : -1}] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] \
        $x1 $z $width $t $weight]
}

# The strap records of a geometry, if any
proc pespiral::inductance::straps {geometry} {
    return [lsearch -all -inline -index 0 [dict get $geometry records] strap]
}

# Bars of some path records. A stretch with a strap under it is met5 and met4 joined along it, so
# it is two bars, each carrying its layer's share of the current by sheet conductance at the
# typical corner (nom, 27 C). The share moves by under 1 % of itself over the corners, and L by
# under 0.03 %.
proc pespiral::inductance::bars {records straps tech} {
    lassign [pespiral::quality::strapping [dict create records [concat $records $straps]] $records] \
        bare strapped
    set out [lmap record $bare {bar_of $record $tech}]
    if {$strapped eq {}} {
        return $out
    }
    set g5 [expr {1.0 / [pespiral::loss::sheet $tech met5 nom 27]}]
    set g4 [expr {1.0 / [pespiral::loss::sheet $tech met4 nom 27]}]
    foreach record $strapped {
        lappend out [bar_of $record $tech [expr {$g5 / ($g5 + $g4)}]] \
            [bar_of [lreplace $record 2 2 met4] $tech [expr {$g4 / ($g5 + $g4)}]]
    }
    return $out
}

# Mutual inductance of two bars on one axis, in nH, without their signs and weights
proc pespiral::inductance::pair {first second} {
    variable distances
    lassign $first - - a1 a2 u z w t
    lassign $second - - b1 b2 u2 z2 w2 t2
    set key [list [expr {abs($u2 - $u)}] [expr {$z2 - $z}] $w $t $w2 $t2]
    if {![info exists distances($key)]} {
        set distances($key) [gmd $u $z $w $t $u2 $z2 $w2 $t2]
    }
    return [filaments $a1 $a2 $b1 $b2 $distances($key)]
}

# Inductance of the path from P to N: the self terms, and the mutual terms of every pair of
# parallel bars with the sign of their two currents and their shares. Perpendicular bars do not
# couple.
proc pespiral::inductance::total {geometry tech} {
    set bars [bars [pespiral::geometry::path $geometry] [straps $geometry] $tech]
    if {$bars eq {}} {
        error "inductance: the geometry has no path segments"
    }
    set self 0.0
    set aiding 0.0
    set opposing 0.0
    set count [llength $bars]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $bars $i]
        lassign $first axis sign a1 a2 u z w t share
        set self [expr {$self + $share * $share * [bar [expr {$a2 - $a1}] $w $t]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set second [lindex $bars $j]
            if {[lindex $second 0] ne $axis} {
                continue
            }
            set m [expr {2.0 * $sign * [lindex $second 1] * $share * [lindex $second 8] * [pair $first $second]}]
            if {$m >= 0} {
                set aiding [expr {$aiding + $m}]
            } else {
                set opposing [expr {$opposing + $m}]
            }
        }
    }
    return [dict create L_nH [expr {$self + $aiding + $opposing}] self_nH $self \
        aiding_nH $aiding opposing_nH $opposing segments [llength [pespiral::geometry::path $geometry]]]
}

# Mutual inductance in nH between two sets of path records, each with its own direction of current
proc pespiral::inductance::between {first second tech {straps {}}} {
    set mutual 0.0
    set others [bars $second $straps $tech]
    foreach one [bars $first $straps $tech] {
        foreach other $others {
            if {[lindex $other 0] ne [lindex $one 0]} {
                continue
            }
            set mutual [expr {$mutual + [lindex $one 1] * [lindex $other 1] * [lindex $one 8] \
                * [lindex $other 8] * [pair $one $other]}]
        }
    }
    return $mutual
}

# Modified Wheeler estimate for a square spiral (Mohan's K1 2.34, K2 2.75), in nH
proc pespiral::inductance::wheeler {turns outer inner} {
    set mu0 [expr {4e-7 * acos(-1)}]
    set average [expr {($outer + $inner) / 2.0 * 1e-6}]
    set fill [expr {($outer - $inner) / double($outer + $inner)}]
    return [expr {2.34 * $mu0 * $turns * $turns * $average / (1.0 + 2.75 * $fill) * 1e9}]
}
