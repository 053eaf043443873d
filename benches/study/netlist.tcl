# Shared by the study scripts, each of which defines fail first

# NETLIST READING
# A continuation line joins the last line that is not a comment, as ngspice reads it.
proc logical_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    set last -1
    foreach raw [split $text \n] {
        incr number
        set raw [string trimright $raw]
        if {[string index $raw 0] eq "+"} {
            if {$last < 0} {
                fail "$path:$number: continuation line without a line to continue"
            }
            lset lines $last 1 "[lindex $lines $last 1] [string trim [string range $raw 1 end]]"
            continue
        }
        lappend lines [list $number $raw]
        set trimmed [string trim $raw]
        if {$trimmed ne "" && [string index $trimmed 0] ne "*"} {
            set last [expr {[llength $lines] - 1}]
        }
    }
    return $lines
}

# BENCH SETUP
proc read_file {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc post_command {config bench} {
    set name ""
    set found 0
    set post ""
    foreach line [split [read_file $config] \n] {
        if {[regexp {^\s*\[+([^\]\s]+)\]+\s*$} $line -> section]} {
            set name ""
            set current $section
            continue
        }
        if {![info exists current] || $current ne "bench"} continue
        if {[regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name]} {
            if {$name eq $bench} {
                set found 1
            }
        } elseif {$name eq $bench && [regexp {^\s*post\s*=\s*"((?:[^"\\]|\\.)*)"} $line -> post]} {
            set post [string map {\\\" \" \\\\ \\} $post]
        }
    }
    if {!$found} {
        fail "$config has no bench $bench"
    }
    return $post
}

proc failed_run {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            return $line
        }
    }
    return ""
}
