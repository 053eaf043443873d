namespace eval pespiral::rails {
    # Budget of each rail until the core's layout gives its own: met4 from the spiral's pin to the
    # far end of the banks, the two rails side by side
    variable budget {length 100.0 width 20.0 gap 2.0}
}

# Rail figures from a sizes file's rails group, each a positive number of um
proc pespiral::rails::figures {group} {
    set out {}
    foreach key {length width gap} {
        if {![dict exists $group $key]} {
            error "rails: no $key in the rails figures"
        }
        set value [dict get $group $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "rails: $key must be a positive number of um, got '$value'"
        }
        dict set out $key [expr {double($value)}]
    }
    return $out
}

# Resistance of one rail at a resistor corner and temperature, with met4's skin factor at f
proc pespiral::rails::resistance {tech figures corner temp f} {
    set rsh [pespiral::loss::sheet $tech met4 $corner $temp]
    set t [pespiral::tech::layer $tech met4 thickness_um]
    set skin [pespiral::loss::skin $t [expr {$rsh * $t * 1e-6}] $f]
    return [expr {double([dict get $figures length]) / [dict get $figures width] * $rsh * $skin}]
}

# Self-inductance of one rail and the mutual between the two, in nH. The differential current runs
# out on one rail and back on the other, so each rail adds L - M to the tank.
proc pespiral::rails::inductance {tech figures} {
    dict with figures {}
    set t [pespiral::tech::layer $tech met4 thickness_um]
    set self [pespiral::inductance::bar $length $width $t]
    set d [pespiral::inductance::gmd 0.0 0.0 $width $t [expr {$width + $gap}] 0.0 $width $t]
    set mutual [pespiral::inductance::filaments 0.0 $length 0.0 $length $d]
    return [list $self $mutual]
}

# The two rails between the spiral's P and N and the core's OUTP and OUTN. R follows the kit's met4
# sheet with its corner and temperature terms at the bench, as the spiral model's own lines do.
proc pespiral::rails::subckt {tech figures name f0 source} {
    set squares [expr {double([dict get $figures length]) / [dict get $figures width]}]
    lassign [inductance $tech $figures] self mutual
    set lines [list \
        "* $name: the two tank rails, [pespiral::pimodel::number [dict get $figures length]] um of\
            [pespiral::pimodel::number [dict get $figures width]] um met4 each,\
            [pespiral::pimodel::number [dict get $figures gap]] um apart, written by pespiral rails from $source" \
        ".subckt $name P N OUTP OUTN" {*}[pespiral::pimodel::functions $f0]]
    foreach side {P N} {
        lappend lines "R$side $side A$side \{[pespiral::pimodel::line $tech met4 $squares]\}" \
            "L$side A$side OUT$side [pespiral::pimodel::number [expr {$self * 1e-9}]]"
    }
    lappend lines "KPN LP LN [format %.6f [expr {$mutual / $self}]]" ".ends $name"
    return [join $lines \n]\n
}

# DRAWN RAILS
# The rails as drawn in the core's layout: from the OUTP and OUTN labels on met4, the met4 under
# each label's centre line, in the core and in its subcells one level down, followed along y for
# as long as it stays joined. Returns {length width gap} in um, the width being the one that gives
# the drawn squares over the drawn length and the gap the least between the two rails.
proc pespiral::rails::drawn {path tech} {
    lassign [pespiral::readback::technology [dict get $tech source magic]] name lambda
    set layout [pespiral::mag::read $path rails]
    if {[dict get $layout tech] ne $name} {
        error "rails: $path is drawn in technology '[dict get $layout tech]', the PDK is $name"
    }
    lassign [dict get $layout scale] a b
    set unit [expr {$lambda * $a / $b}]
    set rects [metal4 $layout]
    dict for {instance block} [dict get $layout instances] {
        set child [pespiral::mag::read [file join [file dirname $path] [dict get $block cell].mag] rails]
        lassign [dict get $child scale] ca cb
        set factor [expr {double($ca) * $b / ($cb * $a)}]
        lassign [dict get $block transform] ta tb tc td te tf
        foreach rect [metal4 $child] {
            lassign [lmap v $rect {expr {$v * $factor}}] x1 y1 x2 y2
            set xa [expr {$ta * $x1 + $tb * $y1 + $tc}]
            set ya [expr {$td * $x1 + $te * $y1 + $tf}]
            set xb [expr {$ta * $x2 + $tb * $y2 + $tc}]
            set yb [expr {$td * $x2 + $te * $y2 + $tf}]
            lappend rects [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
        }
    }

    set rails {}
    foreach net {OUTP OUTN} {
        set labels [lsearch -all -inline -index 0 [dict get $layout labels] $net]
        if {[llength $labels] != 1 || [lindex $labels 0 1] ne "metal4"} {
            error "rails: $path has no single $net label on metal4"
        }
        lassign [lindex $labels 0] - - lx1 ly1 lx2 ly2
        dict set rails $net [rail $rects [expr {($lx1 + $lx2) / 2.0}] [expr {($ly1 + $ly2) / 2.0}] $net $path]
    }

    # Squares and the gap, slice by slice where both rails run. A slice counts at most as wide as
    # the rail's body, the width that runs longest, because a branch that widens it (a feeder or a
    # unit's pad) carries no rail current along the rail.
    set length 0.0
    set squares 0.0
    foreach net {OUTP OUTN} {
        set runs {}
        foreach slice [dict get $rails $net] {
            lassign $slice y1 y2 x1 x2
            set w [format %.3f [expr {$x2 - $x1}]]
            dict set runs $w [expr {([dict exists $runs $w] ? [dict get $runs $w] : 0.0) + $y2 - $y1}]
        }
        set body [lindex [lsort -stride 2 -index 1 -real -decreasing $runs] 0]
        foreach slice [dict get $rails $net] {
            lassign $slice y1 y2 x1 x2
            set length [expr {$length + ($y2 - $y1) / 2.0}]
            set squares [expr {$squares + double($y2 - $y1) / min($x2 - $x1, $body) / 2.0}]
        }
    }
    set gap ""
    foreach p [dict get $rails OUTP] {
        foreach n [dict get $rails OUTN] {
            if {min([lindex $p 1], [lindex $n 1]) > max([lindex $p 0], [lindex $n 0])} {
                set apart [expr {max([lindex $n 2] - [lindex $p 3], [lindex $p 2] - [lindex $n 3])}]
                set gap [expr {$gap eq "" ? $apart : min($gap, $apart)}]
            }
        }
    }
    if {$gap eq "" || $gap <= 0} {
        error "rails: the OUTP and OUTN rails of $path do not run side by side"
    }
    return [dict create length [expr {$length * $unit}] width [expr {$length / $squares * $unit}] \
        gap [expr {$gap * $unit}]]
}

# The metal4 conductors of a layout: metal4 and the via tiles that are metal4 too
proc pespiral::rails::metal4 {layout} {
    set out {}
    dict for {type rects} [dict get $layout layers] {
        if {$type in {metal4 via3 via4}} {
            lappend out {*}$rects
        }
    }
    return $out
}

# One rail as slices {y1 y2 x1 x2}: from the point (x, y), the met4 that covers the line through x
# along y, each slice as wide as the joined met4 across that line
proc pespiral::rails::rail {rects x y net path} {
    set crossing {}
    foreach rect $rects {
        if {[lindex $rect 0] <= $x && $x <= [lindex $rect 2]} {
            lappend crossing $rect
        }
    }
    set edges {}
    foreach rect $crossing {
        lappend edges [lindex $rect 1] [lindex $rect 3]
    }
    set edges [lsort -real -unique $edges]
    set slices {}
    foreach y1 [lrange $edges 0 end-1] y2 [lrange $edges 1 end] {
        set middle [expr {($y1 + $y2) / 2.0}]
        set spans {}
        foreach rect $rects {
            lassign $rect rx1 ry1 rx2 ry2
            if {$ry1 <= $middle && $middle <= $ry2} {
                lappend spans [list $rx1 $rx2]
            }
        }
        set across [joined $spans $x]
        lappend slices [list $y1 $y2 {*}$across]
    }

    # The run of slices, joined end to end, that holds the label
    set start ""
    set index 0
    foreach slice $slices {
        if {[lindex $slice 2] ne "" && [lindex $slice 0] <= $y && $y <= [lindex $slice 1]} {
            set start $index
            break
        }
        incr index
    }
    if {$start eq ""} {
        error "rails: no met4 under the $net label of $path"
    }
    set first $start
    while {$first > 0 && [lindex $slices [expr {$first - 1}] 2] ne ""
            && [lindex $slices [expr {$first - 1}] 1] == [lindex $slices $first 0]} {
        incr first -1
    }
    set last $start
    while {$last < [llength $slices] - 1 && [lindex $slices [expr {$last + 1}] 2] ne ""
            && [lindex $slices [expr {$last + 1}] 0] == [lindex $slices $last 1]} {
        incr last
    }
    return [lrange $slices $first $last]
}

# The span of the union of x spans that holds x, or {} where none does
proc pespiral::rails::joined {spans x} {
    set spans [lsort -real -index 0 $spans]
    set current {}
    foreach span $spans {
        lassign $span a b
        if {$current ne {} && $a <= [lindex $current 1]} {
            lset current 1 [expr {max([lindex $current 1], $b)}]
            continue
        }
        if {$current ne {} && [lindex $current 0] <= $x && $x <= [lindex $current 1]} {
            return $current
        }
        set current [list $a $b]
    }
    if {$current ne {} && [lindex $current 0] <= $x && $x <= [lindex $current 1]} {
        return $current
    }
    return {}
}
