lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] spice.tcl]
set tech [pespiral::tech::load]

test spice-1.1 {a deck's printed values come back by name} -body {
    lassign [pespiral::spice::run [join {"divider" "V1 a 0 dc 3" "R1 a b 2k" "R2 b 0 1k" \
        ".control" "op" "let half = v(b)" "print half" ".endc" ".end"} \n] [run_folder divider]] - values
    dict get $values half
} -result 1.000000e+00

test spice-1.2 {a deck that ngspice cannot read fails} -body {
    pespiral::spice::run [join {"broken" "Q1 a b" ".control" "op" ".endc" ".end"} \n] [run_folder broken]
} -returnCodes error -match glob -result "spice: ngspice failed in *broken*"

test spice-1.3 {a resistor corner that the kit does not have} -body {
    pespiral::spice::kit_header $tech typical
} -returnCodes error -match glob -result "spice: kit file missing: *parameters_res_typical.spice"

test spice-1.4 {the header of the high corner loads in ngspice and sets the met5 sheet} -body {
    lassign [pespiral::spice::run [join [list "sheet" [pespiral::spice::kit_header $tech high] \
        "R1 a 0 {sw_sky130_fd_pr__res_generic_m5_rs*1000}" "I1 0 a dc 1" \
        ".control" "op" "let sheet = v(a)" "print sheet" ".endc" ".end"] \n] [run_folder sheet]] - values
    format %.1f [dict get $values sheet]
} -result 32.0

test spice-1.5 {a measure's value is read and its time left aside} -body {
    lassign [pespiral::spice::run [join {"ramp" "V1 a 0 pwl(0 0 1n 1)" "R1 a 0 1k" ".control" "tran 10p 1n" \
        "meas tran top max v(a)" ".endc" ".end"} \n] [run_folder ramp]] - values
    format %.3f [dict get $values top]
} -result 1.000

test spice-1.6 {a measure over a window is read and its window left aside} -body {
    lassign [pespiral::spice::run [join {"ramp" "V1 a 0 pwl(0 0 1n 1)" "R1 a 0 1k" ".control" "tran 10p 1n" \
        "meas tran mean avg v(a) from=0.5n to=1n" ".endc" ".end"} \n] [run_folder window]] - values
    expr {abs([dict get $values mean] - 0.75) < 0.005}
} -result 1

remove_run_folders
cleanupTests
