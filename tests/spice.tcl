# Kit resistor parameters of one corner, for decks that hold only the tool's own models
proc kit_header {res} {
    set dir [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined continuous]
    set lines [list ".param corner_factor=1 process_mc_factor=0 MC_PR_SWITCH=0 MC_MM_SWITCH=0 mismatch_factor=0"]
    foreach name [list parameters_res_$res.spice models_resistors.spice] {
        if {![file exists [file join $dir $name]]} {
            error "kit file missing: [file join $dir $name]"
        }
        lappend lines ".include [file join $dir $name]"
    }
    return [join $lines \n]
}

# A run folder of this test process, outside the repository
proc run_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    return [file join $base pespiral-tests-[pid] $name]
}

proc remove_run_folders {} {
    file delete -force [file dirname [run_folder x]]
}

# Runs a deck in its own folder and returns what ngspice printed; an error line fails the run
proc ngspice_run {deck dir} {
    file delete -force $dir
    file mkdir $dir
    set chan [open [file join $dir deck.sp] w]
    puts $chan $deck
    close $chan
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status || [regexp -nocase -line {^.*(error|cannot|could not).*$} $output line]} {
        error "ngspice failed in $dir: [expr {[info exists line] ? $line : $output}]"
    }
    return $output
}

# A value that the deck printed as "name = value"; a missing one fails
proc printed {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "ngspice printed no value for $name"
    }
    return $value
}
