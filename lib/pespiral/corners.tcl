namespace eval pespiral::corners {
    variable keys {name process vdd temp res cap}
}

# The [[corner]] tables of a signoff limits file, as a list of dicts with every key filled; res and
# cap default to nom. Only the lines inside corner tables are read, and each must parse.
proc pespiral::corners::read {path} {
    variable keys
    if {![file exists $path]} {
        error "corners: file not found: $path"
    }
    set chan [open $path r]
    set lines [split [::read $chan] \n]
    close $chan
    set corners {}
    set current ""
    set count 0
    foreach raw $lines {
        incr count
        set line [string trim [regsub {^([^"#]*("[^"]*"[^"#]*)*)#.*$} $raw {\1}]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend corners [finish $current $path]
            }
            set current [expr {$line eq "\[\[corner\]\]" ? [dict create line $count] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(?:"([^"]*)"|(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?))$} \
                $line -> key text value]} {
            error "corners: $path:$count: garbled line in a corner table: $raw"
        }
        if {$key ni $keys} {
            error "corners: $path:$count: unknown corner key '$key'"
        }
        dict set current $key [expr {$text ne "" ? $text : $value}]
    }
    if {$current ne ""} {
        lappend corners [finish $current $path]
    }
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
