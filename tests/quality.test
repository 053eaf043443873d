lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set tech [pespiral::tech::load]
source [file join $root tests cases first_cut_sizes.tcl]
set geometry [pespiral::geometry::build $spiral $tech]
set model [pespiral::quality::prepare $geometry $tech]
set srf [pespiral::quality::srf $model nom 27]

proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch near near

# Q of port P with N and the substrate grounded, from ngspice AC runs of the pi model emitted at each
# frequency in turn. Returns the list of Q, one per frequency.
proc spice_q {freqs {emitted {}}} {
    set lines [list "Q of the pi model at each frequency" [kit_header nom] ".temp 27"]
    set i 0
    foreach f $freqs {
        incr i
        set at [expr {$emitted eq {} ? $f : $emitted}]
        lappend lines [pespiral::pimodel::two_port $::model pi_$i $at dco_spiral.geo]
        lappend lines "X$i p$i 0 0 pi_$i" "I$i 0 p$i dc 0 ac 1"
    }
    lappend lines ".control" "set num_threads=1"
    set i 0
    foreach f $freqs {
        incr i
        lappend lines "ac lin 1 $f $f" "let q$i = imag(v(p$i))/real(v(p$i))" "print q$i"
    }
    lappend lines ".endc" ".end"
    set output [ngspice_run [join $lines \n] [run_folder q_[llength $freqs]_[expr {$emitted ne {}}]]]
    set out {}
    for {set j 1} {$j <= $i} {incr j} {
        lappend out [printed $output q$j]
    }
    return $out
}

# FORMULA AGAINST NGSPICE
# Equation 13 is exact for the pi model with port 2 grounded, so the two agree to rounding
test quality-1.1 {Q from equations 13 to 15 within 2 % of ngspice at 10 frequencies} -body {
    set freqs {}
    for {set i 0} {$i < 10} {incr i} {
        lappend freqs [expr {0.1e9 + $i * (0.8 * $srf - 0.1e9) / 9.0}]
    }
    set worst 0.0
    foreach f $freqs spice [spice_q $freqs] {
        set formula [dict get [pespiral::quality::at $model $f nom 27] q]
        set error [expr {abs($spice / $formula - 1.0) * 100.0}]
        puts [format "%.3f GHz: formula %.4f, ngspice %.4f, %.4f %%" [expr {$f / 1e9}] $formula $spice $error]
        set worst [expr {max($worst, $error)}]
    }
    puts [format "worst Q difference %.4f %% (self-resonance %.3f GHz)" $worst [expr {$srf / 1e9}]]
    expr {$worst <= 2.0}
} -result 1

# The model frozen just under the self-resonance keeps Q positive there in ngspice, and turns
# capacitive just over it
test quality-1.2 {self-resonance from the formula lies between two ngspice points} -body {
    set below [expr {0.99 * $srf}]
    lassign [spice_q [list $below [expr {1.01 * $srf}]] $below] q_below q_above
    list [expr {$q_below > 0}] [expr {$q_above < 0}]
} -result {1 1}

test quality-1.3 {Q from the formula changes sign at the self-resonance} -body {
    list [expr {[dict get [pespiral::quality::at $model [expr {0.999 * $srf}] nom 27] q] > 0}] \
        [expr {[dict get [pespiral::quality::at $model [expr {1.001 * $srf}] nom 27] q] < 0}]
} -result {1 1}

# HALVES AND THE THREE-PORT MODEL
test quality-2.1 {the halves and their coupling add up to the whole spiral} -body {
    set halves [dict get $model halves]
    set sum [expr {[dict get $halves P L_H] + [dict get $halves N L_H] + 2.0 * [dict get $halves M_H]}]
    expr {abs($sum / [dict get $model L_H] - 1.0) < 1e-9}
} -result 1

test quality-2.2 {the halves share the conductor area and its shunt capacitance} -body {
    set halves [dict get $model halves]
    list [expr {abs([dict get $halves P area_um2] + [dict get $halves N area_um2] - [dict get $model area_um2]) < 1e-6}] \
        [expr {abs([dict get $halves P cox_F] + [dict get $halves N cox_F] - [dict get $model cox_F]) < 1e-20}]
} -result {1 1}

# With CT open the three-port seen from P to N must show the whole L at 0.1 GHz. A coupling of the
# wrong sign would leave La + Lb - 2M, about 0.8 nH.
test quality-2.3 {three-port and pi model give the same L from P to N in ngspice} -body {
    set lines [list "L of the three-port and the pi model" [kit_header nom] ".temp 27"]
    lappend lines [pespiral::pimodel::two_port $model pi 0.1e9 dco_spiral.geo]
    lappend lines [pespiral::pimodel::three_port $model tri 0.1e9 dco_spiral.geo]
    lappend lines "X1 a 0 0 pi" "I1 0 a dc 0 ac 1" "X2 b 0 c 0 tri" "I2 0 b dc 0 ac 1" "R2 c 0 1e12"
    lappend lines ".control" "set num_threads=1" "ac lin 1 1e8 1e8" \
        "let la = imag(v(a))/(2*pi*1e8)" "let lb = imag(v(b))/(2*pi*1e8)" "print la lb" ".endc" ".end"
    set output [ngspice_run [join $lines \n] [run_folder three_port]]
    set la [printed $output la]
    set lb [printed $output lb]
    puts [format "L from P to N: pi %.4f nH, three-port %.4f nH" [expr {$la * 1e9}] [expr {$lb * 1e9}]]
    list [expr {abs($lb / $la - 1.0) < 0.005}] [expr {abs($la / [dict get $model L_H] - 1.0) < 0.02}]
} -result {1 1}

test quality-2.4 {halves of a spiral without a centre tap} -body {
    pespiral::quality::halves [pespiral::geometry::build {shape square turns 2} $tech]
} -returnCodes error -result "quality: the geometry has no centre tap"

remove_run_folders
# STRAP AND SHIELD
# The first cut's winding with met4 strapped under it and an li1 shield below
set covered [pespiral::geometry::build [dict merge $spiral {strap met4 shield li1}] $tech]
set covered_model [pespiral::quality::prepare $covered $tech]

proc length {records} {
    set sum 0.0
    foreach r $records {
        lassign [lrange $r 4 7] x1 y1 x2 y2
        set sum [expr {$sum + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $sum
}

test quality-3.1 {the strapped and bare stretches add up to the path, and the strap covers most of it} -body {
    set path [pespiral::geometry::path $covered]
    lassign [pespiral::quality::strapping $covered $path] bare strapped
    list [expr {abs([length $bare] + [length $strapped] - [length $path]) < 1e-6}] \
        [expr {[length $strapped] > 0.8 * [length $path]}]
} -result {1 1}

test quality-3.2 {a path with no strap records is all bare} -body {
    set path [pespiral::geometry::path $geometry]
    lassign [pespiral::quality::strapping $geometry $path] bare strapped
    list [expr {$bare eq $path}] [llength $strapped]
} -result {1 0}

# At DC the strapped stretch is met5 and met4 in parallel: with the strap the line resistance falls
# by the share that met4 carries, which the filament solve checks to 0.01 % (filament.test)
test quality-3.3 {at DC the strap takes the line resistance down by met4's share} -body {
    set bare_model [pespiral::quality::prepare $geometry $tech]
    lassign [pespiral::quality::series $bare_model [dict get $bare_model path] 0.0 nom 30] plain
    lassign [pespiral::quality::series $covered_model [dict get $covered_model path] 0.0 nom 30] both
    lassign [pespiral::quality::strapping $covered [dict get $covered_model path]] - strapped
    set s [dict get [pespiral::loss::squares $strapped] met5]
    set drop [expr {$s * 0.0275 - 1.0 / (1.0 / ($s * 0.0275) + 1.0 / ($s * 0.046))}]
    expr {abs(($plain - $both) / $drop - 1.0) < 1e-9}
} -result 1

test quality-3.4 {with the shield the substrate path is the shield's: no Csub, a few ohm} -body {
    list [dict get $covered_model csub_F] [expr {[dict get $covered_model rsub_ohm] < 5.0}] \
        [expr {abs([dict get $covered_model halves P cox_F] + [dict get $covered_model halves N cox_F]
            - [dict get $covered_model cox_F]) < 1e-20}]
} -result {0.0 1 1}

test quality-3.5 {Q of the strapped and shielded pi model within 2 % of ngspice at 5 frequencies} -body {
    set saved $model
    set model $covered_model
    set top [pespiral::quality::srf $model nom 27]
    set freqs [lmap k {1 2 3 4 5} {expr {$k * 0.15 * $top}}]
    set worst 0.0
    foreach f $freqs spice [spice_q $freqs] {
        set formula [dict get [pespiral::quality::at $model $f nom 27] q]
        set worst [expr {max($worst, abs($spice / $formula - 1.0) * 100.0)}]
    }
    set model $saved
    puts [format "strapped and shielded: worst Q difference %.4f %%" $worst]
    expr {$worst <= 2.0}
} -result 1

cleanupTests
