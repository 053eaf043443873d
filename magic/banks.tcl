set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here .. lib pespiral mag.tcl]
source $env(PESPIRAL_SIZES)
set out [file normalize $env(PESPIRAL_OUT)]
set folder [file join $out layout]
addpath $folder

# FLOORPLAN
# The P and N rails run along y about x = 0, and the fixed capacitor sits under them at the middle of
# the rows. Each side has four columns of eight rows: two of coarse units next to the rails and two
# of fine units outside them. A column's own rail-side net is a met4 strip, its far net a met5 strip
# over the far MIMs, and both are fed from the rails by feeders above and below the rows. The left
# side's met5 feeder is at the top and the right side's at the bottom, so neither crosses the other.
# Control lines run down each column's channel to the bottom edge, and the box is centred on the rows.
set rows 8
set rail_in [expr {[dict get $rails gap] / 2.0}]
set rail_out [expr {$rail_in + [dict get $rails width]}]
set y_pins 0
set y_buses 0.6
set vss_strap {3.4 5.0}
set vdd_strap {5.6 7.2}
set near_low {8.0 10.0}
set far_low {11.0 13.0}
set y_rows 13.8
set near_strip 1.5                      ;# width of a column's met4 strip, inside its units

# CHANNEL, in um out from its column's units
# The VDD and VSS straps on met3 take the units' supply lines through a via2 each. The control lines
# follow on met2, each with its via1 no wider than the line, so that they stand at the line's width
# plus the met2 spacing.
set vdd_line 0.45
set vss_line 1.15
set strap_half 0.15
set line_width 0.26
set line_pitch [expr {$line_width + 0.14}]
set line_base [expr {$vss_line + 0.205 + 0.14 + $line_width / 2.0}]    ;# clear of the VSS via2's met2
set channel_metal3 [expr {$vss_line + 0.185}]                           ;# outer edge of the VSS via2's met3

# Control lines of the coarse columns, innermost first; a fine column has a line for each row
set coarse_lines {1 {4 3 1 0} 2 {4 3 2}}

# SAVED CELLS
# The bounds in um of a layer in a saved cell and the cells under it, or {} where it has none
proc layer_bounds {cell layer} {
    global folder
    set layout [pespiral::mag::read [file join $folder $cell.mag] banks]
    lassign [dict get $layout scale] a b
    set unit [expr {0.01 * $a / $b}]
    set boxes {}
    if {[dict exists $layout layers $layer]} {
        foreach r [dict get $layout layers $layer] {
            lappend boxes [lmap v $r {expr {$v * $unit}}]
        }
    }
    dict for {name instance} [dict get $layout instances] {
        set inner [layer_bounds [dict get $instance cell] $layer]
        if {$inner eq {}} {
            continue
        }
        lassign [dict get $instance transform] ta tb tc td te tf
        lassign $inner x1 y1 x2 y2
        set xs [list [expr {$ta * $x1 + $tb * $y1}] [expr {$ta * $x2 + $tb * $y2}]]
        set ys [list [expr {$td * $x1 + $te * $y1}] [expr {$td * $x2 + $te * $y2}]]
        lappend boxes [list [expr {[tcl::mathfunc::min {*}$xs] + $tc * $unit}] \
            [expr {[tcl::mathfunc::min {*}$ys] + $tf * $unit}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $tc * $unit}] \
            [expr {[tcl::mathfunc::max {*}$ys] + $tf * $unit}]]
    }
    return [bounds $boxes]
}

# The label positions of a saved cell in um, each name to {x y}
proc label_points {cell} {
    global folder
    set layout [pespiral::mag::read [file join $folder $cell.mag] banks]
    lassign [dict get $layout scale] a b
    set unit [expr {0.01 * $a / $b}]
    set points {}
    foreach label [dict get $layout labels] {
        lassign $label text - x y
        dict set points $text [list [expr {$x * $unit}] [expr {$y * $unit}]]
    }
    return $points
}

# A unit's frame in um: its row (FIXED_BBOX), the y of D, VDD and VSS, the x of its met5 strip, the
# y of its P met4 at the rail-side edge, and the x of its capm
proc unit_frame {cell} {
    global cell_boxes folder
    lassign [lmap v $cell_boxes($cell) {expr {$v / 200.0}}] x1 y1 x2 y2
    if {abs($x1) > 1e-6 || abs($y1) > 1e-6} {
        error "banks: $cell has no row from its origin"
    }
    set frame [dict create width $x2 height $y2]
    set points [label_points $cell]
    foreach name {D VDD VSS} {
        dict set frame $name [lindex [dict get $points $name] 1]
    }
    set layers [saved_layers $cell $folder]
    lassign [bounds [dict get $layers metal5]] s1 - s2
    dict set frame strip [list $s1 $s2]
    set edge {}
    foreach r [dict get $layers metal4] {
        if {abs([lindex $r 2] - $x2) < 1e-6} {
            lappend edge $r
        }
    }
    if {$edge eq {}} {
        error "banks: $cell has no met4 at its rail-side edge"
    }
    lassign [bounds $edge] - t1 - t2
    dict set frame top [list $t1 $t2]
    lassign [layer_bounds $cell mimcap] c1 - c2
    dict set frame capm [list $c1 $c2]
    return $frame
}

# Slots of the coarse bank, {column row} with column 1 next to the rails on the left and -1 on
# the right. Each bit is symmetric about the middle of the rows; bit 0 sits in the row just
# above it and the slot below it on the right stays empty.
proc coarse_slots {} {
    set slots {}
    foreach row {0 1 6 7} {
        foreach column {2 1 -1 -2} {
            lappend slots [list 4 $column $row]
        }
    }
    foreach row {2 5} {
        foreach column {2 1 -1 -2} {
            lappend slots [list 3 $column $row]
        }
    }
    foreach row {3 4} {
        foreach column {2 -2} {
            lappend slots [list 2 $column $row]
        }
    }
    lappend slots {1 1 3} {1 -1 4} {0 1 4}
    return $slots
}


remember_boxes dco_unit_coarse dco_unit_fine dco_fixed
foreach kind {coarse fine} {
    set frame($kind) [unit_frame dco_unit_$kind]
}
set fixed_metal3 [layer_bounds dco_fixed metal3]
set fixed_metal4 [layer_bounds dco_fixed metal4]
set fixed_capm [layer_bounds dco_fixed mimcap]
set fixed_centre [lindex [dict get [label_points dco_fixed] P] 1]
load dco_banks

# ROWS, at the taller unit's pitch with each unit centred on its row
set pitch [expr {max([dict get $frame(coarse) height], [dict get $frame(fine) height])}]
set y_top_rows [expr {$y_rows + $rows * $pitch}]
set near_high [list [expr {$y_top_rows + 0.8}] [expr {$y_top_rows + 2.8}]]
set far_high [list [expr {$y_top_rows + 3.8}] [expr {$y_top_rows + 5.8}]]
set y_edge [expr {$y_top_rows + $y_rows}]
set y_centre [expr {$y_edge / 2.0}]

# COLUMNS, x of each column's rail-side edge on the left
# The inner coarse column keeps its metal3 0.3 um and its near capm 1.34 um (capm.11) from the
# fixed capacitor's joint, its met4 0.3 um from the fixed capacitor's tabs, and its own metal3 1.34 um
# from the fixed capacitor's capm
# The distance from a unit's rail-side edge to its near capm
proc inset {kind} {
    global frame
    return [expr {[dict get $frame($kind) width] - [lindex [dict get $frame($kind) capm] 1]}]
}
set edge [expr {-[tcl::mathfunc::max $rail_out \
    [expr {[lindex $fixed_metal3 2] + 0.3}] \
    [expr {[lindex $fixed_metal3 2] + 1.34 + [inset coarse]}] \
    [expr {[lindex $fixed_metal4 2] + 0.3}] \
    [expr {[lindex $fixed_capm 2] + 1.34}]]}]

# Each column is followed by its channel and by a gap that keeps the next column's near capm 1.34 um
# from the channel's metal3 and the next column's box a met2 spacing from the last line
set plan [list coarse [llength [dict get $coarse_lines 1]] coarse [llength [dict get $coarse_lines 2]] \
    fine $rows fine $rows]
set columns {}
for {set i 0} {$i < 4} {incr i} {
    lassign [lrange $plan [expr {2 * $i}] [expr {2 * $i + 1}]] kind lines
    set width [dict get $frame($kind) width]
    if {[lindex [dict get $frame($kind) capm] 0] + $vdd_line - 0.185 < 1.34} {
        error "banks: the far capm of dco_unit_$kind is within 1.34 um of its channel's VDD strap"
    }
    set channel [expr {$line_base + $line_pitch * ($lines - 1) + $line_width / 2.0}]
    set gap 0.14
    if {$i < 3} {
        set next [lindex $plan [expr {2 * $i + 2}]]
        set gap [expr {max($gap, $channel_metal3 + 1.34 - [inset $next] - $channel)}]
    }
    lappend columns [list $kind $edge $width $channel]
    set edge [expr {$edge - $width - $channel - $gap}]
}
set x_outer [expr {$edge + $gap}]

proc line_x {column index} {
    global line_base line_pitch
    lassign $column kind edge width channel
    return [expr {$edge - $width - $line_base - $line_pitch * $index}]
}

# UNITS
set pins {}
proc place_unit {cell name column_index side row net} {
    global columns pitch y_rows coarse_lines pins frame line_width vdd_line vss_line
    set column [lindex $columns [expr {$column_index - 1}]]
    lassign $column kind edge width channel
    set unit $frame($kind)
    set y [expr {$y_rows + $row * $pitch + ($pitch - [dict get $unit height]) / 2.0}]
    set lines [expr {$kind eq "coarse" ? [dict get $coarse_lines [expr {min($column_index, 2)}]] : {}}]
    if {$kind eq "coarse"} {
        set index [lsearch $lines [string range $net 2 end-1]]
    } else {
        set index $row
    }
    set x_line [line_x $column $index]
    set left [expr {$edge - $width}]
    if {$side eq "left"} {
        place $cell $name $left $y
        set sign 1
    } else {
        place $cell $name [expr {-$left}] $y h
        set sign -1
    }

    # D from the unit's edge to its line, supplies to the channel's two straps
    set unit_edge [expr {$sign * $left}]
    set y_d [expr {$y + [dict get $unit D]}]
    set y_vdd [expr {$y + [dict get $unit VDD]}]
    set y_vss [expr {$y + [dict get $unit VSS]}]
    paint_box metal1 [expr {$sign * $x_line}] [expr {$y_d - 0.41}] $unit_edge [expr {$y_d + 0.41}]
    contact via1 [expr {$sign * $x_line}] $y_d $line_width 0.32
    paint_box metal2 [expr {$sign * ($left - $vdd_line)}] [expr {$y_vdd - 0.2}] $unit_edge [expr {$y_vdd + 0.2}]
    contact via2 [expr {$sign * ($left - $vdd_line)}] $y_vdd 0.32 0.32
    paint_box metal2 [expr {$sign * ($left - $vss_line)}] [expr {$y_vss - 0.2}] $unit_edge [expr {$y_vss + 0.2}]
    contact via2 [expr {$sign * ($left - $vss_line)}] $y_vss 0.32 0.32
    dict lappend pins $net [expr {$sign * $x_line}]
}

set slot_names {}
foreach slot [coarse_slots] {
    lassign $slot bit column row
    dict lappend slot_names $bit [list $column $row]
}
set number 0
foreach bit {0 1 2 3 4} {
    foreach slot [dict get $slot_names $bit] {
        lassign $slot column row
        set side [expr {$column > 0 ? "left" : "right"}]
        place_unit dco_unit_coarse XC$number [expr {abs($column)}] $side $row "C\[$bit\]"
        incr number
    }
}
set number 0
foreach {column side} {3 left 3 right 4 left 4 right} {
    for {set row 0} {$row < $rows} {incr row} {
        place_unit dco_unit_fine XF$number $column $side $row "F\[$number\]"
        incr number
    }
}

# CHANNELS: supply straps on met3 and control lines on met2, the whole height of the rows and
# down to the bottom straps and the pins
foreach column $columns {
    lassign $column kind edge width channel
    set left [expr {$edge - $width}]
    foreach sign {1 -1} {
        set x [expr {$sign * ($left - $vdd_line)}]
        paint_box metal3 [expr {$x - $strap_half}] [lindex $vdd_strap 0] [expr {$x + $strap_half}] $y_top_rows
        contact via2 $x [expr {[lindex $vdd_strap 0] + 0.8}] 0.32 0.6
        contact via1 $x [expr {[lindex $vdd_strap 0] + 0.8}] 0.32 0.6
        set x [expr {$sign * ($left - $vss_line)}]
        paint_box metal3 [expr {$x - $strap_half}] [lindex $vss_strap 0] [expr {$x + $strap_half}] $y_top_rows
    }
}
set pin_lines {}
foreach net [dict keys $pins] {
    foreach x [lsort -unique -real [dict get $pins $net]] {
        paint_box metal2 [expr {$x - $line_width / 2.0}] $y_pins [expr {$x + $line_width / 2.0}] $y_top_rows
        dict lappend pin_lines $net $x
    }
}
paint_box metal3 $x_outer [lindex $vss_strap 0] [expr {-$x_outer}] [lindex $vss_strap 1]
paint_box metal1 $x_outer [lindex $vdd_strap 0] [expr {-$x_outer}] [lindex $vdd_strap 1]

# The lines of one coarse bit are joined on met1 below the straps
for {set bit 0} {$bit < 5} {incr bit} {
    set xs [lsort -real [dict get $pin_lines "C\[$bit\]"]]
    set y [expr {$y_buses + 0.5 * $bit}]
    paint_box metal1 [lindex $xs 0] $y [lindex $xs end] [expr {$y + 0.3}]
    foreach x $xs {
        contact via1 $x [expr {$y + 0.15}] $line_width 0.32
    }
}

# RAILS AND THE FIXED CAPACITOR
paint_box metal4 [expr {-$rail_out}] [lindex $near_low 0] [expr {-$rail_in}] $y_edge
paint_box metal4 $rail_in [lindex $near_low 0] $rail_out $y_edge
set y_fixed [expr {$y_centre - $fixed_centre}]
place dco_fixed XX 0 $y_fixed
paint_box metal2 4.5 [lindex $vdd_strap 0] 4.9 [expr {$y_fixed - 0.6}]
contact via1 4.7 [expr {[lindex $vdd_strap 0] + 0.8}] 0.32 0.6
paint_box metal2 -4.9 [lindex $vss_strap 0] -4.5 [expr {$y_fixed - 0.3}]
contact via2 -4.7 [expr {[lindex $vss_strap 0] + 0.8}] 0.32 0.6

# FEEDERS AND STRIPS
# The near strips of the inner coarse columns meet the rail directly in the rows clear of the
# fixed capacitor's bottom-plate tabs
set tab_low [expr {$y_fixed + [lindex $fixed_metal4 1] - 0.3}]
set tab_high [expr {$y_fixed + [lindex $fixed_metal4 3] + 0.3}]
lassign [dict get $frame(coarse) top] top_low top_high
set coarse_offset [expr {($pitch - [dict get $frame(coarse) height]) / 2.0}]
foreach {side sign} {left -1 right 1} {
    foreach column $columns {
        lassign $column kind edge width channel
        lassign [dict get $frame($kind) strip] s1 s2
        set strip_in [expr {-$edge}]
        set far_left [expr {-$edge + $width - $s2}]
        set far_right [expr {-$edge + $width - $s1}]
        paint_box metal4 [expr {$sign * $strip_in}] [lindex $near_low 0] [expr {$sign * ($strip_in + $near_strip)}] \
            [lindex $near_high 1]
        if {$side eq "left"} {
            paint_box metal5 [expr {$sign * $far_left}] $y_rows [expr {$sign * $far_right}] [lindex $far_high 1]
        } else {
            paint_box metal5 [expr {$sign * $far_left}] [lindex $far_low 0] [expr {$sign * $far_right}] $y_top_rows
        }
    }
    set outer [expr {-$x_outer}]
    foreach band [list $near_low $near_high] {
        paint_box metal4 [expr {$sign * $rail_out}] [lindex $band 0] [expr {$sign * ($outer - 0.2)}] [lindex $band 1]
    }
    set inner_edge [expr {-[lindex $columns 0 1]}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y_rows + $row * $pitch + $coarse_offset}]
        if {$y + $top_high < $tab_low || $y + $top_low > $tab_high} {
            paint_box metal4 [expr {$sign * $rail_out}] [expr {$y + $top_low}] [expr {$sign * $inner_edge}] \
                [expr {$y + $top_high}]
        }
    }
}
# The far feeders cross the other rail on met5 and land on their own rail through via4
set via_width [expr {$rail_out - $rail_in - 2.0}]
set rail_middle [expr {($rail_in + $rail_out) / 2.0}]
paint_box metal5 [expr {$x_outer + 0.2}] [lindex $far_high 0] $rail_out [lindex $far_high 1]
contact via4 $rail_middle [expr {[lindex $far_high 0] + 1.0}] $via_width 1.4
paint_box metal5 [expr {-$rail_out}] [lindex $far_low 0] [expr {-$x_outer - 0.2}] [lindex $far_low 1]
contact via4 [expr {-$rail_middle}] [expr {[lindex $far_low 0] + 1.0}] $via_width 1.4

# PORTS
set number 1
port_label P metal4 [expr {-$rail_middle}] [expr {$y_edge - 0.5}] $number
port_label N metal4 $rail_middle [expr {$y_edge - 0.5}] [incr number]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    port_label "C\[$bit\]" metal2 [lindex [dict get $pin_lines "C\[$bit\]"] 0] 0.1 [incr number]
}
for {set index 31} {$index >= 0} {incr index -1} {
    port_label "F\[$index\]" metal2 [lindex [dict get $pin_lines "F\[$index\]"] 0] 0.1 [incr number]
}
port_label VDD metal1 [expr {$x_outer + 0.5}] [expr {[lindex $vdd_strap 0] + 0.8}] [incr number]
port_label VSS metal3 [expr {$x_outer + 0.5}] [expr {[lindex $vss_strap 0] + 0.8}] [incr number]

puts [format "banks: pitch %.2f um, x from %.3f to %.3f um (%.3f um wide)" $pitch $x_outer [expr {-$x_outer}] \
    [expr {-2 * $x_outer}]]
save_cell dco_banks $folder [file join $out gds]
quit -noprompt
