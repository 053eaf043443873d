namespace eval pespiral::spice {}

# Kit resistor parameters of one resistor corner (nom, high or low), for decks that hold only the
# tool's own models. Loading these two files takes milliseconds where the whole library takes seconds.
proc pespiral::spice::kit_header {tech res} {
    set dir [dict get $tech source models]
    set lines [list ".param corner_factor=1 process_mc_factor=0 MC_PR_SWITCH=0 MC_MM_SWITCH=0 mismatch_factor=0"]
    foreach name [list parameters_res_$res.spice models_resistors.spice] {
        if {![file exists [file join $dir $name]]} {
            error "spice: kit file missing: [file join $dir $name]"
        }
        lappend lines ".include [file join $dir $name]"
    }
    return [join $lines \n]
}

# Runs a deck in a folder of its own. Returns what ngspice printed and the values that it printed
# as "name = value"; an error line fails the run.
proc pespiral::spice::run {deck dir} {
    file delete -force $dir
    file mkdir $dir
    set chan [open [file join $dir deck.sp] w]
    puts $chan $deck
    close $chan
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status || [regexp -nocase -line {^.*(error|cannot|could not|failed).*$} $output line]} {
        error "spice: ngspice failed in $dir: [expr {[info exists line] ? $line : [string range $output 0 400]}]"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return [list $output $values]
}
