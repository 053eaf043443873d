lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set tech [pespiral::tech::load]

proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch near near

# The single turn of tests/parasitics.test: 43.8 squares of met5 and 1.5 of met4, 10 um wide
proc loop {} {
    return [pespiral::geometry::build {shape square turns 1 outer 120 width 10 spacing 2} $::tech]
}

# LINE RESISTANCE
# At 27 C (3 C under tref 30 C):
#   met5 0.0275 * (1 - 3 * 3.5e-3 - 9 * 7.5e-7)     = 0.0272111 ohm/sq, * 43.8 = 1.19185 ohm
#   met4 0.046 * (1 - 3 * 3.424e-3 - 9 * 7.739e-7) = 0.0455272 ohm/sq, * 1.5  = 0.06829 ohm
test loss-1.1 {DC line resistance of the single turn at 27 C} -body {
    pespiral::loss::line [pespiral::geometry::path [loop]] $tech 0 nom 27
} -match near -result {1.26014 0.002}

# Skin depth at 2.4 GHz for rho = 0.0272111 * 1.26e-6 = 3.42860e-8 ohm m:
#   d = sqrt(2 rho / (w mu0)) = 1.90223 um, x = 1.26 / (2 d) = 0.331183
#   x (sinh 2x + sin 2x) / (cosh 2x - cos 2x) = 1.0010689
# The excess over 1 grows as x^4, so a factor of 2 in the depth moves it fourfold.
test loss-1.2 {skin factor of met5 at 2.4 GHz, excess over DC} -body {
    expr {[pespiral::loss::skin 1.26 3.42860e-8 2.4e9] - 1.0}
} -match near -result {0.0010689 0.02}

# The same resistivity in a 5 um strip: x = 1.31422, factor 1.23831
test loss-1.3 {skin factor of a thick strip at 2.4 GHz} -body {
    pespiral::loss::skin 5.0 3.42860e-8 2.4e9
} -match near -result {1.23831 0.001}

test loss-1.4 {the series and the closed form meet at x = 0.01} -body {
    # x = t / 2d is 0.01 at f where d = 50 t
    set t 1.26
    set rho 3.42860e-8
    set f [expr {2.0 * $rho / ((2.0 * 50.0 * $t * 1e-6) ** 2 * 4e-7 * acos(-1) * 2.0 * acos(-1))}]
    set below [pespiral::loss::skin $t $rho [expr {$f * 0.999999}]]
    set above [pespiral::loss::skin $t $rho [expr {$f * 1.000001}]]
    expr {abs($above - $below) < 1e-9}
} -result 1

# EDDY RESISTANCE
# One turn of d = 55 um: B = 1e-7 / 55e-6 * (sqrt(5) / 2 + sqrt(2) / 4) = 2.67561e-3 T for 1 A
#   Pe = (pi * 10e-6 * 2.4e9 * B)^2 / (6 * 3.42860e-8) = 1.97834e11 W/m3
#   volume 438 * 10 * 1.26 um3 = 5.5188e-15 m3, so Pa = 1.09180e-3 W and R = 2 Pa = 2.18362e-3 ohm
# At 10 MHz the screening is gone, so the eddy resistance is equation 7 itself:
#   2.18362e-3 * (1e7 / 2.4e9)^2 = 3.79101e-8 ohm
test loss-2.1 {eddy resistance of the single turn at 10 MHz is equation 7} -body {
    set geometry [loop]
    pespiral::loss::eddy $geometry [pespiral::geometry::path $geometry] $tech 1e7 nom 27
} -match near -result {3.79101e-8 0.0005}

test loss-2.5 {equation 7 and the corner frequency of the single turn, each part} -body {
    set geometry [loop]
    lassign [lindex [pespiral::loss::eddy_parts $geometry [pespiral::geometry::path $geometry] $tech 2.4e9 nom 27] 0] r fc
    list [format %.5e $r] [expr {abs($fc / 2.88719e9 - 1.0) < 1e-5}]
} -result {2.18362e-03 1}

# A single loop with the linear profile of equation 7 has L / R = 3 mu0 t w / (8 pi rho). For
# 10 um of met5 at the nominal sheet (0.0275 ohm, rho 3.465e-8 ohm m) that is 54.546 ps. The
# strip's first mode is close to that profile, so it carries most of the loss and a time constant
# near the loop's; a factor of 2 in either fails.
test loss-2.6 {first eddy mode of a 10 um strip against the single loop} -body {
    set first [lindex [lsort -real -decreasing -index 1 [pespiral::loss::eddy_modes 10.0 met5 $tech]] 0]
    lassign $first tau weight
    puts [format "first mode: tau %.3f ps, weight %.4f; single loop 54.546 ps" [expr {$tau * 1e12}] $weight]
    list [expr {$weight > 0.9}] [expr {abs($tau / 54.546e-12 - 1.0) < 0.15}]
} -result {1 1}

test loss-2.8 {one mode at w tau k = 1 keeps half its weight and gives minus half as reactance} -body {
    set tau 1e-11
    set k 2.0
    lmap value [pespiral::loss::response [list [list $tau 0.8]] [expr {1.0 / (2.0 * acos(-1) * $tau * $k)}] $k] {
        format %.6f $value
    }
} -result {0.400000 -0.400000}

test loss-2.9 {the weights of a strip's modes add up to 1, with and without a strap} -body {
    lmap layers {met5 {met5 met4}} {
        set sum 0.0
        foreach mode [pespiral::loss::eddy_modes 14.0 $layers $tech] {
            set sum [expr {$sum + [lindex $mode 1]}]
        }
        expr {abs($sum - 1.0) < 1e-5}
    }
} -result {1 1}

test loss-2.7 {the corner frequency is refused a strip of no width} -body {
    pespiral::loss::corner_frequency 0 1.26 3.4e-8
} -returnCodes error -result "loss: eddy corner needs a positive width, thickness and rho"

# Turns at d = 40 and 55 um. The outer turn sees the inner one through equation 11:
#   -hypot(40, 15) / (40 * 15) + hypot(40, 95) / (40 * 95) + sqrt(2) 55 / (55^2 - 40^2)
#   - hypot(15, 95) / (55^2 - 40^2) = -0.0712 + 0.0271 + 0.0548 - 0.0676 = -0.056983 per um
# The inner one sees the outer through equation 12, +0.197300 per um. With the own terms:
test loss-2.2 {field of two turns, equations 10 to 12} -body {
    list [format %.5e [pespiral::loss::field {40 55} 1]] [format %.5e [pespiral::loss::field {40 55} 0]]
} -result {-3.02271e-03 2.34090e-02}

test loss-2.3 {field of unequal turns does not depend on the order of the list} -body {
    expr {[pespiral::loss::field {40 55} 0] == [pespiral::loss::field {55 40} 1]}
} -result 0

test loss-2.4 {equation 7 grows as f squared and falls as 1/rho, its corner rises as rho} -body {
    source [file join $root tests cases first_cut_sizes.tcl]
    set geometry [pespiral::geometry::build $spiral $tech]
    set path [pespiral::geometry::path $geometry]
    lassign [lindex [pespiral::loss::eddy_parts $geometry $path $tech 1e9 nom 30] 0] base fc_base
    lassign [lindex [pespiral::loss::eddy_parts $geometry $path $tech 2e9 nom 30] 0] double
    lassign [lindex [pespiral::loss::eddy_parts $geometry $path $tech 1e9 high 30] 0] high fc_high
    list [format %.6f [expr {$double / $base}]] [format %.6f [expr {$high / $base * 0.032 / 0.0275}]] \
        [format %.6f [expr {$fc_high / $fc_base * 0.0275 / 0.032}]]
} -result {4.000000 1.000000 1.000000}

# BAD INPUT
test loss-3.1 {unknown resistor corner} -body {
    pespiral::loss::sheet $tech met5 typical 27
} -returnCodes error -result "loss: no sheet resistance of met5 at corner 'typical'"

test loss-3.2 {negative frequency} -body {
    pespiral::loss::skin 1.26 3.4e-8 -1
} -returnCodes error -result "loss: skin factor needs f >= 0 and rho > 0"

# SERIES R OF THE EMITTED MODEL AT THE CORNERS
# ngspice runs the 2.4 GHz pi model of the single turn at DC, where L is a short and every shunt
# is open, so the port resistance is the model's series R at f0 with the corner's kit sheet.
# ss_hot, res high and 125 C (95 C over tref):
#   met5 0.032 * (1 + 95 * 3.5e-3 - 9025 * 7.5e-7)       = 0.0424234 ohm/sq, skin 1.000440
#   met4 0.053 * (1 + 95 * 3.424e-3 - 9025 * 7.739e-7)   = 0.0698697 ohm/sq, skin 1.000073
#   43.8 * 0.0424234 * 1.000440 + 1.5 * 0.0698697 * 1.000073 = 1.858962 + 0.104812
#   eddy 0.001156 ohm, equation 7 at tref (2.16068e-3 ohm) times k = 0.0275 / 0.0424234 and
#   screened by the strip's modes, as the tool works it out; it is under 0.1 % of the total
#   total 1.96493 ohm
# ff_cold, res low and -40 C (-70 C from tref):
#   met5 0.022 * (1 - 70 * 3.5e-3 - 4900 * 7.5e-7)       = 0.0165292 ohm/sq, skin 1.002894
#   met4 0.039 * (1 - 70 * 3.424e-3 - 4900 * 7.739e-7)   = 0.0295046 ohm/sq, skin 1.000409
#   k = 0.0275 / 0.0165292 = 1.663722, eddy 0.001546 ohm as above
#   0.726072 + 0.044275 + 0.001546 = 0.77189 ohm
proc corner_series {res temp} {
    set geometry [loop]
    set model [pespiral::quality::prepare $geometry $::tech]
    set deck [join [list "series R of the single-turn pi model" [kit_header $res] \
        [pespiral::pimodel::two_port $model loop_pi 2.4e9 loop.geo] \
        ".temp $temp" "X1 p 0 0 loop_pi" "I1 0 p dc 1" \
        ".control" "set num_threads=1" "op" "print v(p)" ".endc" ".end"] \n]
    set output [ngspice_run $deck [run_folder series_$res]]
    return [printed $output v\\(p\\)]
}

test loss-4.1 {series R of the emitted model at ss_hot in ngspice} -body {
    set value [corner_series high 125]
    puts [format "ss_hot: ngspice %.5f ohm, hand 1.96493 ohm" $value]
    set value
} -match near -result {1.96493 0.002}

test loss-4.2 {series R of the emitted model at ff_cold in ngspice} -body {
    set value [corner_series low -40]
    puts [format "ff_cold: ngspice %.5f ohm, hand 0.77189 ohm" $value]
    set value
} -match near -result {0.77189 0.002}

test loss-4.3 {the tool's own series R at the two corners agrees with the hand values} -body {
    set geometry [loop]
    set model [pespiral::quality::prepare $geometry $tech]
    list [format %.4f [dict get [pespiral::quality::at $model 2.4e9 high 125] rs]] \
        [format %.4f [dict get [pespiral::quality::at $model 2.4e9 low -40] rs]]
} -result {1.9649 0.7719}

remove_run_folders
cleanupTests
