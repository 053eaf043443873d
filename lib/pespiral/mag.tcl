namespace eval pespiral::mag {
    # Magic's own DRC bookkeeping, written as sections of rects but not drawn
    variable unpainted {checkpaint error_p error_s error_ps}
}

# LAYOUT
# Reads a Magic layout for the tool named by who, whose name starts every error. Returns a dict:
# path, tech, scale {a b}, in file units rects (every drawn shape), layers (each type to its
# rects) and fixed (FIXED_BBOX or empty), labels as {text layer x1 y1 x2 y2}, and instances, each
# name to a dict of cell, transform, box and line
proc pespiral::mag::read {path who} {
    variable unpainted
    if {![file exists $path]} {
        error "$who: layout not found: $path"
    }
    set chan [open $path r]
    set lines [split [::read $chan] \n]
    close $chan
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$who: $path:1: not a Magic layout"
    }

    set layout [dict create path $path tech "" scale {1 1} rects {} layers {} fixed {} labels {} instances {}]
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
        set where "$who: $path:$number"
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
                    dict update layout layers layers {
                        dict lappend layers $section [list $x1 $y1 $x2 $y2]
                    }
                }
            }
            rlabel - flabel {
                set first [expr {[lindex $words 2] eq "s" ? 3 : 2}]
                if {$section ne "labels" || [llength $words] < $first + 6} {
                    error "$where: garbled label line: $line"
                }
                set box [integers [lrange $words $first [expr {$first + 3}]] 4 $where $line]
                dict lappend layout labels [list [lindex $words end] [lindex $words 1] {*}$box]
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
        error "$who: $path: the use block of $name has no box line, the file is cut short"
    }
    if {!$ended} {
        error "$who: $path: no << end >> line, the file is cut short"
    }
    if {[dict get $layout tech] eq ""} {
        error "$who: $path has no tech line"
    }
    return $layout
}

# One line inside the use block of an instance, whose box line closes it
proc pespiral::mag::use_line {block name words where} {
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

proc pespiral::mag::integers {values count where line} {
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
