namespace eval pespiral::centroid {
    # Magic's own DRC bookkeeping, written as sections of rects but not drawn
    variable unpainted {checkpaint error_p error_s error_ps}
    variable directions {x {x} y {y} xy {x y}}
}

# LAYOUT
# Returns a dict: path, tech, scale {a b}, rects and fixed (FIXED_BBOX or empty) in file units,
# and instances, each name to a dict of cell, transform, box and line
proc pespiral::centroid::parse {path} {
    variable unpainted
    if {![file exists $path]} {
        error "centroid: layout not found: $path"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "centroid: $path:1: not a Magic layout"
    }

    set layout [dict create path $path tech "" scale {1 1} rects {} fixed {} instances {}]
    set section ""
    set name ""
    set block {}
    set scaled 0
    set ended 0
    set number 1
    foreach raw [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $raw]
        if {$words eq {}} {
            continue
        }
        set line [join $words]
        set where "centroid: $path:$number"
        if {$ended} {
            error "$where: text after << end >>"
        }
        if {$name ne ""} {
            set block [use_line $block $name $words $where]
            if {[lindex $words 0] eq "box"} {
                dict set layout instances $name $block
                set name ""
            }
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set ended [expr {$section eq "end"}]
            continue
        }
        switch -- [lindex $words 0] {
            tech {
                if {$section ne "" || [llength $words] != 2} {
                    error "$where: garbled tech line: $line"
                }
                dict set layout tech [lindex $words 1]
            }
            magscale {
                lassign [integers [lrange $words 1 end] 2 $where $line] a b
                if {$scaled || $section ne "" || $a < 1 || $b < 1} {
                    error "$where: garbled or repeated magscale line: $line"
                }
                set scaled 1
                dict set layout scale [list $a $b]
            }
            timestamp {
                integers [lrange $words 1 end] 1 $where $line
            }
            rect - tri {
                if {$section in {"" use labels properties}} {
                    error "$where: [lindex $words 0] outside a layer section: $line"
                }
                # A triangle counts by its bounding box
                set corners [lrange $words 1 end]
                if {[lindex $words 0] eq "tri"} {
                    if {[lindex $words end] ni {ne nw se sw}} {
                        error "$where: garbled tri line: $line"
                    }
                    set corners [lrange $corners 0 end-1]
                }
                lassign [integers $corners 4 $where $line] x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "$where: shape of no area: $line"
                }
                if {$section ni $unpainted} {
                    dict lappend layout rects [list $x1 $y1 $x2 $y2]
                }
            }
            rlabel - flabel {
                set first [expr {[lindex $words 2] eq "s" ? 3 : 2}]
                if {$section ne "labels" || [llength $words] < $first + 6} {
                    error "$where: garbled label line: $line"
                }
                integers [lrange $words $first [expr {$first + 3}]] 4 $where $line
            }
            port {
                if {$section ne "labels"} {
                    error "$where: port line outside the labels: $line"
                }
            }
            string {
                if {$section ne "properties" || [llength $words] < 2} {
                    error "$where: garbled property line: $line"
                }
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    lassign [integers [lrange $words 2 end] 4 $where $line] x1 y1 x2 y2
                    if {$x1 >= $x2 || $y1 >= $y2} {
                        error "$where: FIXED_BBOX of no area: $line"
                    }
                    dict set layout fixed [list $x1 $y1 $x2 $y2]
                }
            }
            use {
                if {[llength $words] ni {3 4}} {
                    error "$where: garbled use line, a cell and an instance name are needed: $line"
                }
                set name [lindex $words 2]
                if {[dict exists $layout instances $name]} {
                    error "$where: a second instance named $name"
                }
                set block [dict create cell [lindex $words 1] transform {} box {} line $number]
                set section use
            }
            default {
                error "$where: unknown line: $line"
            }
        }
    }

    if {$name ne ""} {
        error "centroid: $path: the use block of $name has no box line, the file is cut short"
    }
    if {!$ended} {
        error "centroid: $path: no << end >> line, the file is cut short"
    }
    if {[dict get $layout tech] eq ""} {
        error "centroid: $path has no tech line"
    }
    return $layout
}

# One line inside the use block of an instance, whose box line closes it
proc pespiral::centroid::use_line {block name words where} {
    set line [join $words]
    switch -- [lindex $words 0] {
        timestamp {
            integers [lrange $words 1 end] 1 $where $line
        }
        array {
            error "$where: $name is an array; arrays are not read, so place the instances one by one"
        }
        transform {
            set matrix [integers [lrange $words 1 end] 6 $where $line]
            lassign $matrix a b - d e
            if {abs($a) + abs($b) != 1 || abs($d) + abs($e) != 1 || $a * $d + $b * $e != 0} {
                error "$where: the transform of $name is not a rotation or mirror: $line"
            }
            dict set block transform $matrix
        }
        box {
            if {[dict get $block transform] eq {}} {
                error "$where: the use block of $name has no transform line"
            }
            lassign [integers [lrange $words 1 end] 4 $where $line] x1 y1 x2 y2
            if {$x1 > $x2 || $y1 > $y2} {
                error "$where: garbled box line: $line"
            }
            dict set block box [list $x1 $y1 $x2 $y2]
        }
        use - << {
            error "$where: the use block of $name ends without a box line"
        }
        default {
            error "$where: unknown line in the use block of $name: $line"
        }
    }
    return $block
}

proc pespiral::centroid::integers {values count where line} {
    if {[llength $values] != $count} {
        error "$where: $count integers expected: $line"
    }
    return [lmap value $values {
        if {![regexp {^-?[0-9]+$} $value]} {
            error "$where: '$value' is not an integer: $line"
        }
        scan $value %d
    }]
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
