lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set tech [pespiral::tech::load]
set budget [pespiral::rails::figures $pespiral::rails::budget]

proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch near near

# Z at 2.4 GHz of the rails' subcircuit, driven at P with OUTP grounded (one rail), or across P and
# N with OUTP and OUTN joined (both rails in series, the differential path)
proc impedance {res temp kind} {
    set text [pespiral::rails::subckt $::tech $::budget dco_rails 2.4e9 "the test"]
    if {$kind eq "one"} {
        set drive [list "X1 p n 0 open dco_rails" "RO open 0 1e9" "RN n 0 1e9" "I1 0 p dc 0 ac 1"]
    } else {
        set drive [list "X1 p n out out dco_rails" "RO out 0 1e9" "I1 n p dc 0 ac 1"]
    }
    set deck [list "rails at $res" [kit_header $res] ".temp $temp" $text {*}$drive \
        ".control" "set num_threads=1" "ac lin 1 2.4e9 2.4e9"]
    if {$kind eq "one"} {
        lappend deck "let z = v(p)"
    } else {
        lappend deck "let z = v(p) - v(n)"
    }
    lappend deck "let zr = real(z)" "let zl = imag(z)/(2*pi*2.4e9)" "print zr zl" ".endc" ".end"
    set output [ngspice_run [join $deck \n] [run_folder rails_${res}_$kind]]
    return [list [printed $output zr] [printed $output zl]]
}

# HAND VALUES
# One rail is 100 um of 20 um met4, 5 squares. At ss_hot the kit's high met4 sheet of 0.053 ohm with
# tc1 3.424e-3 and tc2 -7.739e-7 from 30 C to 125 C gives 5 * 0.053 * (1 + 3.424e-3 * 95
# - 7.739e-7 * 9025) = 0.34935 ohm; met4's skin factor adds under 0.02 % at 2.4 GHz. At ff_cold the
# low sheet of 0.039 ohm at -40 C gives 5 * 0.039 * (1 - 3.424e-3 * 70 - 7.739e-7 * 4900) = 0.14752 ohm.
# A bar of 100 by 20 um, 0.845 um thick, is 2e-4 * 100 * (ln(200 / 20.845) + 0.50049
# + 20.845 / 300) = 0.056623 nH (Greenhouse). Two of them 22 um apart centre to centre have a mean
# distance of 20.196 um by Greenhouse's series, and a mutual of 2e-4 * 100 * (asinh(100 / 20.196)
# - sqrt(1 + (20.196 / 100)^2) + 20.196 / 100) = 0.029693 nH.
test rails-1.1 {one rail's R at ss_hot in the subcircuit against the hand value} -body {
    lindex [impedance high 125 one] 0
} -match near -result {0.34935 0.002}

test rails-1.2 {one rail's R at ff_cold in the subcircuit against the hand value} -body {
    lindex [impedance low -40 one] 0
} -match near -result {0.14752 0.002}

test rails-1.4 {self and mutual inductance against the hand values} -body {
    lassign [pespiral::rails::inductance $tech $budget] self mutual
    list [near {0.056623 0.001} $self] [near {0.029693 0.002} $mutual]
} -result {1 1}

test rails-1.5 {one rail's inductance in the subcircuit} -body {
    lindex [impedance nom 27 one] 1
} -match near -result {0.056623e-9 0.002}

test rails-1.6 {the differential path is 2 (L - M) and twice one rail's R} -body {
    lassign [impedance high 125 both] r l
    list [near {0.6987 0.003} $r] [near {0.053860e-9 0.003} $l]
} -result {1 1}

# FIGURES
test rails-2.1 {a rail with no width fails} -body {
    pespiral::rails::figures {length 100 gap 2}
} -returnCodes error -result "rails: no width in the rails figures"

test rails-2.2 {a garbled length fails} -body {
    pespiral::rails::figures {length 1OO width 20 gap 2}
} -returnCodes error -result "rails: length must be a positive number of um, got '1OO'"

test rails-2.3 {a gap of zero fails} -body {
    pespiral::rails::figures {length 100 width 20 gap 0}
} -returnCodes error -result "rails: gap must be a positive number of um, got '0'"

test rails-2.4 {a longer rail is more resistive and a wider one less} -body {
    set long [pespiral::rails::resistance $tech {length 101 width 20 gap 2} high 125 2.4e9]
    set wide [pespiral::rails::resistance $tech {length 100 width 20.2 gap 2} high 125 2.4e9]
    set base [pespiral::rails::resistance $tech $budget high 125 2.4e9]
    list [expr {$long > $base}] [expr {$wide < $base}]
} -result {1 1}

# COMMAND
proc rails_command {sizes {option -sizes}} {
    set out [run_folder command/rails.spice]
    set status [catch {exec [info nameofexecutable] [file join $::root bin pespiral] rails $option $sizes \
        -o $out 2>@1} output]
    return [list $status [expr {$status ? $output : [lindex [split [string trim [exec cat $out]] \n] 0]}]]
}

test rails-3.1 {the committed sizes write the rails' subcircuit} -body {
    rails_command [file join $root design dco_sizes.tcl]
} -match glob -result {0 {* 100 um of 20 um met4 each, 2 um apart, written by pespiral rails from */design/dco_sizes.tcl}}

test rails-3.2 {a sizes file without rails fails} -body {
    rails_command [file join $here cases first_cut_sizes.tcl]
} -match glob -result {1 *rails: no length in the rails figures*}

# DRAWN RAILS
# tests/cases/rails/core.mag holds 20 um of each rail and places bank.mag 20 um down, which runs
# them on for 80 um, 20 um wide and 2 um apart, with a pad on each outer side and a feeder across
# each. Neither widens the rail, so each is the budget's 5 squares: 0.34935 ohm at ss_hot.
set rail_cases [file join $here cases rails]

test rails-4.1 {rails read through a subcell, with a pad and a feeder beside them} -body {
    dict map {key value} [pespiral::rails::drawn [file join $rail_cases core.mag] $tech] {format %.4f $value}
} -result {length 100.0000 width 20.0000 gap 2.0000}

test rails-4.2 {one drawn rail's R at ss_hot against the hand value} -body {
    pespiral::rails::resistance $tech [pespiral::rails::drawn [file join $rail_cases core.mag] $tech] high 125 2.4e9
} -match near -result {0.34935 0.002}

# OUTP narrows to 10 um over 10 um of its 100 um (4.5 + 1 squares) and OUTN is 5 squares, so the
# mean is 5.25 squares, a width of 100 / 5.25 = 19.0476 um
test rails-4.3 {a neck in one rail counts at its own width} -body {
    format %.4f [dict get [pespiral::rails::drawn [file join $rail_cases necked.mag] $tech] width]
} -result 19.0476

test rails-4.4 {a layout with no met4 under a rail's label fails} -body {
    pespiral::rails::drawn [file join $rail_cases bare_label.mag] $tech
} -returnCodes error -match glob -result {rails: no met4 under the OUTN label of */bare_label.mag}

test rails-4.5 {a rail's label on another layer fails} -body {
    pespiral::rails::drawn [file join $rail_cases no_rail.mag] $tech
} -returnCodes error -match glob -result {rails: */no_rail.mag has no single OUTN label on metal4}

test rails-4.6 {a subcell whose layout is missing fails} -body {
    pespiral::rails::drawn [file join $rail_cases no_child.mag] $tech
} -returnCodes error -match glob -result {rails: layout not found: */no_such_bank.mag}

test rails-4.7 {the command writes the rails as drawn} -body {
    rails_command [file join $rail_cases necked.mag] -layout
} -match glob -result {0 {* 100 um of 19.0476 um met4 each, 2 um apart, written by pespiral rails from */necked.mag}}

test rails-4.8 {the command refuses a sizes file and a layout together} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin pespiral] rails \
        -sizes [file join $root design dco_sizes.tcl] -layout [file join $rail_cases core.mag] -o [run_folder both.spice] 2>@1} output]
    list $status [string match "usage:*" $output]
} -result {1 1}

remove_run_folders
cleanupTests
