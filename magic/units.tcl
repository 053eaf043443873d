set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here .. lib pespiral mag.tcl]
source $env(PESPIRAL_SIZES)
set cell $env(PESPIRAL_CELL)
set out [file normalize $env(PESPIRAL_OUT)]
set folder [file join $out layout]
file mkdir $folder [file join $out gds]

# Every unit is one row of the bank, drawn for the bank's left side: the tank rail is on the right
# (+x), the control and supply lines enter on the left. The MIMs and the switch are centred on the
# row, and the row is the least pitch at which the unit stacks on itself. The unit's FIXED_BBOX is
# that row, from which the bank takes its pitch and the unit's width.

# KIT SHAPES
# The kit cells are saved into the unit's folder first, so that their shapes can be read back
proc save_kit {args} {
    global folder
    set saved [pwd]
    cd $folder
    foreach kit $args {
        load $kit
        save $kit
    }
    cd $saved
}

# The bounds of the rects that touch box r
proc touching {rects r} {
    lassign $r rx1 ry1 rx2 ry2
    set found {}
    foreach q $rects {
        lassign $q x1 y1 x2 y2
        if {$x1 <= $rx2 && $x2 >= $rx1 && $y1 <= $ry2 && $y2 >= $ry1} {
            lappend found $q
        }
    }
    return [bounds $found]
}

# A kit MIM in um in its own frame: the bottom plate (metal3), the capm, the top plate (the metal4
# over the capm's contact) and the bottom plate's metal4 tab
proc mim_shape {capacitor} {
    global folder
    set layers [saved_layers $capacitor $folder]
    set metal4 [dict get $layers metal4]
    return [dict create plate [bounds [dict get $layers metal3]] capm [bounds [dict get $layers mimcap]] \
        top [touching $metal4 [bounds [dict get $layers mimcapcontact]]] \
        tab [touching $metal4 [bounds [dict get $layers via3]]]]
}

# A kit nfet in um in its own frame: its stripes {x y1 y2} left to right, with y1 and y2 bounding the
# metal1 on the stripe, and its gate pads {x1 y1 x2 y2}, the metal1 on each
proc switch_shape {switch} {
    global folder
    set layers [saved_layers $switch $folder]
    set metal1 [dict get $layers metal1]
    set stripes {}
    foreach r [dict get $layers ndiffc] {
        set metal [touching $metal1 $r]
        if {$metal eq {}} {
            error "$switch: a stripe carries no metal1"
        }
        set x [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        lappend stripes [list $x [lindex $metal 1] [lindex $metal 3]]
    }
    set pads [lmap r [dict get $layers polycont] {touching $metal1 $r}]
    return [dict create stripes [lsort -real -index 0 $stripes] pads $pads]
}

# Rows are rounded up to 0.01 um, which keeps their middle on Magic's 5 nm grid
proc ceil_grid {value} {
    return [expr {ceil($value * 100.0 - 1e-6) / 100.0}]
}

# UNIT
proc draw_unit {cell mim switch_w switch_nf pull_w pull_l} {
    global cell_boxes
    if {$pull_w != 0.42 || $pull_l != 1.0} {
        error "$cell: the pull block is drawn for 0.42 by 1.0 um devices, not $pull_w by $pull_l"
    }
    set finger [expr {double($switch_w) / $switch_nf}]
    # met1 on the upper part of the source stripes (BP) and the lower part of the drain stripes
    # (BN) only, because met1 along the whole of each stripe doubles the switch's BP to BN coupling
    set switch [kit_cell sky130_fd_pr__nfet_01v8_lvt w $finger l 0.15 nf $switch_nf guard 0 \
        viasrc +40 viadrn -40]
    set capacitor [kit_cell sky130_fd_pr__cap_mim_m3_1 w $mim l $mim]
    set pullup [kit_cell sky130_fd_pr__pfet_01v8 w $pull_w l $pull_l nf 1 guard 0]
    set pulldown [kit_cell sky130_fd_pr__nfet_01v8 w $pull_w l $pull_l nf 1 guard 0]
    save_kit $switch $capacitor
    remember_boxes $switch $capacitor $pullup $pulldown
    set plate [mim_shape $capacitor]
    set shape [switch_shape $switch]
    lassign [lmap v $cell_boxes($switch) {expr {$v / 200.0}}] - - hx hy

    # SWITCH STRIPES
    # BP and BN straps on met2 over the stripes' metal1, sources above the middle and drains below.
    # Each keeps 0.15 um from the middle, which holds their met3 0.3 um apart where a narrow switch
    # has them overlap along x, and must hold a via2.
    set sources {}
    set drains {}
    set k 0
    foreach stripe [dict get $shape stripes] {
        lassign $stripe x y1 y2
        if {$k % 2 == 0} {
            set half source
            set y1 [expr {max($y1, 0.15)}]
            lappend sources [list $x $y1 $y2]
        } else {
            set half drain
            set y2 [expr {min($y2, -0.15)}]
            lappend drains [list $x $y1 $y2]
        }
        if {$y2 - $y1 < 0.33} {
            error [format "%s: a switch finger of %.3f um leaves %.3f um of metal1 on the %s half of its\
                stripes, under the 0.33 um that a via2 on its strap needs" \
                $cell $finger [expr {$y2 - $y1}] $half]
        }
        incr k
    }
    set bp [list [tcl::mathfunc::max {*}[lmap s $sources {lindex $s 1}]] \
        [tcl::mathfunc::min {*}[lmap s $sources {lindex $s 2}]]]
    set bn [list [tcl::mathfunc::max {*}[lmap s $drains {lindex $s 1}]] \
        [tcl::mathfunc::min {*}[lmap s $drains {lindex $s 2}]]]
    set top_pads {}
    set bottom_pads {}
    foreach pad [dict get $shape pads] {
        if {[lindex $pad 1] > 0} {
            lappend top_pads $pad
        } else {
            lappend bottom_pads $pad
        }
    }

    # ROW
    # The supply lines lie 3 um either side of the middle, where the pull devices' sources meet them
    set supply 3.0
    lassign [dict get $plate plate] px1 py1 px2 py2
    lassign [dict get $plate capm] - cy1 - cy2
    set metal3_up [expr {max($py2, [lindex $bp 1])}]
    set metal3_down [expr {max(-$py1, -[lindex $bn 0])}]
    set metal1_up [expr {$supply + 0.19}]    ;# the pull sources' via1 on the supply lines
    set metal1_down $metal1_up
    foreach pad $top_pads {
        set metal1_up [expr {max($metal1_up, [lindex $pad 3])}]
    }
    foreach pad $bottom_pads {
        set metal1_down [expr {max($metal1_down, -[lindex $pad 1])}]
    }
    # The row keeps the next row's bottom plates 1.2 um away (capm.2b), its metal3 1.34 um from each
    # capm (capm.11), its poly pads 0.21 um away and its met1 and met2 0.14 um away
    set h [ceil_grid [tcl::mathfunc::max \
        [expr {$metal3_up + $metal3_down + 1.2}] \
        [expr {max(-$cy1, $cy2) + max($metal3_up, $metal3_down) + 1.34}] \
        [expr {2 * $hy + 0.21}] \
        [expr {$metal1_up + $metal1_down + 0.14}] \
        [expr {2 * ($supply + 0.2) + 0.14}]]]
    set yc [expr {$h / 2.0}]
    set y_n [expr {$yc - 0.78}]
    set y_p [expr {$yc + 0.82}]
    set y_vdd [expr {$yc + $supply}]
    set y_vss [expr {$yc - $supply}]

    # PLACEMENT, left to right
    set n_left 0.2
    set n_right 1.8
    set x_far [expr {$n_right + 0.2 - $px1}]
    set x_b [expr {$x_far + $px2 + 0.3}]
    set x_a [expr {$x_b + 2.2}]
    # The gate's metal1 keeps 0.14 um from the A source's via1 on its left and from the first
    # stripe's via1 on its right
    set gate_left [expr {$x_a + 1.35 + 0.19 + 0.14}]
    set gate_inner [expr {$gate_left + 0.2}]
    set x_switch [expr {$gate_inner + 0.14 + 0.13 - [lindex $sources 0 0]}]
    set left [expr {$x_switch - $hx}]
    set x_near [expr {$x_switch + $hx + 0.6 + $px2}]
    set right [expr {$x_near - $px1}]

    load $cell
    place $capacitor XCN $x_far $yc
    place $capacitor XCP $x_near $yc 180
    place $switch XMS $x_switch $yc
    place $pullup XMUN $x_b $y_p
    place $pullup XMUP $x_a $y_p
    place $pulldown XMDN $x_b $y_n
    place $pulldown XMDP $x_a $y_n

    # SUPPLY LINES, met2 along the top and bottom of the row
    paint_box metal2 0 [expr {$y_vdd - 0.2}] [expr {$x_a + 1.5}] [expr {$y_vdd + 0.2}]
    paint_box metal2 0 [expr {$y_vss - 0.2}] [expr {$x_a + 1.5}] [expr {$y_vss + 0.2}]

    # WELL AND TAPS
    paint_box nwell [expr {$x_b - 1.8}] [expr {$y_p - 0.71}] [expr {$x_a + 0.97}] [expr {$y_p + 0.71}]
    set x_tap [expr {$x_b - 1.35}]
    paint_box nsubdiff [expr {$x_tap - 0.205}] [expr {$y_p - 0.205}] [expr {$x_tap + 0.205}] [expr {$y_p + 0.205}]
    contact nsubdiffcont $x_tap $y_p
    paint_box psubdiff [expr {$x_tap - 0.205}] [expr {$y_n - 0.205}] [expr {$x_tap + 0.205}] [expr {$y_n + 0.205}]
    contact psubdiffcont $x_tap $y_n
    foreach y [list $y_p $y_n] {
        paint_box locali [expr {$x_tap - 0.165}] [expr {$y - 0.085}] [expr {$x_b - 0.56}] [expr {$y + 0.085}]
    }

    # PULL SOURCES, out and then to the supply lines
    foreach {x side y line} [list $x_b -1 $y_p $y_vdd $x_a 1 $y_p $y_vdd $x_b -1 $y_n $y_vss $x_a 1 $y_n $y_vss] {
        set inner [expr {$x + $side * 0.53}]
        set outer [expr {$x + $side * 1.5}]
        set bend [expr {$x + $side * 1.2}]
        paint_box metal1 $inner [expr {$y - 0.15}] $outer [expr {$y + 0.15}]
        paint_box metal1 $bend $y $outer $line
        contact via1 [expr {($bend + $outer) / 2.0}] $line 0.32 0.32
    }

    # PULL DRAINS: BN on the B column, BP on the A column, each joined on met2 to the switch's strap
    # at the strap's end nearest the middle of the row
    set drain_b [expr {$x_b + 0.645}]
    set drain_a [expr {$x_a - 0.645}]
    foreach x [list $drain_b $drain_a] {
        contact via1 $x $y_p 0.32 0.26
        contact via1 $x $y_n 0.32 0.26
    }
    # The drain lines are as wide as the via1 metal on them, which leaves no notch between their vias
    set y_bn [expr {$yc + [lindex $bn 1] - 0.165}]
    set y_bp [expr {$yc + [lindex $bp 0] + 0.165}]
    paint_box metal2 [expr {$drain_b - 0.19}] [expr {min($y_n - 0.13, $y_bn - 0.165)}] \
        [expr {$drain_b + 0.19}] [expr {$y_p + 0.13}]
    paint_box metal2 [expr {$drain_a - 0.19}] [expr {$y_n - 0.13}] [expr {$drain_a + 0.19}] \
        [expr {max($y_p + 0.13, $y_bp + 0.165)}]
    paint_box metal2 [expr {$drain_a - 0.19}] [expr {$y_bp - 0.165}] $left [expr {$y_bp + 0.165}]

    # SWITCH: a via1 on each stripe's metal1, the stripes joined on met2 straps
    foreach stripe [concat $sources $drains] {
        lassign $stripe x y1 y2
        contact via1 [expr {$x_switch + $x}] [expr {$yc + ($y1 + $y2) / 2.0}] 0.26 [expr {$y2 - $y1 - 0.06}]
    }
    set switch_right [expr {$x_switch + $hx}]
    paint_box metal2 $left [expr {$yc + [lindex $bp 0]}] $switch_right [expr {$yc + [lindex $bp 1]}]
    paint_box metal2 $left [expr {$yc + [lindex $bn 0]}] $switch_right [expr {$yc + [lindex $bn 1]}]

    # GATE: the pads on each end joined along it and round its left side, and D across the pull gates
    set low [expr {$yc - 0.41}]
    set high [expr {$yc + 0.41}]
    foreach pads [list $top_pads $bottom_pads] {
        if {$pads eq {}} {
            continue
        }
        lassign [bounds $pads] - y1 x2 y2
        paint_box metal1 $gate_left [expr {$yc + $y1}] [expr {$x_switch + $x2}] [expr {$yc + $y2}]
        set low [expr {min($low, $yc + $y1)}]
        set high [expr {max($high, $yc + $y2)}]
    }
    paint_box metal1 $gate_left $low $gate_inner $high
    paint_box metal1 0 [expr {$yc - 0.41}] $gate_inner [expr {$yc + 0.41}]

    # BOTTOM PLATES: BN on met3 from the far MIM over the pulls to the switch, BP on met3 to the near MIM
    paint_box metal3 [expr {$x_far + $px2 - 0.2}] [expr {$yc + [lindex $bn 0]}] [expr {$left + 0.8}] \
        [expr {$yc + [lindex $bn 1]}]
    contact via2 $drain_b $y_bn
    contact via2 [expr {$left + 0.4}] $y_bn
    paint_box metal3 [expr {$switch_right - 0.8}] [expr {$yc + [lindex $bp 0]}] [expr {$x_near - $px2 + 0.2}] \
        [expr {$yc + [lindex $bp 1]}]
    contact via2 [expr {$switch_right - 0.4}] $y_bp

    # TOP PLATES: P on met4 out to the rail side, N on met5 over the far MIM for the column's strip
    lassign [dict get $plate top] tx1 ty1 tx2 ty2
    paint_box metal4 [expr {$x_near - $tx2}] [expr {$yc - $ty2}] $right [expr {$yc - $ty1}]
    # The far MIM's top plate is carried out to a via4 beside it, because Magic refuses a contact
    # over the kit cell's own via3
    paint_box metal4 $n_left [expr {$yc - 0.8}] [expr {$x_far + $tx1 + 0.5}] [expr {$yc + 0.8}]
    paint_box metal5 $n_left 0 $n_right $h
    contact via4 [expr {($n_left + $n_right) / 2.0}] $yc 1.2 1.2

    # PORTS
    port_label P metal4 [expr {$right - 0.2}] $yc 1
    port_label N metal5 [expr {($n_left + $n_right) / 2.0}] $yc 2
    port_label D metal1 0.1 $yc 3
    port_label VDD metal2 0.1 $y_vdd 4
    port_label VSS metal2 0.1 $y_vss 5
    property FIXED_BBOX "0 0 [expr {round([unit_of $right])}] [expr {round([unit_of $h])}]"
}

# FIXED CAPACITOR
# The two MIMs sit under the P and N rails of the bank, their top plates inside the rails and the
# kit's met4 tab on each bottom plate just outside them. The joint M is held at VSS by an nfet below
# the pair, with its gate at VDD.
proc draw_fixed {cell mim pull_w pull_l rail_in rail_out} {
    if {$pull_w != 0.42 || $pull_l != 1.0} {
        error "$cell: the hold device is drawn for 0.42 by 1.0 um, not $pull_w by $pull_l"
    }
    set capacitor [kit_cell sky130_fd_pr__cap_mim_m3_1 w $mim l $mim]
    set hold [kit_cell sky130_fd_pr__nfet_01v8 w $pull_w l $pull_l nf 1 guard 0]
    save_kit $capacitor
    remember_boxes $capacitor $hold
    set plate [mim_shape $capacitor]
    load $cell
    lassign [dict get $plate plate] px1 py1 px2 py2
    lassign [dict get $plate tab] ax1
    lassign [dict get $plate top] tx1 ty1 tx2 ty2
    # XCP is turned, so its tab's inner edge is at x_mim - ax1, 0.4 um outside the rail
    set x_mim [expr {$ax1 - $rail_out - 0.4}]
    if {$x_mim - $tx1 > -$rail_in || $x_mim - $tx2 < -$rail_out} {
        error "$cell: a MIM of $mim um does not fit under a [format %g [expr {$rail_out - $rail_in}]] um rail"
    }
    set y_mim [expr {$py2 + 3.4}]
    place $capacitor XCP $x_mim $y_mim 180
    place $capacitor XCN [expr {-$x_mim}] $y_mim

    # JOINT: met3 from the outer edge of each bottom plate, where the kit's tab keeps it clear of the
    # capm, round under the pair to the hold device's drain
    set outer [expr {-$x_mim + $px2}]
    paint_box metal3 [expr {-$outer - 0.8}] 1.0 [expr {$outer + 0.8}] 1.8
    foreach sign {-1 1} {
        paint_box metal3 [expr {$sign * ($outer - 0.1)}] 1.0 [expr {$sign * ($outer + 0.8)}] $y_mim
    }
    set y_hold 1.4
    place $hold XMDM 0 $y_hold
    contact via1 0.645 $y_hold 0.32 0.26
    contact via2 0.645 $y_hold 0.32 0.32

    # GATE AT VDD ON THE RIGHT, SOURCE AT VSS ON THE LEFT, each out on met2 along the bottom
    contact via1 -0.645 $y_hold 0.32 0.26
    paint_box metal2 -0.8 -0.3 -0.49 $y_hold
    paint_box metal2 -5 -0.3 -0.49 0.1
    paint_box metal1 -0.48 [expr {$y_hold + 0.37}] 1.4 [expr {$y_hold + 0.6}]
    paint_box metal1 1.1 -0.8 1.4 [expr {$y_hold + 0.6}]
    contact via1 1.25 -0.8 0.32 0.32
    paint_box metal2 1.05 -1.0 5 -0.6
    set x_tap -1.45
    paint_box psubdiff [expr {$x_tap - 0.205}] [expr {$y_hold - 0.205}] [expr {$x_tap + 0.205}] [expr {$y_hold + 0.205}]
    contact psubdiffcont $x_tap $y_hold
    paint_box locali [expr {$x_tap - 0.165}] [expr {$y_hold - 0.085}] -0.56 [expr {$y_hold + 0.085}]

    # TOP PLATES
    paint_box metal4 [expr {$x_mim - $tx2}] [expr {$y_mim - $ty2}] [expr {$x_mim - $tx1}] [expr {$y_mim - $ty1}]
    paint_box metal4 [expr {-$x_mim + $tx1}] [expr {$y_mim + $ty1}] [expr {-$x_mim + $tx2}] [expr {$y_mim + $ty2}]

    port_label P metal4 [expr {$x_mim}] $y_mim 1
    port_label N metal4 [expr {-$x_mim}] $y_mim 2
    port_label VDD metal2 4.9 -0.8 3
    port_label VSS metal2 -4.9 -0.1 4
}

drc off
set rail_in [expr {[dict get $rails gap] / 2.0}]
set rail_out [expr {$rail_in + [dict get $rails width]}]
switch -- $cell {
    dco_unit_coarse {
        draw_unit $cell [dict get $coarse mim] [dict get $coarse switch_w] [dict get $coarse switch_nf] \
            [dict get $coarse pull_w] [dict get $coarse pull_l]
    }
    dco_unit_fine {
        draw_unit $cell [dict get $fine mim] [dict get $fine switch_w] [dict get $fine switch_nf] \
            [dict get $fine pull_w] [dict get $fine pull_l]
    }
    dco_fixed {
        draw_fixed $cell [dict get $fixed mim] [dict get $fixed pull_w] [dict get $fixed pull_l] $rail_in $rail_out
    }
    default {
        error "units.tcl draws no cell $cell"
    }
}
save_cell $cell $folder [file join $out gds]
quit -noprompt
