namespace eval pespiral::quality {}

# Where the path is cut into two halves: the centre tap of a symmetric spiral, or the middle of the
# link between the coils of a series pair
proc pespiral::quality::cut {geometry} {
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] ne "seg"} {
            continue
        }
        if {[lindex $record 1] eq "tap"} {
            return [lrange $record 4 5]
        }
        if {[lindex $record 10] eq "link"} {
            lassign [lrange $record 4 7] x1 y1 x2 y2
            return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    error "quality: the geometry has no centre tap"
}

# Path records cut into the half from P and the half to N
proc pespiral::quality::halves {geometry} {
    set tap [cut $geometry]
    lassign $tap x0 y0
    set first {}
    set second {}
    set found 0
    foreach record [pespiral::geometry::path $geometry] {
        if {$found} {
            lappend second $record
            continue
        }
        lassign [lrange $record 4 7] x1 y1 x2 y2
        set on [expr {min($x1, $x2) <= $x0 && $x0 <= max($x1, $x2) && min($y1, $y2) <= $y0 && $y0 <= max($y1, $y2)}]
        if {!$on} {
            lappend first $record
        } elseif {$x1 == $x0 && $y1 == $y0} {
            lappend second $record
            set found 1
        } elseif {$x2 == $x0 && $y2 == $y0} {
            lappend first $record
            set found 1
        } else {
            lappend first [lreplace $record 6 7 [pespiral::geometry::fmt $x0] [pespiral::geometry::fmt $y0]]
            lappend second [lreplace $record 4 5 [pespiral::geometry::fmt $x0] [pespiral::geometry::fmt $y0]]
            set found 1
        }
    }
    if {!$found || $second eq {}} {
        error "quality: the centre tap at ($x0, $y0) is not on the path"
    }
    return [list $first $second]
}

# STRAP
# Path records cut where a strap of the geometry runs under them, as {bare strapped}: each met5
# wire record is split along its centre line into the stretches that lie inside a strap's
# rectangle and those that do not. Without strap records every record is bare.
proc pespiral::quality::strapping {geometry records} {
    set straps {}
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] eq "strap"} {
            lappend straps [lrange $record 2 5]
        }
    }
    if {$straps eq {}} {
        return [list $records {}]
    }
    set bare {}
    set strapped {}
    foreach record $records {
        lassign $record - kind layer width x1 y1 x2 y2 dir
        if {$kind ne "wire" || $layer ne "met5"} {
            lappend bare $record
            continue
        }
        set along [expr {$dir in {+x -x} ? "x" : "y"}]
        set c [expr {$along eq "x" ? $y1 : $x1}]
        set a [expr {$along eq "x" ? min($x1, $x2) : min($y1, $y2)}]
        set b [expr {$along eq "x" ? max($x1, $x2) : max($y1, $y2)}]
        set covered {}
        foreach box $straps {
            lassign $box sx1 sy1 sx2 sy2
            lassign [expr {$along eq "x" ? [list $sy1 $sy2 $sx1 $sx2] : [list $sx1 $sx2 $sy1 $sy2]}] k1 k2 lo hi
            if {$k1 < $c && $c < $k2 && $hi > $a && $lo < $b} {
                lappend covered [list [expr {max($lo, $a)}] [expr {min($hi, $b)}]]
            }
        }
        # The union of the covered stretches, and the gaps between them
        set reach $a
        foreach interval [lsort -real -index 0 $covered] {
            lassign $interval lo hi
            if {$hi <= $reach} {
                continue
            }
            if {$lo > $reach + 1e-9} {
                lappend bare [piece $record $along $c $reach $lo]
            }
            lappend strapped [piece $record $along $c [expr {max($lo, $reach)}] $hi]
            set reach $hi
        }
        if {$b > $reach + 1e-9} {
            lappend bare [piece $record $along $c $reach $b]
        }
    }
    return [list $bare $strapped]
}

# A record cut to the stretch lo to hi of its centre line, keeping its sense
proc pespiral::quality::piece {record along c lo hi} {
    set sense [string index [lindex $record 8] 0]
    lassign [expr {$sense eq "+" ? [list $lo $hi] : [list $hi $lo]}] p q
    set ends [expr {$along eq "x" ? [list $p $c $q $c] : [list $c $p $c $q]}]
    return [lreplace $record 4 7 {*}[lmap v $ends {pespiral::geometry::fmt $v}]]
}

# Records moved to another layer: a strap's stretch as the met4 under it
proc pespiral::quality::relabel {records layer} {
    return [lmap record $records {lreplace $record 2 2 $layer}]
}

# The records as the substrate or shield sees them: a strapped stretch faces it with the area of
# met4, and with the fringe of both met4's and met5's edges, met5's edges being marked kind edge
# so that they add no area
proc pespiral::quality::facing {geometry records} {
    lassign [strapping $geometry $records] bare strapped
    return [concat $bare [relabel $strapped met4] [lmap record $strapped {lreplace $record 1 1 edge}]]
}

# Whether the geometry has a shield under it
proc pespiral::quality::shielded {geometry} {
    return [expr {[lsearch -exact -index 0 [dict get $geometry records] shield] >= 0}]
}

# Every figure of the spiral that does not depend on frequency, corner or temperature. A strap
# (strap records in the geometry) puts met4 in parallel with the turns above it and brings the
# facing layer down to met4; a shield (shield records) puts the grounded li1 strips in place of the
# substrate path.
proc pespiral::quality::prepare {geometry tech {substrate {}}} {
    set path [pespiral::geometry::path $geometry]
    set inductance [pespiral::inductance::total $geometry $tech]
    set model [dict create geometry $geometry tech $tech path $path \
        L_H [expr {[dict get $inductance L_nH] * 1e-9}]]
    dict set model losses [losses $geometry $path $tech $path]
    set shield [shielded $geometry]
    set facing [facing $geometry $path]
    set model [dict merge $model [shunt $geometry $facing $facing $tech $substrate $shield]]
    # A symmetric spiral's turns couple through the crossings' overlap and fringe and the sidewalls
    # of neighbouring turns, each weighted across P and N by the energy method. The square spiral
    # and the series pair keep equation 4, the crossings' overlap at full weight, as the reference
    # and its tables have it.
    set overlaps [pespiral::parasitics::overlaps $geometry $tech]
    dict set model cs_F [dict get $overlaps cs_F]
    if {[dict get $geometry params shape] eq "symmetric"} {
        set coupling [pespiral::parasitics::coupling $geometry $tech]
        dict set model cs_F [dict get $coupling across_F]
        dict set model coupling_F [dict get $coupling raw_F]
    }
    if {[dict get $geometry params shape] ni {symmetric pair}} {
        return $model
    }

    # Halves, their coupling and the share of each shunt branch
    lassign [halves $geometry] first second
    set straps [pespiral::inductance::straps $geometry]
    set la [dict get [pespiral::inductance::total [dict create records [concat $first $straps]] $tech] L_nH]
    set lb [dict get [pespiral::inductance::total [dict create records [concat $second $straps]] $tech] L_nH]
    set m [pespiral::inductance::between $first $second $tech $straps]
    set tap {P 0.0 N 0.0}
    foreach part [dict get $overlaps tap] {
        lassign $part c record
        set side [expr {[lsearch -exact $second $record] >= 0 ? "N" : "P"}]
        dict set tap $side [expr {[dict get $tap $side] + $c / 2.0}]
    }
    # Both models take L from the path cut at the tap, where Greenhouse's sum is 0.4 pH above that
    # of the uncut path, so that the pi and the three-port model agree exactly
    dict set model L_H [expr {($la + $lb + 2.0 * $m) * 1e-9}]
    dict set model halves [dict create \
        P [dict merge [dict create records $first L_H [expr {$la * 1e-9}] \
            losses [losses $geometry $first $tech $path]] \
            [shunt $geometry [facing $geometry $first] $facing $tech $substrate $shield]] \
        N [dict merge [dict create records $second L_H [expr {$lb * 1e-9}] \
            losses [losses $geometry $second $tech $path]] \
            [shunt $geometry [facing $geometry $second] $facing $tech $substrate $shield]] \
        M_H [expr {$m * 1e-9}] K [expr {$m / sqrt($la * $lb)}] tap_F $tap]
    return $model
}

# The model on another substrate: only the pi model's shunt branch, which the report's sweep
# covers, is worked out again
proc pespiral::quality::with_substrate {model substrate} {
    set geometry [dict get $model geometry]
    set facing [facing $geometry [dict get $model path]]
    return [dict merge $model [shunt $geometry $facing $facing [dict get $model tech] $substrate \
        [shielded $geometry]]]
}

# Cox, Csub and Rsub of some records: to the substrate, or to the shield
proc pespiral::quality::shunt {geometry records all tech substrate shield} {
    if {$shield} {
        return [pespiral::parasitics::shield $geometry $records $all $tech]
    }
    return [pespiral::parasitics::substrate $records $all $tech $substrate]
}

# LOSS
# What the series impedance of some path records needs that does not change with frequency or
# corner: the bare and strapped stretches, and the unscreened eddy loss (equation 7) of each width
# at 1 GHz and the kit's nominal sheets at tref, for met5 alone and for the strapped stretches
# (met5 and the met4 under it, in parallel). The field at each turn is that of the whole path.
proc pespiral::quality::losses {geometry records tech all} {
    lassign [strapping $geometry $records] bare strapped
    set out [dict create bare $bare strapped $strapped \
        squares [dict get [pespiral::loss::squares $strapped] met5]]
    set bare_parts [pespiral::loss::eddy_parts $geometry $bare $tech 1e9 nom \
        [dict get $tech met5 tref] met5 $all]
    dict set out eddy_bare [lmap part $bare_parts {lreplace $part 1 1 -}]
    set sums {}
    if {$strapped ne {}} {
        foreach layer {met5 met4} part_records [list $strapped [relabel $strapped met4]] {
            foreach part [pespiral::loss::eddy_parts $geometry $part_records $tech 1e9 nom \
                    [dict get $tech $layer tref] $layer $all] {
                lassign $part r - width
                dict set sums $width [expr {([dict exists $sums $width] ? [dict get $sums $width] : 0.0) + $r}]
            }
        }
    }
    dict set out eddy_strapped [lmap {width r} $sums {list $r - $width}]
    return $out
}

# Series impedance of some path records at f, corner and temperature, as {line eddy reactance}
# in ohm. The bare stretches take each layer's line resistance with its skin factor. A strapped
# stretch is met5 and met4 in parallel, its skin taken through the whole stack. The eddy loss of
# each part is screened mode by mode of its cross-section (met5 alone, or met5 over met4), and
# the reactance is what the screening and the stack's skin take off L.
proc pespiral::quality::impedance {model records f corner temp} {
    set tech [dict get $model tech]
    set data [loss_data $model $records]
    set line [pespiral::loss::line [dict get $data bare] $tech $f $corner $temp]
    set scale [expr {$f / 1e9}]
    set parts [lmap part [dict get $data eddy_bare] {lreplace $part 0 0 [expr {[lindex $part 0] * $scale ** 2}]}]
    lassign [pespiral::loss::eddy_impedance $parts met5 $tech $f $corner $temp] eddy reactance
    if {[dict get $data strapped] ne {}} {
        set five [pespiral::loss::sheet $tech met5 $corner $temp]
        set four [pespiral::loss::sheet $tech met4 $corner $temp]
        set dc [expr {[dict get $data squares] * $five * $four / ($five + $four)}]
        set k [pespiral::loss::conductance_ratio $tech {met5 met4} $corner $temp]
        lassign [pespiral::loss::stack_excess $tech $f] excess excess_x
        set line [expr {$line + $dc * (1.0 + $excess * $k * $k)}]
        set parts [lmap part [dict get $data eddy_strapped] {lreplace $part 0 0 [expr {[lindex $part 0] * $scale ** 2}]}]
        lassign [pespiral::loss::eddy_impedance $parts {met5 met4} $tech $f $corner $temp] r x
        set eddy [expr {$eddy + $r}]
        set reactance [expr {$reactance + $x + $dc * $excess_x * $k * $k}]
    }
    return [list $line $eddy $reactance]
}

# The loss data of the model's path or of one of its halves, or worked out for other records
proc pespiral::quality::loss_data {model records} {
    if {$records eq [dict get $model path]} {
        return [dict get $model losses]
    }
    if {[dict exists $model halves]} {
        foreach side {P N} {
            if {$records eq [dict get $model halves $side records]} {
                return [dict get $model halves $side losses]
            }
        }
    }
    return [losses [dict get $model geometry] $records [dict get $model tech] [dict get $model path]]
}

# Series resistance of some path records, as {line eddy}
proc pespiral::quality::series {model records f corner temp} {
    return [lrange [impedance $model $records $f $corner $temp] 0 1]
}

# L of the path at f, corner and temperature: its DC value less what the eddy current's screening
# and the strapped stack's skin take off
proc pespiral::quality::inductance {model f corner temp} {
    if {$f <= 0} {
        return [dict get $model L_H]
    }
    set x [lindex [impedance $model [dict get $model path] $f $corner $temp] 2]
    return [expr {[dict get $model L_H] + $x / (2.0 * acos(-1) * $f)}]
}

# Q with port 2 grounded (equations 13 to 15). Yue's pi model puts half of Cox and Csub and twice
# Rsub at each port, so those are the values in Rp and Cp.
proc pespiral::quality::at {model f corner temp} {
    if {$f <= 0} {
        error "quality: frequency must be positive, got $f"
    }
    lassign [impedance $model [dict get $model path] $f $corner $temp] line eddy reactance
    set rs [expr {$line + $eddy}]
    set l [expr {[dict get $model L_H] + $reactance / (2.0 * acos(-1) * $f)}]
    set cox [expr {[dict get $model cox_F] / 2.0}]
    set csub [expr {[dict get $model csub_F] / 2.0}]
    set rsub [expr {[dict get $model rsub_ohm] * 2.0}]
    set cs [dict get $model cs_F]
    set w [expr {2.0 * acos(-1) * $f}]
    set rp [expr {1.0 / ($w ** 2 * $cox ** 2 * $rsub) + $rsub * ($cox + $csub) ** 2 / $cox ** 2}]
    set cp [expr {$cox * (1.0 + $w ** 2 * ($cox + $csub) * $csub * $rsub ** 2)
        / (1.0 + $w ** 2 * ($cox + $csub) ** 2 * $rsub ** 2)}]
    set ratio [expr {$w * $l / $rs}]
    set q [expr {$ratio * $rp / ($rp + (1.0 + $ratio ** 2) * $rs)
        * (1.0 - ($cp + $cs) * ($w ** 2 * $l + $rs ** 2 / $l))}]
    return [dict create f $f rs_line $line rs_eddy $eddy rs $rs l $l rp $rp cp $cp q $q]
}

# Self-resonant frequency with port 2 grounded: where the last factor of equation 13 falls to zero
proc pespiral::quality::srf {model corner temp} {
    set l [dict get $model L_H]
    set cs [dict get $model cs_F]
    set low 1e7
    set high $low
    set sign {{model f corner temp l cs} {
        set figures [pespiral::quality::at $model $f $corner $temp]
        set w [expr {2.0 * acos(-1) * $f}]
        set l [dict get $figures l]
        return [expr {1.0 - ([dict get $figures cp] + $cs) * ($w ** 2 * $l + [dict get $figures rs] ** 2 / $l)}]
    }}
    if {[apply $sign $model $low $corner $temp $l $cs] <= 0} {
        error "quality: the spiral has no inductive range above [format %.3g $low] Hz"
    }
    for {set i 0} {$i < 400} {incr i} {
        set high [expr {$high * 1.05}]
        if {[apply $sign $model $high $corner $temp $l $cs] <= 0} {
            break
        }
        set low $high
    }
    if {$i == 400} {
        error "quality: no self-resonance found below [format %.3g $high] Hz"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[apply $sign $model $middle $corner $temp $l $cs] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The model report: figures over frequency at the typical corner, Q at f0 at each corner, and Q at
# f0 with the substrate's resistivity and permittivity a factor of 3 each way
proc pespiral::quality::report {geometry tech freqs f0 corners} {
    set model [prepare $geometry $tech]
    set srf [srf $model nom 27]
    set lines {}
    lappend lines [format "%-8s %-7s %-8s %-8s %-8s %-8s %-8s %-8s %-7s %-8s %-7s %-8s" f_GHz L_nH \
        Rline Reddy Rs_ohm Cox_fF Csub_fF Rsub_ohm Cs_fF Rp_ohm Q SRF_GHz]
    foreach f $freqs {
        set at [at $model $f nom 27]
        lappend lines [format "%-8.3f %-7.4f %-8.3f %-8.3f %-8.3f %-8.1f %-8.1f %-8.1f %-7.1f %-8.0f %-7.3f %-8.3f" \
            [expr {$f / 1e9}] [expr {[dict get $at l] * 1e9}] [dict get $at rs_line] \
            [dict get $at rs_eddy] [dict get $at rs] [expr {[dict get $model cox_F] * 1e15}] \
            [expr {[dict get $model csub_F] * 1e15}] [dict get $model rsub_ohm] \
            [expr {[dict get $model cs_F] * 1e15}] [dict get $at rp] [dict get $at q] [expr {$srf / 1e9}]]
    }

    lappend lines "" [format "Q at %.3f GHz by corner" [expr {$f0 / 1e9}]]
    lappend lines [format "%-8s %-5s %-7s %-8s %-7s %-8s" corner res temp_C Rs_ohm Q SRF_GHz]
    foreach corner $corners {
        set res [dict get $corner res]
        set temp [dict get $corner temp]
        set at [at $model $f0 $res $temp]
        lappend lines [format "%-8s %-5s %-7s %-8.3f %-7.3f %-8.3f" [dict get $corner name] $res $temp \
            [dict get $at rs] [dict get $at q] [expr {[srf $model $res $temp] / 1e9}]]
    }

    set base [dict get $tech substrate]
    lappend lines "" [format "Q at %.3f GHz, typical corner, substrate swept" [expr {$f0 / 1e9}]]
    lappend lines [format "%-11s %-7s %-8s %-8s %-7s %-8s" rho_ohm_cm eps_r Csub_fF Rsub_ohm Q SRF_GHz]
    foreach {rho eps} {1 1 3 1 0.333333333333 1 1 3 1 0.333333333333} {
        set sub [dict create rho_ohm_cm [expr {[dict get $base rho_ohm_cm] * $rho}] \
            eps_r [expr {[dict get $base eps_r] * $eps}]]
        set swept [with_substrate $model $sub]
        set at [at $swept $f0 nom 27]
        lappend lines [format "%-11.3f %-7.2f %-8.2f %-8.1f %-7.3f %-8.3f" [dict get $sub rho_ohm_cm] \
            [dict get $sub eps_r] [expr {[dict get $swept csub_F] * 1e15}] [dict get $swept rsub_ohm] \
            [dict get $at q] [expr {[srf $swept nom 27] / 1e9}]]
    }
    return [list $model [join $lines \n]]
}

# Differential admittance {g b} of the pi model between P and N with the middle left open, in
# closed form: the series branch, Cs, and the two shunt branches in series through the substrate
proc pespiral::quality::differential {model f corner temp} {
    set w [expr {2.0 * acos(-1) * $f}]
    set figures [at $model $f $corner $temp]
    set rs [dict get $figures rs]
    set l [dict get $figures l]
    set cox [expr {[dict get $model cox_F] / 2.0}]
    set csub [expr {[dict get $model csub_F] / 2.0}]
    set rsub [expr {[dict get $model rsub_ohm] * 2.0}]

    # Series branch 1 / (rs + j w l)
    set d [expr {$rs ** 2 + ($w * $l) ** 2}]
    set g [expr {$rs / $d}]
    set b [expr {-$w * $l / $d + $w * [dict get $model cs_F]}]

    # One shunt: 1 / (1 / (j w cox) + 1 / (1 / rsub + j w csub)), halved for two in series
    set gs [expr {1.0 / $rsub}]
    set bs [expr {$w * $csub}]
    set m [expr {$gs ** 2 + $bs ** 2}]
    set re [expr {$gs / $m}]
    set im [expr {-$bs / $m - 1.0 / ($w * $cox)}]
    set n [expr {$re ** 2 + $im ** 2}]
    return [list [expr {$g + $re / $n / 2.0}] [expr {$b - $im / $n / 2.0}]]
}

