lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases core_cards]
source [file join $here spice.tcl]

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# The core's cells at a sizes file's groups
proc described {path} {
    return [pespiral::dco::core [dict remove [sizes_groups $path] spiral]]
}

# The sizes that the sizing's runs take, as it holds them, read from a sizes file
proc sizing_cells {path} {
    set groups [sizes_groups $path]
    set sizes [dict create pair_w [dict get $groups pair w] \
        en [list [dict get $groups tail enable_w] [dict get $groups tail enable_nf]] \
        coarse [list [dict get $groups coarse mim] [dict get $groups coarse switch_w]] \
        fine [list [dict get $groups fine mim] [dict get $groups fine switch_w]] fixed [dict get $groups fixed mim]]
    return [pespiral::dco::core [pespiral::dco::groups $sizes [dict get $groups tail copies]]]
}

proc check {cells text} {
    pespiral::dco::check_netlist $cells $text netlist
}

set good [slurp [file join $cases dco_core.spice]]

# THE BUILT NETLIST
test core_cards-1.1 {the core at the committed sizes is xschem's dco_core, device by device} -body {
    check [described [file join $root design dco_sizes.tcl]] [slurp [file join $root build netlist dco_core.spice]]
} -result {}

test core_cards-1.2 {the sizing's own core at the committed sizes is xschem's dco_core} -body {
    check [sizing_cells [file join $root design dco_sizes.tcl]] [slurp [file join $root build netlist dco_core.spice]]
} -result {}

# ONE DEVICE CHANGED
test core_cards-2.1 {a size one step past six figures fails, naming the device} -body {
    pespiral::dco::check_netlist [described [file join $cases sizes.tcl]] [slurp [file join $cases one_size.spice]] \
        one_size.spice
} -returnCodes error -result "dco: the core differs from one_size.spice:\ndco_unit_fine: XMS W 8.67001 in one_size.spice, 8.67 in the core"

test core_cards-2.2 {a size within six figures passes} -body {
    check [described [file join $cases sizes.tcl]] [string map {W=8.67 W=8.670004} $good]
} -result {}

test core_cards-2.3 {the pair's drain and source swapped} -body {
    check [described [file join $cases sizes.tcl]] [string map {"XMA OUTP OUTN TAIL" "XMA TAIL OUTN OUTP"} $good]
} -returnCodes error -result "dco: the core differs from netlist:\ndco_core: XMA is on TAIL OUTN OUTP VSS in netlist, OUTP OUTN TAIL VSS in the core"

test core_cards-2.4 {a pull-up of the fixed capacitor's model in place of its pull-down} -body {
    check [described [file join $cases sizes.tcl]] [string map {"XMDM M VDD VSS VSS sky130_fd_pr__nfet_01v8 " "XMDM M VDD VSS VSS sky130_fd_pr__pfet_01v8 "} $good]
} -returnCodes error -result "dco: the core differs from netlist:\ndco_fixed: XMDM is pfet_01v8 in netlist, nfet_01v8 in the core"

# MISSING OR GARBLED
test core_cards-3.1 {a netlist without the fixed capacitor's subcircuit} -body {
    check [described [file join $cases sizes.tcl]] [regsub {\.subckt dco_fixed .*} $good ""]
} -returnCodes error -result "dco: netlist has no subcircuit dco_fixed"

test core_cards-3.2 {a width that is not a number} -body {
    check [described [file join $cases sizes.tcl]] [string map {W=8.67 W=8.6x7} $good]
} -returnCodes error -match glob -result "netlist:*: XMS has W=8.6x7, which is not a number"

test core_cards-3.3 {a device of the netlist that the core does not have} -body {
    check [described [file join $cases sizes.tcl]] [string map {"XK P N VDD VSS dco_fixed" "XK P N VDD VSS dco_fixed\nXK2 P N VDD VSS dco_fixed"} $good]
} -returnCodes error -result "dco: the core differs from netlist:\ndco_banks: XK2 of netlist is not in the core"

remove_run_folders
cleanupTests
