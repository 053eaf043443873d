package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root benches study bank_shift.py]
set cases [file join $root tests cases bank_shift]
close [file tempfile work bank_shift]
file delete $work

# Returns {exit_status output}
proc study {args} {
    set status 0
    if {[catch {exec python3 $::study {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test bank_shift-1.1 {a run without a corner prints the usage and fails} -body {
    study --netlists $cases
} -match glob -result {1 {bank_shift: usage: bank_shift.py --corner CORNER*}}

test bank_shift-1.2 {a missing extracted bank fails before any simulation} -body {
    study --corner tt --netlists [file join $work none] --work $work
} -match glob -result {1 {bank_shift: no extracted bank at */none/dco_banks.spice; run signoff run*}}

test bank_shift-1.3 {a unit netlist without its subcircuit fails} -body {
    study --corner tt --netlists $cases --header [file join $cases header.spice] --work $work
} -match glob -result {1 {bank_shift: */dco_unit_coarse.spice has no subcircuit dco_unit_coarse}}

test bank_shift-1.4 {a unit whose ports differ from the schematic's fails} -body {
    study --corner tt --netlists [file join $cases swapped] --header [file join $cases header.spice] \
        --work $work
} -match glob -result {1 {bank_shift: */dco_unit_coarse.spice: the ports of dco_unit_coarse differ from the schematic's}}

test bank_shift-1.5 {an unknown option fails} -body {
    study --corner tt --frequency 2.4
} -match glob -result {1 {bank_shift: usage:*}}

file delete -force $work
cleanupTests
