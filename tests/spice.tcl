# A run folder of this test process, outside the repository
proc run_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    return [file join $base pespiral-tests-[pid] $name]
}

proc remove_run_folders {} {
    file delete -force [file dirname [run_folder x]]
}

proc kit_header {res} {
    return [pespiral::spice::kit_header [pespiral::tech::load] $res]
}

proc ngspice_run {deck dir} {
    return [lindex [pespiral::spice::run $deck $dir] 0]
}

# A value that the deck printed as "name = value"; a missing one fails
proc printed {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "ngspice printed no value for $name"
    }
    return $value
}

# The groups of a sizes file, each a dict, read in a scope of their own
proc sizes_groups {path} {
    return [apply {{path} {
        source $path
        set groups {}
        foreach group {spiral pair tail coarse fine fixed} {
            dict set groups $group [set $group]
        }
        return $groups
    }} $path]
}

# A deck's text with every .include of a file beside the deck given in full, as signoff reads it,
# because the tests run the deck from a folder of their own
proc deck_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*\.include\s+)(\S+)\s*$} $line -> head name]
                && [file exists [file join $folder $name]]} {
            set line $head[file normalize [file join $folder $name]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}
