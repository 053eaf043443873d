lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tech [pespiral::tech::load]

# Expected result is {value relative_tolerance}
proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch near near

# Two 100 um met5 bars 14 um apart, the second running +x or -x
proc pair {direction} {
    set first {seg wire met5 12.000 0.000 0.000 100.000 0.000 +x 0 w1}
    set second {seg wire met5 12.000 0.000 14.000 100.000 14.000 +x 0 w1}
    if {$direction eq "-x"} {
        set second {seg wire met5 12.000 100.000 14.000 0.000 14.000 -x 0 w1}
    }
    set records [list $first $second]
    return [pespiral::inductance::total [dict create params {} records $records inner 0 box {}] $::tech]
}

# HAND CALCULATIONS
# Bar of l = 100, w = 12, t = 1.26 (w + t = 13.26)
#   ln(2l / (w + t)) = ln(200 / 13.26) = ln(15.0830) = 2.713565
#   (w + t) / 3l = 13.26 / 300 = 0.044200
#   L = 2e-4 * 100 * (2.713565 + 0.50049 + 0.044200) = 0.02 * 3.258255 = 0.065165 nH
test inductance-1.1 {self-inductance of one met5 bar} -body {
    pespiral::inductance::bar 100 12 1.26
} -match near -result {0.065165 0.01}

# Filaments of l = 100 at d = 14 (l / d = 7.142857, d / l = 0.14)
#   ln(7.142857 + sqrt(1 + 51.020408)) = ln(7.142857 + 7.212523) = ln(14.355380) = 2.664124
#   sqrt(1 + 0.0196) = 1.009752
#   M = 2e-4 * 100 * (2.664124 - 1.009752 + 0.14) = 0.02 * 1.794372 = 0.035887 nH
# The arguments are whole numbers, as a caller would type them.
test inductance-1.2 {mutual inductance of two aligned filaments} -body {
    pespiral::inductance::filaments 0 100 0 100 14
} -match near -result {0.035887 0.01}

# The pair term is 2 M at the strips' mean distance, about 13.0 um for 12 um strips 14 um
# apart, so it lies a few percent above 2 * 0.035887 nH.
test inductance-1.3 {antiparallel bars give a negative mutual term} -body {
    set result [pair -x]
    list [dict get $result aiding_nH] [format %.3f [dict get $result opposing_nH]]
} -result {0.0 -0.074}

test inductance-1.4 {parallel bars give a positive mutual term} -body {
    set result [pair +x]
    list [format %.3f [dict get $result aiding_nH]] [dict get $result opposing_nH]
} -result {0.074 0.0}

# Two bars of 0.065165 nH each
test inductance-1.5 {self terms of the pair are two bars} -body {
    dict get [pair -x] self_nH
} -match near -result {0.130330 0.01}

test inductance-1.6 {mutual of unequal filaments does not depend on their order} -body {
    set forward [pespiral::inductance::filaments 0 100 40 170 14]
    set backward [pespiral::inductance::filaments 40 170 0 100 14]
    list [expr {$forward > 0}] [expr {abs($forward - $backward) < 1e-12}]
} -result {1 1}

# DEFAULT SPIRAL AGAINST WHEELER
# n = 3, outer 220 um, inner 140 um gives about 2.96 nH.
proc spiral_inductance {args} {
    source [file join $::root tests cases first_cut_sizes.tcl]
    set geometry [pespiral::geometry::build [dict merge $spiral $args] $::tech]
    return [dict get [pespiral::inductance::total $geometry $::tech] L_nH]
}

test inductance-2.1 {default spiral within 10 % of modified Wheeler} -body {
    set inductance [spiral_inductance]
    set wheeler [pespiral::inductance::wheeler 3 220 140]
    puts [format "segment sum %.4f nH, Wheeler %.4f nH" $inductance $wheeler]
    set inductance
} -match near -result {2.9568 0.10}

test inductance-2.2 {default spiral is neither twice nor half of Wheeler} -body {
    set inductance [spiral_inductance]
    set wheeler [pespiral::inductance::wheeler 3 220 140]
    list [expr {abs($inductance / (2.0 * $wheeler) - 1.0) < 0.10}] \
        [expr {abs($inductance / (0.5 * $wheeler) - 1.0) < 0.10}]
} -result {0 0}

# BAD GEOMETRY
# An empty path is not an inductor, so total must refuse it rather than report 0 nH.
test inductance-3.1 {geometry with an empty path} -body {
    pespiral::inductance::total [dict create params {} records {} inner 0 box {}] $tech
} -returnCodes error -match glob -result "inductance: *"

# SPACING 4 UM
# The P stub and the met5 crossing then run 8 um apart, less than one width, where Greenhouse's
# series does not hold and the strip formula takes over. Wheeler with inner 132 um gives 2.76 nH,
# and a fine numpy sampling of the two strips gives a mean distance of 6.35 um.
test inductance-3.2 {spiral at spacing 4 um within 10 % of modified Wheeler} -body {
    spiral_inductance spacing 4
} -match near -result {2.760 0.10}

test inductance-3.3 {mean distance of two met5 strips 8 um apart} -body {
    pespiral::inductance::gmd 0 6.0 12 1.26 8 6.0 12 1.26
} -match near -result {6.35 0.10}

# MUTUAL OF TWO SIDES OF ONE TURN
# The square turn of tests/parasitics.test (outer 120 um, 10 um wide): its top side runs +x from
# -55 to 55 at y = 55 and its bottom side -x from 55 to -43 at y = -55, 110 um apart.
#   mean distance 110 * exp(-1 / (12 * 121) - ...) = 109.924 um
#   sum over the four end offsets 98, -12, 0 and -110 of +-(|x| asinh(|x| / d) - hypot(x, d)):
#   (78.65 - 147.27) - (1.31 - 110.58) - (0 - 109.92) + (97.00 - 155.51) = 92.06 um
#   M = -1e-4 * 92.06 = -0.009206 nH, negative because the currents run opposite ways
test inductance-4.1 {mutual of two opposite sides of a turn} -body {
    set geometry [pespiral::geometry::build {shape square turns 1 outer 120 width 10 spacing 2} $tech]
    set path [pespiral::geometry::path $geometry]
    pespiral::inductance::between [list [lindex $path 2]] [list [lindex $path 4]] $tech
} -match near -result {-0.009207 0.005}

test inductance-4.2 {the mutual of two sets does not depend on their order} -body {
    set geometry [pespiral::geometry::build {shape square turns 1 outer 120 width 10 spacing 2} $tech]
    set path [pespiral::geometry::path $geometry]
    set forward [pespiral::inductance::between [lrange $path 0 1] [lrange $path 2 4] $tech]
    set backward [pespiral::inductance::between [lrange $path 2 4] [lrange $path 0 1] $tech]
    expr {abs($forward - $backward) < 1e-12}
} -result 1

cleanupTests
