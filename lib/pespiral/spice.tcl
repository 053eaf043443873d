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

# Runs a deck in a folder of its own, with init as its .spiceinit when given. Returns what ngspice
# printed and the values that it printed as "name = value"; an error line fails the run.
proc pespiral::spice::run {deck dir {init ""}} {
    file delete -force $dir
    file mkdir $dir
    if {$init ne ""} {
        file copy $init [file join $dir .spiceinit]
    }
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
        # a measure adds "at= time", or "from= time to= time", after its value
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)(?:\s+at=\s*\S+|\s+from=\s*\S+\s+to=\s*\S+)?\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return [list $output $values]
}

# The kit's device models at one corner: a process corner (tt, ss, ff, sf, fs) with its own
# resistor and capacitor corners, which the library's own sections tie to nominal. The fixed-width
# poly resistors (res_xhigh_po_0p35 and the like) are defined apart, in the kit's rescap folder.
proc pespiral::spice::corner_header {tech process res cap} {
    set dir [dict get $tech source models]
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach path [list {*}[lmap name [list parameters_fet_$process.spice parameters_res_$res.spice \
            parameters_cap_$cap.spice models_global.spice models_fet.spice models_diodes.spice \
            models_resistors.spice models_capacitors.spice] {file join $dir $name}] \
            [file join [file dirname $dir] rescap sky130_fd_pr__model__res.model.spice]] {
        if {![file exists $path]} {
            error "spice: kit file missing: $path"
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]
}

# The kit's ngspice start-up file. It bins multi-finger devices by the width of one finger, so
# every run of the kit's transistors needs it.
proc pespiral::spice::init {tech} {
    set path [file join [file dirname [dict get $tech source models]] spinit]
    if {![file exists $path]} {
        error "spice: kit file missing: $path"
    }
    return $path
}

