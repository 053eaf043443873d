lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set bench [file join $root benches core_c.py]
set cases [file join $here cases core_c]
set python [exec python3 -c "import sys; print(sys.executable)"]

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# A stand-in for ngspice that prints a prepared log, the schematic's own when one is given
set fake [run_folder bin]
spill [file join $fake ngspice] [join {
    {#!/bin/sh}
    {if [ "$2" = core_c_schematic.sp ] && [ -n "$CORE_C_SCHEMATIC_LOG" ]; then cat "$CORE_C_SCHEMATIC_LOG"; else cat "$CORE_C_LOG"; fi}
    {exit "${CORE_C_STATUS:-0}"}
} \n]\n
file attributes [file join $fake ngspice] -permissions 0755

proc with_environment {values script} {
    set saved {}
    dict for {name value} $values {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {uplevel 1 $script} result options]
    dict for {name value} $values {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# Runs the bench in a run folder of its own with the stand-in first on PATH. Returns {status output}.
proc run_bench {name args} {
    set given [dict merge [dict create -log [file join $::cases values.log] -schematic_log "" -status 0 \
        -netlist [file join $::cases core.spice] -schematic [file join $::cases core.spice] -options {}] $args]
    set folder [run_folder $name]
    file mkdir $folder
    set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [dict get $given -netlist] SIGNOFF_CORNER tt CORE_C_LOG [dict get $given -log] \
        CORE_C_SCHEMATIC_LOG [dict get $given -schematic_log] CORE_C_STATUS [dict get $given -status] \
        PATH "$::fake:$::env(PATH)"]
    with_environment $environment {
        set status [catch {exec $::python $::bench --schematic [dict get $given -schematic] \
            {*}[dict get $given -options] 2>@1} output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc pick {output args} {
    set values [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "core_c printed a line that is not a figure: $line"
        }
        dict set values $name $value
    }
    return [lmap name $args {dict get $values $name}]
}

# Each expected figure is {hand value, absolute tolerance}
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair hand tolerance
        if {![string is double -strict $value] || abs($value - $hand) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

# A copy of a case file with each pair of the map replaced once, in a run folder
proc broken {name case map} {
    set text [slurp [file join $::cases $case]]
    foreach {from to} $map {
        set at [string first $from $text]
        if {$at < 0} {
            error "$case has no '$from'"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    return [spill [file join [run_folder bad] $name [file tail $case]] $text]
}

# FIGURES FROM THE LOG
# values.log: 830, 858.6, 832.7 and 1803.5 fF for off, lsb, fine and on
test core_c-1.1 {the four figures, and no shift where both runs read the same log} -body {
    lassign [run_bench figures] status output
    list $status {*}[pick $output off_ff on_ff lsb_step_ff fine_step_ff off_shift_ff on_shift_ff lsb_shift_ff fine_shift_ff]
} -match within -result {{0 0} {830 1e-6} {1803.5 1e-6} {28.6 1e-6} {2.7 1e-6} {0 0} {0 0} {0 0} {0 0}}

# The schematic's log has 10 fF less off and 5 fF more on, so its steps are 10 fF larger
test core_c-1.2 {the shift is the bench's netlist less the schematic, in both directions} -body {
    set log [broken schematic_log values.log {8.3000000000e-13 8.2000000000e-13 1.8035000000e-12 1.8085000000e-12}]
    pick [lindex [run_bench shifts -schematic_log $log] 1] off_shift_ff on_shift_ff lsb_shift_ff fine_shift_ff
} -match within -result {{10 1e-6} {-5 1e-6} {-10 1e-6} {-10 1e-6}}

# Words 1 to 4 are VDD, VSS, IBIAS and EN, so C[0] is word 9 and F[0] word 41
test core_c-1.3 {EN low, IBIAS fed, and each state drives exactly its own controls to VDD} -body {
    run_bench deck
    set deck [slurp [file join [run_folder deck] core_c_netlist.sp]]
    lmap state {off lsb fine on} {
        regexp -line "^X_$state .*$" $deck line
        set words [split $line]
        list [llength [lsearch -all $words vdd]] {*}[lrange $words 2 4] [lindex $words 9] [lindex $words 41] \
            [regexp -line "^IB_$state vdd ibias_$state 2.5e-05$" $deck]
    }
} -result {{1 0 ibias_off 0 0 0 1} {2 0 ibias_lsb 0 vdd 0 1} {2 0 ibias_fine 0 0 vdd 1} {38 0 ibias_on 0 vdd vdd 1}}

# THE LOG
test core_c-2.1 {a figure missing} -body {
    run_bench no_fine -log [broken no_fine values.log {"c_fine = 8.3270000000e-13\n" ""}]
} -match glob -result {1 {core_c: */no_fine/core_c_netlist.log: no value of c_fine}}

test core_c-2.2 {a garbled number} -body {
    run_bench garbled -log [broken garbled values.log {1.8035000000e-12 1.80x5e-12}]
} -match glob -result {1 {core_c: */garbled/core_c_netlist.log:*: not a number: 1.80x5e-12}}

# A capacitor must be above zero
test core_c-2.3 {no capacitance} -body {
    run_bench zero -log [broken zero values.log {8.3000000000e-13 0}]
} -match glob -result {1 {core_c: */zero/core_c_netlist.log: the core in state off is no capacitor: C = 0 F}}

test core_c-2.4 {a capacitance of 1 aF passes} -body {
    lassign [run_bench tiny -log [broken tiny values.log {8.3000000000e-13 1e-18}]] status output
    list $status {*}[pick $output off_ff]
} -match within -result {{0 0} {0.001 1e-9}}

test core_c-2.5 {ngspice exits with status 1} -body {
    run_bench status -status 1
} -match glob -result {1 {core_c: ngspice exited with status 1; see */status/core_c_netlist.log}}

test core_c-2.6 {a failure in the schematic's run alone} -body {
    run_bench schematic_fails -schematic_log [broken schematic_fails values.log {"c_on = 1.8035000000e-12\n" ""}]
} -match glob -result {1 {core_c: */schematic_fails/core_c_schematic.log: no value of c_on}}

# INPUTS
test core_c-3.1 {no netlist} -body {
    run_bench no_file -netlist [file join $cases none.spice]
} -match glob -result {1 {core_c: no netlist */cases/core_c/none.spice}}

test core_c-3.2 {SIGNOFF_NETLIST not set} -body {
    run_bench no_netlist -netlist ""
} -result {1 {core_c: SIGNOFF_NETLIST is not set}}

test core_c-3.3 {an unknown option} -body {
    run_bench option -options {--sizing x}
} -result {1 {core_c: usage: core_c.py [--schematic NETLIST], not '--sizing'}}

test core_c-3.4 {a schematic whose core lacks EN} -body {
    run_bench no_en -schematic [broken no_en core.spice {" IBIAS EN " " IBIAS "}]
} -match glob -result {1 {core_c: */bad/no_en/core.spice: the ports of dco_core are not those of the core, missing EN}}

# HAND CALCULATION ON THE SCHEMATIC AT TT
# The bank alone is 31 * 9.82 + 32 * 1.92 + 343.5 = 709.36 fF with every unit off (design/sizing.md,
# as banks-5.1). With the tail off the pair's sources float up to 1.645 V, so each pair device sits
# at VGS = VDS = 0.155 V, below threshold. Its capacitances at that point (ngspice op, fF): gate
# to drain overlap 35.95, gate to source overlap 36.21, drain junction 28.61, and the intrinsic
# cgg 31.17, cgd 0.20, cdd -0.05 and cdg -1.92. The drain overlap sits across OUTP and OUTN and
# counts whole, twice. Every other term goes from one output to an AC ground and counts half, the
# intrinsic ones with the gate and drain swinging in antiphase:
# 2 * 35.95 + (36.21 + 28.61 + 31.17 - 0.20 - 0.05 + 1.92) / 2 = 120.73 fF, 830.09 fF in all.
# The bank's 1 fF of banks-5.1 holds here too. The LSB step is the sizing's 28.61 fF, the pair
# being at the same point in every state.
test core_c-4.1 {every unit off and the LSB step on the schematic at tt} -body {
    set tech [pespiral::tech::load]
    set corner [pespiral::dco::corner [pespiral::corners::read [file join $root signoff dco.limits.toml]] tt]
    set folder [run_folder schematic_tt]
    spill [file join $folder header.spice] "[pespiral::dco::header $tech $corner]\n.param vdd=[dict get $corner vdd]\n"
    file copy [pespiral::spice::init $tech] [file join $folder .spiceinit]
    set before [pwd]
    cd $root
    with_environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
            SIGNOFF_NETLIST [file join $root build netlist dco_core.spice] SIGNOFF_CORNER tt SPICE_USERINIT_DIR $folder] {
        set status [catch {exec $python $bench 2>@1} output]
    }
    cd $before
    if {$status} {
        error $output
    }
    pick $output off_ff lsb_step_ff off_shift_ff lsb_shift_ff fine_shift_ff on_shift_ff
} -match within -result {{830.09 1.0} {28.61 0.5} {0 0} {0 0} {0 0} {0 0}}

remove_run_folders
cleanupTests
