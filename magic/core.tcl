set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here .. lib pespiral geometry.tcl]
source [file join $here .. lib pespiral mag.tcl]
source $env(PESPIRAL_SIZES)
set out [file normalize $env(PESPIRAL_OUT)]
set folder [file join $out layout]
file mkdir $folder [file join $out gds]
addpath $folder

# FRAME
# x = 0 is the spiral's axis and y = 0 the edge that the spiral cell's bottom edge abuts, so the core
# lies at y < 0. The spiral's P, N and CT leads end on that edge.
set geometry [pespiral::geometry::read $env(PESPIRAL_GEOMETRY)]
set spiral [dict get $geometry params]
lassign [dict get $geometry box] spiral_x1 spiral_y1 spiral_x2 spiral_y2
set leads {}
foreach record [dict get $geometry records] {
    if {[lindex $record 0] eq "port"} {
        dict set leads [lindex $record 1] [list [lindex $record 3] [expr {[lindex $record 4] - $spiral_y1}]]
    }
}

# No conductor of the core comes within cut_clearance of the guard ring's cut. A core shape that
# reached both ends of the cut would close the ring into a shorted turn round the spiral, which no
# bench or LVS can see. 10 um is two and a half cuts, so a core shape would have to grow by more
# than the cut itself on each side before it could touch both ends.
set cut_clearance 10.0
set top_guard {}
foreach record [dict get $geometry records] {
    if {[lindex $record 0] eq "guard" && [lindex $record 4] == $spiral_y2} {
        lappend top_guard [lrange $record 1 4]
    }
}
if {[llength $top_guard] != 2} {
    error "core: the guard ring's top side is not two pieces, so its cut is not where the core expects it"
}
lassign [lsort -real -index 0 $top_guard] left_piece right_piece
set cut [list [lindex $left_piece 2] [expr {[lindex $left_piece 1] - $spiral_y1}] \
    [lindex $right_piece 0] [expr {[lindex $left_piece 3] - $spiral_y1}]]

# RAIL EDGES
set rail_in [expr {[dict get $rails gap] / 2.0}]
set rail_out [expr {$rail_in + [dict get $rails width]}]
foreach {name sign} {P -1 N 1} {
    lassign [dict get $leads $name] x
    set half [expr {[dict get $spiral width] / 2.0}]
    if {$sign * ($x - $half) < $rail_in - 1e-6 || $sign * ($x + $half) > $rail_out + 1e-6} {
        error "core: the spiral's $name lead ($x um, [dict get $spiral width] um wide) is not over its rail"
    }
}

# KIT DEVICES
# The shape of a kit cell in um in its own frame, read from the cell as saved: the source and drain
# stripes {x y1 y2} left to right, with y1 and y2 the stripe's metal1, the gate pads {x y x1 y1 x2 y2}
# with their metal1, the diffusion's x extent, the diffusion's middle in y and the half sizes of
# everything but the well.
proc kit_shape {cell} {
    global folder
    set layout [pespiral::mag::read [file join $folder $cell.mag] core]
    lassign [dict get $layout scale] a b
    set unit [expr {0.01 * $a / $b}]
    set layers [dict map {layer rects} [dict get $layout layers] {
        lmap r $rects {lmap v $r {expr {$v * $unit}}}
    }]
    set metal [dict get $layers metal1]
    set stripes {}
    set pads {}
    set diff {}
    set diff_y {}
    foreach layer {ndiffc pdiffc} {
        foreach r [expr {[dict exists $layers $layer] ? [dict get $layers $layer] : {}}] {
            lassign [covering $metal $r] - y1 - y2
            lappend stripes [list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] $y1 $y2]
        }
    }
    foreach r [dict get $layers polycont] {
        lassign $r x1 y1 x2 y2
        lappend pads [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] {*}[covering $metal $r]]
    }
    set hx 0
    set hy 0
    foreach layer [dict keys $layers] {
        foreach r [dict get $layers $layer] {
            lassign $r x1 y1 x2 y2
            if {$layer in {ndiff pdiff ndiffc pdiffc}} {
                lappend diff $x1 $x2
                lappend diff_y $y1 $y2
            }
            if {$layer ne "nwell"} {
                set hx [expr {max($hx, -$x1, $x2)}]
                set hy [expr {max($hy, -$y1, $y2)}]
            }
        }
    }
    return [dict create cell $cell stripes [lsort -real -index 0 $stripes] pads $pads \
        diff [list [tcl::mathfunc::min {*}$diff] [tcl::mathfunc::max {*}$diff]] \
        middle [expr {([tcl::mathfunc::min {*}$diff_y] + [tcl::mathfunc::max {*}$diff_y]) / 2.0}] \
        half [list $hx $hy]]
}

# The bounding box of the rects that touch box r
proc covering {rects r} {
    lassign $r rx1 ry1 rx2 ry2
    set box $r
    foreach q $rects {
        lassign $q x1 y1 x2 y2
        if {$x1 <= $rx2 && $x2 >= $rx1 && $y1 <= $ry2 && $y2 >= $ry1} {
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    return $box
}

# CELLS BY ROLE
set finger [expr {double([dict get $pair w]) / [dict get $pair nf]}]

# The ends of a row take an even number of fingers each, so that both have TAIL outermost and
# their TAIL stripes mirror each other; the middle takes the rest
set pair_outer [expr {2 * int(round([dict get $pair nf] / 8.0))}]
set pair_middle [expr {[dict get $pair nf] - 2 * $pair_outer}]
if {$pair_outer < 2 || $pair_middle < 1} {
    error "core: [dict get $pair nf] fingers cannot be split into a row of ABBA and its crossed twin"
}
set copies [dict get $tail copies]
if {$copies % 2} {
    error "core: the tail copy's $copies fingers do not split evenly about its unit diode"
}
set stage [dict get $tail stage_fingers]
if {$stage % 2} {
    error "core: the IBIAS copy's $stage fingers do not split evenly about the IBIAS diode"
}
set enable_finger [expr {double([dict get $tail enable_w]) / [dict get $tail enable_nf]}]
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt

# A's drains keep their metal1 on the lower 40 % only and B's on the upper 40 %, where their
# bands run, because full stripes couple each drain to the TAIL stripes beside it along its length
set roles [list \
    pair_outer_A [list $nfet w $finger l [dict get $pair l] nf $pair_outer viadrn -40] \
    pair_middle_A [list $nfet w $finger l [dict get $pair l] nf $pair_middle viadrn -40] \
    pair_outer_B [list $nfet w $finger l [dict get $pair l] nf $pair_outer viadrn +40] \
    pair_middle_B [list $nfet w $finger l [dict get $pair l] nf $pair_middle viadrn +40] \
    pair_dummy [list $nfet w $finger l [dict get $pair l] nf 1] \
    tail_copy [list $nfet w [dict get $tail unit_w] l [dict get $tail unit_l] nf [expr {$copies / 2}]] \
    tail_unit [list $nfet w [dict get $tail unit_w] l [dict get $tail unit_l] nf 1] \
    tail_diode [list $nfet w [dict get $tail unit_w] l [dict get $tail unit_l] nf 1 botc 0] \
    enable [list $nfet w $enable_finger l [dict get $tail enable_l] nf [dict get $tail enable_nf]] \
    enable_dummy [list $nfet w $enable_finger l [dict get $tail enable_l] nf 1] \
    replica [list $nfet w [dict get $tail replica_w] l [dict get $tail enable_l] nf 1] \
    bias [list $nfet w [dict get $tail diode_w] l [dict get $tail diode_l] nf 1] \
    bias_copy [list $nfet w [dict get $tail diode_w] l [dict get $tail diode_l] nf [expr {$stage / 2}]] \
    mirror [list $pfet w [dict get $tail pmirror_w] l [dict get $tail pmirror_l] nf 1] \
    bypass [list $pfet w [expr {double([dict get $tail bypass_w]) / [dict get $tail bypass_nf]}] \
        l [dict get $tail bypass_l] nf [dict get $tail bypass_nf]] \
    inverter_n [list sky130_fd_pr__nfet_01v8 w [dict get $tail inverter_n_w] l [dict get $tail inverter_l] nf 1 botc 0] \
    inverter_p [list sky130_fd_pr__pfet_01v8 w [dict get $tail inverter_p_w] l [dict get $tail inverter_l] nf 1 topc 0] \
    clear [list sky130_fd_pr__nfet_01v8 w [dict get $tail clear_w] l [dict get $tail clear_l] nf 1 botc 0]]

# Passives of the tail gate's filter. Each snake's ring takes metal1 along 80 % of its bottom side,
# which faces the VSS strap. Metal along a whole side would break the mcon spacing at its corners.
set xres sky130_fd_pr__res_xhigh_po_0p35
set passives [list \
    filter [list $xres w 0.35 l [dict get $tail filter_segment] nx [dict get $tail filter_turns] snake 1 \
        guard 1 viagb 80] \
    delay [list $xres w 0.35 l [dict get $tail delay_segment] nx [dict get $tail delay_turns] snake 1 \
        guard 1 viagb 80] \
    delay_cap [list sky130_fd_pr__cap_mim_m3_1 w [dict get $tail delay_mim] l [dict get $tail delay_mim]]]

# The bank's kit cells are read first, so that no new kit cell can take one of their names
remember_boxes dco_banks
set kit {}
foreach {role spec} $roles {
    dict set kit $role [kit_cell {*}$spec guard 0]
}
set passive {}
foreach {role spec} $passives {
    dict set passive $role [kit_cell {*}$spec]
}
set saved [pwd]
cd $folder
foreach cell [lsort -unique [concat [dict values $kit] [dict values $passive]]] {
    load $cell
    save $cell
}
cd $saved
set shapes {}
dict for {role cell} $kit {
    dict set shapes $role [kit_shape $cell]
}
remember_boxes {*}[lsort -unique [concat [dict values $kit] [dict values $passive]]]

# The bank's rails, from its own drawing
set bank_layout [pespiral::mag::read [file join $folder dco_banks.mag] core]
lassign [dict get $bank_layout scale] a b
set bank_unit [expr {0.01 * $a / $b}]
set bank_rail {}
foreach r [dict get $bank_layout layers metal4] {
    lassign [lmap v $r {expr {$v * $bank_unit}}] x1 y1 x2 y2
    if {$x1 <= -$rail_out + 1e-6 && $x2 >= -$rail_in - 1e-6} {
        lappend bank_rail $y1 $y2
    }
}
if {$bank_rail eq {}} {
    error "core: dco_banks has no met4 rail from [expr {-$rail_out}] to [expr {-$rail_in}] um"
}
set bank_rail [list [tcl::mathfunc::min {*}$bank_rail] [tcl::mathfunc::max {*}$bank_rail]]
lassign [lmap v $cell_boxes(dco_banks) {expr {$v / 200.0}}] bank_x1 bank_y1 bank_x2 bank_y2
if {abs([lindex $bank_rail 1] - $bank_y2) > 1e-6} {
    error "core: the rails of dco_banks stop short of its top edge"
}

load dco_core
drc off

# DRAWING PRIMITIVES
# Places a kit cell of a role with its diffusion centred on x y and returns its stripes and pads in
# the core's frame. A cell with gate contacts on one side only has its diffusion off its origin.
proc device {role name x y} {
    global kit shapes
    set shape [dict get $shapes $role]
    # place puts the cell's origin on Magic's 5 nm grid, and the shapes follow it there
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set origin [expr {round(($y - [dict get $shape middle]) * 200.0) / 200.0}]
    place [dict get $kit $role] $name $x $origin
    set stripes [lmap s [dict get $shape stripes] {
        lassign $s sx y1 y2
        list [expr {$x + $sx}] [expr {$origin + $y1}] [expr {$origin + $y2}]
    }]
    set pads [lmap p [dict get $shape pads] {
        lassign $p px py x1 y1 x2 y2
        list [expr {$x + $px}] [expr {$origin + $py}] [expr {$x + $x1}] [expr {$origin + $y1}] [expr {$x + $x2}] [expr {$origin + $y2}]
    }]
    lassign [dict get $shape diff] d1 d2
    return [dict create name $name x $x y $y stripes $stripes pads $pads \
        left [expr {$x + $d1}] right [expr {$x + $d2}]]
}

# The width of a row of roles from its first diffusion to its last, with the given gaps between
proc row_width {roles gaps} {
    global shapes
    set width 0
    foreach role $roles gap [concat 0 $gaps] {
        lassign [dict get $shapes $role diff] d1 d2
        set width [expr {$width + $gap + $d2 - $d1}]
    }
    return $width
}

# Places a row of roles left to right, centred on x_centre; returns the devices
proc device_row {x_centre y roles names gaps} {
    global shapes
    set edge [expr {$x_centre - [row_width $roles $gaps] / 2.0}]
    set row {}
    foreach role $roles name $names gap [concat 0 $gaps] {
        lassign [dict get $shapes $role diff] d1 d2
        set edge [expr {$edge + $gap}]
        lappend row [device $role $name [expr {$edge - $d1}] $y]
        set edge [expr {$edge + $d2 - $d1}]
    }
    return $row
}

# A via1 on a stripe, as tall as the band y1 y2 allows inside the stripe's metal1
proc stripe_via {stripe y1 y2} {
    lassign $stripe x sy1 sy2
    set low [expr {max($y1, $sy1 + 0.05)}]
    set high [expr {min($y2, $sy2 - 0.05)}]
    contact via1 $x [expr {($low + $high) / 2.0}] 0.26 [expr {$high - $low - 0.06}]
}

# A via1 on every stripe, the first and every other one on band even and the rest on band odd;
# returns the x of the even stripes and of the odd ones
proc alternate_vias {stripes even odd} {
    set places {{} {}}
    set k 0
    foreach stripe $stripes {
        stripe_via $stripe {*}[expr {$k % 2 ? $odd : $even}]
        lset places [expr {$k % 2}] end+1 [lindex $stripe 0]
        incr k
    }
    return $places
}

# Pads of a device on one side of its gate
proc pads_on {device side} {
    set pads {}
    foreach p [dict get $device pads] {
        if {($side eq "top") == ([lindex $p 1] > [dict get $device y])} {
            lappend pads $p
        }
    }
    return [lsort -real -index 0 $pads]
}

# A metal1 strip over the pads of one side, carried on to x_from and x_to where given
proc gate_strip {device side {x_from {}} {x_to {}}} {
    set pads [pads_on $device $side]
    set x1 [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 2}] {*}$x_from {*}$x_to]
    set x2 [tcl::mathfunc::max {*}[lmap p $pads {lindex $p 4}] {*}$x_from {*}$x_to]
    lassign [lindex $pads 0] - - - y1 - y2
    paint_box metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# The pad of a side nearest x
proc pad_near {device side x} {
    set best {}
    foreach p [pads_on $device $side] {
        if {$best eq {} || abs([lindex $p 0] - $x) < abs([lindex $best 0] - $x)} {
            set best $p
        }
    }
    return $best
}

# A via1 on a gate strip above or below pad p, joined on metal2 to y_to
proc gate_via {p side y_to} {
    lassign $p x - - y1 - y2
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {($y1 + $y2) / 2.0 + $sign * 0.03}]
    contact via1 $x $y 0.26 0.26
    paint_box metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_to
    return [list $x $y]
}

# A tap strip: diffusion, li and metal1 over the whole box, the licon row along one long side and
# the mcon row along the other, because Magic does not stack the two contacts
proc tap_strip {kind x1 y1 x2 y2} {
    lassign [dict get {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}} $kind] diffusion contact
    paint_box $diffusion $x1 $y1 $x2 $y2
    paint_box locali $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
    if {$y2 - $y1 >= $x2 - $x1} {
        paint_box $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.3}] [expr {$x1 + 0.5}] [expr {$y2 - 0.3}]
        paint_box viali [expr {$x2 - 0.5}] [expr {$y1 + 0.3}] [expr {$x2 - 0.2}] [expr {$y2 - 0.3}]
    } else {
        paint_box $contact [expr {$x1 + 0.3}] [expr {$y1 + 0.2}] [expr {$x2 - 0.3}] [expr {$y1 + 0.5}]
        paint_box viali [expr {$x1 + 0.3}] [expr {$y2 - 0.5}] [expr {$x2 - 0.3}] [expr {$y2 - 0.2}]
    }
}

# A dummy's stripes and pads in one metal1 block, carried to x_to (a tap)
proc dummy_block {device x_to} {
    set ys {}
    set xs $x_to
    foreach p [dict get $device pads] {
        lappend ys [lindex $p 3] [lindex $p 5]
    }
    foreach s [dict get $device stripes] {
        lappend xs [expr {[lindex $s 0] - 0.115}] [expr {[lindex $s 0] + 0.115}]
    }
    paint_box metal1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# A stripe joined on metal1 to the gate strip beyond its top or bottom end (a diode)
proc stripe_to_gate {stripe strip} {
    lassign $stripe x sy1 sy2
    lassign $strip - gy1 - gy2
    if {$gy1 > $sy2} {
        paint_box metal1 [expr {$x - 0.115}] [expr {$sy2 - 0.2}] [expr {$x + 0.115}] $gy1
    } else {
        paint_box metal1 [expr {$x - 0.115}] $gy2 [expr {$x + 0.115}] [expr {$sy1 + 0.2}]
    }
}

# Three metal2 bands over a row of stripes y1 y2 (relative to the row), top to bottom
proc bands {y1 y2} {
    set usable [expr {$y2 - $y1 - 0.4}]
    set height [expr {($usable - 0.8) / 3.0}]
    if {$height < 0.5} {
        error "core: stripes of [expr {$y2 - $y1}] um leave no room for three metal2 bands"
    }
    set top [list [expr {$y2 - 0.2 - $height}] [expr {$y2 - 0.2}]]
    set middle [list [expr {-$height / 2.0 + ($y1 + $y2) / 2.0}] [expr {$height / 2.0 + ($y1 + $y2) / 2.0}]]
    set bottom [list [expr {$y1 + 0.2}] [expr {$y1 + 0.2 + $height}]]
    return [list $top $middle $bottom]
}

proc shifted {band y} {
    return [lmap v $band {expr {$v + $y}}]
}

# A via3 with its met3 and met4 pads
proc via3_pad {x y} {
    paint_box metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    contact via3 $x $y
}

# A via1 on metal1 at x y, with a via2 and a via3 above it one step apart along y; returns the
# via3's y
proc via_stack {x y step} {
    set y2 [expr {$y + $step}]
    set y3 [expr {$y + 2 * $step}]
    contact via1 $x $y
    paint_box metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $y2
    contact via2 $x $y2
    paint_box metal3 [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $y3
    via3_pad $x $y3
    return $y3
}

# A snake's end contact {x1 y1 x2 y2} under metal1, with its mcon in the lower half so that a via1
# can sit at the top; returns the via1's place
proc snake_end {end} {
    lassign $end x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    paint_box metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    paint_box viali [expr {$x - 0.085}] [expr {$y1 + 0.14}] [expr {$x + 0.085}] [expr {($y1 + $y2) / 2.0}]
    return [list $x [expr {$y2 - 0.25}]]
}

# The rects of a layer in a passive kit cell placed at x y, turned by 0 or 180 degrees
proc passive_rects {role layer x y {orient 0}} {
    global passive folder
    set layers [saved_layers [dict get $passive $role] $folder]
    set sign [expr {$orient == 180 ? -1 : 1}]
    return [lmap r [dict get $layers $layer] {
        lassign $r x1 y1 x2 y2
        list [expr {$x + min($sign * $x1, $sign * $x2)}] [expr {$y + min($sign * $y1, $sign * $y2)}] \
            [expr {$x + max($sign * $x1, $sign * $x2)}] [expr {$y + max($sign * $y1, $sign * $y2)}]
    }]
}

# Stacked via2 and via3 from a metal2 band to the met4 above, along x_from to x_to: via2 at the
# given free places (no via1 under them), via3 between, and met3 over all
proc band_to_rail {band places x_from x_to} {
    lassign $band y1 y2
    set inside [lsort -real [lmap x $places {expr {$x >= $x_from && $x <= $x_to ? $x : [continue]}}]]
    if {[llength $inside] < 2} {
        error "core: a band from $x_from to $x_to um has room for no via stack"
    }
    set yc [expr {($y1 + $y2) / 2.0}]
    set h [expr {$y2 - $y1 - 0.4}]
    paint_box metal3 [expr {[lindex $inside 0] - 0.3}] $y1 [expr {[lindex $inside end] + 0.3}] $y2
    foreach x $inside next [lrange $inside 1 end] {
        contact via2 $x $yc 0.28 $h
        if {$next ne ""} {
            contact via3 [expr {($x + $next) / 2.0}] $yc 0.32 $h
        }
    }
}

# PAIR
# Two rows under the rails, nearest the spiral's pins. The top row is A BB A and the lower row the
# same with A and B exchanged, a dummy at each end of each row. In every row the top band is OUTN,
# the middle band TAIL and the bottom band OUTP, so A's gates (OUTN) reach down from their top
# strip and B's gates (OUTP) up from their bottom strip by stubs of one length. OUTP rises to the
# left rail and OUTN to the right one at mirrored places.
set edge_margin 1.2
set row_gap 1.0
set gap 0.8
lassign [dict get $shapes pair_outer_A half] - pair_half
set c1 [expr {-$edge_margin - $pair_half}]
set c2 [expr {$c1 - 2.0 * $pair_half - $row_gap}]
lassign [lindex [dict get $shapes pair_outer_A stripes] 0] - sy1 sy2
lassign [bands $sy1 $sy2] top_band mid_band bottom_band
set pair_gaps [list $gap $gap $gap $gap]
set net_of {A OUTP B OUTN}
set rows {}
set count {A 0 B 0 P 0}
foreach y [list $c1 $c2] letters {{A B A} {B A B}} {
    set names {}
    foreach letter [list P {*}$letters P] {
        dict incr count $letter
        lappend names [expr {$letter eq "P" ? "XDP" : "XM$letter"}][dict get $count $letter]
    }
    lassign $letters end middle
    set roles [list pair_dummy pair_outer_$end pair_middle_$middle pair_outer_$end pair_dummy]
    set row [device_row 0 $y $roles $names $pair_gaps]
    lappend rows [list $y $letters $row]
}

set pair_left [dict get [lindex $rows 0 2 0] left]
set pair_right [dict get [lindex $rows 0 2 end] right]
set tap_width 1.3
set tap_left [list [expr {$pair_left - 0.6 - $tap_width}] [expr {$pair_left - 0.6}]]
set tap_right [list [expr {$pair_right + 0.6}] [expr {$pair_right + 0.6 + $tap_width}]]

# Lines that cross the bank under each rail: TAIL, VSS and VDD, in from the rail's outer edge, so
# that they keep their places whatever the pair's width. Every line under a rail loads the tank,
# mostly through its two edges, so they are only as wide as their current needs: half the tail
# current each for TAIL and VDD, none for VSS.
set widths {VDD 2.0 VSS 1.0 TAIL 2.0}
set spacing 0.5
set lines {}
set x [expr {$rail_out - 0.5}]
foreach {net width} $widths {
    dict set lines $net [list [expr {$x - $width}] $x]
    set x [expr {$x - $width - $spacing}]
}
if {[lindex [dict get $lines TAIL] 0] < [lindex $tap_right 1] + 0.4} {
    error "core: the pair leaves too little room under each rail for the TAIL, VSS and VDD lines"
}

foreach entry $rows {
    lassign $entry y letters row
    set top [shifted $top_band $y]
    set mid [shifted $mid_band $y]
    set bottom [shifted $bottom_band $y]
    set free {}
    foreach device [lrange $row 1 end-1] letter $letters index {0 1 2} {
        set drain [dict get $net_of $letter]
        set k 0
        foreach stripe [dict get $device stripes] {
            if {$k % 2 == 0} {
                stripe_via $stripe {*}$mid
                lappend free [lindex $stripe 0]
            } elseif {$drain eq "OUTN"} {
                stripe_via $stripe {*}$top
            } else {
                stripe_via $stripe {*}$bottom
            }
            incr k
        }

        # Gate: top and bottom strips joined by bars in the gaps, outward for the ends and on both
        # sides for the middle
        set bars {}
        if {$index != 2} {
            lappend bars [expr {[dict get $device left] - $gap / 2.0}]
        }
        if {$index != 0} {
            lappend bars [expr {[dict get $device right] + $gap / 2.0}]
        }
        set strip_top [gate_strip $device top {*}$bars]
        set strip_bottom [gate_strip $device bottom {*}$bars]
        foreach b $bars {
            paint_box metal1 [expr {$b - 0.15}] [lindex $strip_bottom 1] [expr {$b + 0.15}] [lindex $strip_top 3]
        }
        set centre [dict get $device x]
        if {$letter eq "A"} {
            gate_via [pad_near $device top $centre] top [expr {[lindex $top 1] - 0.1}]
        } else {
            gate_via [pad_near $device bottom $centre] bottom [expr {[lindex $bottom 0] + 0.1}]
        }
    }
    set first [dict get [lindex $row 1] left]
    set last [dict get [lindex $row end-1] right]
    paint_box metal2 $first [lindex $top 0] $last [lindex $top 1]
    paint_box metal2 $first [lindex $bottom 0] $last [lindex $bottom 1]
    paint_box metal2 [expr {-[lindex [dict get $lines TAIL] 1]}] [lindex $mid 0] [lindex [dict get $lines TAIL] 1] [lindex $mid 1]

    # OUTN up to the right rail and OUTP up to the left one, at mirrored places free in both bands
    set mirrored {}
    foreach x $free {
        foreach other $free {
            if {abs($x + $other) < 0.006} {
                lappend mirrored $x
            }
        }
    }
    band_to_rail $top $mirrored [expr {$rail_in + 0.5}] $last
    band_to_rail $bottom [lmap x $mirrored {expr {-$x}}] $first [expr {-$rail_in - 0.5}]

    # Dummies to the side taps
    dummy_block [lindex $row 0] [lindex $tap_left 1]
    dummy_block [lindex $row end] [lindex $tap_right 0]
}

# Taps round three sides of the pair, VSS through jumpers under the TAIL lines
set pair_bottom [expr {$c2 - $pair_half - 0.6}]
set tap_low [expr {$pair_bottom - $tap_width}]
set pair_top [expr {$c1 + $pair_half}]
tap_strip p [lindex $tap_left 0] $tap_low [lindex $tap_left 1] $pair_top
tap_strip p [lindex $tap_right 0] $tap_low [lindex $tap_right 1] $pair_top
tap_strip p [lindex $tap_left 1] $tap_low [lindex $tap_right 0] $pair_bottom
set y_jumper [expr {$c1 - $pair_half - $row_gap / 2.0}]
lassign [dict get $lines VSS] v1 v2
foreach sign {-1 1} {
    set tap [expr {$sign > 0 ? [lindex $tap_right 1] : -[lindex $tap_left 0]}]
    paint_box metal1 [expr {$sign * ($tap - 0.2)}] [expr {$y_jumper - 0.25}] [expr {$sign * $v2}] [expr {$y_jumper + 0.25}]
    contact via1 [expr {$sign * ($v1 + $v2) / 2.0}] $y_jumper [expr {$v2 - $v1 - 0.1}] 0.3
}

# BANK
# The rails run from the spiral's pins to the far end of the bank's rails, so the bank sits as far
# below the pair as the rail budget leaves, or just clear of the pair's taps where that is further
set bank_rail_length [expr {[lindex $bank_rail 1] - [lindex $bank_rail 0]}]
set drop [expr {[dict get $rails length] - $bank_rail_length}]
set least_drop [expr {-$tap_low + 1.0}]
if {$drop < $least_drop} {
    puts [format "core: the pair needs %.3f um above the bank, so the rails run past their budget" $least_drop]
    set drop $least_drop
}
set y_bank [expr {-$drop - $bank_y2}]
place dco_banks XBANK 0 $y_bank
set y_b [expr {$y_bank + $bank_y1}]
set labels {}
foreach label [dict get $bank_layout labels] {
    lassign $label text layer x1 y1
    dict set labels $text [list $layer [expr {$x1 * $bank_unit}] [expr {$y_bank + $y1 * $bank_unit}]]
}
lassign [dict get $labels VDD] - - y_bank_vdd
lassign [dict get $labels VSS] - - y_bank_vss

# RAILS AND THE SPIRAL'S LEADS
foreach sign {-1 1} {
    paint_box metal4 [expr {$sign * $rail_in}] [expr {-$drop}] [expr {$sign * $rail_out}] 0
}
set lead_width [dict get $spiral width]
foreach name {P N} {
    lassign [dict get $leads $name] x
    set x1 [expr {$x - $lead_width / 2.0}]
    set x2 [expr {$x + $lead_width / 2.0}]
    paint_box metal5 $x1 -3.0 $x2 0
    paint_box via4 [expr {$x1 + 0.5}] -2.5 [expr {$x2 - 0.5}] -0.5
}

# The centre tap lands on met4 and drops to met3, which runs under the right rail to the VDD line;
# its mirror under the left rail keeps the two rails' load alike
lassign [dict get $leads CT] x_ct
set ct_half [expr {[dict get $spiral tap_width] / 2.0}]
set y_route {-2.4 -0.4}
paint_box metal4 [expr {$x_ct - $ct_half}] -2.6 [expr {$x_ct + $ct_half}] 0
contact via3 $x_ct -1.4 [expr {2 * $ct_half - 0.6}] 1.4
lassign [dict get $lines VDD] d1 d2
paint_box metal3 $d1 [lindex $y_route 0] [expr {$x_ct + $ct_half}] [lindex $y_route 1]
paint_box metal3 [expr {-$rail_out}] [lindex $y_route 0] [expr {-$d1}] [lindex $y_route 1]

# Both VDD lines feed the centre tap, joined on metal2 above the pair
paint_box metal2 [expr {-$d2}] -1.0 $d2 [lindex $y_route 1]

# VSS reaches the guard ring at one point only: the right tap of the pair, up to the abutting edge
paint_box metal1 [expr {[lindex $tap_right 1] - 0.6}] $pair_top [lindex $tap_right 1] 0

# LINES UNDER THE RAILS
# TAIL from the pair's middle bands to the tail row; VSS and VDD from the pair down through the
# bank, where they take its straps, and on to met3 below it
lassign [dict get $lines TAIL] t1 t2
set y_switch [list [expr {$y_b - 1.3}] [expr {$y_b - 0.3}]]
foreach sign {-1 1} {
    paint_box metal2 [expr {$sign * $d1}] [lindex $y_switch 0] [expr {$sign * $d2}] [lindex $y_route 1]
    contact via2 [expr {$sign * ($d1 + $d2) / 2.0}] -1.4 [expr {$d2 - $d1 - 0.3}] 1.2
    contact via1 [expr {$sign * ($d1 + $d2) / 2.0}] $y_bank_vdd [expr {$d2 - $d1 - 0.3}] 0.8
    paint_box metal2 [expr {$sign * $v1}] [lindex $y_switch 0] [expr {$sign * $v2}] [expr {$y_jumper + 0.25}]
    contact via2 [expr {$sign * ($v1 + $v2) / 2.0}] $y_bank_vss [expr {$v2 - $v1 - 0.3}] 0.8
    foreach {a b} [list $d1 $d2 $v1 $v2] {
        contact via2 [expr {$sign * ($a + $b) / 2.0}] [expr {$y_b - 0.8}] [expr {$b - $a - 0.3}] 0.6
    }
}

# TAIL ROW
# The unit diode between the two halves of the tail copy, a dummy at each end. Bands, top to bottom:
# TAIL (the copy's drains), REPLICA (the diode's source, out to the replica switch) and ENABLED
# (the copy's sources, down to the enable switch). The copy's gate is NG, on its bottom strip,
# which runs on under the unit diode. The diode has gate contacts on its top only, and its own top
# strip on NB.
lassign [dict get $shapes tail_unit half] - tail_half
set c_t [expr {$y_b - 1.5 - $tail_half}]
set tail_row [device_row 0 $c_t {tail_unit tail_copy tail_diode tail_copy tail_unit} \
    {XDT1 XMT1 XMN XMT2 XDT2} [list $gap $gap $gap $gap]]
lassign [lindex [dict get $shapes tail_unit stripes] 0] - sy1 sy2
lassign [lmap band [bands $sy1 $sy2] {shifted $band $c_t}] t_tail t_replica t_enabled
lassign $tail_row dummy_left copy_left unit copy_right dummy_right
set enabled_free {}
foreach device [list $copy_left $copy_right] {
    lappend enabled_free {*}[lindex [alternate_vias [dict get $device stripes] $t_enabled $t_tail] 1]
}
gate_strip $copy_left top
gate_strip $copy_right top
set unit_drain [lindex [dict get $unit stripes] 0]
set strip_nb [gate_strip $unit top [expr {[lindex $unit_drain 0] - 0.115}]]
gate_strip $copy_left bottom [dict get $copy_right right]
stripe_to_gate $unit_drain $strip_nb
set replica_stripe [lindex [dict get $unit stripes] 1]
stripe_via $replica_stripe {*}$t_replica
set first [dict get $copy_left left]
set last [dict get $copy_right right]
paint_box metal2 $first [lindex $t_tail 0] $last [lindex $t_tail 1]
paint_box metal2 $first [lindex $t_enabled 0] $last [lindex $t_enabled 1]
foreach sign {-1 1} {
    paint_box metal2 [expr {$sign * $t1}] [lindex $t_tail 0] [expr {$sign * $t2}] [expr {$c1 + [lindex $mid_band 1]}]
}
set tail_tap_left [list [expr {[dict get $dummy_left left] - 0.6 - $tap_width}] [expr {[dict get $dummy_left left] - 0.6}]]
set tail_tap_right [list [expr {[dict get $dummy_right right] + 0.6}] [expr {[dict get $dummy_right right] + 0.6 + $tap_width}]]
dummy_block $dummy_left [lindex $tail_tap_left 1]
dummy_block $dummy_right [lindex $tail_tap_right 0]

# ENABLE ROW
# The enable switch below the tail row, the replica switch beside it, a dummy at each end. Bands:
# ENABLED (drains), REPLICA (the replica's drain) and VSS (sources)
lassign [dict get $shapes enable half] - enable_half
set c_e [expr {$c_t - $tail_half - 2.5 - $enable_half}]
set enable_row [device_row 0 $c_e {enable_dummy enable replica enable_dummy} \
    {XDE1 XME XMR XDE2} [list $gap $gap $gap]]
lassign [lindex [dict get $shapes enable stripes] 0] - sy1 sy2
lassign [lmap band [bands $sy1 $sy2] {shifted $band $c_e}] e_enabled e_replica e_vss
lassign $enable_row enable_dummy_left enable replica enable_dummy_right
set switch_sources [lindex [alternate_vias [dict get $enable stripes] $e_vss $e_enabled] 0]
lassign [dict get $replica stripes] replica_drain replica_source
stripe_via $replica_drain {*}$e_replica
set bars [list [expr {[dict get $enable left] - $gap / 2.0}] [expr {[dict get $enable right] + $gap / 2.0}]]
set strip_top [gate_strip $enable top {*}$bars]
set strip_bottom [gate_strip $enable bottom {*}$bars]
foreach b $bars {
    paint_box metal1 [expr {$b - 0.15}] [lindex $strip_bottom 1] [expr {$b + 0.15}] [lindex $strip_top 3]
}
set enable_tap_left [list [expr {[dict get $enable_dummy_left left] - 0.6 - $tap_width}] [expr {[dict get $enable_dummy_left left] - 0.6}]]
set enable_tap_right [list [expr {[dict get $enable_dummy_right right] + 0.6}] [expr {[dict get $enable_dummy_right right] + 0.6 + $tap_width}]]
dummy_block $enable_dummy_left [lindex $enable_tap_left 1]
dummy_block $enable_dummy_right [lindex $enable_tap_right 0]
paint_box metal2 [dict get $enable left] [lindex $e_enabled 0] [dict get $enable right] [lindex $e_enabled 1]
# The replica is shorter than the switch, so its gate pads lie level with the VSS band: the band
# stops short of it, and its source reaches the right tap on metal2 at the height of the ENABLED band
paint_box metal2 [lindex $enable_tap_left 0] [lindex $e_vss 0] [expr {[dict get $enable right] + 0.2}] [lindex $e_vss 1]
contact via1 [expr {([lindex $enable_tap_left 0] + [lindex $enable_tap_left 1]) / 2.0}] \
    [expr {([lindex $e_vss 0] + [lindex $e_vss 1]) / 2.0}] 0.5 [expr {[lindex $e_vss 1] - [lindex $e_vss 0] - 0.2}]
stripe_via $replica_source {*}$e_enabled
lassign $replica_source xs ys1 ys2
set y1 [expr {max([lindex $e_enabled 0], $ys1 + 0.05)}]
set y2 [expr {min([lindex $e_enabled 1], $ys2 - 0.05)}]
set x_tap [expr {([lindex $enable_tap_right 0] + [lindex $enable_tap_right 1]) / 2.0}]
paint_box metal2 [expr {$xs - 0.13}] $y1 [expr {$x_tap + 0.2}] $y2
contact via1 $x_tap [expr {($y1 + $y2) / 2.0}] 0.26 [expr {$y2 - $y1 - 0.06}]

# ENABLED: met3 straps from the tail row's sources down to the enable switch's drains, each between
# two via2 on places free of via1
# The VSS and VDD lines go on down on met3 beside these straps, which keep clear of them
set enabled_places {}
foreach x $enabled_free {
    if {$x > [dict get $enable left] + 0.5 && $x < [dict get $enable right] - 0.5 && abs($x) < $v1 - 1.2} {
        lappend enabled_places $x
    }
}
if {$enabled_places eq {}} {
    error "core: the enable switch lies under the VSS and VDD lines, with no room for its ENABLED straps"
}
foreach x $enabled_places {
    set nearest [lindex $switch_sources 0]
    foreach candidate $switch_sources {
        if {abs($candidate - $x) < abs($nearest - $x)} {
            set nearest $candidate
        }
    }
    set yt [expr {([lindex $t_enabled 0] + [lindex $t_enabled 1]) / 2.0}]
    set ye [expr {([lindex $e_enabled 0] + [lindex $e_enabled 1]) / 2.0}]
    paint_box metal3 [expr {min($x, $nearest) - 0.25}] [lindex $e_enabled 0] [expr {max($x, $nearest) + 0.25}] [lindex $t_enabled 1]
    contact via2 $x $yt 0.28 [expr {[lindex $t_enabled 1] - [lindex $t_enabled 0] - 0.4}]
    contact via2 $nearest $ye 0.28 [expr {[lindex $e_enabled 1] - [lindex $e_enabled 0] - 0.4}]
}

# REPLICA: from the unit diode's source along the tail row's middle band, down beside the replica
set x_replica [expr {[lindex $replica_drain 0] + 0.6}]
if {abs($x_replica) > $v1 - 0.7} {
    error "core: the replica switch lies under the VSS and VDD lines, with no room for its REPLICA strap"
}
set y_tr [expr {([lindex $t_replica 0] + [lindex $t_replica 1]) / 2.0}]
set y_er [expr {([lindex $e_replica 0] + [lindex $e_replica 1]) / 2.0}]
paint_box metal2 [expr {[lindex $replica_stripe 0] - 0.2}] [lindex $t_replica 0] [expr {$x_replica + 0.3}] [lindex $t_replica 1]
paint_box metal2 [expr {[lindex $replica_drain 0] - 0.2}] [lindex $e_replica 0] [expr {$x_replica + 0.3}] [lindex $e_replica 1]
paint_box metal3 [expr {$x_replica - 0.3}] [expr {$y_er - 0.4}] [expr {$x_replica + 0.3}] [expr {$y_tr + 0.4}]
contact via2 $x_replica $y_tr 0.28 0.6
contact via2 $x_replica $y_er 0.28 0.6

# Taps of the tail and enable rows, down to the VSS strap, and one across between the two rows
set tap_between [list [expr {$c_t - $tail_half - 0.6 - $tap_width}] [expr {$c_t - $tail_half - 0.6}]]
tap_strip p [lindex $tail_tap_left 1] [lindex $tap_between 0] [lindex $tail_tap_right 0] [lindex $tap_between 1]

# BIAS ROW
# The IBIAS diode between the two halves of its copy, a dummy at each end, beside the tail row and
# on its right tap. Bands: PB (the copy's drains, out to the pfet mirror) and VSS.
lassign [dict get $shapes mirror half] - mirror_half
lassign [dict get $shapes bias half] - bias_half
set c_p [expr {$y_b - 1.5 - $mirror_half}]
set c_bias [expr {$c_p - $mirror_half + $bias_half}]
set bias_roles {bias bias_copy bias bias_copy bias}
set bias_gaps [list $gap $gap $gap $gap]
set bias_left [expr {[lindex $tail_tap_right 1] + 0.6}]
set bias_row [device_row [expr {$bias_left + [row_width $bias_roles $bias_gaps] / 2.0}] $c_bias \
    $bias_roles {XDB1 XMC1 XMD XMC2 XDB2} $bias_gaps]
lassign $bias_row bias_dummy_left bias_copy_left diode bias_copy_right bias_dummy_right
lassign [lindex [dict get $shapes bias stripes] 0] - sy1 sy2
lassign [lmap band [bands $sy1 $sy2] {shifted $band $c_bias}] b_pb - b_vss
set bias_tap_right [list [expr {[dict get $bias_dummy_right right] + 0.6}] [expr {[dict get $bias_dummy_right right] + 0.6 + $tap_width}]]
set pb_stripes {}
foreach device [list $bias_copy_left $bias_copy_right] order {increasing decreasing} {
    set stripes [lsort -real -index 0 -$order [dict get $device stripes]]
    lappend pb_stripes {*}[lindex [alternate_vias $stripes $b_vss $b_pb] 1]
}
lassign [dict get $diode stripes] diode_drain diode_source
stripe_via $diode_source {*}$b_vss
gate_strip $bias_copy_left top [dict get $bias_copy_right right]
set strip_ibias [gate_strip $bias_copy_left bottom [dict get $bias_copy_right right]]
stripe_to_gate $diode_drain $strip_ibias
dummy_block $bias_dummy_left [lindex $tail_tap_right 1]
dummy_block $bias_dummy_right [lindex $bias_tap_right 0]
tap_strip p [lindex $bias_tap_right 0] [expr {$c_bias - $bias_half}] [lindex $bias_tap_right 1] [expr {$c_bias + $bias_half}]
paint_box metal2 [lindex $tail_tap_right 0] [lindex $b_vss 0] [lindex $bias_tap_right 1] [lindex $b_vss 1]
foreach tap [list $tail_tap_right $bias_tap_right] {
    contact via1 [expr {([lindex $tap 0] + [lindex $tap 1]) / 2.0}] [expr {([lindex $b_vss 0] + [lindex $b_vss 1]) / 2.0}] \
        0.5 [expr {[lindex $b_vss 1] - [lindex $b_vss 0] - 0.2}]
}

# PFET MIRROR
# The IBIAS side's diode and the tail side's copy, a dummy at each end, in one well with a tap on
# each side. Bands: NB (the copy's drain) and VDD.
set x_pb [expr {[lindex $bias_tap_right 1] + 0.75}]
set well_left [expr {$x_pb + 0.9}]
set mirror_tap_left [list [expr {$well_left + 0.4}] [expr {$well_left + 0.4 + $tap_width}]]
set mirror_roles {mirror mirror mirror mirror}
set mirror_gaps [list $gap $gap $gap]
set mirror_left [expr {[lindex $mirror_tap_left 1] + 0.6}]
set mirror_row [device_row [expr {$mirror_left + [row_width $mirror_roles $mirror_gaps] / 2.0}] $c_p \
    $mirror_roles {XDM1 XMPD XMPC XDM2} $mirror_gaps]
lassign $mirror_row mirror_dummy_left diode_p copy_p mirror_dummy_right
set mirror_tap_right [list [expr {[dict get $mirror_dummy_right right] + 0.6}] [expr {[dict get $mirror_dummy_right right] + 0.6 + $tap_width}]]
set well_right [expr {[lindex $mirror_tap_right 1] + 0.4}]
paint_box nwell $well_left [expr {$c_p - $mirror_half - 0.4}] $well_right [expr {$c_p + $mirror_half + 0.4}]
foreach tap [list $mirror_tap_left $mirror_tap_right] {
    tap_strip n [lindex $tap 0] [expr {$c_p - $mirror_half}] [lindex $tap 1] [expr {$c_p + $mirror_half}]
}
lassign [lindex [dict get $shapes mirror stripes] 0] - sy1 sy2
lassign [lmap band [bands $sy1 $sy2] {shifted $band $c_p}] m_nb - m_vdd
lassign [dict get $diode_p stripes] diode_p_source diode_p_drain
lassign [dict get $copy_p stripes] copy_p_drain copy_p_source
stripe_via $diode_p_source {*}$m_vdd
stripe_via $copy_p_source {*}$m_vdd
stripe_via $copy_p_drain {*}$m_nb
gate_strip $diode_p top [dict get $copy_p right]
set strip_pb [gate_strip $diode_p bottom [dict get $copy_p right]]
stripe_to_gate $diode_p_drain $strip_pb
dummy_block $mirror_dummy_left [lindex $mirror_tap_left 1]
dummy_block $mirror_dummy_right [lindex $mirror_tap_right 0]
paint_box metal2 [lindex $mirror_tap_left 0] [lindex $m_vdd 0] [lindex $mirror_tap_right 1] [lindex $m_vdd 1]
foreach tap [list $mirror_tap_left $mirror_tap_right] {
    contact via1 [expr {([lindex $tap 0] + [lindex $tap 1]) / 2.0}] [expr {([lindex $m_vdd 0] + [lindex $m_vdd 1]) / 2.0}] \
        0.5 [expr {[lindex $m_vdd 1] - [lindex $m_vdd 0] - 0.2}]
}
set x_nb [expr {([dict get $diode_p right] + [dict get $copy_p left]) / 2.0}]
paint_box metal2 [expr {$x_nb - 0.3}] [lindex $m_nb 0] [expr {[lindex $copy_p_drain 0] + 0.2}] [lindex $m_nb 1]

# PB: the mirror's gate strip along metal2 under the well's left side to the bias row's PB band
set via_pb [gate_via [pad_near $diode_p bottom [dict get $diode_p x]] bottom [lindex [pad_near $diode_p bottom [dict get $diode_p x]] 1]]
lassign $via_pb xv yv
paint_box metal2 [expr {$x_pb - 0.15}] [expr {$yv - 0.13}] $xv [expr {$yv + 0.13}]
paint_box metal2 [expr {$x_pb - 0.15}] [expr {$yv - 0.13}] [expr {$x_pb + 0.15}] [lindex $b_pb 1]
paint_box metal2 [tcl::mathfunc::min {*}$pb_stripes] [lindex $b_pb 0] [expr {$x_pb + 0.15}] [lindex $b_pb 1]

# NB: the unit diode's top strip up to a met4 line between the tail row and the bank, which drops
# at its right end to met3 and runs on to the mirror's NB band. The line keeps off the copy's top
# strips, which are NG, because what couples NB to NG bypasses the filter.
set pad [pad_near $unit top [dict get $unit x]]
lassign [gate_via $pad top [lindex $pad 1]] xu yu
set y_nb [expr {$y_b - 0.8}]
paint_box metal2 $xu [expr {$yu - 0.13}] [expr {$xu + 0.8}] [expr {$yu + 0.13}]
contact via2 [expr {$xu + 0.6}] $yu 0.28 0.28
paint_box metal3 [expr {$xu + 0.4}] [expr {$yu - 0.3}] [expr {$xu + 0.8}] [expr {$y_nb + 0.2}]
via3_pad [expr {$xu + 0.6}] $y_nb
set pad [pad_near $copy_right top [dict get $copy_right right]]
set x_join [expr {[lindex $pad 0] - 0.6}]
set y_join [lindex $pad 1]
paint_box metal3 [expr {$x_join - 0.2}] [expr {$y_join - 0.4}] [expr {$x_nb + 0.3}] [expr {$y_join + 0.4}]
paint_box metal3 [expr {$x_nb - 0.3}] [expr {[lindex $m_nb 1] - 1.2}] [expr {$x_nb + 0.3}] [expr {$y_join + 0.4}]
contact via2 $x_nb [expr {[lindex $m_nb 1] - 0.6}] 0.28 0.6
paint_box metal3 [expr {$x_join - 0.2}] $y_join [expr {$x_join + 0.2}] $y_nb
via3_pad $x_join $y_nb
paint_box metal4 $xu [expr {$y_nb - 0.4}] [expr {$x_join + 0.2}] [expr {$y_nb + 0.4}]

# SUPPLY STRAPS ON THE FAR EDGE
# VSS on metal1 and VDD on met3 over the same strip, the pins' metal2 lines passing between
set y_low [expr {min($c_e - $enable_half, $c_p - $mirror_half - 0.4, $c_bias - $bias_half) - 2.0}]
set y_bottom [expr {$y_low - 2.0}]
set strap_left [expr {[lindex $tail_tap_left 0] - 0.5}]
set strap_right [expr {$well_right + 0.5}]
paint_box metal1 $strap_left $y_bottom $strap_right $y_low
paint_box metal3 $strap_left $y_bottom $strap_right $y_low

# Taps of the lower rows, carried down to the VSS strap
foreach tap [list $tail_tap_left $tail_tap_right] {
    tap_strip p [lindex $tap 0] [expr {$c_t - $tail_half}] [lindex $tap 1] [expr {$c_t + $tail_half}]
    paint_box metal1 [lindex $tap 0] $y_low [lindex $tap 1] [expr {$c_t - $tail_half}]
}
foreach tap [list $enable_tap_left $enable_tap_right] {
    tap_strip p [lindex $tap 0] [expr {$c_e - $enable_half}] [lindex $tap 1] [expr {$c_e + $enable_half}]
    paint_box metal1 [lindex $tap 0] $y_low [lindex $tap 1] [expr {$c_e - $enable_half}]
}
paint_box metal1 [lindex $bias_tap_right 0] $y_low [lindex $bias_tap_right 1] [expr {$c_bias - $bias_half}]
tap_strip p [lindex $tail_tap_right 0] [expr {$c_bias - $bias_half}] [lindex $tail_tap_right 1] [expr {$c_bias + $bias_half}]

# VDD and VSS on met3 below the bank down to the far edge
foreach sign {-1 1} {
    paint_box metal3 [expr {$sign * $d1}] $y_bottom [expr {$sign * $d2}] [lindex $y_switch 1]
    paint_box metal3 [expr {$sign * $v1}] [expr {$y_low + 0.5}] [expr {$sign * $v2}] [lindex $y_switch 1]
    set x [expr {$sign * ($v1 + $v2) / 2.0}]
    contact via2 $x [expr {$y_low + 1.0}] [expr {$v2 - $v1 - 0.3}] 0.4
    paint_box metal2 [expr {$x - 0.3}] [expr {$y_low - 1.3}] [expr {$x + 0.3}] [expr {$y_low + 1.3}]
    contact via1 $x [expr {$y_low - 1.0}] 0.4 0.4
}

# The enable switch's sources straight down to the VSS strap about every 2 um, clear of the EN line
set pad_en [pad_near $enable bottom [dict get $enable x]]
set x_last -1e9
foreach x $switch_sources {
    if {$x - $x_last < 2.0 || abs($x - [lindex $pad_en 0]) < 1.0} {
        continue
    }
    paint_box metal2 [expr {$x - 0.2}] [expr {$y_low - 1.8}] [expr {$x + 0.2}] [lindex $e_vss 1]
    contact via1 $x [expr {$y_low - 1.0}] 0.26 1.4
    set x_last $x
}

# The mirror's sources down to the VDD strap
foreach device [list $diode_p $copy_p] {
    set x [dict get $device x]
    contact via2 $x [expr {([lindex $m_vdd 0] + [lindex $m_vdd 1]) / 2.0}] 0.6 2.0
    paint_box metal3 [expr {$x - 0.4}] $y_bottom [expr {$x + 0.4}] [expr {([lindex $m_vdd 0] + [lindex $m_vdd 1]) / 2.0 + 1.1}]
}

# The replica switch's gate to VDD; its top pad alone would be under metal1's least area
set x [dict get $replica x]
gate_strip $replica top [expr {$x - 0.25}] [expr {$x + 0.25}]
set pad [pad_near $replica bottom $x]
lassign [gate_via $pad bottom [expr {$y_low - 1.0}]] xr
contact via2 $xr [expr {$y_low - 1.0}] 0.28 0.4

# PINS
# EN and IBIAS from their gate strips, and the bank's control lines, on metal2 down to the far edge
lassign [gate_via $pad_en bottom $y_bottom] x_en
set pad [pad_near $diode bottom [dict get $diode x]]
lassign [gate_via $pad bottom $y_bottom] x_ibias
set controls {}
dict for {text label} $labels {
    lassign $label layer x y
    if {[regexp {^[CF]\[[0-9]+\]$} $text]} {
        if {$layer ne "metal2" || abs($y - $y_b) > 0.5} {
            error "core: the bank's pin $text is not on metal2 at its bottom edge"
        }
        paint_box metal2 [expr {$x - 0.13}] $y_bottom [expr {$x + 0.13}] [expr {$y_b + 0.2}]
        dict set controls $text $x
    }
}

set number 0
port_label VDD metal3 [expr {$strap_left + 1.0}] [expr {$y_bottom + 1.0}] [incr number]
port_label VSS metal1 [expr {$strap_left + 1.0}] [expr {$y_bottom + 1.0}] [incr number]
port_label IBIAS metal2 $x_ibias [expr {$y_bottom + 0.1}] [incr number]
port_label EN metal2 $x_en [expr {$y_bottom + 0.1}] [incr number]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    port_label "C\[$bit\]" metal2 [dict get $controls "C\[$bit\]"] [expr {$y_bottom + 0.1}] [incr number]
}
for {set bit 31} {$bit >= 0} {incr bit -1} {
    port_label "F\[$bit\]" metal2 [dict get $controls "F\[$bit\]"] [expr {$y_bottom + 0.1}] [incr number]
}
port_label OUTP metal4 [expr {-($rail_in + $rail_out) / 2.0}] -0.5 [incr number]
port_label OUTN metal4 [expr {($rail_in + $rail_out) / 2.0}] -0.5 [incr number]

# TAIL GATE FILTER
# XRF sits in the room left of the enable row, and XMF, XRD and XCD in the room right of it. Both
# rooms run from the tap between the two rows down to the VSS strap, which the snakes' rings reach
# on metal1.
set room_top [expr {[lindex $tap_between 0] - 0.7}]
set rooms [list filter [list [lindex $tail_tap_left 1] [lindex $enable_tap_left 0]] \
    delay [list [lindex $enable_tap_right 1] [lindex $tail_tap_right 0]]]
set snake {}
foreach role {filter delay} name {XRF XRD} {
    lassign [bounds [passive_rects $role pwell 0 0]] - - half_x half_y
    lassign [dict get $rooms $role] room_left room_right
    if {$role eq "filter"} {
        set x [expr {($room_left + $room_right) / 2.0}]
    } else {
        set x [expr {$room_right - 0.6 - $half_x}]
    }
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round(($room_top - $half_y) * 200.0) / 200.0}]
    if {$x - $half_x < $room_left + 0.6 || $x + $half_x > $room_right - 0.6 || $y - $half_y < $y_low + 1.0} {
        error [format "core: the %s snake (%.2f by %.2f um) does not fit between %.2f and %.2f um above the VSS strap" \
            $role [expr {2 * $half_x}] [expr {2 * $half_y}] $room_left $room_right]
    }
    place [dict get $passive $role] $name $x $y
    lassign [bounds [passive_rects $role metal1 $x $y]] - ring_y
    paint_box metal1 [expr {$x - 1.0}] $y_low [expr {$x + 1.0}] [expr {$ring_y + 0.2}]
    dict set snake $role [lsort -real -index 0 [passive_rects $role xpolycontact $x $y]]
}

# NB line on to the filter's left end
lassign [snake_end [lindex [dict get $snake filter] 0]] x_nb_end y_end
set y3 [via_stack $x_nb_end $y_end 0.6]
paint_box metal4 [expr {$x_nb_end - 0.3}] [expr {$y3 - 0.2}] [expr {$x_nb_end + 0.3}] [expr {$y_nb + 0.4}]
paint_box metal4 [expr {$x_nb_end - 0.3}] [expr {$y_nb - 0.4}] $xu [expr {$y_nb + 0.4}]

# NG down to the filter's right end
lassign [snake_end [lindex [dict get $snake filter] 1]] x_ng_end y_end
contact via1 $x_ng_end $y_end
lassign [gate_via [pad_near $copy_left bottom $x_ng_end] bottom $y_end] x_ng
paint_box metal2 [expr {min($x_ng, $x_ng_end) - 0.13}] [expr {$y_end - 0.13}] \
    [expr {max($x_ng, $x_ng_end) + 0.13}] [expr {$y_end + 0.13}]
box [um $x_ng] [um [expr {$y_end + 2.0}]] [um $x_ng] [um [expr {$y_end + 2.0}]]
label NG c metal2

# BYPASS
# XMF in a well of its own under the VSS and VDD lines, its n-tap on the left. Bands: NG (drains)
# and NB (sources, to the tap). Its gate is END from both strips.
lassign [dict get $shapes bypass half] - bypass_half
lassign [dict get $shapes bypass diff] bypass_left
set well_x1 [expr {[lindex $enable_tap_right 1] + 1.0}]
set well_y2 [expr {[lindex $tap_between 0] - 1.5}]
set bypass_tap [list [expr {$well_x1 + 0.4}] [expr {$well_x1 + 0.4 + $tap_width}]]
set c_f [expr {$well_y2 - 0.4 - $bypass_half}]
set x_tap [expr {([lindex $bypass_tap 0] + [lindex $bypass_tap 1]) / 2.0}]
if {$x_tap + 0.5 > $v1} {
    error "core: the bypass switch's tap lies under the VSS line, with no room for its NB via stack"
}
set bypass [device bypass XMF [expr {[lindex $bypass_tap 1] + 0.6 - $bypass_left}] $c_f]
set well_x2 [expr {[dict get $bypass right] + 0.4}]
paint_box nwell $well_x1 [expr {$c_f - $bypass_half - 0.4}] $well_x2 $well_y2
tap_strip n [lindex $bypass_tap 0] [expr {$c_f - $bypass_half}] [lindex $bypass_tap 1] [expr {$c_f + $bypass_half}]
lassign [lindex [dict get $bypass stripes] 0] - sy1 sy2
lassign [bands $sy1 $sy2] f_ng - f_nb
set drains [lindex [alternate_vias [dict get $bypass stripes] $f_nb $f_ng] 1]
paint_box metal2 [lindex $bypass_tap 0] [lindex $f_nb 0] [expr {[lindex [dict get $bypass stripes] end 0] + 0.2}] [lindex $f_nb 1]
contact via1 $x_tap [expr {([lindex $f_nb 0] + [lindex $f_nb 1]) / 2.0}] 0.5 [expr {[lindex $f_nb 1] - [lindex $f_nb 0] - 0.2}]
paint_box metal2 [expr {[lindex $drains 0] - 0.2}] [lindex $f_ng 0] [expr {[lindex $drains end] + 0.2}] [lindex $f_ng 1]
gate_strip $bypass top
gate_strip $bypass bottom

# NB down to the tap, NG down to the drains
set y3 [via_stack $x_tap [expr {$c_f + 1.0}] 0.6]
paint_box metal4 [expr {$x_tap - 0.3}] [expr {$y3 - 0.2}] [expr {$x_tap + 0.3}] [expr {$y_nb + 0.4}]
set x_drains [expr {([lindex $drains 0] + [lindex $drains end]) / 2.0}]
gate_via [pad_near $copy_right bottom $x_drains] bottom [lindex $f_ng 1]

# DELAY
# XCD is turned so that its top plate lies over XRD's end on END, and its bottom plate, clear of the
# VDD line, reaches the tap right of XRD on met3. END runs on metal2 from XMF's gate to that end,
# and EN on met4 from the EN pin's line to XRD's other end.
lassign [bounds [passive_rects delay_cap metal3 0 0 180]] m3_x1 m3_y1 m3_x2 m3_y2
set x_cap [expr {round(($d2 + 0.5 - $m3_x1) * 200.0) / 200.0}]
set y_cap [expr {round(($room_top - $m3_y2) * 200.0) / 200.0}]
if {$x_cap + $m3_x2 > [lindex $tail_tap_right 0] - 1.0} {
    error "core: XCD of [dict get $tail delay_mim] um does not fit between the VDD line and the tail row's right tap"
}
place [dict get $passive delay_cap] XCD $x_cap $y_cap 180
lassign [bounds [passive_rects delay_cap mimcapcontact $x_cap $y_cap 180]] top_x1 top_y1 top_x2 top_y2
set x_vss [expr {([lindex $tail_tap_right 0] + [lindex $tail_tap_right 1]) / 2.0}]
paint_box metal3 [expr {$x_cap + $m3_x2 - 0.5}] [expr {$y_cap - 0.4}] [expr {$x_vss + 0.3}] [expr {$y_cap + 0.4}]
contact via2 $x_vss $y_cap 0.28 0.4
contact via1 $x_vss [expr {$y_cap - 0.8}] 0.26 0.4
paint_box metal2 [expr {$x_vss - 0.2}] [expr {$y_cap - 0.8}] [expr {$x_vss + 0.2}] $y_cap

lassign [snake_end [lindex [dict get $snake delay] 0]] x_delay_end y_end
if {$x_delay_end < $top_x1 + 0.3 || $x_delay_end > $top_x2 - 0.3} {
    error "core: XRD's end on END is not under the top plate of XCD"
}
set y3 [via_stack $x_delay_end $y_end 0.6]
if {$y3 + 0.5 > $y_cap + $m3_y1} {
    error "core: XCD's bottom plate comes down onto the via stack of XRD's end on END"
}
paint_box metal4 [expr {$x_delay_end - 0.3}] [expr {$y3 - 0.2}] [expr {$x_delay_end + 0.3}] [expr {$top_y1 + 0.5}]
set y_end_line [expr {$y_end + 0.3}]
lassign [gate_via [pad_near $bypass bottom [dict get $bypass x]] bottom $y_end_line] x_gate
paint_box metal2 [expr {$x_gate - 0.13}] [expr {$y_end_line - 0.15}] $x_delay_end [expr {$y_end_line + 0.15}]
box [um [expr {$x_gate + 2.0}]] [um $y_end_line] [um [expr {$x_gate + 2.0}]] [um $y_end_line]
label END c metal2

lassign [snake_end [lindex [dict get $snake delay] 1]] x_delay_en y_end
set y_en [via_stack $x_delay_en $y_end -0.6]
contact via2 $x_en $y_en 0.28 0.28
paint_box metal3 [expr {$x_en - 0.2}] [expr {$y_en - 0.2}] [expr {$x_en + 0.9}] [expr {$y_en + 0.2}]
via3_pad [expr {$x_en + 0.7}] $y_en
paint_box metal4 [expr {$x_en + 0.5}] [expr {$y_en - 0.3}] [expr {$x_delay_en + 0.3}] [expr {$y_en + 0.3}]

# CLEAR OF THE BYPASS'S GATE
# The inverter on EN (XMIP over XMIN) and the clear XMK lie in the column below XMF's well, between
# the enable row's right tap and the VSS line, one above the other with their gates on one axis.
# XMIP's well (VDD) keeps 1.35 um from XMF's well (NB), over the 1.27 um that wells on two nets need.
set x_clear [expr {[lindex $enable_tap_right 1] + 1.0}]
set stripe_half {}
foreach role {inverter_p inverter_n clear} {
    lassign [lindex [dict get $shapes $role stripes] 0] - sy1 sy2
    dict set stripe_half $role [expr {($sy2 - $sy1) / 2.0}]
}
set well_top [expr {$c_f - $bypass_half - 0.4 - 1.35}]
set ntap [list [expr {$x_clear - 0.45}] [expr {$well_top - 0.2 - $tap_width}] [expr {$v1 - 0.2}] [expr {$well_top - 0.2}]]
set c_pfet [expr {[lindex $ntap 1] - 0.4 - [dict get $stripe_half inverter_p]}]
set c_nfet [expr {$c_pfet - [dict get $stripe_half inverter_p] - 1.4 - [dict get $stripe_half inverter_n]}]
set c_clear [expr {$c_nfet - [dict get $stripe_half inverter_n] - 1.0 - [dict get $stripe_half clear]}]
set inverter_p [device inverter_p XMIP $x_clear $c_pfet]
set inverter_n [device inverter_n XMIN $x_clear $c_nfet]
set clear [device clear XMK $x_clear $c_clear]
set well_bottom [expr {$c_pfet - [dict get $stripe_half inverter_p] - 0.6}]
paint_box nwell [expr {[lindex $ntap 0] - 0.2}] $well_bottom $v1 $well_top
tap_strip n {*}$ntap
tap_strip p [lindex $enable_tap_right 0] [expr {$c_clear - [dict get $stripe_half clear] - 0.3}] \
    [lindex $enable_tap_right 1] [expr {$c_nfet + [dict get $stripe_half inverter_n] + 0.3}]

# VDD: XMIP's source up to its n-tap, and the tap's metal1 out under the VSS line and END to the VDD line
lassign [dict get $inverter_p stripes] source_p drain_p
lassign $source_p x sy1 sy2
paint_box metal1 [expr {$x - 0.115}] [expr {$sy2 - 0.2}] [expr {$x + 0.115}] [lindex $ntap 1]
set x_vdd [expr {($d1 + $d2) / 2.0}]
set y_vdd [expr {[lindex $ntap 3] - 0.5}]
paint_box metal1 [lindex $ntap 2] [expr {$y_vdd - 0.2}] [expr {$x_vdd + 0.2}] [expr {$y_vdd + 0.2}]
contact via1 $x_vdd $y_vdd
paint_box metal2 [expr {$x_vdd - 0.16}] $y_vdd [expr {$x_vdd + 0.16}] [expr {$y_vdd + 0.6}]
contact via2 $x_vdd [expr {$y_vdd + 0.6}]

# VSS: the nfets' sources left onto the enable tap's metal1
foreach device [list $inverter_n $clear] {
    lassign [lindex [dict get $device stripes] 0] x sy1 sy2
    paint_box metal1 [lindex $enable_tap_right 1] $sy1 $x $sy2
}

# EN: one bar between the inverter's gate pads, down on metal2 to the EN line on met4
set pad_p [lindex [pads_on $inverter_p bottom] 0]
set pad_n [lindex [pads_on $inverter_n top] 0]
paint_box metal1 [lindex $pad_p 2] [lindex $pad_n 3] [lindex $pad_p 4] [lindex $pad_p 5]
set y_gates [expr {([lindex $pad_n 3] + [lindex $pad_p 5]) / 2.0}]
contact via1 $x_clear $y_gates 0.26 0.27
paint_box metal2 [expr {$x_clear - 0.13}] [expr {$y_en + 0.6}] [expr {$x_clear + 0.13}] $y_gates
contact via2 $x_clear [expr {$y_en + 0.6}]
paint_box metal3 [expr {$x_clear - 0.2}] $y_en [expr {$x_clear + 0.2}] [expr {$y_en + 0.6}]
via3_pad $x_clear $y_en

# ENB: both drains and XMK's gate pad, on a metal1 bar right of the EN bar
set pad_k [lindex [pads_on $clear top] 0]
set x_drain [lindex $drain_p 0]
paint_box metal1 [expr {$x_drain + 0.08}] [lindex $pad_k 3] [expr {$x_drain + 0.38}] [expr {[lindex $drain_p 1] + 0.2}]
paint_box metal1 [lindex $pad_k 2] [lindex $pad_k 3] [expr {$x_drain + 0.38}] [lindex $pad_k 5]

# END: XMK's drain right onto END's metal2 line
lassign [lindex [dict get $clear stripes] 1] x sy1 sy2
paint_box metal1 $x [expr {$c_clear - 0.3}] [expr {$x_gate + 0.16}] [expr {$c_clear + 0.3}]
contact via1 $x_gate $c_clear

# CHECKS
select top cell
units internal
lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
select clear
if {$x1 < $spiral_x1 - 1e-6 || $x2 > $spiral_x2 + 1e-6} {
    error "core: the core spans [format %.2f $x1] to [format %.2f $x2] um, wider than the spiral cell"
}
lassign $cut cx1 cy1 cx2 cy2
set dx [expr {max($cx1 - $x2, $x1 - $cx2, 0.0)}]
set dy [expr {max($cy1 - $y2, $y1 - $cy2, 0.0)}]
set reach [expr {hypot($dx, $dy)}]
if {$reach < $cut_clearance} {
    error "core: the core comes within [format %.2f $reach] um of the guard ring's cut, under $cut_clearance um"
}
puts [format "core: box %.3f %.3f %.3f %.3f um, %.3f um wide and %.3f um deep" $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
puts [format "core: rails %.3f um long (%.3f above the bank), %.3f um wide, %.3f um apart" \
    [expr {$drop + $bank_rail_length}] $drop [expr {$rail_out - $rail_in}] [expr {2 * $rail_in}]]
puts [format "core: the guard ring's cut is %.1f um from the core" $reach]

# SAVE
# The kit cells were saved before drawing and dco_banks is its own target's, so only the core is
# written here
select top cell
drc on
cd $folder
save dco_core
gds write [file join $out gds dco_core.gds]
strip_paths [file join $folder dco_core.mag]
quit -noprompt
