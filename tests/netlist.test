lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tech [pespiral::tech::load]
source [file join $root tests cases first_cut_sizes.tcl]
set geometry [pespiral::geometry::build $spiral $tech]

proc markers {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string match "R* sky130_fd_pr__res_generic_m5 *" $line]} {
            lappend out $line
        }
    }
    return $out
}

# DEFAULT SPIRAL
test netlist-1.1 {subcircuit line of the default spiral} -body {
    set lines [split [pespiral::netlist::spiral $geometry dco_spiral tests/cases/first_cut_sizes.tcl] \n]
    lsearch -inline -all $lines ".subckt *"
} -result {{.subckt dco_spiral P N CT VSS}}

test netlist-1.2 {eight markers of 12 by 2 um} -body {
    set count 0
    foreach line [markers [pespiral::netlist::spiral $geometry dco_spiral tests/cases/first_cut_sizes.tcl]] {
        if {[lrange $line 3 end] eq {sky130_fd_pr__res_generic_m5 w=12.000 l=2.000}} {
            incr count
        }
    }
    set count
} -result 8

test netlist-1.3 {markers chain P to N with CT between RCP and RCN} -body {
    lmap line [markers [pespiral::netlist::spiral $geometry dco_spiral tests/cases/first_cut_sizes.tcl]] {
        lrange $line 0 2
    }
} -result {{RP P w1} {RX0A w1 w2} {RX1A w2 w3} {RCP w3 CT} {RCN CT w4} {RX1B w4 w5} {RX0B w5 w6} {RN w6 N}}

# NO MARKERS
# The square shape carries neither markers nor ports, so either check may stop it.
test netlist-2.1 {square spiral is refused} -body {
    pespiral::netlist::spiral [pespiral::geometry::build {shape square} $tech] dco_spiral square
} -returnCodes error -match glob -result "netlist: the geometry has no *"

test netlist-2.2 {ports without markers are refused} -body {
    set plain [dict get $geometry records]
    set plain [lmap record $plain {
        expr {[lindex $record 1] eq "marker" ? [lreplace [lrange $record 0 10] 1 1 wire] : $record}
    }]
    pespiral::netlist::spiral [dict replace $geometry records $plain] dco_spiral plain
} -returnCodes error -result "netlist: the geometry has no markers"

cleanupTests
