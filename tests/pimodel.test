lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set tech [pespiral::tech::load]
source [file join $root tests cases first_cut_sizes.tcl]
set model [pespiral::quality::prepare [pespiral::geometry::build $spiral $tech] $tech]
set srf [pespiral::quality::srf $model nom 27]

# Returns {exit_status stdout stderr}, run from the repository root
proc run {args} {
    set here [pwd]
    cd $::root
    close [file tempfile errors]
    set status 0
    if {[catch {exec [info nameofexecutable] bin/pespiral {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set chan [open $errors r]
    set message [read $chan]
    close $chan
    file delete $errors
    cd $here
    return [list $status $output $message]
}

# FREQUENCY LIMIT
test pimodel-1.1 {a pi model just under the self-resonance is written} -body {
    string match "*.subckt spiral_pi P N SUB*" \
        [pespiral::pimodel::two_port $model spiral_pi [expr {0.999 * $srf}] test.geo]
} -result 1

test pimodel-1.2 {a pi model at the self-resonance is refused} -body {
    pespiral::pimodel::two_port $model spiral_pi $srf test.geo
} -returnCodes error -match glob -result "pimodel: * GHz is at or above the self-resonant frequency * GHz"

test pimodel-1.3 {a three-port model above the self-resonance is refused} -body {
    pespiral::pimodel::three_port $model spiral_3port [expr {1.001 * $srf}] test.geo
} -returnCodes error -match glob -result "pimodel: * GHz is at or above the self-resonant frequency * GHz"

test pimodel-1.4 {zero frequency is refused} -body {
    pespiral::pimodel::two_port $model spiral_pi 0 test.geo
} -returnCodes error -result "pimodel: frequency must be a positive number of Hz, got '0'"

# CONTENTS
# Yue's pi model puts half of Cox and Csub and twice Rsub at each port
test pimodel-2.1 {each port of the pi model carries half the shunt branch} -body {
    set text [pespiral::pimodel::two_port $model spiral_pi 2.4e9 test.geo]
    regexp -line {^COXP P SP (\S+)$} $text -> cox
    regexp -line {^RSUBN SN SUB (\S+)$} $text -> rsub
    list [expr {abs($cox / ([dict get $model cox_F] / 2.0) - 1.0) < 1e-5}] \
        [expr {abs($rsub / ([dict get $model rsub_ohm] * 2.0) - 1.0) < 1e-5}]
} -result {1 1}

test pimodel-2.2 {the line resistors follow the kit's sheet parameters and the bench temperature} -body {
    set text [pespiral::pimodel::two_port $model spiral_pi 2.4e9 test.geo]
    list [regexp -line {^R5B .*sw_sky130_fd_pr__res_generic_m5_rs.*temper - 30} $text] \
        [regexp -line {^R4B .*sw_sky130_fd_pr__res_generic_m4_rs.*temper - 30} $text] \
        [regexp -line {^REB .*/pespiral_sheet\(sw_sky130_fd_pr__res_generic_m5_rs} $text]
} -result {1 1 1}

test pimodel-2.3 {a three-port model of a spiral without a centre tap is refused} -body {
    set square [pespiral::quality::prepare [pespiral::geometry::build {shape square turns 2} $tech] $tech]
    pespiral::pimodel::three_port $square spiral_3port 1e9 test.geo
} -returnCodes error -result "pimodel: a three-port model needs a centre-tapped symmetric spiral"

# COMMAND
test pimodel-3.1 {model command writes both models and the corner table} -setup {
    set out [file join [temporaryDirectory] pimodel_out]
} -body {
    lassign [run model -sizes tests/cases/first_cut_sizes.tcl -freqs {1 2.4} -o $out -cell spiral] status output
    list $status [lsort [glob -tails -directory $out *.spice]] \
        [regexp -all -line {^(tt|ss_hot|ff_cold)\s+(nom|high|low)\s} $output]
} -cleanup {
    file delete -force $out
} -result {0 {spiral_3port.spice spiral_pi.spice} 3}

test pimodel-3.2 {model command on a garbled geometry file} -body {
    lassign [run model -geometry tests/cases/garbled.geo] status output message
    list [expr {$status != 0}] [string match "*geometry: *garbled*" $message]
} -result {1 1}

test pimodel-3.3 {model command on a missing geometry file} -body {
    lassign [run model -geometry tests/cases/no_such.geo] status output message
    list [expr {$status != 0}] [string match "*geometry: file not found*" $message]
} -result {1 1}

test pimodel-3.4 {model command with a negative frequency} -body {
    lassign [run model -sizes tests/cases/first_cut_sizes.tcl -f -2.4] status output message
    list [expr {$status != 0}] [string match "*frequency must be a positive number of GHz*" $message]
} -result {1 1}

test pimodel-3.5 {model command at a frequency above the self-resonance} -setup {
    set out [file join [temporaryDirectory] pimodel_high]
} -body {
    lassign [run model -sizes tests/cases/first_cut_sizes.tcl -f 20 -o $out] status output message
    list [expr {$status != 0}] [string match "*at or above the self-resonant frequency*" $message]
} -cleanup {
    file delete -force $out
} -result {1 1}

cleanupTests
