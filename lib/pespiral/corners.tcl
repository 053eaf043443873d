namespace eval pespiral::corners {
    variable keys {
        corner {name process vdd temp res cap}
        spec {name figure min max unit about stretch samples corners reason statistic cell}
    }
}

# The [[KIND]] tables of a signoff limits file, each a dict of its keys. Only the lines inside
# those tables are read, and each must parse: a string, a number, true or false, or a list of
# strings on one line.
proc pespiral::corners::tables {path kind} {
    variable keys
    if {![file exists $path]} {
        error "corners: file not found: $path"
    }
    set chan [open $path r]
    set lines [split [::read $chan] \n]
    close $chan
    set tables {}
    set current ""
    set count 0
    set value_pattern {^([A-Za-z_]+)\s*=\s*(?:"([^"]*)"|(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)|(true|false)|\[((?:\s*"[^"]*"\s*,?)*)\])$}
    foreach raw $lines {
        incr count
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $raw {\1}]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [expr {$line eq "\[\[$kind\]\]" ? [dict create line $count] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp $value_pattern $line -> key text number flag list]} {
            error "corners: $path:$count: garbled line in a $kind table: $raw"
        }
        if {$key ni [dict get $keys $kind]} {
            error "corners: $path:$count: unknown $kind key '$key'"
        }
        set rhs [string trim [string range $line [expr {[string first = $line] + 1}] end]]
        if {$number ne ""} {
            set value $number
        } elseif {$flag ne ""} {
            set value [expr {$flag eq "true"}]
        } elseif {[string index $rhs 0] eq "\["} {
            set value [lmap item [regexp -all -inline {"[^"]*"} $list] {string trim $item \"}]
        } else {
            set value $text
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

# The [[corner]] tables as a list of dicts with every key filled; res and cap default to nom
proc pespiral::corners::read {path} {
    set corners [lmap table [tables $path corner] {finish $table $path}]
    if {$corners eq {}} {
        error "corners: $path has no \[\[corner\]\] table"
    }
    return $corners
}

proc pespiral::corners::finish {corner path} {
    foreach key {name process temp} {
        if {![dict exists $corner $key]} {
            error "corners: $path:[dict get $corner line]: corner has no $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key nom
        }
        if {[dict get $corner $key] ni {nom high low}} {
            error "corners: $path:[dict get $corner line]: $key must be nom, high or low"
        }
    }
    if {![string is double -strict [dict get $corner temp]]} {
        error "corners: $path:[dict get $corner line]: temp is not a number"
    }
    return [dict remove $corner line]
}

# The [[spec]] rows by name, each with its figure and at least one bound
proc pespiral::corners::specs {path} {
    set rows {}
    foreach table [tables $path spec] {
        foreach key {name figure} {
            if {![dict exists $table $key]} {
                error "corners: $path:[dict get $table line]: spec row has no $key"
            }
        }
        if {![dict exists $table min] && ![dict exists $table max]} {
            error "corners: $path:[dict get $table line]: spec row [dict get $table name] has no bound"
        }
        dict set rows [dict get $table name] [dict remove $table line]
    }
    if {$rows eq {}} {
        error "corners: $path has no \[\[spec\]\] table"
    }
    return $rows
}

# One bound of one row, which must exist
proc pespiral::corners::limit {rows name bound} {
    if {![dict exists $rows $name $bound]} {
        error "corners: the specification has no $bound of $name"
    }
    return [dict get $rows $name $bound]
}
