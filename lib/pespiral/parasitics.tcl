namespace eval pespiral::parasitics {
    variable eps0 8.8541878128e-12
}

# Area of (union of first) and (union of second) less (union of cut), all lists of boxes, in um2.
# Exact for Manhattan boxes: every cell of the grid of their edges is wholly in or out of each set.
proc pespiral::parasitics::overlap {first second cut} {
    set xs {}
    set ys {}
    foreach b [concat $first $second $cut] {
        lassign $b x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        set xm [expr {($xa + $xb) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set ya [lindex $ys $j]
            set yb [lindex $ys [expr {$j + 1}]]
            set ym [expr {($ya + $yb) / 2.0}]
            if {[inside $first $xm $ym] && [inside $second $xm $ym] && ![inside $cut $xm $ym]} {
                set area [expr {$area + ($xb - $xa) * ($yb - $ya)}]
            }
        }
    }
    return $area
}

proc pespiral::parasitics::inside {boxes x y} {
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
            return 1
        }
    }
    return 0
}

# Length of a segment's two long edges that no other path segment of its layer shields. A
# neighbour shields an edge where it runs alongside within the layer's height over the substrate,
# because the fringe field to the substrate reaches about that far.
proc pespiral::parasitics::exposed {record records tech} {
    lassign $record - - layer width x1 y1 x2 y2 dir
    set halo [pespiral::tech::layer $tech $layer height_um]
    set axis [string index $dir 1]
    set along [expr {$axis eq "x" ? [list $x1 $x2] : [list $y1 $y2]}]
    set a1 [tcl::mathfunc::min {*}$along]
    set a2 [tcl::mathfunc::max {*}$along]
    set u [expr {$axis eq "x" ? $y1 : $x1}]
    set total 0.0
    foreach side {-1 1} {
        set edge [expr {$u + $side * $width / 2.0}]
        set covered {}
        foreach other $records {
            if {$other eq $record} {
                continue
            }
            lassign $other - - layer2 width2 p1 q1 p2 q2 dir2
            if {$layer2 ne $layer || [string index $dir2 1] ne $axis} {
                continue
            }
            set b1 [expr {$axis eq "x" ? min($p1, $p2) : min($q1, $q2)}]
            set b2 [expr {$axis eq "x" ? max($p1, $p2) : max($q1, $q2)}]
            set v [expr {$axis eq "x" ? $q1 : $p1}]
            set near [expr {$side * ($v - $width2 / 2.0 * $side - $edge)}]
            if {$near < 0 || $near > $halo} {
                continue
            }
            set lo [expr {max($a1, $b1)}]
            set hi [expr {min($a2, $b2)}]
            if {$hi > $lo} {
                lappend covered [list $lo $hi]
            }
        }
        set total [expr {$total + ($a2 - $a1) - [span $covered]}]
    }
    return $total
}

# Length of the union of intervals
proc pespiral::parasitics::span {intervals} {
    set length 0.0
    set reach -1e30
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval lo hi
        if {$hi <= $reach} {
            continue
        }
        set length [expr {$length + $hi - max($lo, $reach)}]
        set reach $hi
    }
    return $length
}

# Conductor figures of a set of path records: area and exposed edge by layer, and the drawn area.
# A record of kind edge (met5 over a strap) adds its exposed edge and no area.
proc pespiral::parasitics::conductor {records all tech} {
    set out {}
    foreach layer {met4 met5} {
        dict set out $layer {area_um2 0.0 edge_um 0.0}
    }
    foreach record $records {
        lassign $record - kind layer width x1 y1 x2 y2
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        # A met5 edge over a strap adds its fringe alone, the strap's met4 giving the area
        set drawn [expr {$kind eq "edge" ? 0.0 : $length * $width}]
        dict with out $layer {
            set area_um2 [expr {$area_um2 + $drawn}]
            set edge_um [expr {$edge_um + [exposed $record $all $tech]}]
        }
    }
    return $out
}

# Cox, Csub and Rsub of a set of path records (equations 1 to 3 of Substrate Effects of
# Micromachined Planar Inductor). Cox takes the PDK's area capacitance of each layer to the
# substrate, with its fringe term on the exposed edges. Csub and Rsub are those of a slab of
# substrate under the drawn area, of the stated resistivity, permittivity and depth.
proc pespiral::parasitics::substrate {records all tech {substrate {}}} {
    variable eps0
    set sub [dict merge [dict get $tech substrate] $substrate]
    set rho [expr {[dict get $sub rho_ohm_cm] * 1e-2}]
    set eps [expr {[dict get $sub eps_r] * $eps0}]
    set depth [expr {[dict get $sub depth_um] * 1e-6}]
    foreach key {rho eps depth} {
        if {[set $key] <= 0} {
            error "parasitics: substrate $key must be positive"
        }
    }
    set cox 0.0
    set area 0.0
    dict for {layer figures} [conductor $records $all $tech] {
        set cox [expr {$cox + [dict get $figures area_um2] * [pespiral::tech::layer $tech $layer area_aF_um2]
            + [dict get $figures edge_um] * [pespiral::tech::layer $tech $layer fringe_aF_um]}]
        set area [expr {$area + [dict get $figures area_um2]}]
    }
    if {$area <= 0} {
        error "parasitics: the path has no conductor area"
    }
    set a [expr {$area * 1e-12}]
    return [dict create cox_F [expr {$cox * 1e-18}] csub_F [expr {$a * $eps / $depth}] \
        rsub_ohm [expr {$rho * $depth / $a}] area_um2 $area]
}

# Overlap capacitance of met4 under met5 (equation 4 from the drawn overlap rather than n w^2).
# Returns the winding-to-winding part at the crossings and the centre-tap exit's part, each as a
# list of {capacitance_F record_of_met5_segment} where the tap is concerned.
proc pespiral::parasitics::overlaps {geometry tech} {
    set per_area [expr {[pespiral::tech::layer $tech met5 over_met4_aF_um2] * 1e-18}]
    set upper {}
    set under {}
    set tap {}
    set vias {}
    foreach record [dict get $geometry records] {
        switch [lindex $record 0] {
            seg {
                set b [pespiral::geometry::drawn $record]
                if {[lindex $record 1] eq "tap"} {
                    lappend tap $b
                } elseif {[lindex $record 2] eq "met5"} {
                    lappend upper [list $b $record]
                } else {
                    lappend under $b
                }
            }
            via {
                lappend vias [lrange $record 2 5]
            }
        }
    }
    set boxes [lmap item $upper {lindex $item 0}]
    set crossings [expr {$per_area * [overlap $under $boxes $vias]}]
    set parts {}
    foreach item $upper {
        lassign $item b record
        set area [overlap $tap [list $b] $vias]
        if {$area > 0} {
            lappend parts [list [expr {$per_area * $area}] $record]
        }
    }
    return [dict create cs_F $crossings tap $parts]
}

# Cox of a set of path records to a grounded li1 shield under them, in place of the substrate
# path. Over the strips each layer takes the kit's overlap capacitance to li1 (area and fringe
# terms); over the gaps between strips the area term is the layer's own to the substrate, which lies
# under the gaps and is held at VSS with the shield. The shield's strips are distributed RC lines
# grounded at their bar: each adds a third of its resistance in series with its share of Cox, and
# the strips are in parallel. Returned as cox_F, csub_F 0 and rsub_ohm that resistance, scaled as
# the substrate's by the records' share of the drawn area.
proc pespiral::parasitics::shield {geometry records all tech} {
    set params [dict get $geometry params]
    foreach key {shield_strip shield_gap} {
        if {![dict exists $params $key]} {
            error "parasitics: the shielded geometry has no $key"
        }
    }
    set strip [dict get $params shield_strip]
    set fill [expr {$strip / ($strip + [dict get $params shield_gap])}]
    set cox 0.0
    set area 0.0
    dict for {layer figures} [conductor $records $all $tech] {
        set a [dict get $figures area_um2]
        set cox [expr {$cox + $a * ($fill * [pespiral::tech::layer $tech $layer over_li_aF_um2]
            + (1.0 - $fill) * [pespiral::tech::layer $tech $layer area_aF_um2])
            + [dict get $figures edge_um] * [pespiral::tech::layer $tech $layer over_li_fringe_aF_um]}]
        set area [expr {$area + $a}]
    }
    if {$area <= 0} {
        error "parasitics: the path has no conductor area"
    }
    set total 0.0
    foreach record $all {
        lassign $record - kind - width x1 y1 x2 y2
        if {$kind ne "edge"} {
            set total [expr {$total + (abs($x2 - $x1) + abs($y2 - $y1)) * $width}]
        }
    }
    set sheet [pespiral::tech::layer $tech li1 sheet_ohm]
    set g 0.0
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] ne "shield"} {
            continue
        }
        lassign [lrange $record 2 5] x1 y1 x2 y2
        set long [expr {max($x2 - $x1, $y2 - $y1)}]
        set narrow [expr {min($x2 - $x1, $y2 - $y1)}]
        if {abs($narrow - $strip) < 1e-6} {
            set g [expr {$g + 3.0 * $narrow / ($sheet * $long)}]
        }
    }
    if {$g <= 0} {
        error "parasitics: the geometry has no shield strips"
    }
    return [dict create cox_F [expr {$cox * 1e-18}] csub_F 0.0 rsub_ohm [expr {$total / $area / $g}] \
        area_um2 $area]
}

# COUPLING WITHIN THE WINDING
# The conductors of the winding as Magic sees them, each {layer kind piece x1 y1 x2 y2 s0 ax ay bx by}:
# the path's segments (wire and marker), the strap rectangles and the centre-tap exit. A segment is
# carried on by half a width at each end, as drawn, except at a port and where it meets a marker,
# which cuts it there. (ax, ay) to (bx, by) is the centre line along which the path runs, s0 um of
# path before it; a strap takes the line of the met5 segment over it, and the tap, which carries no
# current from P to N, the point where it leaves the path. Returns {conductors path_length_um}.
proc pespiral::parasitics::conductors {geometry} {
    set cut {}
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] eq "port"} {
            lappend cut [lrange $record 3 4]
        } elseif {[lindex $record 0] eq "seg" && [lindex $record 1] eq "marker"} {
            lappend cut [lrange $record 4 5] [lrange $record 6 7]
        }
    }
    set out {}
    set lines {}
    set s 0.0
    foreach record [pespiral::geometry::path $geometry] {
        lassign $record - kind layer width x1 y1 x2 y2 dir - piece
        lassign [pespiral::geometry::drawn $record] bx1 by1 bx2 by2
        if {$kind eq "wire"} {
            # An end at a port or a marker stops at the end point
            set low [expr {$dir in {+x +y} ? [list $x1 $y1] : [list $x2 $y2]}]
            set high [expr {$dir in {+x +y} ? [list $x2 $y2] : [list $x1 $y1]}]
            set axis [expr {$dir in {+x -x} ? 0 : 1}]
            if {$low in $cut} {
                set [lindex {bx1 by1} $axis] [lindex $low $axis]
            }
            if {$high in $cut} {
                set [lindex {bx2 by2} $axis] [lindex $high $axis]
            }
        }
        set line [list $s $x1 $y1 $x2 $y2]
        lappend out [list $layer $kind $piece $bx1 $by1 $bx2 $by2 {*}$line]
        lappend lines [list $record $line]
        set s [expr {$s + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    foreach record [dict get $geometry records] {
        if {[lindex $record 0] eq "strap"} {
            lassign $record - - x1 y1 x2 y2 piece
            lappend out [list met4 strap $piece $x1 $y1 $x2 $y2 {*}[carrier $lines $x1 $y1 $x2 $y2 $piece]]
        } elseif {[lindex $record 0] eq "seg" && [lindex $record 1] eq "tap"} {
            if {![info exists junction]} {
                set junction [junction $lines {*}[lrange $record 4 5]]
            }
            lappend out [list met4 tap [lindex $record 10] {*}[pespiral::geometry::drawn $record] {*}$junction]
        }
    }
    return [list $out $s]
}

# The centre line of the met5 wire segment of the piece under which a strap x1 y1 x2 y2 lies: one
# whose drawn rectangle holds the strap, that running the strap's longer way if there are two
proc pespiral::parasitics::carrier {lines x1 y1 x2 y2 piece} {
    set found {}
    foreach item $lines {
        lassign $item record line
        lassign $record - kind layer - - - - - dir - owner
        lassign [pespiral::geometry::drawn $record] bx1 by1 bx2 by2
        if {$kind eq "wire" && $layer eq "met5" && $owner eq $piece && $x1 >= $bx1 - 1e-6 && $x2 <= $bx2 + 1e-6
                && $y1 >= $by1 - 1e-6 && $y2 <= $by2 + 1e-6} {
            if {($dir in {+x -x}) == ($x2 - $x1 >= $y2 - $y1)} {
                return $line
            }
            lappend found $line
        }
    }
    if {$found eq {}} {
        error "parasitics: the strap $x1 $y1 $x2 $y2 of piece '$piece' lies under no met5 segment of its piece"
    }
    return [lindex $found 0]
}

# The point x y of the path where the tap leaves it, as a centre line of no length s0 um along
proc pespiral::parasitics::junction {lines x y} {
    foreach item $lines {
        lassign $item record line
        lassign $line s0 ax ay bx by
        if {$x >= min($ax, $bx) - 1e-6 && $x <= max($ax, $bx) + 1e-6 && $y >= min($ay, $by) - 1e-6
                && $y <= max($ay, $by) + 1e-6} {
            set s [expr {$s0 + abs($x - $ax) + abs($y - $ay)}]
            return [list $s $x $y $x $y]
        }
    }
    error "parasitics: the centre-tap exit leaves the path nowhere ($x, $y)"
}

# Where a point of a conductor lies on the path, as the fraction of the path's length from P
proc pespiral::parasitics::spot {conductor x y total} {
    lassign [lrange $conductor 7 11] s0 ax ay bx by
    set length [expr {abs($bx - $ax) + abs($by - $ay)}]
    set t [expr {$ax != $bx ? ($x - $ax) * ($bx > $ax ? 1 : -1) : ($y - $ay) * ($by > $ay ? 1 : -1)}]
    return [expr {($s0 + min(max($t, 0.0), $length)) / $total}]
}

# What lies beyond one edge of a box: the edge (side +x, -x, +y or -y) is cut where the
# candidates of any group begin or end along it, and each stretch {u v j0 d0 j1 d1 ...} names, for
# each group (lists of {index x1 y1 x2 y2}), the nearest candidate that reaches past the edge and
# how far its near side lies (0 or less where it covers the edge; j -1 and d 1e30 for none). Only
# candidates within halo um count. Where a box of the first group with an index under self ends on
# the edge's line behind it (two drawn boxes overlapping at a corner), the edge is that box's and
# counts as covered here. Runs of equal stretches are joined.
proc pespiral::parasitics::beyond {box side groups halo {self -1}} {
    lassign $box x1 y1 x2 y2
    set flip [expr {[string index $side 1] eq "y"}]
    if {$flip} {
        lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2
    }
    set sign [expr {[string index $side 0] eq "+" ? 1 : -1}]
    set e [expr {$sign > 0 ? $x2 : $x1}]
    set cuts [list $y1 $y2]
    set kept {}
    foreach group $groups {
        set list {}
        foreach c $group {
            lassign $c j cx1 cy1 cx2 cy2
            if {$flip} {
                lassign [list $cy1 $cx1 $cy2 $cx2] cx1 cy1 cx2 cy2
            }
            set near [expr {$sign > 0 ? $cx1 - $e : $e - $cx2}]
            set far [expr {$sign > 0 ? $cx2 - $e : $e - $cx1}]
            if {$j < $self && abs($far) <= 1e-9 && $near < 0} {
                set far 1.0
            }
            if {$far > 1e-9 && $near <= $halo + 1e-9 && $cy2 > $y1 + 1e-9 && $cy1 < $y2 - 1e-9} {
                lappend list [list $j $near $cy1 $cy2]
                foreach v [list $cy1 $cy2] {
                    if {$v > $y1 && $v < $y2} {
                        lappend cuts $v
                    }
                }
            }
        }
        lappend kept $list
        set self -1
    }
    set cuts [lsort -real -unique $cuts]
    set out {}
    foreach u [lrange $cuts 0 end-1] v [lrange $cuts 1 end] {
        set m [expr {($u + $v) / 2.0}]
        set found {}
        foreach list $kept {
            set best [list -1 1e30]
            foreach c $list {
                lassign $c j near lo hi
                if {$lo < $m && $hi > $m && $near < [lindex $best 1]} {
                    set best [list $j $near]
                }
            }
            lappend found {*}$best
        }
        if {$out ne {} && [lrange [lindex $out end] 2 end] eq $found && [lindex $out end 1] == $u} {
            lset out end 1 $v
        } else {
            lappend out [list $u $v {*}$found]
        }
    }
    return [list $e $flip $out]
}

# Each coupling below is a record {kind i j C Cw}: i and j index the conductors, C is in F and Cw
# is C (a - b)^2, a and b the path positions of the two conductors at the middle of the stretch.

# Sidewall coupling between facing edges of one layer, as Magic takes it: each edge couples to the
# nearest edge of the layer that faces it within the side halo, with sidewall_aF / (separation +
# offset) per um of the length over which the two face each other. Only the +x and +y edges are
# walked, so that each facing pair is counted once.
proc pespiral::parasitics::sidewalls {conductors total layer tech halo} {
    set cap [pespiral::tech::layer $tech $layer sidewall_aF]
    set offset [pespiral::tech::layer $tech $layer sidewall_offset_um]
    set own [boxes $conductors $layer]
    set out {}
    foreach item $own {
        set i [lindex $item 0]
        foreach side {+x +y} {
            lassign [beyond [lrange $item 1 4] $side [list $own] $halo $i] e flip stretches
            foreach stretch $stretches {
                lassign $stretch u v j d
                if {$j < 0 || $d <= 1e-9 || [joined [lindex $conductors $i] [lindex $conductors $j]]} {
                    continue
                }
                set c [expr {$cap * ($v - $u) / ($d + $offset) * 1e-18}]
                set m [expr {($u + $v) / 2.0}]
                set a [spot [lindex $conductors $i] {*}[turn $e $m $flip] $total]
                set b [spot [lindex $conductors $j] {*}[turn [expr {$e + $d}] $m $flip] $total]
                lappend out [list sidewall_$layer $i $j $c [expr {$c * ($a - $b) ** 2}]]
            }
        }
    }
    return $out
}

# The fringe of the edges of one layer to the other layer's conductor beyond them (Magic's
# sideoverlap): the rule's figure per um over the length of each edge, where no conductor of its own
# layer covers it, that lies over (met5) or under (met4) a conductor of another piece or of another
# stretch of its piece (joined)
proc pespiral::parasitics::fringes {conductors total layer tech} {
    set other [expr {$layer eq "met5" ? "met4" : "met5"}]
    set cap [pespiral::tech::layer $tech $layer [expr {$layer eq "met5" ? "fringe_over_met4_aF_um" : "fringe_under_met5_aF_um"}]]
    set own [boxes $conductors $layer]
    set beneath [boxes $conductors $other]
    set out {}
    foreach item $own {
        set i [lindex $item 0]
        set apart {}
        foreach b $beneath {
            if {![joined [lindex $conductors $i] [lindex $conductors [lindex $b 0]]]} {
                lappend apart $b
            }
        }
        foreach side {+x -x +y -y} {
            lassign [beyond [lrange $item 1 4] $side [list $own $apart] 0.0 $i] e flip stretches
            foreach stretch $stretches {
                lassign $stretch u v j d k dk
                if {($j >= 0 && $d <= 1e-9) || $k < 0 || $dk > 1e-9} {
                    continue
                }
                set c [expr {$cap * ($v - $u) * 1e-18}]
                set point [turn $e [expr {($u + $v) / 2.0}] $flip]
                set a [spot [lindex $conductors $i] {*}$point $total]
                set b [spot [lindex $conductors $k] {*}$point $total]
                lappend out [list fringe_$layer $i $k $c [expr {$c * ($a - $b) ** 2}]]
            }
        }
    }
    return $out
}

# The overlap of met5 over met4 that it is not joined to, at the kit's area capacitance. Where the
# drawn boxes of one pair of pieces overlap each other the area is counted once, cut on the grid of
# their edges, and each cell is weighted at its centre.
proc pespiral::parasitics::crossings {conductors total tech} {
    set per_area [expr {[pespiral::tech::layer $tech met5 over_met4_aF_um2] * 1e-18}]
    set groups {}
    foreach upper [boxes $conductors met5] {
        lassign $upper i ux1 uy1 ux2 uy2
        foreach lower [boxes $conductors met4] {
            lassign $lower k lx1 ly1 lx2 ly2
            set box [list [expr {max($ux1, $lx1)}] [expr {max($uy1, $ly1)}] [expr {min($ux2, $lx2)}] [expr {min($uy2, $ly2)}]]
            if {[lindex $box 2] - [lindex $box 0] > 1e-9 && [lindex $box 3] - [lindex $box 1] > 1e-9
                    && ![joined [lindex $conductors $i] [lindex $conductors $k]]} {
                dict lappend groups [list [lindex $conductors $i 2] [lindex $conductors $k 2]] [list $i $k {*}$box]
            }
        }
    }
    set out {}
    dict for {pair parts} $groups {
        set xs [lsort -real -unique [concat {*}[lmap p $parts {lindex $p 2}] {*}[lmap p $parts {lindex $p 4}]]]
        set ys [lsort -real -unique [concat {*}[lmap p $parts {lindex $p 3}] {*}[lmap p $parts {lindex $p 5}]]]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
                set x [expr {($xa + $xb) / 2.0}]
                set y [expr {($ya + $yb) / 2.0}]
                foreach p $parts {
                    lassign $p i k x1 y1 x2 y2
                    if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                        set c [expr {$per_area * ($xb - $xa) * ($yb - $ya)}]
                        set a [spot [lindex $conductors $i] $x $y $total]
                        set b [spot [lindex $conductors $k] $x $y $total]
                        lappend out [list overlap $i $k $c [expr {$c * ($a - $b) ** 2}]]
                        break
                    }
                }
            }
        }
    }
    return $out
}

# The conductors of a layer as {index x1 y1 x2 y2}
proc pespiral::parasitics::boxes {conductors layer} {
    set out {}
    set i 0
    foreach c $conductors {
        if {[lindex $c 0] eq $layer} {
            lappend out [list $i {*}[lrange $c 3 6]]
        }
        incr i
    }
    return $out
}

# A point at distance e across and m along an edge, back in x and y
proc pespiral::parasitics::turn {e m flip} {
    return [expr {$flip ? [list $m $e] : [list $e $m]}]
}

# Whether two conductors are joined, so that no coupling is counted between them: of one piece, and
# a strap or the tap with any conductor of that piece, or two segments that follow each other on
# the path (a via pad, a corner)
proc pespiral::parasitics::joined {first second} {
    lassign $first - kind1 piece1 - - - - - ax1 ay1 bx1 by1
    lassign $second - kind2 piece2 - - - - - ax2 ay2 bx2 by2
    if {$piece1 ne $piece2} {
        return 0
    }
    if {$kind1 in {strap tap} || $kind2 in {strap tap}} {
        return 1
    }
    return [expr {"$bx1 $by1" eq "$ax2 $ay2" || "$bx2 $by2" eq "$ax1 $ay1"}]
}

# The capacitance within the winding: the overlap at the crossings, the fringe round them and the
# sidewalls of neighbouring turns and straps. raw_F is their sum, between every two points of the
# winding; across_F is what the pi model places across P and N by the energy method, each coupling
# C between path positions a and b (0 at P, 1 at N) adding C (a - b)^2. The centre-tap exit's own
# couplings (tap_*) are kept apart, as the three-port model takes its overlap from CT (overlaps).
# pieces gives the couplings between every two pieces that the markers cut the winding into (the
# nets of Magic's extraction), the tap counted with CT, as {{piece piece} {kind F ...} ...}.
proc pespiral::parasitics::coupling {geometry tech} {
    set source [expr {[dict exists $tech source magic] ? " of [dict get $tech source magic]" : ""}]
    foreach {layer key line} {met4 sidewall_aF "defaultsidewall allm4" met4 sidewall_offset_um "defaultsidewall allm4"
            met5 fringe_over_met4_aF_um "defaultsideoverlap allm5 ... allm4"
            met4 fringe_under_met5_aF_um "defaultsideoverlap allm4 ... allm5"} {
        if {![dict exists $tech layers $layer $key]} {
            error "parasitics: no $layer $key: the line $line is missing from extract style ngspice$source"
        }
    }
    if {![dict exists $tech extract sidehalo_um]} {
        error "parasitics: no side halo: the line sidehalo is missing from extract style ngspice$source"
    }
    set halo [dict get $tech extract sidehalo_um]
    lassign [conductors $geometry] all total
    if {$total <= 0} {
        error "parasitics: the geometry has no path"
    }
    set records [concat [crossings $all $total $tech] [sidewalls $all $total met5 $tech $halo] \
        [sidewalls $all $total met4 $tech $halo] [fringes $all $total met5 $tech] [fringes $all $total met4 $tech]]
    set kinds {overlap fringe_met5 fringe_met4 sidewall_met5 sidewall_met4}
    set out {}
    foreach kind $kinds {
        dict set out ${kind}_F 0.0
        dict set out across_${kind}_F 0.0
    }
    set out [dict merge $out {tap_overlap_F 0.0 tap_fringe_F 0.0 tap_sidewall_F 0.0 tap_across_F 0.0}]
    set pieces {}
    foreach record $records {
        lassign $record kind i j c weighted
        lassign [lindex $all $i] - kind_i piece_i
        lassign [lindex $all $j] - kind_j piece_j
        if {"tap" in [list $kind_i $kind_j]} {
            dict set out tap_[lindex [split $kind _] 0]_F [expr {[dict get $out tap_[lindex [split $kind _] 0]_F] + $c}]
            dict set out tap_across_F [expr {[dict get $out tap_across_F] + $weighted}]
        } else {
            dict set out ${kind}_F [expr {[dict get $out ${kind}_F] + $c}]
            dict set out across_${kind}_F [expr {[dict get $out across_${kind}_F] + $weighted}]
        }
        if {$piece_i ne $piece_j} {
            set pair [lsort [list $piece_i $piece_j]]
            set was [expr {[dict exists $pieces $pair $kind] ? [dict get $pieces $pair $kind] : 0.0}]
            dict set pieces $pair $kind [expr {$was + $c}]
        }
    }
    dict with out {}
    dict set out fringe_F [expr {$fringe_met5_F + $fringe_met4_F}]
    dict set out sidewall_F [expr {$sidewall_met5_F + $sidewall_met4_F}]
    dict set out raw_F [expr {$overlap_F + $fringe_met5_F + $fringe_met4_F + $sidewall_met5_F + $sidewall_met4_F}]
    dict set out across_F [expr {$across_overlap_F + $across_fringe_met5_F + $across_fringe_met4_F
        + $across_sidewall_met5_F + $across_sidewall_met4_F}]
    dict set out tap_F [expr {$tap_overlap_F + $tap_fringe_F + $tap_sidewall_F}]
    dict set out pieces $pieces
    return $out
}
