proc um {value} {
    return "${value}um"
}

proc paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A contact of the given type centred on x y, at least the type's least size
proc contact {type x y {w 0} {h 0}} {
    set least [dict get {viali 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18 ndiffc 0.17 pdiffc 0.17
        psubdiffcont 0.17 nsubdiffcont 0.17 polycont 0.17} $type]
    set w [expr {max($w, $least) / 2.0}]
    set h [expr {max($h, $least) / 2.0}]
    # Magic's via1 holds the lesser enclosure all round; the greater one is added along the longer side
    if {$type eq "via1"} {
        set ex [expr {$w >= $h ? 0.03 : 0}]
        set ey [expr {$w >= $h ? 0 : 0.03}]
        foreach metal {metal1 metal2} {
            paint_box $metal [expr {$x - $w - $ex}] [expr {$y - $h - $ey}] [expr {$x + $w + $ex}] [expr {$y + $h + $ey}]
        }
    }
    if {$type eq "via2"} {
        set ex [expr {$w >= $h ? 0.045 : 0.025}]
        set ey [expr {$w >= $h ? 0.025 : 0.045}]
        paint_box metal2 [expr {$x - $w - $ex}] [expr {$y - $h - $ey}] [expr {$x + $w + $ex}] [expr {$y + $h + $ey}]
        paint_box metal3 [expr {$x - $w - 0.025}] [expr {$y - $h - 0.025}] [expr {$x + $w + 0.025}] [expr {$y + $h + 0.025}]
    }
    paint_box $type [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# KIT DEVICES
# The kit's own check raises a size under its least with only a note, and gencell_makecell does
# not run the check at all, so the check is run here first and any change to a size is an error.
proc kit_cell {device args} {
    set requested [dict merge [sky130::${device}_defaults] $args]
    rename ::puts ::puts_kit
    proc ::puts {args} {
        upvar #0 kit_notes notes
        lappend notes [lindex $args end]
    }
    set ::kit_notes {}
    set status [catch {sky130::${device}_check $requested} checked]
    rename ::puts {}
    rename ::puts_kit ::puts
    if {$status} {
        error "$device: the kit's check failed: $checked"
    }
    foreach key {w l nf m} {
        if {[dict exists $args $key] && [dict get $checked $key] != [dict get $args $key]} {
            error "$device: the kit's generator changed $key from [dict get $args $key] to [dict get $checked $key]"
        }
    }
    if {[llength $::kit_notes] > 0} {
        error "$device: the kit's generator noted: [join $::kit_notes {; }]"
    }
    return [magic::gencell_makecell sky130::$device {*}$args]
}

# The boxes of the cells that place puts down. Magic cannot return to a new cell after loading
# another one from disk, so every box is read before the cell being drawn is loaded.
proc remember_boxes {args} {
    global cell_boxes
    foreach cell $args {
        load $cell
        select top cell
        units internal
        set box [box values]
        # getcell places by the fixed box where the cell has one, as the kit's MIMs do
        if {![catch {property FIXED_BBOX} fixed] && [llength $fixed] == 4} {
            set box $fixed
        }
        set cell_boxes($cell) $box
    }
}

# The layers of a cell as saved in folder, each type to its rects in um; the caller sources
# lib/pespiral/mag.tcl
proc saved_layers {cell folder} {
    set layout [pespiral::mag::read [file join $folder $cell.mag] magic]
    lassign [dict get $layout scale] a b
    set unit [expr {0.01 * $a / $b}]
    return [dict map {layer rects} [dict get $layout layers] {
        lmap r $rects {lmap v $r {expr {$v * $unit}}}
    }]
}

# The bounding box of a list of rects, or {} for none
proc bounds {rects} {
    if {$rects eq {}} {
        return {}
    }
    return [list [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]] \
        [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]] \
        [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]] \
        [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]]
}

# Places a cell with its own origin at x y; orient is Magic's (0, 90, 180, 270, h, v)
proc place {cell name x y {orient 0}} {
    global cell_boxes
    if {![info exists cell_boxes($cell)]} {
        error "place: the box of $cell was not read before drawing"
    }
    lassign $cell_boxes($cell) x1 y1 x2 y2
    lassign [dict get {0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}
        h {-1 0 0 1} v {1 0 0 -1}} $orient] a b c d
    set xs {}
    set ys {}
    foreach {cx cy} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
        lappend xs [expr {$a * $cx + $b * $cy}]
        lappend ys [expr {$c * $cx + $d * $cy}]
    }
    set left [expr {round([unit_of $x] + [tcl::mathfunc::min {*}$xs])}]
    set bottom [expr {round([unit_of $y] + [tcl::mathfunc::min {*}$ys])}]
    units internal
    box values $left $bottom $left $bottom
    set inst [getcell $cell $orient]
    select cell $inst
    identify $name
    select clear
    return $name
}

# Magic's internal unit is 5 nm in this kit
proc unit_of {value} {
    return [expr {$value * 200.0}]
}

proc port_label {name layer x y number} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $number
}

# The cell and every kit cell under it, as .mag in folder and GDS in gds_folder
proc save_cell {cell folder gds_folder} {
    set here [pwd]
    set gds [file normalize [file join $gds_folder $cell.gds]]
    cd $folder
    set saved [cellname list children $cell]
    foreach child $saved {
        load $child
        save $child
    }
    load $cell
    save $cell
    gds write $gds
    cd $here
    foreach name [concat $saved $cell] {
        strip_paths [file join $folder $name.mag]
    }
}

# Magic names each child by its path in the parent, before the cell's name or after the instance's
# as its version has it; the children lie beside the parent, so the path is dropped and a copied
# build stays whole
proc strip_paths {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    regsub -all -line {^use \S*/([^/\s]+)\s} $text {use \1 } text
    regsub -all -line {^(use +\S+ +\S+) +\S+ *$} $text {\1} text
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}
