namespace eval pespiral::readback {
    # Magic types read for each class. A via4 tile is met4 and met5 as well as a via, and rm5 is
    # met5 as well as a marker.
    variable classes {met4 {metal4 via4} met5 {metal5 rm5 via4} via {via4} marker {rm5}}
    variable label_classes {metal4 met4 via4 met5 metal5 met5 rm5 met5}
    variable limit_pct 1.0
}

# UNITS FROM THE TECHNOLOGY FILE
# Returns {name lambda_um}. The unit is the scale factor of the first CIF output style, which is
# Magic's default; it counts centimicrons unless nanometers or angstroms follow.
proc pespiral::readback::technology {path} {
    set text [pespiral::tech::read_file $path "Magic technology file"]
    set name ""
    foreach line [pespiral::tech::section $text tech] {
        if {[lindex $line 0] ne "format"} {
            set name [lindex $line 0]
        }
    }
    if {$name eq ""} {
        error "readback: the tech section of $path has no name"
    }
    set lambda ""
    set styled 0
    foreach line [pespiral::tech::section $text cifoutput] {
        if {[lindex $line 0] eq "style"} {
            if {$styled} {
                break
            }
            set styled 1
        } elseif {$styled && [lindex $line 0] eq "scalefactor"} {
            set scale [pespiral::tech::number [lindex $line 1] "CIF output scale factor"]
            set unit [dict get {centimicrons 0.01 nanometers 0.001 angstroms 0.0001} \
                [expr {[lindex $line end] in {nanometers angstroms} ? [lindex $line end] : "centimicrons"}]]
            set lambda [expr {$scale * $unit}]
            break
        }
    }
    if {$lambda eq "" || $lambda <= 0} {
        error "readback: the first cifoutput style of $path has no scale factor"
    }
    return [list $name $lambda]
}

# MAG FILE
# The shared reader's dict; a cell with subcells is refused, because only its own shapes are read
proc pespiral::readback::parse {path} {
    set layout [pespiral::mag::read $path readback]
    if {[dict size [dict get $layout instances]] > 0} {
        error "readback: $path: the cell has subcells, which are not read back; flatten it first"
    }
    return $layout
}

# MERGING
# Maximal rectangles of the union of rects, on a grid compressed to the rects' own edges. Each
# row of grid cells is an integer bit mask, so a run of rows is the AND of their masks.
proc pespiral::readback::maximal {rects} {
    if {$rects eq {}} {
        return {}
    }
    set xs [lsort -integer -unique [concat {*}[lmap r $rects {list [lindex $r 0] [lindex $r 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]]
    set i 0
    foreach x $xs {
        set column($x) $i
        incr i
    }
    set i 0
    foreach y $ys {
        set row($y) $i
        incr i
    }
    set columns [expr {[llength $xs] - 1}]
    set rows [lrepeat [expr {[llength $ys] - 1}] 0]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set mask [expr {((1 << ($column($x2) - $column($x1))) - 1) << $column($x1)}]
        for {set j $row($y1)} {$j < $row($y2)} {incr j} {
            lset rows $j [expr {[lindex $rows $j] | $mask}]
        }
    }

    set out {}
    set height [llength $rows]
    for {set j0 0} {$j0 < $height} {incr j0} {
        set mask [lindex $rows $j0]
        for {set j1 $j0} {$j1 < $height && $mask != 0} {incr j1} {
            set mask [expr {$mask & [lindex $rows $j1]}]
            foreach run [runs $mask $columns] {
                lassign $run i0 i1
                set bits [expr {((1 << ($i1 - $i0 + 1)) - 1) << $i0}]
                if {$j1 + 1 < $height && ([lindex $rows [expr {$j1 + 1}]] & $bits) == $bits} {
                    continue
                }
                if {$j0 > 0 && ([lindex $rows [expr {$j0 - 1}]] & $bits) == $bits} {
                    continue
                }
                lappend out [list [lindex $xs $i0] [lindex $ys $j0] [lindex $xs [expr {$i1 + 1}]] \
                    [lindex $ys [expr {$j1 + 1}]]]
            }
        }
    }
    return $out
}

# Runs of set bits in a mask as {first last}
proc pespiral::readback::runs {mask width} {
    set out {}
    set start -1
    for {set i 0} {$i <= $width} {incr i} {
        set bit [expr {$i < $width && ($mask >> $i) & 1}]
        if {$bit && $start < 0} {
            set start $i
        } elseif {!$bit && $start >= 0} {
            lappend out [list $start [expr {$i - 1}]]
            set start -1
        }
    }
    return $out
}

# Shapes that overlap or share a stretch of edge are connected; a shared corner point is not
proc pespiral::readback::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set up [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($across > 0 && $up >= 0) || ($across >= 0 && $up > 0)}]
}

# A narrow bar runs on through a wider parallel one as a maximal rectangle of its own. The part
# inside the wider one is cut away, so that the width changes where the drawing changes it.
proc pespiral::readback::trim {rects} {
    set out {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x2 - $x1 == $y2 - $y1} {
            lappend out $r
            continue
        }
        set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
        lassign [expr {$horizontal ? [list $x1 $x2 $y1 $y2] : [list $y1 $y2 $x1 $x2]}] lo hi t1 t2
        set spans [list [list $lo $hi]]
        foreach q $rects {
            lassign $q qx1 qy1 qx2 qy2
            lassign [expr {$horizontal ? [list $qx1 $qx2 $qy1 $qy2] : [list $qy1 $qy2 $qx1 $qx2]}] q1 q2 u1 u2
            if {$u1 > $t1 || $u2 < $t2 || $u2 - $u1 == $t2 - $t1 || $q2 - $q1 < $u2 - $u1} {
                continue
            }
            set left {}
            foreach span $spans {
                lassign $span a b
                if {$q1 > $a} {
                    lappend left [list $a [expr {min($b, $q1)}]]
                }
                if {$q2 < $b} {
                    lappend left [list [expr {max($a, $q2)}] $b]
                }
            }
            set spans $left
        }
        foreach span $spans {
            lassign $span a b
            if {$b <= $a} {
                continue
            }
            lappend out [expr {$horizontal ? [list $a $y1 $b $y2] : [list $x1 $a $x2 $b]}]
        }
    }
    return $out
}

proc pespiral::readback::contains {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [expr {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2}]
}

# LABELS
# Centre of the one label name, and the class of conductor it sits on
proc pespiral::readback::terminal {layout name path} {
    variable label_classes
    set found [lsearch -all -inline -index 0 -exact [dict get $layout labels] $name]
    if {[llength $found] == 0} {
        error "readback: $path has no label $name"
    }
    if {[llength $found] > 1} {
        error "readback: $path has [llength $found] labels $name, one expected"
    }
    lassign [lindex $found 0] - type x1 y1 x2 y2
    if {![dict exists $label_classes $type]} {
        error "readback: label $name in $path is on $type, not on met4 or met5"
    }
    return [list [dict get $label_classes $type] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ROUTE
# The route of fewest squares from P to N, over the maximal rectangles of met4 and met5 and the
# via4 tiles between them. A rectangle is crossed between the centres of its overlaps with the
# shapes before and after it. Where a via bridges two parts of the winding the shorter route wins.
proc pespiral::readback::route {nodes start finish path} {
    set count [llength $nodes]
    set sources {}
    set targets {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $nodes $i] kind rect
        if {$kind eq [lindex $start 0] && [contains $rect {*}[lrange $start 1 2]]} {
            lappend sources $i
        }
        if {$kind eq [lindex $finish 0] && [contains $rect {*}[lrange $finish 1 2]]} {
            lappend targets $i
        }
        lassign $rect x1 y1 x2 y2
        set width($i) [expr {$kind eq "via" ? Inf : double(min($x2 - $x1, $y2 - $y1))}]
        set next($i) {}
    }
    foreach ends [list $start $finish] list [list $sources $targets] name {P N} {
        if {$list eq {}} {
            lassign $ends class
            error "readback: label $name of $path lies on no $class shape"
        }
    }

    # Neighbours: touching shapes of one class, and a via and the metal on it
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $nodes $i] kind rect
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $nodes $j] kind2 rect2
            if {($kind eq $kind2 || "via" in [list $kind $kind2]) && [touch $rect $rect2]} {
                lappend next($i) $j
                lappend next($j) $i
                set contact($i,$j) [meeting $rect $rect2]
                set contact($j,$i) $contact($i,$j)
            }
        }
    }

    # Dijkstra over {rectangle, the one before it}, so that each rectangle is charged for the
    # stretch that the route runs in it
    set P [lrange $start 1 2]
    set N [lrange $finish 1 2]
    foreach i $sources {
        set cost([list $i -1]) 0.0
        set point([list $i -1]) $P
        set from([list $i -1]) {}
    }
    set done {}
    while 1 {
        set best {}
        foreach state [array names cost] {
            if {![dict exists $done $state] && ($best eq {} || $cost($state) < $cost($best)
                    || ($cost($state) == $cost($best) && $state < $best))} {
                set best $state
            }
        }
        if {$best eq {}} {
            error "readback: P and N are not connected in $path"
        }
        if {$best eq "end"} {
            break
        }
        dict set done $best 1
        lassign $best i
        set moves {}
        if {$i in $targets} {
            lappend moves end $N
        }
        foreach j $next($i) {
            if {$j != [lindex $best 1]} {
                lappend moves [list $j $i] $contact($i,$j)
            }
        }
        foreach {state there} $moves {
            lassign $point($best) x y
            lassign $there x2 y2
            set through [expr {$cost($best) + (abs($x2 - $x) + abs($y2 - $y)) / $width($i)}]
            if {![info exists cost($state)] || $through < $cost($state)} {
                set cost($state) $through
                set point($state) $there
                set from($state) $best
            }
        }
    }
    set order {}
    for {set state $from(end)} {$state ne {}} {set state $from($state)} {
        set order [linsert $order 0 [lindex $state 0]]
    }
    return $order
}

proc pespiral::readback::meeting {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {(max($ax1, $bx1) + min($ax2, $bx2)) / 2.0}] \
        [expr {(max($ay1, $by1) + min($ay2, $by2)) / 2.0}]]
}

# SEGMENTS
# A metal rectangle on the route as {class axis centre width lo hi}, axis being x or y
proc pespiral::readback::bar {node axis} {
    lassign $node class rect
    lassign $rect x1 y1 x2 y2
    if {$axis eq "x"} {
        return [list $class x [expr {($y1 + $y2) / 2.0}] [expr {$y2 - $y1}] $x1 $x2]
    }
    return [list $class y [expr {($x1 + $x2) / 2.0}] [expr {$x2 - $x1}] $y1 $y2]
}

proc pespiral::readback::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Where a terminal ends: at the cell edge if its shape reaches the edge, else at the label
proc pespiral::readback::terminal_end {bar label box} {
    lassign $bar - axis - - lo hi
    lassign $label - x y
    set along [expr {$axis eq "x" ? $x : $y}]
    set end [expr {abs($along - $lo) <= abs($along - $hi) ? $lo : $hi}]
    set edges [expr {$axis eq "x" ? [list [lindex $box 0] [lindex $box 2]] : [list [lindex $box 1] [lindex $box 3]]}]
    return [expr {$end in $edges ? $end : $along}]
}

# Along-axis meeting points of two metal bars {a_end b_start}. Bars at right angles meet where
# their centre lines cross. Parallel bars meet where one ends inside the other, which leaves a
# small sideways step out of the path when their centre lines are offset.
proc pespiral::readback::junction {a b} {
    lassign $a - axis centre - lo hi
    lassign $b - axis2 centre2 - lo2 hi2
    if {$axis ne $axis2} {
        return [list $centre2 $centre]
    }
    set first [expr {max($lo, $lo2)}]
    set last [expr {min($hi, $hi2)}]
    set starts [expr {($first == $lo) + ($first == $lo2)}]
    set stops [expr {($last == $hi) + ($last == $hi2)}]
    if {$starts == 1 && $stops != 1} {
        set along $first
    } elseif {$stops == 1 && $starts != 1} {
        set along $last
    } else {
        set along [expr {($first + $last) / 2.0}]
    }
    return [list $along $along]
}

# Path records of the route, in um; met5 bars are cut where rm5 lies on their centre line
proc pespiral::readback::records {nodes order markers start finish box unit} {
    # Axes: the long side, and for a square across its neighbour on the route
    set size [llength $order]
    for {set k 0} {$k < $size} {incr k} {
        lassign [lindex $nodes [lindex $order $k]] kind rect
        lassign $rect x1 y1 x2 y2
        set axis($k) [expr {$kind eq "via" ? "" : ($x2 - $x1 > $y2 - $y1 ? "x" : ($y2 - $y1 > $x2 - $x1 ? "y" : "?"))}]
    }
    for {set k 0} {$k < $size} {incr k} {
        if {$axis($k) ne "?"} {
            continue
        }
        set axis($k) x
        foreach n [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {[info exists axis($n)] && $axis($n) in {x y}} {
                set axis($k) [expr {$axis($n) eq "x" ? "y" : "x"}]
                break
            }
        }
    }

    set out {}
    set piece 0
    set marker 0
    set previous {}
    for {set k 0} {$k < $size} {incr k} {
        set node [lindex $nodes [lindex $order $k]]
        if {[lindex $node 0] eq "via"} {
            lappend out [list via via4 {*}[lindex $node 1] w$piece]
            set previous $node
            continue
        }
        set bar [bar $node $axis($k)]
        lassign $bar class axis_k centre
        set index [expr {$axis_k eq "x" ? 0 : 1}]

        # Entry along the bar
        if {$k == 0} {
            set in [terminal_end $bar $start $box]
        } elseif {[lindex $previous 0] eq "via"} {
            set in [lindex [centre [lindex $previous 1]] $index]
        } else {
            set in [lindex $join 1]
        }

        # Exit along the bar
        set join {}
        if {$k == $size - 1} {
            set out_along [terminal_end $bar $finish $box]
        } else {
            set following [lindex $nodes [lindex $order [expr {$k + 1}]]]
            if {[lindex $following 0] eq "via"} {
                set out_along [lindex [centre [lindex $following 1]] $index]
            } else {
                set join [junction $bar [bar $following $axis([expr {$k + 1}])]]
                set out_along [lindex $join 0]
            }
        }

        foreach part [cut $bar $in $out_along $markers] {
            lassign $part kind a b
            if {$kind eq "marker"} {
                set before w$piece
                incr piece
                lappend out [record $bar marker $a $b R[incr marker] [list $before w$piece]]
            } else {
                lappend out [record $bar wire $a $b w$piece {}]
            }
        }
        set previous $node
    }

    # Pieces before the first and after the last marker are the terminals
    if {$marker > 0} {
        set names [list w0 P w$piece N]
        set out [lmap r $out {
            set fields [expr {[lindex $r 0] eq "via" ? {6} : {10 11 12}}]
            foreach index $fields {
                if {$index < [llength $r] && [dict exists $names [lindex $r $index]]} {
                    lset r $index [dict get $names [lindex $r $index]]
                }
            }
            set r
        }]
    }
    return [lmap r $out {scale $r $unit}]
}

# Cuts the centre line of a bar from a to b into wire and marker parts
proc pespiral::readback::cut {bar a b markers} {
    lassign $bar class axis centre
    if {$a == $b} {
        return {}
    }
    set lo [expr {min($a, $b)}]
    set hi [expr {max($a, $b)}]
    set spans {}
    if {$class eq "met5"} {
        foreach rect $markers {
            lassign $rect x1 y1 x2 y2
            lassign [expr {$axis eq "x" ? [list $y1 $y2 $x1 $x2] : [list $x1 $x2 $y1 $y2]}] t1 t2 s1 s2
            if {$t1 < $centre && $centre < $t2 && min($s2, $hi) > max($s1, $lo)} {
                lappend spans [list [expr {max($s1, $lo)}] [expr {min($s2, $hi)}]]
            }
        }
    }
    set points [list $lo $hi]
    foreach span $spans {
        lappend points {*}$span
    }
    set points [lsort -real -unique $points]
    set parts {}
    foreach p [lrange $points 0 end-1] q [lrange $points 1 end] {
        set kind wire
        foreach span $spans {
            if {[lindex $span 0] <= $p && $q <= [lindex $span 1]} {
                set kind marker
            }
        }
        lappend parts [list $kind $p $q]
    }
    if {$b < $a} {
        set parts [lmap part [lreverse $parts] {list [lindex $part 0] [lindex $part 2] [lindex $part 1]}]
    }

    # Neighbouring wire parts join
    set joined {}
    foreach part $parts {
        if {[llength $joined] > 0 && [lindex $joined end 0] eq "wire" && [lindex $part 0] eq "wire"} {
            lset joined end 2 [lindex $part 2]
        } else {
            lappend joined $part
        }
    }
    return $joined
}

# A segment record in file units, {x1 y1 x2 y2} along the bar from a to b
proc pespiral::readback::record {bar kind a b piece extra} {
    lassign $bar class axis centre width
    if {$axis eq "x"} {
        set ends [list $a $centre $b $centre]
        set dir [expr {$b > $a ? "+x" : "-x"}]
    } else {
        set ends [list $centre $a $centre $b]
        set dir [expr {$b > $a ? "+y" : "-y"}]
    }
    return [list seg $kind $class $width {*}$ends $dir - $piece {*}$extra]
}

proc pespiral::readback::scale {record unit} {
    set fields [expr {[lindex $record 0] eq "seg" ? {3 4 5 6 7} : {2 3 4 5}}]
    foreach index $fields {
        lset record $index [pespiral::geometry::fmt [expr {[lindex $record $index] * $unit}]]
    }
    return $record
}

# ENTRY POINTS
# Reads a Magic layout back into a geometry dict whose records are the route from P to N
proc pespiral::readback::read {path tech} {
    variable classes
    set layout [parse $path]
    lassign [technology [dict get $tech source magic]] name lambda
    if {[dict get $layout tech] ne $name} {
        error "readback: $path is drawn in technology '[dict get $layout tech]', the PDK is $name"
    }
    lassign [dict get $layout scale] a b
    set unit [expr {$lambda * $a / $b}]

    set layers [dict get $layout layers]
    set all {}
    dict for {type rects} $layers {
        lappend all {*}$rects
    }
    if {$all eq {}} {
        error "readback: $path has no shapes"
    }
    set box [list [tcl::mathfunc::min {*}[lmap r $all {lindex $r 0}]] \
        [tcl::mathfunc::min {*}[lmap r $all {lindex $r 1}]] \
        [tcl::mathfunc::max {*}[lmap r $all {lindex $r 2}]] \
        [tcl::mathfunc::max {*}[lmap r $all {lindex $r 3}]]]

    set straps [straps $layers]
    set nodes {}
    set shapes {}
    dict for {class types} $classes {
        set rects {}
        foreach type $types {
            if {[dict exists $layers $type]} {
                lappend rects {*}[dict get $layers $type]
            }
        }
        # The strap and its via4 are left out of the route; the met5 over them stays whole
        if {$class in {met4 via}} {
            set rects [lmap r $rects {expr {[within $r $straps] ? [continue] : $r}}]
        }
        if {$class eq "marker"} {
            dict set shapes $class [maximal $rects]
            continue
        }
        dict set shapes $class [trim [maximal $rects]]
        foreach rect [dict get $shapes $class] {
            lappend nodes [list $class $rect]
        }
    }

    set start [terminal $layout P $path]
    set finish [terminal $layout N $path]
    set order [route $nodes $start $finish $path]
    set records [records $nodes $order [dict get $shapes marker] $start $finish $box $unit]
    set segments [lsearch -all -inline -index 0 -exact $records seg]
    if {$segments eq {}} {
        error "readback: the route from P to N in $path has no length"
    }
    foreach r $straps {
        lappend records [list strap met4 {*}[lmap v $r {pespiral::geometry::fmt [expr {$v * $unit}]}] -]
    }
    return [dict create params {} records $records inner {} \
        box [lmap v $box {pespiral::geometry::fmt [expr {$v * $unit}]}] unit_um $unit]
}

# STRAP
# Maximal rectangles of met4 that lie in pieces wholly under met5: a piece of met4 (its maximal
# rectangles joined by touching) all of whose area met5 covers is a strap. An underpass or the
# centre-tap exit passes under a gap in the met5 somewhere, so it is never one.
proc pespiral::readback::straps {layers} {
    set take {{types} {
        upvar layers layers
        set rects {}
        foreach type $types {
            if {[dict exists $layers $type]} {
                lappend rects {*}[dict get $layers $type]
            }
        }
        return $rects
    }}
    set upper [maximal [apply $take {metal5 rm5 via4}]]
    set under [maximal [apply $take {metal4 via4}]]
    set count [llength $under]
    for {set i 0} {$i < $count} {incr i} {
        set group($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $under $i] [lindex $under $j]]} {
                set a [root group $i]
                set b [root group $j]
                set group($a) $b
            }
        }
    }
    set bare {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $under $i] x1 y1 x2 y2
        if {[pespiral::parasitics::overlap [list [lindex $under $i]] $upper {}] < ($x2 - $x1) * ($y2 - $y1)} {
            dict set bare [root group $i] 1
        }
    }
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        if {![dict exists $bare [root group $i]]} {
            lappend out [lindex $under $i]
        }
    }
    return $out
}

proc pespiral::readback::root {name i} {
    upvar $name group
    while {$group($i) != $i} {
        set i $group($i)
    }
    return $i
}

# Whether a rectangle lies inside one of some rectangles
proc pespiral::readback::within {rect boxes} {
    lassign $rect x1 y1 x2 y2
    foreach b $boxes {
        lassign $b bx1 by1 bx2 by2
        if {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2} {
            return 1
        }
    }
    return 0
}

proc pespiral::readback::length {geometry} {
    set sum 0.0
    foreach record [pespiral::geometry::path $geometry] {
        lassign [lrange $record 4 7] x1 y1 x2 y2
        set sum [expr {$sum + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $sum
}

# The layout's L and the model's L from the geometry file, and their difference in % of the model
proc pespiral::readback::compare {layout_path geometry_path tech} {
    set layout [read $layout_path $tech]
    set model [pespiral::geometry::read $geometry_path]
    set drawn [dict get [pespiral::inductance::total $layout $tech] L_nH]
    set modelled [dict get [pespiral::inductance::total $model $tech] L_nH]
    return [dict create layout_L_nH $drawn model_L_nH $modelled \
        difference_pct [difference $drawn $modelled] \
        layout_segments [llength [pespiral::geometry::path $layout]] \
        model_segments [llength [pespiral::geometry::path $model]] \
        layout_path_um [length $layout] model_path_um [length $model]]
}

proc pespiral::readback::difference {drawn modelled} {
    if {![string is double -strict $drawn]} {
        error "readback: the layout's L is not a number: '$drawn'"
    }
    if {![string is double -strict $modelled] || $modelled <= 0} {
        error "readback: the model's L is not a positive number: '$modelled'"
    }
    return [expr {($drawn - $modelled) / $modelled * 100.0}]
}

# Fails when the two figures differ by more than the limit
proc pespiral::readback::check {drawn modelled {limit ""}} {
    variable limit_pct
    if {$limit eq ""} {
        set limit $limit_pct
    }
    set difference [difference $drawn $modelled]
    if {abs($difference) > $limit} {
        error [format "readback: the layout's L %.4f nH and the model's L %.4f nH differ by %+.4f %%,\
            more than %g %%" $drawn $modelled $difference $limit]
    }
    return $difference
}
