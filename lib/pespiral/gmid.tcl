namespace eval pespiral::gmid {
    variable columns {l_um vds vgs id_per_w gm_id gm_gds cgg_per_w cdd_per_w}
    variable quantities {id_per_w gm_id gm_gds cgg_per_w cdd_per_w}
    variable fuzz 1e-9                  ;# V or um, for grid matches and bounds
}

# Temperature as written in a table's file name (27, 125, n40)
proc pespiral::gmid::temp_name {temp} {
    if {![string is double -strict $temp]} {
        error "gmid: temperature '$temp' is not a number"
    }
    set temp [format %g $temp]
    return [expr {$temp < 0 ? "n[string range $temp 1 end]" : $temp}]
}

proc pespiral::gmid::fail {path number message} {
    error "gmid: $path line $number: $message"
}

proc pespiral::gmid::number {path number field what} {
    if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
        fail $path $number "$what '$field' is not a finite number"
    }
    return $field
}

# READING
# The grid is taken from the rows: the first (L, VDS) block sets the VGS points and the first
# length sets the VDS points, and every later block must repeat them exactly.
proc pespiral::gmid::read {path} {
    variable columns
    variable quantities
    variable fuzz
    if {![info exists ::env(PDK)] || $::env(PDK) eq ""} {
        error "gmid: PDK is not set, so the kit of $path cannot be checked"
    }
    if {![file exists $path]} {
        error "gmid: table not found: $path"
    }
    if {[catch {open $path r} chan]} {
        error "gmid: table not readable: $path"
    }
    set lines [split [::read $chan] \n]
    close $chan
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # HEADER
    set table [dict create path $path]
    set header [list "pespiral-gmid 1" kit device corner temp finger_w_um columns]
    set number 0
    foreach expected $header line [lrange $lines 0 [llength $header]-1] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$number == 1} {
            if {$fields ne $expected} {
                fail $path $number "wrong header '$line', expected '$expected'"
            }
            continue
        }
        set value [lrange $fields 1 end]
        if {[lindex $fields 0] ne $expected || $value eq ""} {
            fail $path $number "wrong header '$line', expected '$expected ...'"
        }
        switch -- $expected {
            kit {
                if {$value ne $::env(PDK)} {
                    fail $path $number "table of kit $value, the PDK is $::env(PDK)"
                }
            }
            temp {
                set value [number $path $number $value temperature]
            }
            finger_w_um {
                if {[number $path $number $value "finger width"] <= 0} {
                    fail $path $number "finger width $value um is not positive"
                }
            }
            columns {
                if {$value ne $columns} {
                    fail $path $number "columns '$value', expected '$columns'"
                }
                continue
            }
            default {
                if {[llength $value] != 1} {
                    fail $path $number "wrong header '$line', expected one word after $expected"
                }
            }
        }
        dict set table $expected $value
    }

    # ROWS
    set lengths {}
    set vds {}
    set vgs {}
    set curves {}
    set block {}                        ;# length index, VDS index, VGS points read
    set number [llength $header]
    foreach line [lrange $lines [llength $header] end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail $path $number "garbled row '$line', expected [llength $columns] numbers"
        }
        set values [lmap field $fields name $columns {number $path $number $field $name}]
        set values [lassign $values length drain gate]
        foreach value $values name $quantities {
            if {$value <= 0} {
                fail $path $number "$name $value is not positive"
            }
        }

        # A new block starts when L or VDS changes
        lassign $block li vi count
        if {$block eq {} || abs($length - [lindex $lengths $li]) > $fuzz
                || abs($drain - [lindex $vds $vi]) > $fuzz} {
            if {$block ne {} && $li + $vi > 0 && $count < [llength $vgs]} {
                fail $path $number "missing row: L [lindex $lengths $li] um, VDS [lindex $vds $vi] V\
                    ends after $count of [llength $vgs] VGS points"
            }
            if {$block eq {}} {
                lappend lengths $length
                lappend vds $drain
                set block {0 0 0}
            } elseif {abs($length - [lindex $lengths $li]) <= $fuzz} {
                if {$li == 0 && $drain > [lindex $vds end] + $fuzz} {
                    lappend vds $drain
                } elseif {$li == 0 || $vi + 1 >= [llength $vds]
                        || abs($drain - [lindex $vds $vi+1]) > $fuzz} {
                    fail $path $number "row off the grid: VDS $drain V after [lindex $vds $vi] V"
                }
                set block [list $li [expr {$vi + 1}] 0]
            } else {
                if {$length < [lindex $lengths $li] - $fuzz} {
                    fail $path $number "row off the grid: L $length um after [lindex $lengths $li] um"
                }
                if {$vi + 1 < [llength $vds]} {
                    fail $path $number "missing row: L [lindex $lengths $li] um ends at VDS\
                        [lindex $vds $vi] V of [lindex $vds end] V"
                }
                if {abs($drain - [lindex $vds 0]) > $fuzz} {
                    fail $path $number "row off the grid: L $length um starts at VDS $drain V, expected [lindex $vds 0] V"
                }
                lappend lengths $length
                set block [list [expr {$li + 1}] 0 0]
            }
            lassign $block li vi count
        }

        if {$li == 0 && $vi == 0} {
            if {$count > 0 && $gate <= [lindex $vgs end] + $fuzz} {
                fail $path $number "row off the grid: VGS $gate V after [lindex $vgs end] V"
            }
            lappend vgs $gate
        } elseif {$count >= [llength $vgs] || abs($gate - [lindex $vgs $count]) > $fuzz} {
            fail $path $number "row off the grid: VGS $gate V, expected\
                [expr {$count < [llength $vgs] ? "[lindex $vgs $count] V" : "a new VDS or L"}]"
        }
        foreach value $values name $quantities {
            dict lappend curves [list $li $vi $name] $value
        }
        lset block 2 [expr {$count + 1}]
    }

    if {$block eq {}} {
        error "gmid: $path has no rows"
    }
    lassign $block li vi count
    if {$count < [llength $vgs]} {
        fail $path $number "missing row: L [lindex $lengths $li] um, VDS [lindex $vds $vi] V\
            ends after $count of [llength $vgs] VGS points"
    }
    if {$vi + 1 < [llength $vds]} {
        fail $path $number "missing row: L [lindex $lengths $li] um ends at VDS\
            [lindex $vds $vi] V of [lindex $vds end] V"
    }
    if {[llength $vgs] < 2} {
        error "gmid: $path has [llength $vgs] VGS point, at least 2 are needed"
    }
    return [dict merge $table [dict create lengths $lengths vds $vds vgs $vgs curves $curves]]
}

proc pespiral::gmid::load {dir device corner temp} {
    set path [file join $dir ${device}_${corner}_[temp_name $temp].tbl]
    set table [read $path]
    foreach {key value} [list device $device corner $corner] {
        if {[dict get $table $key] ne $value} {
            error "gmid: $path holds $key [dict get $table $key], asked for $value"
        }
    }
    if {[dict get $table temp] != $temp} {
        error "gmid: $path holds temp [dict get $table temp], asked for $temp"
    }
    return $table
}

# LOOKUP
proc pespiral::gmid::length_index {table length} {
    variable fuzz
    set index 0
    foreach value [dict get $table lengths] {
        if {[string is double -strict $length] && abs($value - $length) <= $fuzz} {
            return $index
        }
        incr index
    }
    error "gmid: [dict get $table path]: no length $length um in the table (lengths [dict get $table lengths] um)"
}

# Grid points below and above a value and the fraction between them
proc pespiral::gmid::bracket {table grid value name unit} {
    variable fuzz
    set points [dict get $table $grid]
    if {![string is double -strict $value]} {
        error "gmid: [dict get $table path]: $name '$value' is not a number"
    }
    if {$value < [lindex $points 0] - $fuzz} {
        error [format "gmid: %s: %s %s %s is below the table's least %g %s" \
            [dict get $table path] $name $value $unit [lindex $points 0] $unit]
    }
    if {$value > [lindex $points end] + $fuzz} {
        error [format "gmid: %s: %s %s %s is above the table's greatest %g %s" \
            [dict get $table path] $name $value $unit [lindex $points end] $unit]
    }
    set low 0
    set high [expr {[llength $points] - 1}]
    if {$high == 0} {
        return {0 0 0.0}
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$value < [lindex $points $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set fraction [expr {($value - [lindex $points $low]) / double([lindex $points $high] - [lindex $points $low])}]
    return [list $low $high [expr {min(1.0, max(0.0, $fraction))}]]
}

# One quantity over the VGS grid at a length and VDS, linear in VDS
proc pespiral::gmid::curve {table length drain name} {
    set li [length_index $table $length]
    lassign [bracket $table vds $drain VDS V] low high fraction
    set curves [dict get $table curves]
    return [lmap below [dict get $curves [list $li $low $name]] above [dict get $curves [list $li $high $name]] {
        expr {$below + $fraction * ($above - $below)}
    }]
}

proc pespiral::gmid::at {table length drain gate} {
    variable quantities
    set li [length_index $table $length]
    lassign [bracket $table vds $drain VDS V] vds_low vds_high vds_fraction
    lassign [bracket $table vgs $gate VGS V] low high fraction
    set curves [dict get $table curves]
    set result {}
    foreach name $quantities {
        set sum 0.0
        foreach vi [list $vds_low $vds_high] vds_weight [list [expr {1.0 - $vds_fraction}] $vds_fraction] {
            set values [dict get $curves [list $li $vi $name]]
            set below [lindex $values $low]
            set sum [expr {$sum + $vds_weight * ($below + $fraction * ([lindex $values $high] - $below))}]
        }
        dict set result $name $sum
    }
    return $result
}

# VGS at which a curve first passes a value, searched from index start upward
proc pespiral::gmid::crossing {table values start target} {
    set vgs [dict get $table vgs]
    for {set i $start} {$i < [llength $values] - 1} {incr i} {
        set a [lindex $values $i]
        set b [lindex $values $i+1]
        if {($a - $target) * ($b - $target) <= 0} {
            set fraction [expr {$a == $b ? 0.0 : ($target - $a) / ($b - $a)}]
            return [expr {[lindex $vgs $i] + $fraction * ([lindex $vgs $i+1] - [lindex $vgs $i])}]
        }
    }
    return [lindex $vgs $start]
}

proc pespiral::gmid::vgs_for {table length drain gm_id} {
    set values [curve $table $length $drain gm_id]
    set where "at L $length um, VDS $drain V"
    if {![string is double -strict $gm_id]} {
        error "gmid: [dict get $table path]: gm/ID '$gm_id' is not a number"
    }

    # Branch above the peak, where gm/ID falls as VGS rises
    set peak [lindex $values 0]
    set start 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > $peak} {
            set peak [lindex $values $i]
            set start $i
        }
    }
    set least [tcl::mathfunc::min {*}[lrange $values $start end]]
    if {$gm_id > $peak} {
        error [format "gmid: %s: gm/ID %s 1/V is above the greatest %.6g 1/V %s" \
            [dict get $table path] $gm_id $peak $where]
    }
    if {$gm_id < $least} {
        error [format "gmid: %s: gm/ID %s 1/V is below the least %.6g 1/V above the peak %s" \
            [dict get $table path] $gm_id $least $where]
    }
    return [crossing $table $values $start $gm_id]
}

proc pespiral::gmid::size {table length drain gm_id current} {
    if {![string is double -strict $current] || $current <= 0} {
        error "gmid: [dict get $table path]: drain current '$current' A is not positive"
    }
    set gate [vgs_for $table $length $drain $gm_id]
    set density [dict get [at $table $length $drain $gate] id_per_w]
    return [dict create w_um [expr {$current / $density}] vgs $gate]
}

proc pespiral::gmid::gm_id_for {table length drain id_per_w} {
    set values [curve $table $length $drain id_per_w]
    if {![string is double -strict $id_per_w]} {
        error "gmid: [dict get $table path]: current density '$id_per_w' is not a number"
    }
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    set where "at L $length um, VDS $drain V"
    if {$id_per_w < $least} {
        error [format "gmid: %s: current density %s A/um is below the least %.6g A/um %s" \
            [dict get $table path] $id_per_w $least $where]
    }
    if {$id_per_w > $greatest} {
        error [format "gmid: %s: current density %s A/um is above the greatest %.6g A/um %s" \
            [dict get $table path] $id_per_w $greatest $where]
    }
    set gate [crossing $table $values 0 $id_per_w]
    return [dict get [at $table $length $drain $gate] gm_id]
}
