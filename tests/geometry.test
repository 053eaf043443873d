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

cleanupTests
