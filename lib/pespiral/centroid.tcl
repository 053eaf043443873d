namespace eval pespiral::centroid {
    variable directions {x {x} y {y} xy {x y}}
}

# LAYOUT
proc pespiral::centroid::parse {path} {
    return [pespiral::mag::read $path centroid]
}

# PLACEMENT
# The child's box carried into the parent. A rotation or mirror takes opposite corners to
# opposite corners, so two corners are enough.
proc pespiral::centroid::placed {instance} {
    lassign [dict get $instance transform] a b c d e f
    lassign [dict get $instance box] x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc pespiral::centroid::centre {instance} {
    lassign [placed $instance] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# The cell's box in file units: FIXED_BBOX if given, else every rect and placed instance
proc pespiral::centroid::box {layout} {
    if {[dict get $layout fixed] ne {}} {
        return [dict get $layout fixed]
    }
    set boxes [dict get $layout rects]
    foreach instance [dict values [dict get $layout instances]] {
        lappend boxes [placed $instance]
    }
    if {$boxes eq {}} {
        error "centroid: [dict get $layout path] has no shapes and no instances, so it has no box"
    }
    return [list [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]] \
        [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]] \
        [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]]
}

# SETS
# Returns each set's glob patterns by name, in file order
proc pespiral::centroid::sets {path} {
    if {![file exists $path]} {
        error "centroid: set file not found: $path"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set out {}
    set number 0
    foreach raw $lines {
        incr number
        set words [regexp -all -inline {\S+} $raw]
        if {$words eq {} || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set name [lindex $words 0]
        if {[llength $words] < 2} {
            error "centroid: $path:$number: set $name has no pattern"
        }
        if {[dict exists $out $name]} {
            error "centroid: $path:$number: set $name is named twice"
        }
        dict set out $name [lrange $words 1 end]
    }
    if {$out eq {}} {
        error "centroid: $path names no set"
    }
    return $out
}

# Instance names of each set, in the layout's order
proc pespiral::centroid::members {sets instances} {
    set out {}
    set owner {}
    dict for {name patterns} $sets {
        set found {}
        foreach instance [dict keys $instances] {
            foreach pattern $patterns {
                if {[string match $pattern $instance]} {
                    lappend found $instance
                    break
                }
            }
        }
        if {$found eq {}} {
            error "centroid: set $name matches no instance"
        }
        foreach instance $found {
            if {[dict exists $owner $instance]} {
                error "centroid: instance $instance is in both set [dict get $owner $instance] and set $name"
            }
            dict set owner $instance $name
        }
        dict set out $name $found
    }
    return $out
}

# PITCH
# Least non-zero distance along x or y between the centres of two instances of one child cell,
# over every set's instances, in file units
proc pespiral::centroid::pitch {layout members direction} {
    set index [lsearch -exact {x y} $direction]
    set along {}
    foreach name [concat {*}[dict values $members]] {
        set instance [dict get $layout instances $name]
        dict lappend along [dict get $instance cell] [lindex [centre $instance] $index]
    }
    set pitch ""
    foreach values [dict values $along] {
        set values [lsort -real -unique $values]
        foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
            if {$pitch eq "" || $high - $low < $pitch} {
                set pitch [expr {$high - $low}]
            }
        }
    }
    if {$pitch eq ""} {
        error "centroid: no pitch along $direction, since no two instances of one cell in the sets\
            have different $direction centres"
    }
    return $pitch
}

# CHECK
# One row a set and direction, lengths in um. The limit is tested as
# |sum - count * axis| <= count * pitch / 2 in file units, which is exact for centres on the half
# unit, so an offset of exactly half a pitch passes.
proc pespiral::centroid::check {layout members axis unit} {
    variable directions
    if {![dict exists $directions $axis]} {
        error "centroid: the axis must be x, y or xy, got '$axis'"
    }
    lassign [box $layout] x1 y1 x2 y2
    set middle [dict create x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}]]
    foreach direction [dict get $directions $axis] {
        set pitch($direction) [pitch $layout $members $direction]
    }

    set rows {}
    dict for {name instances} $members {
        set centres [lmap instance $instances {centre [dict get $layout instances $instance]}]
        set count [llength $instances]
        foreach direction [dict get $directions $axis] {
            set index [lsearch -exact {x y} $direction]
            set sum [tcl::mathop::+ {*}[lmap c $centres {lindex $c $index}]]
            set distance [expr {abs($sum - $count * [dict get $middle $direction])}]
            lappend rows [dict create set $name direction $direction count $count \
                offset_um [expr {$distance / $count * $unit}] \
                pitch_um [expr {$pitch($direction) * $unit}] \
                limit_um [expr {$pitch($direction) / 2.0 * $unit}] \
                pass [expr {$distance <= $count * $pitch($direction) / 2.0}]]
        }
    }
    return $rows
}

# UNITS
# um per file unit. Magic's lambda comes from the technology file, and magscale 1 2 means file
# units of half a lambda, as in the kit's own cells.
proc pespiral::centroid::unit {layout magic} {
    lassign [pespiral::readback::technology $magic] name lambda
    if {[dict get $layout tech] ne $name} {
        error "centroid: [dict get $layout path] is drawn in technology '[dict get $layout tech]',\
            the PDK is $name"
    }
    lassign [dict get $layout scale] a b
    return [expr {$lambda * $a / $b}]
}

# REPORT
# Returns {text failed}, failed being the number of sets off the axis in any direction
proc pespiral::centroid::report {rows} {
    set lines {}
    set off {}
    foreach row $rows {
        set verdict [expr {[dict get $row pass] ? "PASS" : "FAIL"}]
        lappend lines [format "centroid: %s %s count %d offset %.3f um pitch %.3f um limit %.3f um %s" \
            [dict get $row set] [dict get $row direction] [dict get $row count] \
            [dict get $row offset_um] [dict get $row pitch_um] [dict get $row limit_um] $verdict]
        if {![dict get $row pass]} {
            dict set off [dict get $row set] 1
        }
    }
    set failed [dict size $off]
    lappend lines [expr {$failed > 0 ? "centroid: FAIL ($failed sets off the axis)" : "centroid: PASS"}]
    return [list [join $lines \n] $failed]
}

# ENTRY POINT
# The technology file defaults to the kit's
proc pespiral::centroid::run {layout_path sets_path {axis y} {magic ""}} {
    if {$magic eq ""} {
        set magic [file join [pespiral::tech::pdk_dir] magic $::env(PDK).tech]
    }
    set layout [parse $layout_path]
    set unit [unit $layout $magic]
    set members [members [sets $sets_path] [dict get $layout instances]]
    return [report [check $layout $members $axis $unit]]
}
