namespace eval pespiral::inductance {
    # mu0 / 4 pi in nH per um
    variable k 1e-4
    # Gauss-Legendre points through the thickness, for the mean distance between unlike sections
    variable gauss {-0.7745966692414834 0.5555555555555556 0.0 0.8888888888888888 0.7745966692414834 0.5555555555555556}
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

# One path segment as {axis sign along-start along-end transverse z width thickness}
proc pespiral::inductance::bar_of {record tech} {
    lassign $record - - layer width x1 y1 x2 y2 dir
    set t [pespiral::tech::layer $tech $layer thickness_um]
    set z [expr {[pespiral::tech::layer $tech $layer height_um] + $t / 2.0}]
    if {$dir in {+x -x}} {
        return [list x [expr {$dir eq "+x" ? 1 : -1}] [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] \
            $y1 $z $width $t]
    }
    return [list y [expr {$dir eq "+y" ? 1 : -1}] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] \
        $x1 $z $width $t]
}

# Inductance of the path from P to N: the self terms, and the mutual terms of every pair of
# parallel segments with the sign of their two currents. Perpendicular segments do not couple.
proc pespiral::inductance::total {geometry tech} {
    set bars [lmap record [pespiral::geometry::path $geometry] {bar_of $record $tech}]
    if {$bars eq {}} {
        error "inductance: the geometry has no path segments"
    }
    set self 0.0
    set aiding 0.0
    set opposing 0.0
    set count [llength $bars]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $bars $i] axis sign a1 a2 u z w t
        set self [expr {$self + [bar [expr {$a2 - $a1}] $w $t]}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $bars $j] axis2 sign2 b1 b2 u2 z2 w2 t2
            if {$axis2 ne $axis} {
                continue
            }
            set d [gmd $u $z $w $t $u2 $z2 $w2 $t2]
            set m [expr {2.0 * $sign * $sign2 * [filaments $a1 $a2 $b1 $b2 $d]}]
            if {$m >= 0} {
                set aiding [expr {$aiding + $m}]
            } else {
                set opposing [expr {$opposing + $m}]
            }
        }
    }
    return [dict create L_nH [expr {$self + $aiding + $opposing}] self_nH $self \
        aiding_nH $aiding opposing_nH $opposing segments $count]
}

# Mutual inductance in nH between two sets of path records, each with its own direction of current
proc pespiral::inductance::between {first second tech} {
    set mutual 0.0
    foreach record $first {
        lassign [bar_of $record $tech] axis sign a1 a2 u z w t
        foreach other $second {
            lassign [bar_of $other $tech] axis2 sign2 b1 b2 u2 z2 w2 t2
            if {$axis2 ne $axis} {
                continue
            }
            set d [gmd $u $z $w $t $u2 $z2 $w2 $t2]
            set mutual [expr {$mutual + $sign * $sign2 * [filaments $a1 $a2 $b1 $b2 $d]}]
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
