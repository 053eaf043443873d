lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set tech [pespiral::tech::load]
set fixture [file join $here fixtures series_pair_table2.txt]
set extractor [file join $here fixtures series_pair_table2.tcl]
set good [file join $here cases pair table_good.txt]

proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch near near

# Runs the extractor on a copy of the good table changed by a string map; returns {status output}
proc extract {{changes {}}} {
    set chan [open $::good r]
    fconfigure $chan -encoding utf-8
    set text [string map $changes [read $chan]]
    close $chan
    set path [run_folder table.txt]
    file mkdir [file dirname $path]
    set chan [open $path w]
    fconfigure $chan -encoding utf-8
    puts -nonewline $chan $text
    close $chan
    set status [catch {exec [info nameofexecutable] $::extractor $path 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

proc write_set {text} {
    set path [run_folder set.txt]
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# TABLE 2
test pair-1.1 {the committed fitted set reads whole} -body {
    set set [pespiral::pair::read_set $fixture]
    list [dict size $set] [dict get $set L_self] [dict get $set C_ox1'] [dict get $set R_c] [dict get $set K_m]
} -result {22 6.41e-9 1.0794e-13 4080.0 0.023}

test pair-1.2 {the extractor reads a table of the reference's form} -body {
    lassign [extract] status output
    list $status [regexp -all -line {^\S+\s+\S+$} $output] [regexp -line {^L_self\s+1e-09$} $output] \
        [regexp -line {^R_sub1'\s+10$} $output] [regexp -line {^L2\s+1.6e-10$} $output]
} -result {0 22 1 1 1}

test pair-1.3 {a table with a row missing} -body {
    extract [list "C_c (fF)\t21\tK_m\t0.022\n" ""]
} -result {1 {series_pair_table2: the table has 20 parameters, 22 expected}}

test pair-1.4 {a cell in the wrong unit} -body {
    extract [list "L_p (nH)" "L_p (pH)"]
} -result {1 {series_pair_table2: unit 'pH' of L_p is not the one its kind takes}}

test pair-1.5 {a value that is not a number} -body {
    extract [list "\t5.0\t" "\t5.O\t"]
} -result {1 {series_pair_table2: value of L_p is not a number: 5.O}}

test pair-1.6 {a text with no table} -body {
    lassign [extract [list "L_\{self\} (nH)" "L_\{own\} (nH)"]] status output
    list $status [string match "*no table row of L_self*" $output]
} -result {1 1}

test pair-1.7 {a parameter set with a garbled line} -body {
    pespiral::pair::read_set [write_set "L_self 6.41e-9 nH\n"]
} -returnCodes error -match glob -result "pair: *set.txt:1: garbled line: L_self 6.41e-9 nH"

test pair-1.8 {a parameter set with a name missing} -body {
    set chan [open $fixture r]
    set text [read $chan]
    close $chan
    pespiral::pair::read_set [write_set [regsub -line {^C_d .*$} $text {}]]
} -returnCodes error -match glob -result "pair: *set.txt has no parameter C_d"

test pair-1.9 {a parameter set with a negative value} -body {
    pespiral::pair::read_set [write_set "R_c -4080\n"]
} -returnCodes error -match glob -result "pair: *set.txt:1: R_c must be positive"

test pair-1.10 {a parameter set that gives a name twice} -body {
    pespiral::pair::read_set [write_set "R_c 4080\nR_c 4080\n"]
} -returnCodes error -match glob -result "pair: *set.txt:2: parameter R_c given twice"

test pair-1.11 {a missing parameter set} -body {
    pespiral::pair::read_set [file join $here fixtures no_such.txt]
} -returnCodes error -match glob -result "pair: parameter set not found: *no_such.txt"

# EQUATIONS 1 AND 2
# (6.4 / 5.4)^2 = 1.404664, so Cpara = (1.404664 - 1) / 2 = 0.202332 Ceq
test pair-2.1 {Cpara from the measured resonances, equation 1} -body {
    format %.4f [pespiral::pair::cpara 5.4e9 6.4e9]
} -result 0.2023

test pair-2.2 {equation 1 with the two resonances swapped} -body {
    pespiral::pair::cpara 6.4e9 5.4e9
} -returnCodes error -match glob -result "pair: equation 1 needs 0 < f_pair < f_single*"

test pair-2.3 {K of a pair 1 % above and 1 % below twice its coil} -body {
    list [format %.4f [pespiral::pair::metric 2.02e-9 1e-9]] [format %.4f [pespiral::pair::metric 1.98e-9 1e-9]]
} -result {0.0100 -0.0100}

test pair-2.4 {K with no coil inductance} -body {
    pespiral::pair::metric 2e-9 0
} -returnCodes error -result "pair: the lone coil's inductance must be positive, got 0"

# THE FITTED SET IN NGSPICE AGAINST A SECOND ROUTE
# tests/pair_check.py solves the same network by nodal analysis in numpy, written from the
# description of the topology and not from the tool's netlist. At ngspice's resonance its
# impedance must be real, and at 1 GHz both must give the same differential L.
test pair-3.1 {resonance of the fitted pair in ngspice against a nodal solve} -body {
    set set [pespiral::pair::read_set $fixture]
    set result [pespiral::pair::measure "" [pespiral::pair::fitted_subckt $set fitted_pair] \
        [pespiral::pair::single_subckt $set fitted_coil] {1e9} 20e9 [run_folder fitted]]
    set srf [dict get $result srf]
    set output [exec python3 [file join $here pair_check.py] $fixture $srf 1e9 [expr {0.9 * $srf}] [expr {1.1 * $srf}]]
    set rows [lmap line [split [string trim $output] \n] {
        regexp {re = (\S+), im = (\S+)} $line -> re im
        list $re $im
    }]
    lassign $rows at one below above
    set ld [lindex [dict get $result rows] 0 1]
    puts [format "fitted pair: ngspice resonance %.4f GHz, nodal Im/|Z| there %.2e, L at 1 GHz %.4f and %.4f nH" \
        [expr {$srf / 1e9}] [expr {[lindex $at 1] / hypot(0.0 + [lindex $at 0], [lindex $at 1])}] \
        [expr {$ld * 1e9}] [expr {[lindex $one 1] / (2 * acos(-1) * 1e9) * 1e9}]]
    list [expr {abs([lindex $at 1]) < 0.01 * hypot(0.0 + [lindex $at 0], [lindex $at 1])}] \
        [expr {[lindex $below 1] > 0 && [lindex $above 1] < 0}] \
        [expr {abs([lindex $one 1] / (2 * acos(-1) * 1e9) / $ld - 1.0) < 0.001}]
} -result {1 1 1}

# Without the shunts the resonance would be that of 2 L_self (1 - K_m) + L1 + L2 = 12.918 nH on
# C_p / 2 + C_d = 46.48 fF, 6.49 GHz; with both primed oxide branches in series across the pair
# (53.97 fF more) it would be 4.41 GHz. The lossy substrate puts the real one between.
test pair-3.2 {resonance of the fitted pair between the hand bounds} -body {
    set set [pespiral::pair::read_set $fixture]
    set result [pespiral::pair::measure "" [pespiral::pair::fitted_subckt $set fitted_pair] \
        [pespiral::pair::single_subckt $set fitted_coil] {1e9} 20e9 [run_folder bounds]]
    set srf [expr {[dict get $result srf] / 1e9}]
    list [expr {$srf > 4.41}] [expr {$srf < 6.49}]
} -result {1 1}

# OUR OWN PAIR
# Coils of outer 256 um at d = 20 um:
#   C_d = 155 aF / (20 + 0.5) per um * 256 um = 1.9356 fF
#   R_c = 0.1 ohm m * 276 um / (50 um * 256 um) = 2156.25 ohm
#   C_c = 11.9 * 8.8542e-12 F/m * 50 um * 256 um / 276 um = 4.8865 fF
test pair-4.1 {coupling of two coils against a hand calculation} -body {
    set geometry [pespiral::geometry::build {shape pair turns 5 outer 256 width 10 spacing 2 distance 20} $tech]
    set coupling [pespiral::pair::coupling $geometry $tech]
    list [format %.4f [expr {[dict get $coupling C_d] * 1e15}]] [format %.2f [dict get $coupling R_c]] \
        [format %.4f [expr {[dict get $coupling C_c] * 1e15}]]
} -result {1.9356 2156.25 4.8865}

test pair-4.2 {coupling of a spiral that is not a pair} -body {
    pespiral::pair::coupling [pespiral::geometry::build {shape square turns 2} $tech] $tech
} -returnCodes error -result "pair: coupling needs a series pair, not a square spiral"

# The reference finds Km, Cd and Cc falling and Rc rising as the coils move apart
test pair-4.3 {the coils' coupling weakens from d = 20 to 100 um} -body {
    foreach d {20 100} {
        set geometry [pespiral::geometry::build [list shape pair turns 5 outer 256 width 10 spacing 2 distance $d] $tech]
        set k($d) [dict get [pespiral::quality::prepare $geometry $tech] halves K]
        set c($d) [pespiral::pair::coupling $geometry $tech]
    }
    list [expr {abs($k(100)) < abs($k(20))}] [expr {[dict get $c(100) C_d] < [dict get $c(20) C_d]}] \
        [expr {[dict get $c(100) C_c] < [dict get $c(20) C_c]}] [expr {[dict get $c(100) R_c] > [dict get $c(20) R_c]}]
} -result {1 1 1 1}

# CHOICE
proc row {kind q area} {
    return [dict create kind $kind turns 3 outer 200 L_H 3e-9 q $q srf 1e10 K "" area $area inner 50 spacing 50]
}
test pair-5.1 {the higher Q wins, in either order} -body {
    list [dict get [pespiral::choose::pick [list [row a 5.0 100] [row b 6.0 100]] 200] kind] \
        [dict get [pespiral::choose::pick [list [row b 6.0 100] [row a 5.0 100]] 200] kind]
} -result {b b}

test pair-5.2 {between equal Q the smaller area wins, in either order} -body {
    list [dict get [pespiral::choose::pick [list [row a 5.0 150] [row b 5.0 100]] 200] kind] \
        [dict get [pespiral::choose::pick [list [row b 5.0 100] [row a 5.0 150]] 200] kind]
} -result {b b}

test pair-5.3 {a candidate just over the area is left out} -body {
    dict get [pespiral::choose::pick [list [row a 9.0 200.01] [row b 5.0 200]] 200] kind
} -result b

test pair-5.4 {no candidate within the area} -body {
    pespiral::choose::pick [list [row a 9.0 300]] 200
} -returnCodes error -result "choose: no candidate fits an area of 200 um2"

test pair-5.5 {the outer size found reaches the target L} -body {
    set params {width 12 spacing 2}
    set outer [pespiral::choose::solve [list pespiral::choose::symmetric_geometry $params 3 $tech] 2.5 $tech]
    set value [pespiral::choose::inductance [pespiral::choose::symmetric_geometry $params 3 $tech $outer] $tech]
    set less [pespiral::choose::inductance [pespiral::choose::symmetric_geometry $params 3 $tech [expr {$outer - 0.5}]] $tech]
    list [expr {$value >= 2.5 && $value < 2.51}] [expr {$less < 2.5}]
} -result {1 1}

test pair-5.6 {a target out of reach} -body {
    pespiral::choose::solve [list pespiral::choose::symmetric_geometry {width 12 spacing 2} 2 $tech] 500 $tech
} -returnCodes error -match glob -result "choose: 500 nH is out of reach*"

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

test pair-6.1 {choose writes the comparison and the choice} -body {
    set out [run_folder choice.md]
    lassign [run choose -sizes tests/cases/first_cut_sizes.tcl -symmetric 3 -pair 2.5 -o $out -work [run_folder choose]] status
    set chan [open $out r]
    set text [read $chan]
    close $chan
    list $status [regexp -all -line {^\| (symmetric|pair) \|} $text] \
        [regexp {The choice is the symmetric spiral of 3 turns} $text]
} -result {0 2 1}

test pair-6.2 {choose with a negative area} -body {
    lassign [run choose -sizes tests/cases/first_cut_sizes.tcl -area -1] status output message
    list [expr {$status != 0}] [string match "*area must be a positive number*" $message]
} -result {1 1}

test pair-6.3 {pair with a missing fitted set} -body {
    lassign [run pair -fitted tests/fixtures/no_such.txt -work [run_folder missing]] status output message
    list [expr {$status != 0}] [string match "*parameter set not found*" $message]
} -result {1 1}

test pair-6.4 {pair with a distance of zero} -body {
    lassign [run pair -sizes tests/cases/first_cut_sizes.tcl -distances 0 -work [run_folder zero]] status output message
    list [expr {$status != 0}] [string match "*distance must be a positive number*" $message]
} -result {1 1}

# design/spiral_choice.md is committed, so it must be what the Makefile's run writes today
test pair-6.5 {the committed choice is the one that choose writes now} -body {
    set out [run_folder current.md]
    lassign [run choose -sizes design/dco_sizes.tcl -f 2.4 -area 78000 -o $out -work [run_folder current]] status
    set chan [open $out r]
    set now [read $chan]
    close $chan
    set chan [open [file join $root design spiral_choice.md] r]
    set committed [read $chan]
    close $chan
    list $status [expr {$now eq $committed}]
} -result {0 1}

remove_run_folders
cleanupTests
