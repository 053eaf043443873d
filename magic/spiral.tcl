source [file join [file dirname [info script]] .. lib pespiral geometry.tcl]
source [file join [file dirname [info script]] draw.tcl]

# A segment as a rectangle, each end carried on by half a width to fill the corner, except at a
# terminal, where the cell edge stops it
proc segment_box {record terminals} {
    lassign $record - kind layer width x1 y1 x2 y2
    set h [expr {$width / 2.0}]
    set e1 [expr {"$x1 $y1" in $terminals ? 0 : $h}]
    set e2 [expr {"$x2 $y2" in $terminals ? 0 : $h}]
    if {$kind eq "marker"} {
        set e1 0
        set e2 0
    }
    if {$y1 == $y2} {
        set sign [expr {$x2 > $x1 ? 1 : -1}]
        return [list [expr {$x1 - $sign * $e1}] [expr {$y1 - $h}] [expr {$x2 + $sign * $e2}] [expr {$y1 + $h}]]
    }
    set sign [expr {$y2 > $y1 ? 1 : -1}]
    return [list [expr {$x1 - $h}] [expr {$y1 - $sign * $e1}] [expr {$x1 + $h}] [expr {$y2 + $sign * $e2}]]
}

set geometry [pespiral::geometry::read $env(PESPIRAL_GEOMETRY)]
set cell $env(PESPIRAL_CELL)
set out $env(PESPIRAL_OUT)
set params [dict get $geometry params]

drc off
cellname rename (UNNAMED) $cell

set terminals {}
foreach record [dict get $geometry records] {
    if {[lindex $record 0] eq "port"} {
        lappend terminals "[lindex $record 3] [lindex $record 4]"
    }
}

# WINDING AND UNDERPASSES
set names {met5 metal5 met4 metal4}
foreach record [dict get $geometry records] {
    if {[lindex $record 0] eq "seg" && [lindex $record 1] ne "marker"} {
        paint_box [dict get $names [lindex $record 2]] {*}[segment_box $record $terminals]
    }
}

# VIA4, INSET FROM THE LANDING PADS
foreach record [dict get $geometry records] {
    if {[lindex $record 0] eq "via"} {
        lassign [lrange $record 2 5] x1 y1 x2 y2
        paint_box via4 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    }
}

# STRAP: met4 under the winding, with via4 over all of it but a 0.5 um rim
foreach record [dict get $geometry records] {
    if {[lindex $record 0] eq "strap"} {
        lassign [lrange $record 2 5] x1 y1 x2 y2
        paint_box metal4 $x1 $y1 $x2 $y2
        paint_box via4 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    }
}

# PATTERNED GROUND SHIELD: li1 strips and bars, tied to the guard ring's li1
foreach record [dict get $geometry records] {
    if {[lindex $record 0] eq "shield"} {
        paint_box locali {*}[lrange $record 2 5]
    }
}

# MARKERS, LAST SO THAT THEY REPLACE THE WINDING UNDER THEM
foreach record [dict get $geometry records] {
    if {[lindex $record 0] eq "seg" && [lindex $record 1] eq "marker"} {
        paint_box rm5 {*}[segment_box $record $terminals]
    }
}

# GUARD RING
# Tap, local interconnect and met1 share one footprint. The licon and mcon rows run side by side
# along each piece because Magic does not stack the two contacts.
foreach record [dict get $geometry records] {
    if {[lindex $record 0] ne "guard"} {
        continue
    }
    lassign [lrange $record 1 4] x1 y1 x2 y2
    paint_box psd $x1 $y1 $x2 $y2
    paint_box locali $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        paint_box psc [expr {$x1 + 0.3}] [expr {$y1 + 0.35}] [expr {$x2 - 0.3}] [expr {$y1 + 0.85}]
        paint_box viali [expr {$x1 + 0.3}] [expr {$y2 - 0.85}] [expr {$x2 - 0.3}] [expr {$y2 - 0.35}]
    } else {
        paint_box psc [expr {$x1 + 0.35}] [expr {$y1 + 0.3}] [expr {$x1 + 0.85}] [expr {$y2 - 0.3}]
        paint_box viali [expr {$x2 - 0.85}] [expr {$y1 + 0.3}] [expr {$x2 - 0.35}] [expr {$y2 - 0.3}]
    }
}

# PORTS
set width [dict get $params width]
set tap [dict get $params tap_width]
set index 0
foreach record [dict get $geometry records] {
    if {[lindex $record 0] ne "port"} {
        continue
    }
    lassign $record - name layer x y
    set layer [dict get {met5 metal5 met4 metal4 met1 metal1} $layer]
    switch $layer {
        metal5 {set box [list [expr {$x - $width / 2.0}] $y [expr {$x + $width / 2.0}] [expr {$y + 1.0}]]}
        metal4 {set box [list [expr {$x - $tap / 2.0}] $y [expr {$x + $tap / 2.0}] [expr {$y + 1.0}]]}
        default {set box [list [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]]}
    }
    box [um [lindex $box 0]] [um [lindex $box 1]] [um [lindex $box 2]] [um [lindex $box 3]]
    label $name c $layer
    port make [incr index]
    port use [expr {$name eq "VSS" ? "ground" : ($name eq "CT" ? "power" : "signal")}]
    port class inout
}

property pespiral_inner_um [dict get $geometry inner]
select top cell
drc on
# Saved from inside the folder: a path given to save becomes the cell's name
set out [file normalize $out]
file mkdir [file join $out layout] [file join $out gds]
cd [file join $out layout]
save $cell
gds write [file join $out gds $cell.gds]
quit -noprompt
