namespace eval pespiral::geometry {
    variable grid 0.005
    variable defaults {
        shape symmetric turns 3 outer 220 width 12 spacing 2 layer met5 underpass met4
        marker_length 2 marker_gap 1 tap_width 6 guard_gap 12 guard_width 2.4 guard_cut 4
        lead 10 distance 20 strap none strap_gap 2 strap_least 4 shield none shield_strip 1.5
        shield_gap 0.5 shield_bar 2
    }
    variable state
}

# CHECKS
proc pespiral::geometry::positive {params name} {
    set value [dict get $params $name]
    if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}
            || $value <= 0} {
        error "geometry: $name must be a positive number, got '$value'"
    }
    return $value
}

proc pespiral::geometry::on_grid {params name} {
    variable grid
    set value [positive $params $name]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "geometry: $name $value um is off the $grid um grid"
    }
    return $value
}

proc pespiral::geometry::validate {params tech} {
    variable defaults
    foreach key [dict keys $params] {
        if {![dict exists $defaults $key]} {
            error "geometry: unknown parameter '$key'"
        }
    }
    set params [dict merge $defaults $params]
    set shape [dict get $params shape]
    if {$shape ni {square symmetric pair}} {
        error "geometry: unknown shape '$shape'; the shapes are square, symmetric and pair"
    }
    if {[dict get $params layer] ne "met5" || [dict get $params underpass] ne "met4"} {
        error "geometry: the winding must be met5 and the underpass met4"
    }
    foreach name {outer width spacing marker_length tap_width guard_gap guard_width guard_cut lead distance
            strap_gap strap_least shield_strip shield_gap shield_bar} {
        on_grid $params $name
    }
    if {[dict get $params strap] ni {none met4}} {
        error "geometry: unknown strap '[dict get $params strap]'; the straps are none and met4"
    }
    if {[dict get $params shield] ni {none li1}} {
        error "geometry: unknown shield '[dict get $params shield]'; the shields are none and li1"
    }
    if {$shape ne "symmetric" && ([dict get $params strap] ne "none" || [dict get $params shield] ne "none")} {
        error "geometry: a strap or a shield is drawn under a symmetric spiral only"
    }
    # The strap's and the shield's own figures are checked against the kit's rules where drawn
    if {[dict get $params strap] ne "none" && [dict get $params strap_gap] < [pespiral::tech::rule $tech met4.2] - 1e-9} {
        error "geometry: strap_gap [dict get $params strap_gap] um is under met4.2\
            ([pespiral::tech::rule $tech met4.2] um)"
    }
    if {[dict get $params strap_least] < 2.0 - 1e-9} {
        error "geometry: strap_least [dict get $params strap_least] um leaves no room for a via4 row\
            (at least 2 um)"
    }
    foreach {name rule} {shield_strip li.1 shield_gap li.3 shield_bar li.1} {
        if {[dict get $params shield] ne "none" && [dict get $params $name] < [pespiral::tech::rule $tech $rule] - 1e-9} {
            error "geometry: $name [dict get $params $name] um is under $rule\
                ([pespiral::tech::rule $tech $rule] um)"
        }
    }
    if {[dict get $params shield] ne "none" && [dict get $params shield_bar] > [dict get $params width] + 1e-9} {
        error "geometry: shield_bar [dict get $params shield_bar] um is wider than the turns\
            ([dict get $params width] um), under the outermost of which it runs"
    }
    on_grid $params marker_gap
    set turns [positive $params turns]
    if {$shape eq "symmetric" && $turns != round($turns)} {
        error "geometry: turns of a symmetric spiral must be whole, got $turns"
    }
    if {$shape in {square pair} && $turns * 2 != round($turns * 2)} {
        error "geometry: turns of a $shape spiral must be whole or half, got $turns"
    }

    set width [dict get $params width]
    set spacing [dict get $params spacing]
    set width_rule [pespiral::tech::rule $tech met5.1]
    set spacing_rule [pespiral::tech::rule $tech met5.2]
    if {$width < $width_rule - 1e-9} {
        error "geometry: width $width um is under met5.1 ($width_rule um)"
    }
    if {$spacing < $spacing_rule - 1e-9} {
        error "geometry: spacing $spacing um is under met5.2 ($spacing_rule um)"
    }
    if {[dict get $params tap_width] < [pespiral::tech::rule $tech met4.1] - 1e-9} {
        error "geometry: tap_width [dict get $params tap_width] um is under met4.1\
            ([pespiral::tech::rule $tech met4.1] um)"
    }
    return $params
}

# EMITTER
proc pespiral::geometry::fmt {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

proc pespiral::geometry::start {x y layer piece turn} {
    variable state
    set state [dict create x $x y $y layer $layer piece $piece turn $turn records {}]
}

proc pespiral::geometry::direction {x1 y1 x2 y2} {
    if {abs($x2 - $x1) > 1e-9 && abs($y2 - $y1) > 1e-9} {
        error "geometry: internal: segment ($x1,$y1) to ($x2,$y2) is not Manhattan"
    }
    if {abs($x2 - $x1) > 1e-9} {
        return [expr {$x2 > $x1 ? "+x" : "-x"}]
    }
    if {abs($y2 - $y1) > 1e-9} {
        return [expr {$y2 > $y1 ? "+y" : "-y"}]
    }
    error "geometry: internal: zero-length segment at ($x1,$y1)"
}

proc pespiral::geometry::emit {kind x y width args} {
    variable state
    set x1 [dict get $state x]
    set y1 [dict get $state y]
    set dir [direction $x1 $y1 $x $y]
    set record [list seg $kind [dict get $state layer] [fmt $width] [fmt $x1] [fmt $y1] [fmt $x] [fmt $y] \
        $dir [dict get $state turn] [dict get $state piece] {*}$args]
    dict lappend state records $record
    dict set state x $x
    dict set state y $y
}

proc pespiral::geometry::lineto {x y width {kind wire}} {
    variable state
    if {abs($x - [dict get $state x]) < 1e-9 && abs($y - [dict get $state y]) < 1e-9} {
        return
    }
    emit $kind $x $y $width
}

# A marker from the current point to (x, y); the winding after it is the piece next
proc pespiral::geometry::marker {x y width name next} {
    variable state
    set previous [dict get $state piece]
    dict set state piece $name
    emit marker $x $y $width $previous $next
    dict set state piece $next
}

proc pespiral::geometry::via {width layer} {
    variable state
    set x [dict get $state x]
    set y [dict get $state y]
    set h [expr {$width / 2.0}]
    dict lappend state records [list via via4 [fmt [expr {$x - $h}]] [fmt [expr {$y - $h}]] \
        [fmt [expr {$x + $h}]] [fmt [expr {$y + $h}]] [dict get $state piece]]
    dict set state layer $layer
}

proc pespiral::geometry::set_turn {turn} {
    variable state
    dict set state turn $turn
}

# SYMMETRIC SPIRAL
# Ports P and N leave ring 0 at the bottom. Crossing k joins ring k and ring k + 1, at the top
# for even k and at the bottom for odd k. The innermost ring closes at the centre tap.
proc pespiral::geometry::symmetric {params tech} {
    variable state
    dict with params {}
    set n [expr {int(round($turns))}]
    set w $width
    set s $spacing
    set pitch [expr {$w + $s}]
    set lm $marker_length
    set gm $marker_gap
    for {set i 0} {$i < $n} {incr i} {
        set a($i) [expr {$outer / 2.0 - $w / 2.0 - $i * $pitch}]
    }
    set inner [expr {$outer / 2.0 - $n * $w - ($n - 1) * $s}]

    # Room at the axis: the crossings, the centre tap and the tap route in the opening
    set busy [expr {1.5 * $w + $s + $gm + $lm}]
    set tap_x [expr {ceil(($busy + $s + $tap_width / 2.0) / 0.005) * 0.005}]
    set need [expr {$tap_x + $tap_width / 2.0 + $s}]
    if {$inner <= 0 || $inner < $need} {
        error "geometry: $n turns of width $w um and spacing $s um do not fit an outer size of\
            $outer um (inner radius [fmt $inner] um, at least [fmt $need] um needed for the\
            crossings and the centre tap)"
    }

    set ring_in [expr {$outer / 2.0 + $guard_gap}]
    set ring_out [expr {$ring_in + $guard_width}]
    set bottom [expr {-$ring_out}]
    set xp [expr {($w + $s) / 2.0}]
    set stub_marker [expr {-$a(0) - $w / 2.0 - $gm}]

    # FIRST HALF, P TO THE CENTRE TAP
    start [expr {-$xp}] $bottom met5 P 0
    lineto [expr {-$xp}] [expr {$stub_marker - $lm}] $w
    marker [expr {-$xp}] $stub_marker $w RP w1
    lineto [expr {-$xp}] [expr {-$a(0)}] $w
    set piece 1
    for {set i 0} {$i < $n} {incr i} {
        set_turn $i
        set out_side [expr {$i % 2 == 0 ? 1 : -1}]
        set hx [expr {$i % 2 == 0 ? -1 : 1}]
        lineto [expr {$hx * $a($i)}] [expr {-$out_side * $a($i)}] $w
        lineto [expr {$hx * $a($i)}] [expr {$out_side * $a($i)}] $w
        set m [expr {-$hx}]
        if {$i < $n - 1} {
            set yo [expr {$out_side * $a($i)}]
            set yi [expr {$out_side * $a([expr {$i + 1}])}]
            lineto 0 $yo $w
            lineto 0 $yi $w
            lineto [expr {$m * ($w / 2.0 + $gm)}] $yi $w
            incr piece
            marker [expr {$m * ($w / 2.0 + $gm + $lm)}] $yi $w RX${i}A w$piece
        } else {
            set yj [expr {$out_side * $a($i)}]
            lineto [expr {-$m * ($w / 2.0 + $gm + $lm)}] $yj $w
            marker [expr {-$m * ($w / 2.0 + $gm)}] $yj $w RCP CT
            lineto [expr {$m * ($w / 2.0 + $gm)}] $yj $w
            incr piece
            marker [expr {$m * ($w / 2.0 + $gm + $lm)}] $yj $w RCN w$piece
            set junction [list $yj $out_side]
        }
    }

    # SECOND HALF, THE CENTRE TAP TO N
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set_turn $i
        set out_side [expr {$i % 2 == 0 ? 1 : -1}]
        set hx [expr {$i % 2 == 0 ? 1 : -1}]
        lineto [expr {$hx * $a($i)}] [expr {$out_side * $a($i)}] $w
        lineto [expr {$hx * $a($i)}] [expr {-$out_side * $a($i)}] $w
        if {$i > 0} {
            set k [expr {$i - 1}]
            set m [expr {$k % 2 == 0 ? 1 : -1}]
            set yo [expr {-$out_side * $a($k)}]
            set yi [expr {-$out_side * $a($i)}]
            lineto [expr {-$m * $pitch}] $yi $w
            via $w met4
            lineto 0 $yi $w
            lineto 0 $yo $w
            lineto [expr {$m * $pitch}] $yo $w
            via $w met5
            set_turn $k
            lineto [expr {$m * (1.5 * $w + $s + $gm)}] $yo $w
            incr piece
            marker [expr {$m * (1.5 * $w + $s + $gm + $lm)}] $yo $w RX${k}B w$piece
        }
    }
    lineto $xp [expr {-$a(0)}] $w
    lineto $xp $stub_marker $w
    marker $xp [expr {$stub_marker - $lm}] $w RN N
    lineto $xp $bottom $w
    set records [dict get $state records]

    # CENTRE TAP EXIT, ON MET4 THROUGH THE OPENING AND OUT UNDER THE BOTTOM TURNS
    lassign $junction yj side
    start 0 $yj met5 CT [expr {$n - 1}]
    via $w met4
    set y_open [expr {-$a([expr {$n - 1}]) + $w / 2.0 + $s + $tap_width / 2.0}]
    lineto 0 $y_open $tap_width tap
    lineto $tap_x $y_open $tap_width tap
    lineto $tap_x $bottom $tap_width tap
    lappend records {*}[dict get $state records]

    # GUARD RING, CUT ONCE AT THE TOP
    set h [expr {$guard_cut / 2.0}]
    foreach box [list \
        [list [expr {-$ring_out}] [expr {-$ring_out}] $ring_out [expr {-$ring_in}]] \
        [list [expr {-$ring_out}] [expr {-$ring_in}] [expr {-$ring_in}] $ring_in] \
        [list $ring_in [expr {-$ring_in}] $ring_out $ring_in] \
        [list [expr {-$ring_out}] $ring_in [expr {-$h}] $ring_out] \
        [list $h $ring_in $ring_out $ring_out]] {
        lappend records [list guard {*}[lmap v $box {fmt $v}]]
    }
    lappend records [list port P met5 [fmt [expr {-$xp}]] [fmt $bottom]]
    lappend records [list port N met5 [fmt $xp] [fmt $bottom]]
    lappend records [list port CT met4 [fmt $tap_x] [fmt $bottom]]
    lappend records [list port VSS met1 [fmt [expr {-$ring_out + $guard_width / 2.0}]] [fmt 0]]
    return [list $records $inner [list [expr {-$ring_out}] [expr {-$ring_out}] $ring_out $ring_out]]
}

# STRAP
# met4 under the met5 winding, joined to it by via4 all along, so that the turns carry their
# current in both layers. Each met5 wire segment of the path is strapped under its drawn rectangle
# except where a keep-out reaches it: a res_generic_m5 marker, a met4 segment (the crossings'
# underpasses and the centre-tap exit) or a via pad, each grown by strap_gap. A strap under a
# marker would short the marker's resistor in LVS, and one beside an underpass would join two
# pieces of the winding. Segments that end at a port are left bare, and so is any piece shorter
# than strap_least. Returns records {strap met4 x1 y1 x2 y2 piece}.
proc pespiral::geometry::straps {records params} {
    set gap [dict get $params strap_gap]
    set least [dict get $params strap_least]
    set ports {}
    set keep {}
    foreach record $records {
        switch [lindex $record 0] {
            port {lappend ports [lrange $record 3 4]}
            via {lappend keep [lrange $record 2 5]}
            seg {
                if {[lindex $record 1] eq "marker" || [lindex $record 2] eq "met4"} {
                    lappend keep [drawn $record]
                }
            }
        }
    }
    set keep [lmap b $keep {
        lassign $b x1 y1 x2 y2
        list [expr {$x1 - $gap}] [expr {$y1 - $gap}] [expr {$x2 + $gap}] [expr {$y2 + $gap}]
    }]
    set out {}
    foreach record $records {
        if {[lindex $record 0] ne "seg" || [lindex $record 1] ne "wire" || [lindex $record 2] ne "met5"} {
            continue
        }
        if {[lrange $record 4 5] in $ports || [lrange $record 6 7] in $ports} {
            continue
        }
        lassign [drawn $record] x1 y1 x2 y2
        set along [expr {[lindex $record 8] in {+x -x} ? "x" : "y"}]
        if {$along eq "x"} {
            set span [list [list $x1 $x2]]
            set c1 $y1
            set c2 $y2
        } else {
            set span [list [list $y1 $y2]]
            set c1 $x1
            set c2 $x2
        }
        foreach b $keep {
            lassign $b kx1 ky1 kx2 ky2
            if {$along eq "x"} {
                lassign [list $ky1 $ky2 $kx1 $kx2] k1 k2 lo hi
            } else {
                lassign [list $kx1 $kx2 $ky1 $ky2] k1 k2 lo hi
            }
            if {$k2 <= $c1 || $k1 >= $c2} {
                continue
            }
            set left {}
            foreach interval $span {
                lassign $interval a b2
                if {$hi <= $a || $lo >= $b2} {
                    lappend left $interval
                    continue
                }
                if {$lo > $a} {
                    lappend left [list $a $lo]
                }
                if {$hi < $b2} {
                    lappend left [list $hi $b2]
                }
            }
            set span $left
        }
        foreach interval $span {
            lassign $interval a b2
            if {$b2 - $a < $least - 1e-9} {
                continue
            }
            set box [expr {$along eq "x" ? [list $a $c1 $b2 $c2] : [list $c1 $a $c2 $b2]}]
            lappend out [list strap met4 {*}[lmap v $box {fmt $v}] [lindex $record 10]]
        }
    }
    return $out
}

# A segment's rectangle as drawn: each end carried on by half a width, a marker not
proc pespiral::geometry::drawn {record} {
    lassign $record - kind layer width x1 y1 x2 y2
    set h [expr {$width / 2.0}]
    set e [expr {$kind eq "marker" ? 0.0 : $h}]
    if {abs($y1 - $y2) < 1e-9} {
        return [list [expr {min($x1, $x2) - $e}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $e}] [expr {$y1 + $h}]]
    }
    return [list [expr {$x1 - $h}] [expr {min($y1, $y2) - $e}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $e}]]
}

# PATTERNED GROUND SHIELD
# li1 strips under the spiral, cut across the current: in each of the four triangles between the
# diagonals the strips run at right angles to the turns above them, so that no loop of the shield
# carries an image current. The strips stop shield_strip short of the diagonals and join a bar of
# shield_bar under the outer edge of the outermost turn. The bars of the bottom, right and top meet
# at their corners and the left bar meets the bottom one; the top bar stops guard_cut short of the
# left one, so that the bars form no ring. One li1 tie joins the bottom bar to the guard ring, VSS,
# so that the shield and the ring, each open, join at one point. Returns records
# {shield li1 x1 y1 x2 y2}: the four bars, the strips, and the tie last.
proc pespiral::geometry::shield {params} {
    dict with params {}
    set r [expr {$outer / 2.0}]
    set ri [expr {$r - $shield_bar}]
    set ring_in [expr {$outer / 2.0 + $guard_gap}]
    set pitch [expr {$shield_strip + $shield_gap}]
    set boxes [list \
        [list [expr {-$r}] [expr {-$r}] $r [expr {-$ri}]] \
        [list $ri [expr {-$ri}] $r $r] \
        [list [expr {-$ri + $guard_cut}] $ri $ri $r] \
        [list [expr {-$r}] [expr {-$ri}] [expr {-$ri}] $ri]]
    # Strips of the bottom triangle, then turned a quarter at a time: (x, y) to (-y, x)
    set count [expr {int(floor(2.0 * $ri / $pitch))}]
    set start [expr {-$count * $pitch / 2.0 + $shield_gap / 2.0}]
    set strips {}
    for {set i 0} {$i < $count} {incr i} {
        set x1 [expr {$start + $i * $pitch}]
        set x2 [expr {$x1 + $shield_strip}]
        set top [expr {-max(abs($x1), abs($x2)) - $shield_strip}]
        if {$top + $ri < $shield_strip} {
            continue
        }
        lappend strips [list $x1 [expr {-$ri}] $x2 $top]
    }
    foreach turn {0 1 2 3} {
        foreach b $strips {
            lassign $b x1 y1 x2 y2
            for {set k 0} {$k < $turn} {incr k} {
                lassign [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] x1 y1 x2 y2
            }
            # The top triangle's strips lie against the top bar only where it runs
            if {$turn == 2 && min($x1, $x2) < -$ri + $guard_cut} {
                continue
            }
            lappend boxes [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        }
    }
    set tie [expr {-$outer / 4.0}]
    lappend boxes [list [expr {$tie - $shield_bar / 2.0}] [expr {-$ring_in}] [expr {$tie + $shield_bar / 2.0}] [expr {-$r}]]
    return [lmap b $boxes {list shield li1 {*}[lmap v $b {fmt $v}]}]
}

# SQUARE SPIRAL
# Starts at the outer terminal on the left side and winds clockwise inward; the inner end leaves
# on a met4 underpass straight out across the turns.
proc pespiral::geometry::square {params tech} {
    variable state
    dict with params {}
    set w $width
    set pitch [expr {$w + $spacing}]
    set sides [expr {int(round($turns * 4))}]
    set rings [expr {int(ceil($turns))}]
    set inner [expr {$outer / 2.0 - $rings * $w - ($rings - 1) * $spacing}]
    if {2.0 * $inner < $spacing - 1e-9} {
        error "geometry: $turns turns of width $w um and spacing $spacing um do not fit an outer\
            size of $outer um (inner radius [fmt $inner] um, the opening must be at least one spacing)"
    }
    set a [expr {$outer / 2.0 - $w / 2.0}]
    start [expr {-$a}] [expr {-$a - $lead}] met5 w1 0
    set x [expr {-$a}]
    set y [expr {-$a}]
    lineto $x $y $w

    # Side i is 2a long, less one pitch for every pair of sides after the third
    set steps {{0 1} {1 0} {0 -1} {-1 0}}
    for {set i 0} {$i < $sides} {incr i} {
        set_turn [expr {$i / 4}]
        lassign [lindex $steps [expr {$i % 4}]] dx dy
        set length [expr {2 * $a - ($i < 1 ? 0 : ($i - 1) / 2) * $pitch}]
        set x [expr {$x + $dx * $length}]
        set y [expr {$y + $dy * $length}]
        lineto $x $y $w
    }
    lassign [lindex $steps [expr {($sides - 1) % 4}]] dx dy
    via $w met4
    set reach [expr {$outer / 2.0 + $lead}]
    if {$dx != 0} {
        lineto $x [expr {$dx > 0 ? $reach : -$reach}] $w
    } else {
        lineto [expr {$dy > 0 ? -$reach : $reach}] $y $w
    }
    set records [dict get $state records]
    lappend records [list port P met5 [fmt [expr {-$a}]] [fmt [expr {-$a - $lead}]]]
    lappend records [list port N met4 [fmt [dict get $state x]] [fmt [dict get $state y]]]
    return [list $records $inner [list [expr {-$reach}] [expr {-$reach}] $reach $reach]]
}

# SERIES PAIR
# Two square coils with distance um between their outer edges. The right coil is the mirror image
# of the left, so the current turns the same way in both. The inner ends leave on met4 and meet
# in a met4 link outside the coils; P is the left coil's outer lead and N the right one's.
proc pespiral::geometry::pair {params tech} {
    variable state
    lassign [square $params $tech] records inner box
    set shift [expr {[dict get $params outer] / 2.0 + [dict get $params distance] / 2.0}]
    set left {}
    foreach record $records {
        if {[lindex $record 0] ne "port"} {
            lappend left [move $record [expr {-$shift}] 1]
        }
    }
    set last [lindex $left end]
    lassign [lrange $last 6 7] xe ye
    start $xe $ye met4 link 0
    lineto [expr {-$xe}] $ye [lindex $last 3]
    set link [dict get $state records]

    # The right coil runs from its inner end out to N
    set right {}
    foreach record [lreverse $left] {
        set mirrored [move $record 0 -1]
        if {[lindex $mirrored 0] eq "seg"} {
            lassign [lrange $mirrored 4 7] x1 y1 x2 y2
            set mirrored [lreplace $mirrored 4 8 $x2 $y2 $x1 $y1 [direction $x2 $y2 $x1 $y1]]
            set mirrored [lreplace $mirrored 10 10 w2]
        } else {
            set mirrored [lreplace $mirrored 6 6 w2]
        }
        lappend right $mirrored
    }
    set records [concat $left $link $right]
    lassign [lrange [lindex $left 0] 4 5] xp yp
    lappend records [list port P met5 [fmt $xp] [fmt $yp]]
    lappend records [list port N met5 [fmt [expr {-$xp}]] [fmt $yp]]
    lassign $box x1 y1 x2 y2
    return [list $records $inner [list [expr {$x1 - $shift}] $y1 [expr {$x2 + $shift}] $y2]]
}

# A segment or via moved by dx and mirrored in x when sign is -1
proc pespiral::geometry::move {record dx sign} {
    set key [lindex $record 0]
    set fields [expr {$key eq "seg" ? {4 5 6 7} : {2 3 4 5}}]
    foreach index $fields {
        set value [lindex $record $index]
        if {$index in [expr {$key eq "seg" ? {4 6} : {2 4}}]} {
            set value [expr {$sign * ($value + $dx)}]
        }
        lset record $index [fmt $value]
    }
    if {$key eq "seg"} {
        lassign [lrange $record 4 7] x1 y1 x2 y2
        lset record 8 [direction $x1 $y1 $x2 $y2]
    } elseif {$sign < 0} {
        lassign [lrange $record 2 5] x1 y1 x2 y2
        set record [lreplace $record 2 5 $x2 $y1 $x1 $y2]
    }
    return $record
}

# ENTRY POINTS
proc pespiral::geometry::build {params tech} {
    set params [validate $params $tech]
    lassign [[dict get $params shape] $params $tech] records inner box
    if {[dict get $params strap] ne "none"} {
        lappend records {*}[straps $records $params]
    }
    if {[dict get $params shield] ne "none"} {
        lappend records {*}[shield $params]
    }
    return [dict create params $params records $records inner $inner box $box]
}

proc pespiral::geometry::write {geometry path} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts $chan "pespiral-geometry 1"
    dict for {key value} [dict get $geometry params] {
        puts $chan "param $key $value"
    }
    puts $chan "inner_um [fmt [dict get $geometry inner]]"
    puts $chan "box [join [lmap v [dict get $geometry box] {fmt $v}]]"
    foreach record [dict get $geometry records] {
        puts $chan [join $record " "]
    }
    close $chan
}

# Reads a geometry file back; every line must parse
proc pespiral::geometry::read {path} {
    if {![file exists $path]} {
        error "geometry: file not found: $path"
    }
    set chan [open $path r]
    set lines [split [::read $chan] \n]
    close $chan
    if {[string trim [lindex $lines 0]] ne "pespiral-geometry 1"} {
        error "geometry: $path:1: not a pespiral geometry file"
    }
    set geometry [dict create params {} records {}]
    set fields {seg 11 via 7 guard 5 port 5 param 3 inner_um 2 box 5 strap 7 shield 6}
    set number {^-?[0-9]+(\.[0-9]+)?$}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} size]} {
            error "geometry: $path:$count: garbled line: $line"
        }
        set key [lindex $line 0]
        if {![dict exists $fields $key]} {
            error "geometry: $path:$count: unknown record '$key'"
        }
        set want [dict get $fields $key]
        if {$key eq "seg" && [lindex $line 1] eq "marker"} {
            incr want 2
        }
        if {$size != $want} {
            error "geometry: $path:$count: $key needs $want fields, has $size"
        }
        switch $key {
            seg {set numeric {3 4 5 6 7}}
            via {set numeric {2 3 4 5}}
            guard {set numeric {1 2 3 4}}
            strap - shield {set numeric {2 3 4 5}}
            port {set numeric {3 4}}
            inner_um {set numeric {1}}
            box {set numeric {1 2 3 4}}
            default {set numeric {}}
        }
        foreach index $numeric {
            if {![regexp $number [lindex $line $index]]} {
                error "geometry: $path:$count: field [expr {$index + 1}] is not a number: $line"
            }
        }
        switch $key {
            param {dict set geometry params [lindex $line 1] [lindex $line 2]}
            inner_um {dict set geometry inner [lindex $line 1]}
            box {dict set geometry box [lrange $line 1 end]}
            default {
                if {$key eq "seg"} {
                    if {[lindex $line 1] ni {wire marker tap}} {
                        error "geometry: $path:$count: unknown segment kind '[lindex $line 1]'"
                    }
                    if {[lindex $line 8] ni {+x -x +y -y}} {
                        error "geometry: $path:$count: unknown direction '[lindex $line 8]'"
                    }
                }
                if {$key eq "strap" && [lindex $line 1] ne "met4"} {
                    error "geometry: $path:$count: a strap on [lindex $line 1], not on met4"
                }
                if {$key eq "shield" && [lindex $line 1] ne "li1"} {
                    error "geometry: $path:$count: a shield on [lindex $line 1], not on li1"
                }
                if {$key in {strap shield} && ([lindex $line 2] >= [lindex $line 4] || [lindex $line 3] >= [lindex $line 5])} {
                    error "geometry: $path:$count: $key rectangle has no area: $line"
                }
                dict lappend geometry records $line
            }
        }
    }
    foreach key {inner box} {
        if {![dict exists $geometry $key]} {
            error "geometry: $path: no $key record"
        }
    }
    return $geometry
}

# Segments of the current path from P to N, markers included, the tap left out
proc pespiral::geometry::path {geometry} {
    set out {}
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] eq "seg" && [lindex $record 1] in {wire marker}} {
            lappend out $record
        }
    }
    return $out
}

proc pespiral::geometry::summary {geometry} {
    set length 0.0
    set counts {wire 0 marker 0 tap 0 via 0 guard 0 strap 0 shield 0}
    foreach record [dict get $geometry records] {
        set key [lindex $record 0]
        if {$key eq "seg"} {
            dict incr counts [lindex $record 1]
            if {[lindex $record 1] ne "tap"} {
                lassign [lrange $record 4 7] x1 y1 x2 y2
                set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
            }
        } elseif {$key in {via guard strap shield}} {
            dict incr counts $key
        }
    }
    return [dict merge $counts [dict create path_um $length inner_um [dict get $geometry inner]]]
}
