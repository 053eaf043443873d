# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/units.tcl
# with PESPIRAL_SIZES, PESPIRAL_CELL (dco_unit_coarse, dco_unit_fine or dco_fixed) and PESPIRAL_OUT
# (the build folder) in the environment.

source [file join [file dirname [info script]] draw.tcl]
source $env(PESPIRAL_SIZES)

# Every unit is one row of the bank, drawn for the bank's left side: the tank rail is on the right
# (+x), the control and supply lines enter on the left. The devices keep to the lower 6.8 um of the
# row and the MIMs are centred at 3.4 um.

# MIM CAPACITOR
# Half sizes of the kit's drawing of a square MIM of the given side
proc mim_box {side} {
    return [list [expr {$side / 2.0 + 0.93}] [expr {$side / 2.0 + 0.2}]]
}

# The top plate's met4 in the MIM's own frame
proc mim_top {side} {
    lassign [mim_box $side] bx
    set half [expr {$side / 2.0 - 0.195}]
    return [list [expr {-$bx + 0.395}] [expr {-$half}] [expr {$bx - 1.855}] $half]
}

# SWITCH
# Half sizes of the kit's drawing of an nfet of nf fingers of w
proc switch_box {w nf} {
    return [list [expr {0.24 * $nf + 0.145}] [expr {$w / 2.0 + 0.4425}]]
}

# Gate pads: finger j has its pad at the top for odd j and at the bottom for even j
proc gate_pads {nf side} {
    set pads {}
    for {set j 0} {$j < $nf} {incr j} {
        if {($j % 2 == 1) == ($side eq "top")} {
            lappend pads [expr {-0.24 * $nf + 0.24 + 0.48 * $j}]
        }
    }
    return $pads
}

proc draw_unit {cell mim switch_w switch_nf pull_w pull_l} {
    global row_pitch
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
    remember_boxes $switch $capacitor $pullup $pulldown

    load $cell
    set h $row_pitch
    set yc 3.4
    lassign [mim_box $mim] bx
    lassign [switch_box $finger $switch_nf] hx

    # PLACEMENT, left to right
    set x_far [expr {2.0 + $bx}]
    set x_b [expr {$x_far + $bx + 0.3}]
    set x_a [expr {$x_b + 2.2}]
    set x_switch [expr {$x_a + 2.22 + $hx}]
    set x_near [expr {$x_switch + $hx + 0.6 + $bx}]
    set right [expr {$x_near + $bx + 0.3}]
    set y_n 2.62
    set y_p 4.22

    place $capacitor XCN $x_far $yc
    place $capacitor XCP $x_near $yc 180
    place $switch XMS $x_switch $yc
    place $pullup XMUN $x_b $y_p
    place $pullup XMUP $x_a $y_p
    place $pulldown XMDN $x_b $y_n
    place $pulldown XMDP $x_a $y_n

    # SUPPLY LINES, met2 along the top and bottom of the row
    paint_box metal2 0 6.2 [expr {$x_a + 1.5}] 6.6
    paint_box metal2 0 0.2 [expr {$x_a + 1.5}] 0.6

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
    foreach {x side y line} [list $x_b -1 $y_p 6.4 $x_a 1 $y_p 6.4 $x_b -1 $y_n 0.4 $x_a 1 $y_n 0.4] {
        set inner [expr {$x + $side * 0.53}]
        set outer [expr {$x + $side * 1.5}]
        set bend [expr {$x + $side * 1.2}]
        paint_box metal1 $inner [expr {$y - 0.15}] $outer [expr {$y + 0.15}]
        paint_box metal1 $bend $y $outer $line
        contact via1 [expr {($bend + $outer) / 2.0}] $line 0.32 0.32
    }

    # PULL DRAINS: BN on the B column, BP on the A column, each joined on met2
    set drain_b [expr {$x_b + 0.645}]
    set drain_a [expr {$x_a - 0.645}]
    foreach x [list $drain_b $drain_a] {
        contact via1 $x $y_p 0.32 0.26
        contact via1 $x $y_n 0.32 0.26
    }
    paint_box metal2 [expr {$drain_b - 0.15}] 2.3 [expr {$drain_b + 0.15}] [expr {$y_p + 0.15}]
    paint_box metal2 [expr {$drain_a - 0.15}] [expr {$y_n - 0.15}] [expr {$drain_a + 0.15}] 5.2

    # SWITCH: bottom plates on met2 straps, BP above the middle and BN below it
    set left [expr {$x_switch - $hx}]
    for {set k 0} {$k <= $switch_nf} {incr k} {
        set x [expr {$left + 0.145 + 0.48 * $k}]
        if {$k % 2 == 0} {
            contact via1 $x 4.6 0.26 1.8
        } else {
            contact via1 $x 2.2 0.26 1.8
        }
    }
    paint_box metal2 [expr {$drain_a - 0.15}] 4.9 [expr {$x_switch + $hx}] 5.2
    paint_box metal2 [expr {$left}] 3.6 [expr {$x_switch + $hx}] 5.6
    paint_box metal2 [expr {$left}] 1.2 [expr {$x_switch + $hx}] 3.2

    # GATE: the pads at both ends joined round the left side, and D across the pull gates
    set gate_left [expr {$left - 0.42}]
    set gate_inner [expr {$left - 0.22}]
    set pad_low [expr {$finger / 2.0 + 0.1625}]
    set pad_high [expr {$finger / 2.0 + 0.3925}]
    foreach side {top bottom} sign {1 -1} {
        set pads [gate_pads $switch_nf $side]
        set reach [expr {$x_switch + [tcl::mathfunc::max {*}$pads] + 0.145}]
        paint_box metal1 $gate_left [expr {$yc + $sign * $pad_low}] $reach [expr {$yc + $sign * $pad_high}]
    }
    paint_box metal1 $gate_left [expr {$yc - $pad_high}] $gate_inner [expr {$yc + $pad_high}]
    paint_box metal1 0 2.99 $gate_inner 3.81

    # BOTTOM PLATES: BN on met3 from the far MIM over the pulls to the switch, BP on met3 to the near MIM
    paint_box metal3 [expr {$x_far + $bx - 0.2}] 2.3 [expr {$left + 0.8}] 3.1
    contact via2 $drain_b 2.7
    contact via2 [expr {$left + 0.4}] 2.7
    paint_box metal3 [expr {$x_switch + $hx - 0.8}] 3.7 [expr {$x_near - $bx + 0.2}] 5.5
    contact via2 [expr {$x_switch + $hx - 0.4}] 4.6

    # TOP PLATES: P on met4 out to the rail side, N on met5 over the far MIM for the column's strip
    lassign [mim_top $mim] tx1 ty1 tx2 ty2
    paint_box metal4 [expr {$x_near - $tx2}] [expr {$yc + $ty1}] $right [expr {$yc + $ty2}]
    # The far MIM's top plate is carried out to a via4 beside it, because Magic refuses a contact
    # over the kit cell's own via3
    set n_left 0.2
    set n_right 1.8
    paint_box metal4 $n_left [expr {$yc - 0.8}] [expr {$x_far + $tx1 + 0.5}] [expr {$yc + 0.8}]
    paint_box metal5 $n_left 0 $n_right $h
    contact via4 1.0 $yc 1.2 1.2

    # PORTS
    port_label P metal4 [expr {$right - 0.2}] $yc 1
    port_label N metal5 [expr {($n_left + $n_right) / 2.0}] $yc 2
    port_label D metal1 0.1 3.4 3
    port_label VDD metal2 0.1 6.4 4
    port_label VSS metal2 0.1 0.4 5
}

# FIXED CAPACITOR
# The two MIMs sit under the P and N rails of the bank (20 um wide, 2 um apart), their top plates
# inside the rails and the kit's met4 tab on each bottom plate just outside them. The joint M is
# held at VSS by an nfet below the pair, with its gate at VDD.
proc draw_fixed {cell mim pull_w pull_l} {
    if {$pull_w != 0.42 || $pull_l != 1.0} {
        error "$cell: the hold device is drawn for 0.42 by 1.0 um, not $pull_w by $pull_l"
    }
    set capacitor [kit_cell sky130_fd_pr__cap_mim_m3_1 w $mim l $mim]
    set hold [kit_cell sky130_fd_pr__nfet_01v8 w $pull_w l $pull_l nf 1 guard 0]
    remember_boxes $capacitor $hold
    load $cell
    lassign [mim_box $mim] bx by
    # The tab's inner edge 0.4 um outside the rail, the top plate wholly under it
    set x_mim [expr {-21.4 - 0.5 + $bx}]
    if {$x_mim + $bx - 0.395 > -1 || $x_mim - $bx + 1.855 < -21} {
        error "$cell: a MIM of $mim um does not fit under a 20 um rail"
    }
    set y_mim [expr {$by + 3.4}]
    place $capacitor XCP $x_mim $y_mim 180
    place $capacitor XCN [expr {-$x_mim}] $y_mim

    # JOINT: met3 from the outer edge of each bottom plate, where the kit's tab keeps it clear of the
    # capm, round under the pair to the hold device's drain
    set outer [expr {-$x_mim + $bx}]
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
    lassign [mim_top $mim] tx1 ty1 tx2 ty2
    paint_box metal4 [expr {$x_mim - $tx2}] [expr {$y_mim + $ty1}] [expr {$x_mim - $tx1}] [expr {$y_mim + $ty2}]
    paint_box metal4 [expr {-$x_mim + $tx1}] [expr {$y_mim + $ty1}] [expr {-$x_mim + $tx2}] [expr {$y_mim + $ty2}]

    port_label P metal4 [expr {$x_mim}] $y_mim 1
    port_label N metal4 [expr {-$x_mim}] $y_mim 2
    port_label VDD metal2 4.9 -0.8 3
    port_label VSS metal2 -4.9 -0.1 4
}

set cell $env(PESPIRAL_CELL)
set out $env(PESPIRAL_OUT)
file mkdir [file join $out layout] [file join $out gds]
drc off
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
        draw_fixed $cell [dict get $fixed mim] [dict get $fixed pull_w] [dict get $fixed pull_l]
    }
    default {
        error "units.tcl draws no cell $cell"
    }
}
save_cell $cell [file join $out layout] [file join $out gds]
quit -noprompt
