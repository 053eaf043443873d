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
