lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set bench [file join $root benches banks.py]
set cases [file join $here cases banks]
# The interpreter itself, not a shim that needs PATH
set python [exec python3 -c "import sys; print(sys.executable)"]
set pi [expr {acos(-1)}]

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
    {if [ "$2" = banks_schematic.sp ] && [ -n "$BANKS_SCHEMATIC_LOG" ]; then cat "$BANKS_SCHEMATIC_LOG"; else cat "$BANKS_LOG"; fi}
    {exit "${BANKS_STATUS:-0}"}
} \n]\n
file attributes [file join $fake ngspice] -permissions 0755

# Sets the environment variables of a dict for a script, and puts the others back after it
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

# Runs the bench in a run folder of its own, with the stand-in first on PATH unless path is given.
# Returns {status output}.
proc run_bench {name args} {
    set given [dict merge [dict create -log [file join $::cases values.log] -schematic_log "" -status 0 \
        -netlist [file join $::cases bank.spice] -schematic [file join $::cases bank.spice] \
        -sizing [file join $::cases sizing.md] -corner tt -path "$::fake:$::env(PATH)" -options {}] $args]
    set folder [run_folder $name]
    file mkdir $folder
    set environment [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [dict get $given -netlist] SIGNOFF_CORNER [dict get $given -corner] \
        BANKS_LOG [dict get $given -log] BANKS_SCHEMATIC_LOG [dict get $given -schematic_log] \
        BANKS_STATUS [dict get $given -status] PATH [dict get $given -path]]
    with_environment $environment {
        set status [catch {exec $::python $::bench --schematic [dict get $given -schematic] \
            --sizing [dict get $given -sizing] {*}[dict get $given -options] 2>@1} output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# The printed figures as a dict; a line that is not a figure fails
proc figures {output} {
    set values [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "banks printed a line that is not a figure: $line"
        }
        dict set values $name $value
    }
    return $values
}

proc pick {output args} {
    set values [figures $output]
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

proc q {femtofarads siemens} {
    return [expr {$femtofarads * 1e-15 * 2 * $::pi * 2.4e9 / $siemens}]
}

# FIGURES FROM THE LOG
# values.log: 700, 725, 702.5 and 1600 fF with 150, 152, 148 and 200 uS. The schematic's run reads
# the same log, so every shift is 0.
test banks-1.1 {capacitance and Q of the four states} -body {
    lassign [run_bench figures] status output
    list $status {*}[pick $output off_ff off_q lsb_ff lsb_q fine_ff fine_q on_ff on_q lsb_step_ff fine_step_ff]
} -match within -result [list {0 0} {700 1e-6} [list [q 700 1.5e-4] 0.001] {725 1e-6} [list [q 725 1.52e-4] 0.001] \
    {702.5 1e-6} [list [q 702.5 1.48e-4] 0.001] {1600 1e-6} [list [q 1600 2e-4] 0.001] {25 1e-6} {2.5 1e-6}]

test banks-1.2 {the same log for both runs shifts nothing} -body {
    pick [lindex [run_bench shifts_zero] 1] off_shift_ff lsb_shift_ff fine_shift_ff on_shift_ff
} -result {0 0 0 0}

# The schematic's log has 10 fF less off and 5 fF more on
test banks-1.3 {the shift is the bench's netlist less the schematic} -body {
    set log [broken schematic_log values.log {7.0000000000e-13 6.9000000000e-13 1.6000000000e-12 1.6050000000e-12}]
    pick [lindex [run_bench shifts -schematic_log $log] 1] off_shift_ff lsb_shift_ff fine_shift_ff on_shift_ff
} -match within -result {{10 1e-6} {0 1e-6} {0 1e-6} {-5 1e-6}}

# sizing.md: at tt off is 31 * 10 + 32 * 2 + 300 = 674 fF and on 31 * 30 + 32 * 4 + 300 = 1358 fF;
# at ss_hot 341 + 80 + 350 = 771 and 1054 + 144 + 350 = 1548; at ff_cold 279 + 48 + 250 = 577 and
# 806 + 112 + 250 = 1168. The coarse and fine steps are 20 and 2, 23 and 2, 17 and 2 fF.
test banks-1.4 {the sizing's figures at the three corners} -body {
    lmap corner {tt ss_hot ff_cold} {
        pick [lindex [run_bench sizing_$corner -corner $corner] 1] off_sizing_ff lsb_sizing_ff fine_sizing_ff on_sizing_ff
    }
} -result {{674 694 676 1358} {771 794 773 1548} {577 594 579 1168}}

# Word 0 is the instance, so C[0] is word 7 and F[0] word 39
test banks-1.5 {each state drives exactly its own controls to VDD} -body {
    run_bench deck
    set deck [slurp [file join [run_folder deck] banks_netlist.sp]]
    lmap state {off lsb fine on} {
        regexp -line "^X_$state .*$" $deck line
        set words [split $line]
        list [llength [lsearch -all $words vdd]] [lindex $words 7] [lindex $words 39] [lindex $words end]
    }
} -result {{1 0 0 dco_banks} {2 vdd 0 dco_banks} {2 0 vdd dco_banks} {38 vdd vdd dco_banks}}

test banks-1.6 {ports in another order are connected by name} -body {
    set netlist [broken reordered bank.spice {{.subckt dco_banks P N C[4]} {.subckt dco_banks VSS N P C[4]} {F[0] VDD VSS} {F[0] VDD}}]
    run_bench reordered -netlist $netlist
    set deck [slurp [file join [run_folder reordered] banks_netlist.sp]]
    regexp -line {^X_lsb .*$} $deck line
    lrange [split $line] 0 8
} -result {X_lsb 0 n_lsb p_lsb 0 0 0 0 vdd}

test banks-1.7 {the schematic's copy holds the bank and its subcircuits alone} -body {
    run_bench copy
    set text [slurp [file join [run_folder copy] banks_schematic.spice]]
    lsort [regexp -all -inline -line {^\.subckt \S+} $text]
} -result {{.subckt dco_banks} {.subckt dco_fixed} {.subckt dco_unit}}

# THE LOG
test banks-2.1 {a figure missing} -body {
    run_bench no_g_lsb -log [broken no_g_lsb values.log {"g_lsb = 1.5200000000e-04\n" ""}]
} -match glob -result {1 {banks: */no_g_lsb/banks_netlist.log: no value of g_lsb}}

test banks-2.2 {a garbled number} -body {
    run_bench garbled -log [broken garbled values.log {1.6000000000e-12 1.60x0e-12}]
} -match glob -result {1 {banks: */garbled/banks_netlist.log:*: not a number: 1.60x0e-12}}

test banks-2.3 {a value of nan} -body {
    run_bench nan -log [broken nan values.log {1.4800000000e-04 nan}]
} -match glob -result {1 {banks: */nan/banks_netlist.log:*: not a number: nan}}

test banks-2.4 {a value given twice} -body {
    run_bench twice -log [broken twice values.log {"c_on =" "c_fine = 7.0e-13\nc_on ="}]
} -match glob -result {1 {banks: */twice/banks_netlist.log:*: c_fine given twice}}

test banks-2.5 {a value with nothing after the sign} -body {
    run_bench empty -log [broken empty values.log {"g_on = 2.0000000000e-04" "g_on ="}]
} -match glob -result {1 {banks: */empty/banks_netlist.log:*: not a number: }}

test banks-2.6 {a negative conductance} -body {
    run_bench lossless -log [broken lossless values.log {2.0000000000e-04 -2.0000000000e-04}]
} -match glob -result {1 {banks: */lossless/banks_netlist.log: the bank in state on has no loss: G = -0.0002 S}}

test banks-2.7 {a negative capacitance} -body {
    run_bench inductive -log [broken inductive values.log {7.0000000000e-13 -7.0000000000e-13}]
} -match glob -result {1 {banks: */inductive/banks_netlist.log: the bank in state off is no capacitor: C = -7e-13 F}}

test banks-2.8 {ngspice exits with status 1} -body {
    run_bench status -status 1
} -match glob -result {1 {banks: ngspice exited with status 1; see */status/banks_netlist.log}}

test banks-2.9 {an error line from ngspice} -body {
    run_bench subckt -log [broken subckt values.log {"No. of Data Rows" "Error: unknown subckt: x_off p_off n_off dco_banks\nNo. of Data Rows"}]
} -match glob -result {1 {banks: ngspice: Error: unknown subckt: x_off p_off n_off dco_banks; see */subckt/banks_netlist.log}}

test banks-2.10 {a failure in the schematic's run alone} -body {
    run_bench schematic_fails -schematic_log [broken schematic_fails values.log {"c_off = 7.0000000000e-13\n" ""}]
} -match glob -result {1 {banks: */schematic_fails/banks_schematic.log: no value of c_off}}

# stdbuf alone on PATH, where it finds no ngspice
test banks-2.11 {no ngspice} -body {
    set folder [run_folder no_ngspice_bin]
    file mkdir $folder
    file link -symbolic [file join $folder stdbuf] [lindex [auto_execok stdbuf] 0]
    run_bench no_ngspice -path $folder
} -match glob -result {1 {banks: ngspice exited with status 127; see */no_ngspice/banks_netlist.log}}

# THE SIZING REPORT
test banks-3.1 {no sizing report} -body {
    run_bench no_sizing -sizing [file join $cases none.md]
} -match glob -result {1 {banks: no sizing report */cases/banks/none.md}}

test banks-3.2 {no Bank section} -body {
    run_bench no_section -sizing [broken no_section sizing.md {"## Bank\n" "## Banks\n"}]
} -match glob -result {1 {banks: */bad/no_section/sizing.md has no Bank section}}

test banks-3.3 {a Bank section without its table} -body {
    set text [slurp [file join $cases sizing.md]]
    regsub -all -line {^\|( unit| coarse LSB| fine|---).*\n} $text {} text
    run_bench no_table -sizing [spill [file join [run_folder bad] no_table sizing.md] $text]
} -match glob -result {1 {banks: */bad/no_table/sizing.md: the Bank section has no unit table}}

test banks-3.4 {a column missing} -body {
    run_bench no_column -sizing [broken no_column sizing.md {"| C off (fF) |" "| C off |"}]
} -match glob -result {1 {banks: */bad/no_column/sizing.md: the unit table has no column C off (fF)}}

test banks-3.5 {a row one cell short} -body {
    run_bench short_row -sizing [broken short_row sizing.md {"| 100.0 | 2.00 | 2.00 |" "| 100.0 | 2.00 |"}]
} -match glob -result {1 {banks: */bad/short_row/sizing.md: a unit row of 7 cells where the header has 8: | fine | 2 | 8 | tt | 4.00 | 100.0 | 2.00 |}}

test banks-3.6 {a garbled figure in the tt row} -body {
    run_bench garbled_row -sizing [broken garbled_row sizing.md {"| 10.00 | 20.00 |" "| 1O.00 | 20.00 |"}]
} -match glob -result {1 {banks: */bad/garbled_row/sizing.md: coarse LSB at tt, C off (fF): not a number: 1O.00}}

test banks-3.7 {the fine row of ff_cold missing} -body {
    run_bench no_fine_ff -sizing [broken no_fine_ff sizing.md {"| fine | 2 | 8 | ff_cold | 3.50 | 190.0 | 1.50 | 2.00 |\n" ""}] -corner ff_cold
} -match glob -result {1 {banks: */bad/no_fine_ff/sizing.md: the unit table has no fine row at ff_cold}}

test banks-3.8 {a corner that the sizing does not have} -body {
    run_bench ss_cold -corner ss_cold
} -match glob -result {1 {banks: */cases/banks/sizing.md: the unit table has no coarse LSB row at ss_cold}}

test banks-3.9 {a row given twice} -body {
    run_bench row_twice -sizing [broken row_twice sizing.md {"| fine | 2 | 8 | ss_hot |" "| fine | 2 | 8 | tt |"}]
} -match glob -result {1 {banks: */bad/row_twice/sizing.md: the fine unit at tt is given twice}}

test banks-3.10 {no fixed capacitor} -body {
    run_bench no_fixed -sizing [broken no_fixed sizing.md {"The fixed capacitor is" "The fixed part is"}]
} -match glob -result {1 {banks: */bad/no_fixed/sizing.md: the Bank section does not give the fixed capacitor}}

test banks-3.11 {the fixed capacitor without ss_hot} -body {
    run_bench fixed_no_ss -sizing [broken fixed_no_ss sizing.md {"350.0 fF at ss_hot" "350.0 fF at ss"}] -corner ss_hot
} -match glob -result {1 {banks: */bad/fixed_no_ss/sizing.md: no fixed capacitor at ss_hot}}

test banks-3.12 {a garbled fixed capacitor} -body {
    run_bench fixed_garbled -sizing [broken fixed_garbled sizing.md {"300.0 fF at tt" "3OO.0 fF at tt"}]
} -match glob -result {1 {banks: */bad/fixed_garbled/sizing.md: fixed capacitor at tt: not a number: 3OO.0}}

# The rule of the table broken, so that it no longer reads as one
test banks-3.13 {a table without its rule} -body {
    run_bench no_rule -sizing [broken no_rule sizing.md {"|---|---|---|---|---|---|---|---|" "| a | b | c | d | e | f | g | h |"}]
} -match glob -result {1 {banks: */bad/no_rule/sizing.md: the unit table's second line is no rule: | a | b | c | d | e | f | g | h |}}

# THE NETLISTS
test banks-4.1 {a bench netlist without dco_banks} -body {
    run_bench no_bank -netlist [broken no_bank bank.spice {".subckt dco_banks" ".subckt dco_bank"}]
} -match glob -result {1 {banks: */bad/no_bank/bank.spice has no subcircuit dco_banks}}

test banks-4.2 {a schematic whose bank lacks F[0]} -body {
    run_bench no_f0 -schematic [broken no_f0 bank.spice {" F[0] VDD VSS" " VDD VSS"}]
} -match glob -result {1 {banks: */bad/no_f0/bank.spice: the ports of dco_banks are not those of the bank, missing F\[0\]}}

test banks-4.3 {a bank with F[32]} -body {
    run_bench f32 -netlist [broken f32 bank.spice {" F[0] VDD VSS" " F[0] F[32] VDD VSS"}]
} -match glob -result {1 {banks: */bad/f32/bank.spice: the ports of dco_banks are not those of the bank, unknown or repeated F\[32\]}}

test banks-4.4 {a bank without .ends} -body {
    set text [slurp [file join $cases bank.spice]]
    run_bench no_ends -netlist [spill [file join [run_folder bad] no_ends bank.spice] [string range $text 0 [string last .ends $text]-1]]
} -match glob -result {1 {banks: */bad/no_ends/bank.spice: dco_fixed has no .ends}}

test banks-4.5 {no schematic netlist} -body {
    run_bench no_schematic -schematic [file join $cases none.spice]
} -match glob -result {1 {banks: no netlist */cases/banks/none.spice}}

test banks-4.6 {SIGNOFF_NETLIST not set} -body {
    run_bench no_netlist -netlist ""
} -result {1 {banks: SIGNOFF_NETLIST is not set}}

test banks-4.7 {an unknown option} -body {
    run_bench option -options {--sizes x}
} -result {1 {banks: usage: banks.py [--schematic NETLIST] [--sizing REPORT], not '--sizes'}}

# HAND CALCULATION ON THE SCHEMATIC AT TT
# The bench as signoff runs it with --schematic, on the sizing's own models, from the project's
# root. design/sizing.md gives at tt a coarse unit of 9.82 fF off and a step of 28.61 fF, a fine
# unit of 1.92 fF off and 343.5 fF fixed, so every unit off is 31 * 9.82 + 32 * 1.92 + 343.5 =
# 709.36 fF. The report's rounding allows 0.4 fF, and the sizing's 2.5 GHz against the bench's
# 2.4 GHz moves C by under 0.02 fF, so 1 fF is allowed. The step is held within 0.5 fF, where a
# factor of 2 would be 14.3 fF off.
test banks-5.1 {every unit off and the LSB step against the sizing at tt} -body {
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
    pick $output off_ff lsb_step_ff off_sizing_ff off_shift_ff lsb_shift_ff fine_shift_ff on_shift_ff
} -match within -result {{709.36 1.0} {28.61 0.5} {709.36 1e-9} {0 0} {0 0} {0 0} {0 0}}

remove_run_folders
cleanupTests
