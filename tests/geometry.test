lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set tech [pespiral::tech::load]

proc build {params} {
    return [pespiral::geometry::build $params $::tech]
}

# SPACING AND WIDTH RULES
test geometry-1.1 {spacing at met5.2 is accepted} -body {
    dict get [build {spacing 1.6}] params spacing
} -result 1.6

test geometry-1.2 {spacing 5 nm under met5.2 is refused} -body {
    build {spacing 1.595}
} -returnCodes error -match glob -result "geometry: spacing 1.595 um*met5.2*"

test geometry-1.3 {width at met5.1 is accepted} -body {
    dict get [build {width 1.6}] params width
} -result 1.6

test geometry-1.4 {width 5 nm under met5.1 is refused} -body {
    build {width 1.595}
} -returnCodes error -match glob -result "geometry: width 1.595 um*met5.1*"

# FIT OF THE SYMMETRIC SPIRAL
# With width 12 and spacing 2 the opening must keep 33 um of inner radius for the crossings and
# the centre tap, so 5 turns fit in 220 um and 6 do not, and 3 turns need an outer size of 146 um.
test geometry-1.5 {five turns fit an outer size of 220 um} -body {
    dict get [build {turns 5}] inner
} -result 42.0

test geometry-1.6 {six turns do not fit an outer size of 220 um} -body {
    build {turns 6}
} -returnCodes error -match glob -result "geometry: 6 turns*do not fit an outer size of 220 um*"

test geometry-1.7 {three turns fit an outer size of 146 um} -body {
    dict get [build {outer 146}] inner
} -result 33.0

test geometry-1.8 {three turns do not fit an outer size of 145.995 um} -body {
    build {outer 145.995}
} -returnCodes error -match glob -result "geometry: 3 turns*do not fit*"

# BAD VALUES
test geometry-1.9 {zero outer size} -body {
    build {outer 0}
} -returnCodes error -result "geometry: outer must be a positive number, got '0'"

test geometry-1.10 {negative outer size} -body {
    build {outer -220}
} -returnCodes error -result "geometry: outer must be a positive number, got '-220'"

test geometry-1.11 {zero width} -body {
    build {width 0}
} -returnCodes error -result "geometry: width must be a positive number, got '0'"

test geometry-1.12 {negative width} -body {
    build {width -12}
} -returnCodes error -result "geometry: width must be a positive number, got '-12'"

test geometry-1.13 {zero turns} -body {
    build {turns 0}
} -returnCodes error -result "geometry: turns must be a positive number, got '0'"

test geometry-1.14 {negative turns} -body {
    build {turns -3}
} -returnCodes error -result "geometry: turns must be a positive number, got '-3'"

test geometry-1.15 {width off the 5 nm grid} -body {
    build {width 12.003}
} -returnCodes error -match glob -result "geometry: width 12.003 um is off the 0.005 um grid"

test geometry-1.16 {unknown shape} -body {
    build {shape octagon}
} -returnCodes error -match glob -result "geometry: unknown shape 'octagon'*"

test geometry-1.17 {half turn on a symmetric spiral is refused} -body {
    build {turns 3.5}
} -returnCodes error -match glob -result "geometry: turns of a symmetric spiral must be whole*"

test geometry-1.18 {half turn on a square spiral is accepted} -body {
    dict get [build {shape square turns 2.5}] params turns
} -result 2.5

test geometry-1.19 {quarter turn on a square spiral is refused} -body {
    build {shape square turns 2.25}
} -returnCodes error -match glob -result "geometry: turns of a square spiral must be whole or half*"

test geometry-1.20 {unknown parameter} -body {
    build {turns 3 radius 100}
} -returnCodes error -result "geometry: unknown parameter 'radius'"

# DEFAULT SPIRAL
test geometry-2.1 {default spiral counts} -body {
    set summary [pespiral::geometry::summary [build {}]]
    list [dict get $summary marker] [dict get $summary via] [dict get $summary guard] \
        [format %.3f [dict get $summary inner_um]]
} -result {8 5 5 70.000}

test geometry-2.2 {every segment is Manhattan and runs the way its record says} -body {
    set bad {}
    foreach record [dict get [build {}] records] {
        if {[lindex $record 0] ne "seg"} {
            continue
        }
        lassign [lrange $record 4 8] x1 y1 x2 y2 dir
        if {$x1 == $x2 && $y1 != $y2} {
            set want [expr {$y2 > $y1 ? "+y" : "-y"}]
        } elseif {$y1 == $y2 && $x1 != $x2} {
            set want [expr {$x2 > $x1 ? "+x" : "-x"}]
        } else {
            set want none
        }
        if {$dir ne $want} {
            lappend bad $record
        }
    }
    set bad
} -result {}

test geometry-2.3 {the path runs without a break from port P to port N} -body {
    set geometry [build {}]
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] eq "port"} {
            set port([lindex $record 1]) [lrange $record 3 4]
        }
    }
    set path [pespiral::geometry::path $geometry]
    set bad {}
    if {[lrange [lindex $path 0] 4 5] ne $port(P)} {
        lappend bad "start [lrange [lindex $path 0] 4 5]"
    }
    if {[lrange [lindex $path end] 6 7] ne $port(N)} {
        lappend bad "end [lrange [lindex $path end] 6 7]"
    }
    for {set i 1} {$i < [llength $path]} {incr i} {
        set before [lrange [lindex $path [expr {$i - 1}]] 6 7]
        set after [lrange [lindex $path $i] 4 5]
        if {$before ne $after} {
            lappend bad "break at segment $i: $before to $after"
        }
    }
    set bad
} -result {}

# GUARD RING AND VIAS
# Walk the centre line of the ring in 0.1 um steps and count the stretches that no piece covers
test geometry-2.4 {the guard ring is cut exactly once, by guard_cut} -body {
    set geometry [build {}]
    set boxes {}
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] eq "guard"} {
            lappend boxes [lrange $record 1 4]
        }
    }
    set params [dict get $geometry params]
    set half [expr {[dict get $params outer] / 2.0 + [dict get $params guard_gap] \
        + [dict get $params guard_width] / 2.0}]
    set side [expr {2.0 * $half}]
    set gaps 0
    set open 0
    set length 0.0
    set longest 0.0
    set steps [expr {int(round(4 * $side / 0.1))}]
    for {set i 0} {$i < $steps} {incr i} {
        set s [expr {$i * 0.1}]
        set edge [expr {int($s / $side)}]
        set along [expr {$s - $edge * $side}]
        lassign [lindex [list [list [expr {-$half + $along}] [expr {-$half}]] \
            [list $half [expr {-$half + $along}]] [list [expr {$half - $along}] $half] \
            [list [expr {-$half}] [expr {$half - $along}]]] $edge] x y
        set covered 0
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                set covered 1
            }
        }
        if {!$covered && !$open} {
            incr gaps
            set length 0.0
        }
        if {!$covered} {
            set length [expr {$length + 0.1}]
            set longest [expr {max($longest, $length)}]
        }
        set open [expr {!$covered}]
    }
    list $gaps [expr {abs($longest - [dict get $params guard_cut]) <= 0.2}]
} -result {1 1}

# A via may join met4 and met5 of its own piece of winding only; one that also touches another
# piece bridges two nets. Segments are taken without the half-width that the layout adds at each
# end, because past a marker that extension lies on metal of the piece before it.
test geometry-2.5 {every via lands on its own piece only} -body {
    set geometry [build {}]
    set bad {}
    foreach via [dict get $geometry records] {
        if {[lindex $via 0] ne "via"} {
            continue
        }
        lassign [lrange $via 2 6] vx1 vy1 vx2 vy2 piece
        foreach record [dict get $geometry records] {
            if {[lindex $record 0] ne "seg"} {
                continue
            }
            lassign [lrange $record 3 7] width x1 y1 x2 y2
            set h [expr {$width / 2.0}]
            set along [expr {$y1 == $y2}]
            set sx1 [expr {min($x1, $x2) - ($along ? 0 : $h)}]
            set sx2 [expr {max($x1, $x2) + ($along ? 0 : $h)}]
            set sy1 [expr {min($y1, $y2) - ($along ? $h : 0)}]
            set sy2 [expr {max($y1, $y2) + ($along ? $h : 0)}]
            if {$sx1 < $vx2 && $sx2 > $vx1 && $sy1 < $vy2 && $sy2 > $vy1
                    && [lindex $record 10] ne $piece} {
                lappend bad "via of $piece at $vx1 $vy1 touches [lindex $record 10]"
            }
        }
    }
    set bad
} -result {}

# GEOMETRY FILES
test geometry-3.1 {write and read keep every record} -setup {
    close [file tempfile file .geo]
} -body {
    set geometry [build {}]
    pespiral::geometry::write $geometry $file
    set back [pespiral::geometry::read $file]
    set sent [lmap record [dict get $geometry records] {join $record}]
    set got [lmap record [dict get $back records] {join $record}]
    set params [lsort -stride 2 [dict get $geometry params]]
    list [expr {$got eq $sent}] [llength $got] \
        [expr {[lsort -stride 2 [dict get $back params]] eq $params}] \
        [dict get $back inner] [dict get $back box]
} -cleanup {
    file delete $file
} -result {1 60 1 70.000 {-124.400 -124.400 124.400 124.400}}

test geometry-3.2 {garbled line} -body {
    pespiral::geometry::read [file join $cases garbled.geo]
} -returnCodes error -match glob -result "geometry: *garbled.geo:7: garbled line: *"

test geometry-3.3 {wrong header} -body {
    pespiral::geometry::read [file join $cases wrong_header.geo]
} -returnCodes error -match glob -result "geometry: *wrong_header.geo:1: not a pespiral geometry file"

test geometry-3.4 {missing file} -body {
    pespiral::geometry::read [file join $cases no_such.geo]
} -returnCodes error -match glob -result "geometry: file not found: *no_such.geo"

# SQUARE AND PAIR
# Three turns of 12 um at a 2 um spacing leave an opening of 2 * (outer / 2 - 40) um, so 82 um is
# the least outer size and 81.99 um is too small
test geometry-4.1 {square spiral with an opening of one spacing} -body {
    dict get [build {shape square turns 3 outer 82}] inner
} -result 1.0

test geometry-4.2 {square spiral with an opening 10 nm under one spacing} -body {
    build {shape square turns 3 outer 81.99}
} -returnCodes error -match glob -result "geometry: 3 turns*do not fit an outer size of 81.99 um*"

test geometry-4.3 {series pair: the coils lie distance apart and the path runs from P to N} -body {
    set geometry [build {shape pair turns 2 outer 100 width 10 spacing 2 distance 30}]
    set path [pespiral::geometry::path $geometry]
    set left [tcl::mathfunc::max {*}[lmap r $path {expr {[lindex $r 10] eq "w1" ? max([lindex $r 4], [lindex $r 6]) : -1e9}}]]
    set right [tcl::mathfunc::min {*}[lmap r $path {expr {[lindex $r 10] eq "w2" ? min([lindex $r 4], [lindex $r 6]) : 1e9}}]]
    set breaks 0
    for {set i 1} {$i < [llength $path]} {incr i} {
        if {[lrange [lindex $path [expr {$i - 1}]] 6 7] ne [lrange [lindex $path $i] 4 5]} {
            incr breaks
        }
    }
    list [expr {$right - $left - 10}] $breaks [lrange [lindex $path 0] 4 5] [lrange [lindex $path end] 6 7]
} -result {30.0 0 {-110.000 -55.000} {110.000 -55.000}}

test geometry-4.4 {series pair: the right coil mirrors the left, so its currents turn the same way} -body {
    set geometry [build {shape pair turns 2 outer 100 width 10 spacing 2 distance 30}]
    set turning {w1 0 w2 0}
    foreach r [pespiral::geometry::path $geometry] {
        lassign $r - - layer - x1 y1 x2 y2 - - piece
        if {$layer eq "met5"} {
            set cx [expr {$piece eq "w1" ? -65.0 : 65.0}]
            dict incr turning $piece [expr {round((($x1 - $cx) * $y2 - $y1 * ($x2 - $cx)) > 0 ? 1 : -1)}]
        }
    }
    list [expr {[dict get $turning w1] < 0}] [expr {[dict get $turning w2] < 0}]
} -result {1 1}

test geometry-4.5 {series pair with a quarter turn} -body {
    build {shape pair turns 2.25}
} -returnCodes error -match glob -result "geometry: turns of a pair spiral must be whole or half*"

test geometry-4.6 {square spiral: P on met5 at the outer lead, N on met4 at the end of the exit} -body {
    set geometry [build {shape square turns 2 outer 100 width 10 spacing 2}]
    set path [pespiral::geometry::path $geometry]
    set ports {}
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] eq "port"} {
            lappend ports [lrange $record 1 4]
        }
    }
    list [expr {[lrange [lindex $ports 0] 2 3] eq [lrange [lindex $path 0] 4 5]}] \
        [expr {[lrange [lindex $ports 1] 2 3] eq [lrange [lindex $path end] 6 7]}] \
        [lmap entry $ports {lrange $entry 0 1}]
} -result {1 1 {{P met5} {N met4}}}

# STRAP
# 3 turns of 12 um at 240 um with met4 under them. The strap must keep strap_gap from every marker,
# met4 segment and via pad, so that LVS keeps the pieces apart, and must lie under met5 alone.
set strap_params [dict merge {shape symmetric turns 3 outer 240 width 12 spacing 2} {strap met4}]

proc kind {geometry key} {
    return [lmap r [dict get $geometry records] {expr {[lindex $r 0] eq $key ? [lrange $r 2 5] : [continue]}}]
}

# Least gap between two rectangles along the worse of the two axes; negative where they overlap
proc clearance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {max(max($bx1 - $ax2, $ax1 - $bx2), max($by1 - $ay2, $ay1 - $by2))}]
}

test geometry-7.1 {the strap of 3 turns of 12 um at 240 um: 22 pieces, 26484 um2, all under met5} -body {
    set geometry [build $strap_params]
    set straps [kind $geometry strap]
    set met5 [lmap r [dict get $geometry records] {
        expr {[lindex $r 0] eq "seg" && [lindex $r 2] eq "met5" && [lindex $r 1] ne "marker"
            ? [pespiral::geometry::drawn $r] : [continue]}}]
    set outside 0
    foreach b $straps {
        lassign $b x1 y1 x2 y2
        if {[pespiral::parasitics::overlap [list $b] $met5 {}] < ($x2 - $x1) * ($y2 - $y1) - 1e-6} {
            incr outside
        }
    }
    list [llength $straps] [pespiral::parasitics::overlap $straps $straps {}] $outside
} -result {22 26484.0 0}

test geometry-7.2 {every strap piece keeps strap_gap from markers, met4 segments and via pads} -body {
    set geometry [build $strap_params]
    set keep {}
    foreach r [dict get $geometry records] {
        if {[lindex $r 0] eq "via"} {
            lappend keep [lrange $r 2 5]
        } elseif {[lindex $r 0] eq "seg" && ([lindex $r 1] eq "marker" || [lindex $r 2] eq "met4")} {
            lappend keep [pespiral::geometry::drawn $r]
        }
    }
    set least Inf
    foreach b [kind $geometry strap] {
        foreach k $keep {
            set least [expr {min($least, [clearance $b $k])}]
        }
    }
    set least
} -result 2.0

test geometry-7.3 {a wider strap_gap keeps its own distance and leaves less strap} -body {
    set geometry [build [dict merge $strap_params {strap_gap 4}]]
    set straps [kind $geometry strap]
    set least Inf
    foreach r [dict get $geometry records] {
        if {[lindex $r 0] eq "seg" && [lindex $r 1] eq "marker"} {
            foreach b $straps {
                set least [expr {min($least, [clearance $b [pespiral::geometry::drawn $r]])}]
            }
        }
    }
    list [llength $straps] [expr {[pespiral::parasitics::overlap $straps $straps {}] < 26484.0}] $least
} -result {21 1 4.0}

test geometry-7.4 {no strap under the port stubs outside the markers, nor under the ring outside} -body {
    set geometry [build $strap_params]
    set low 0
    foreach b [kind $geometry strap] {
        if {[lindex $b 1] < -120.0} {
            incr low
        }
    }
    set low
} -result 0

test geometry-7.5 {without a strap the geometry has no strap records} -body {
    llength [kind [build {shape symmetric turns 3 outer 240}] strap]
} -result 0

test geometry-7.6 {strap_gap at met4.2 is accepted, 5 nm under is refused} -body {
    list [llength [kind [build [dict merge $strap_params {strap_gap 0.3}]] strap]] \
        [catch {build [dict merge $strap_params {strap_gap 0.295}]} message] $message
} -result {23 1 {geometry: strap_gap 0.295 um is under met4.2 (0.3 um)}}

test geometry-7.7 {strap_least under 2 um is refused} -body {
    build [dict merge $strap_params {strap_least 1.995}]
} -returnCodes error -result "geometry: strap_least 1.995 um leaves no room for a via4 row (at least 2 um)"

test geometry-7.8 {an unknown strap layer is refused} -body {
    build [dict merge $strap_params {strap met3}]
} -returnCodes error -result "geometry: unknown strap 'met3'; the straps are none and met4"

test geometry-7.9 {a garbled strap_gap is refused} -body {
    build [dict merge $strap_params {strap_gap 2x}]
} -returnCodes error -result "geometry: strap_gap must be a positive number, got '2x'"

test geometry-7.10 {a strap under a square spiral is refused} -body {
    build {shape square turns 2 outer 100 width 10 spacing 2 strap met4}
} -returnCodes error -result "geometry: a strap or a shield is drawn under a symmetric spiral only"

# SHIELD
set shield_params [dict merge {shape symmetric turns 3 outer 240 width 12 spacing 2} {shield li1}]

# Pieces of shield rectangles joined by touching, as lists of indices
proc pieces {boxes} {
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} {
        set group($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[pespiral::readback::touch [lindex $boxes $i] [lindex $boxes $j]]} {
                set a [pespiral::readback::root group $i]
                set group($a) [pespiral::readback::root group $j]
            }
        }
    }
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend out [pespiral::readback::root group $i] $i
    }
    return [dict values $out]
}

test geometry-8.1 {the shield is one piece, and every pair of its rectangles touches or keeps li.3} -body {
    set boxes [kind [build $shield_params] shield]
    set close 0
    for {set i 0} {$i < [llength $boxes]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $boxes]} {incr j} {
            set gap [clearance [lindex $boxes $i] [lindex $boxes $j]]
            if {$gap > 0 && $gap < 0.17} {
                incr close
            }
        }
    }
    list [llength [pieces $boxes]] $close
} -result {1 0}

test geometry-8.2 {the shield has no ring: each strip touches one bar, and the top bar misses the left} -body {
    set boxes [kind [build $shield_params] shield]
    set bars [lrange $boxes 0 3]
    set strips [lrange $boxes 4 end-1]
    set counts {}
    foreach s $strips {
        set n 0
        foreach b $bars {
            incr n [pespiral::readback::touch $s $b]
        }
        dict incr counts $n
    }
    list $counts [pespiral::readback::touch [lindex $bars 2] [lindex $bars 3]]
} -result {{1 456} 0}

test geometry-8.3 {the tie runs from the bottom bar, under the outer turn, to the guard ring's inner edge} -body {
    set boxes [kind [build $shield_params] shield]
    lassign [lindex $boxes end] x1 y1 x2 y2
    list $y1 $y2 [lindex $boxes 0]
} -result {-132.000 -120.000 {-120.000 -120.000 120.000 -118.000}}

test geometry-8.4 {a shield bar wider than the turns is refused, one as wide accepted} -body {
    list [catch {build [dict merge $shield_params {shield_bar 12.005}]} message] $message \
        [llength [kind [build [dict merge $shield_params {shield_bar 12}]] shield]]
} -result {1 {geometry: shield_bar 12.005 um is wider than the turns (12 um), under the outermost of which it runs} 421}

test geometry-8.5 {shield strips under li.1 are refused, at li.1 accepted} -body {
    list [catch {build [dict merge $shield_params {shield_strip 0.165}]} message] $message \
        [expr {[llength [kind [build [dict merge $shield_params {shield_strip 0.17}]] shield]] > 5}]
} -result {1 {geometry: shield_strip 0.165 um is under li.1 (0.17 um)} 1}

test geometry-8.6 {an unknown shield layer is refused} -body {
    build [dict merge $shield_params {shield poly}]
} -returnCodes error -result "geometry: unknown shield 'poly'; the shields are none and li1"

# STRAP AND SHIELD RECORDS IN A FILE
test geometry-9.1 {strap and shield records survive a write and a read} -body {
    set geometry [build [dict merge $strap_params {shield li1}]]
    set path [file join [::tcltest::temporaryDirectory] strapped.geo]
    pespiral::geometry::write $geometry $path
    set back [pespiral::geometry::read $path]
    file delete $path
    list [expr {[kind $back strap] eq [kind $geometry strap]}] [expr {[kind $back shield] eq [kind $geometry shield]}]
} -result {1 1}

test geometry-9.2 {a strap record with a garbled field is refused} -body {
    pespiral::geometry::read [file join $cases strap_garbled.geo]
} -returnCodes error -match glob -result "geometry: *strap_garbled.geo:4: field 4 is not a number: strap met4 -120.000 1x0 *"

test geometry-9.3 {a strap record on met3 is refused} -body {
    pespiral::geometry::read [file join $cases strap_met3.geo]
} -returnCodes error -match glob -result "geometry: *strap_met3.geo:4: a strap on met3, not on met4"

test geometry-9.4 {a strap record of no area is refused} -body {
    pespiral::geometry::read [file join $cases strap_flat.geo]
} -returnCodes error -match glob -result "geometry: *strap_flat.geo:4: strap rectangle has no area: *"

cleanupTests
