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

# Every figure of the spiral that does not depend on frequency, corner or temperature
# With strap set, met4 is taken to run under every met5 turn, joined to it all along: the turns'
# line resistance is that of the two layers in parallel, and met4 faces the substrate.
proc pespiral::quality::prepare {geometry tech {substrate {}} {strap 0}} {
    set path [pespiral::geometry::path $geometry]
    set inductance [pespiral::inductance::total $geometry $tech]
    set model [dict create geometry $geometry tech $tech path $path strap $strap \
        L_H [expr {[dict get $inductance L_nH] * 1e-9}]]
    set facing $path
    if {$strap} {
        set facing [lmap record $path {
            expr {[lindex $record 2] eq "met5" ? [lreplace $record 2 2 met4] : $record}
        }]
    }
    set model [dict merge $model [pespiral::parasitics::substrate $facing $facing $tech $substrate]]
    set overlaps [pespiral::parasitics::overlaps $geometry $tech]
    dict set model cs_F [dict get $overlaps cs_F]
    if {[dict get $geometry params shape] ni {symmetric pair}} {
        return $model
    }

    # Halves, their coupling and the share of each shunt branch
    lassign [halves $geometry] first second
    set la [dict get [pespiral::inductance::total [dict create records $first] $tech] L_nH]
    set lb [dict get [pespiral::inductance::total [dict create records $second] $tech] L_nH]
    set m [pespiral::inductance::between $first $second $tech]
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
        P [dict merge [dict create records $first L_H [expr {$la * 1e-9}]] \
            [pespiral::parasitics::substrate $first $path $tech $substrate]] \
        N [dict merge [dict create records $second L_H [expr {$lb * 1e-9}]] \
            [pespiral::parasitics::substrate $second $path $tech $substrate]] \
        M_H [expr {$m * 1e-9}] K [expr {$m / sqrt($la * $lb)}] tap_F $tap]
    return $model
}

# Series resistance of a set of path records at f, corner and temperature
proc pespiral::quality::series {model records f corner temp} {
    set tech [dict get $model tech]
    set line [pespiral::loss::line $records $tech $f $corner $temp]
    if {[dict exists $model strap] && [dict get $model strap]} {
        set turns [lmap record $records {expr {[lindex $record 2] eq "met5" ? $record : [continue]}}]
        set under [lmap record $turns {lreplace $record 2 2 met4}]
        set met5 [pespiral::loss::line $turns $tech $f $corner $temp]
        set met4 [pespiral::loss::line $under $tech $f $corner $temp]
        set line [expr {$line - $met5 + $met5 * $met4 / ($met5 + $met4)}]
    }
    set eddy [pespiral::loss::eddy [dict get $model geometry] $records $tech $f $corner $temp]
    return [list $line $eddy]
}

# Q with port 2 grounded (equations 13 to 15). Yue's pi model puts half of Cox and Csub and twice
# Rsub at each port, so those are the values in Rp and Cp.
proc pespiral::quality::at {model f corner temp} {
    if {$f <= 0} {
        error "quality: frequency must be positive, got $f"
    }
    lassign [series $model [dict get $model path] $f $corner $temp] line eddy
    set rs [expr {$line + $eddy}]
    set l [dict get $model L_H]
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
    return [dict create f $f rs_line $line rs_eddy $eddy rs $rs rp $rp cp $cp q $q]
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
            [expr {$f / 1e9}] [expr {[dict get $model L_H] * 1e9}] [dict get $at rs_line] \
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
        set swept [prepare $geometry $tech $sub]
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
    set rs [dict get [at $model $f $corner $temp] rs]
    set l [dict get $model L_H]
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

