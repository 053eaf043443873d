# Run as: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/banks.tcl
# with PESPIRAL_SIZES and PESPIRAL_OUT (the build folder, which holds the units) in the environment.

source [file join [file dirname [info script]] draw.tcl]
source $env(PESPIRAL_SIZES)
set out $env(PESPIRAL_OUT)
set folder [file join $out layout]
addpath $folder

# FLOORPLAN
# The P and N rails run along y, 20 um wide and 2 um apart about x = 0, and the fixed capacitor
# sits under them at the middle of the rows. Each side has four columns of eight rows: two of
# coarse units next to the rails and two of fine units outside them. A column's own rail-side net
# is a met4 strip, its far net a met5 strip over the far MIMs, and both are fed from the rails by
# feeders above and below the rows. The left side's met5 feeder is at the top and the right
# side's at the bottom, so neither crosses the other. Control lines run down each column's
# channel to the bottom edge, and the box is centred on the rows.
set pitch $row_pitch
set rows 8
set rail_in 1.0
set rail_out 21.0
set y_pins 0
set y_buses 0.6
set vss_strap {3.4 5.0}
set vdd_strap {5.6 7.2}
set near_low {8.0 10.0}
set far_low {11.0 13.0}
set y_rows 13.8
set y_top_rows [expr {$y_rows + $rows * $pitch}]
set near_high [list [expr {$y_top_rows + 0.8}] [expr {$y_top_rows + 2.8}]]
set far_high [list [expr {$y_top_rows + 3.8}] [expr {$y_top_rows + 5.8}]]
set y_edge [expr {$y_top_rows + $y_rows}]
set y_centre [expr {$y_edge / 2.0}]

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
set width_coarse [expr {[lindex $cell_boxes(dco_unit_coarse) 2] / 200.0}]
set width_fine [expr {[lindex $cell_boxes(dco_unit_fine) 2] / 200.0}]
load dco_banks

# COLUMNS, x of each column's rail-side edge on the left
set columns {}
set edge -23.7
foreach {kind lines} {coarse 4 coarse 3 fine 8 fine 8} {
    set width [expr {$kind eq "coarse" ? $width_coarse : $width_fine}]
    set channel [expr {1.8 + 0.46 * $lines}]
    lappend columns [list $kind $edge $width $channel]
    set edge [expr {$edge - $width - $channel - 0.4}]
}
set x_outer [expr {$edge + 0.4}]

# Control lines of each column on its channel, innermost first
set coarse_lines {1 {4 3 1 0} 2 {4 3 2}}
proc line_x {column index} {
    lassign $column kind edge width channel
    return [expr {$edge - $width - 1.8 - 0.46 * $index}]
}

# UNITS
set pins {}
proc place_unit {cell name column_index side row net} {
    global columns pitch y_rows coarse_lines pins
    set column [lindex $columns [expr {$column_index - 1}]]
    lassign $column kind edge width channel
    set y [expr {$y_rows + $row * $pitch}]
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
    paint_box metal1 [expr {$sign * $x_line}] [expr {$y + 2.99}] $unit_edge [expr {$y + 3.81}]
    contact via1 [expr {$sign * $x_line}] [expr {$y + 3.4}] 0.32 0.32
    paint_box metal2 [expr {$sign * ($left - 0.45)}] [expr {$y + 6.2}] $unit_edge [expr {$y + 6.6}]
    contact via2 [expr {$sign * ($left - 0.45)}] [expr {$y + 6.4}] 0.32 0.32
    paint_box metal2 [expr {$sign * ($left - 1.15)}] [expr {$y + 0.2}] $unit_edge [expr {$y + 0.6}]
    contact via2 [expr {$sign * ($left - 1.15)}] [expr {$y + 0.4}] 0.32 0.32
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
        paint_box metal3 [expr {$sign * ($left - 0.6)}] [lindex $vdd_strap 0] [expr {$sign * ($left - 0.3)}] $y_top_rows
        contact via2 [expr {$sign * ($left - 0.45)}] [expr {[lindex $vdd_strap 0] + 0.8}] 0.32 0.6
        contact via1 [expr {$sign * ($left - 0.45)}] [expr {[lindex $vdd_strap 0] + 0.8}] 0.32 0.6
        paint_box metal3 [expr {$sign * ($left - 1.3)}] [lindex $vss_strap 0] [expr {$sign * ($left - 1.0)}] $y_top_rows
    }
}
set pin_lines {}
foreach net [dict keys $pins] {
    foreach x [lsort -unique -real [dict get $pins $net]] {
        paint_box metal2 [expr {$x - 0.13}] $y_pins [expr {$x + 0.13}] $y_top_rows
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
        contact via1 $x [expr {$y + 0.15}] 0.32 0.26
    }
}

# RAILS AND THE FIXED CAPACITOR
paint_box metal4 [expr {-$rail_out}] [lindex $near_low 0] [expr {-$rail_in}] $y_edge
paint_box metal4 $rail_in [lindex $near_low 0] $rail_out $y_edge
set y_fixed [expr {$y_centre - [dict get $fixed mim] / 2.0 - 0.2 - 3.4}]
place dco_fixed XX 0 $y_fixed
paint_box metal2 4.5 [lindex $vdd_strap 0] 4.9 [expr {$y_fixed - 0.6}]
contact via1 4.7 [expr {[lindex $vdd_strap 0] + 0.8}] 0.32 0.6
paint_box metal2 -4.9 [lindex $vss_strap 0] -4.5 [expr {$y_fixed - 0.3}]
contact via2 -4.7 [expr {[lindex $vss_strap 0] + 0.8}] 0.32 0.6

# FEEDERS AND STRIPS
# The near strips of the inner coarse columns meet the rail directly in the rows clear of the
# fixed capacitor's bottom-plate tabs
set tab_low [expr {$y_centre - [dict get $fixed mim] / 2.0 - 0.6}]
set tab_high [expr {$y_centre + [dict get $fixed mim] / 2.0 + 0.6}]
set half_top [expr {[dict get $coarse mim] / 2.0 - 0.195}]
foreach {side sign} {left -1 right 1} {
    foreach column $columns {
        lassign $column kind edge width channel
        set strip_in [expr {-$edge}]
        set far_left [expr {-$edge + $width - 1.8}]
        set far_right [expr {-$edge + $width - 0.2}]
        paint_box metal4 [expr {$sign * $strip_in}] [lindex $near_low 0] [expr {$sign * ($strip_in + 1.5)}] [lindex $near_high 1]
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
        set yc [expr {$y_rows + $row * $pitch + $pitch / 2.0}]
        if {$yc + $half_top < $tab_low || $yc - $half_top > $tab_high} {
            paint_box metal4 [expr {$sign * $rail_out}] [expr {$yc - $half_top}] [expr {$sign * $inner_edge}] [expr {$yc + $half_top}]
        }
    }
}
# The far feeders cross the other rail on met5 and land on their own rail through via4
paint_box metal5 [expr {$x_outer + 0.2}] [lindex $far_high 0] $rail_out [lindex $far_high 1]
contact via4 [expr {($rail_in + $rail_out) / 2.0}] [expr {[lindex $far_high 0] + 1.0}] 18 1.4
paint_box metal5 [expr {-$rail_out}] [lindex $far_low 0] [expr {-$x_outer - 0.2}] [lindex $far_low 1]
contact via4 [expr {-($rail_in + $rail_out) / 2.0}] [expr {[lindex $far_low 0] + 1.0}] 18 1.4

# PORTS
set number 1
port_label P metal4 -11 [expr {$y_edge - 0.5}] $number
port_label N metal4 11 [expr {$y_edge - 0.5}] [incr number]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    port_label "C\[$bit\]" metal2 [lindex [dict get $pin_lines "C\[$bit\]"] 0] 0.1 [incr number]
}
for {set index 31} {$index >= 0} {incr index -1} {
    port_label "F\[$index\]" metal2 [lindex [dict get $pin_lines "F\[$index\]"] 0] 0.1 [incr number]
}
port_label VDD metal1 [expr {$x_outer + 0.5}] [expr {[lindex $vdd_strap 0] + 0.8}] [incr number]
port_label VSS metal3 [expr {$x_outer + 0.5}] [expr {[lindex $vss_strap 0] + 0.8}] [incr number]

save_cell dco_banks $folder [file join $out gds]
quit -noprompt
