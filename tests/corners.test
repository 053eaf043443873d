lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases corners]

test corners-1.1 {the three corners of the locked limits} -body {
    lmap corner [pespiral::corners::read [file join $root signoff dco.limits.toml]] {
        list [dict get $corner name] [dict get $corner res] [dict get $corner temp]
    }
} -result {{tt nom 27} {ss_hot high 125} {ff_cold low -40}}

test corners-1.2 {corner tables between other tables, comments, and defaults} -body {
    pespiral::corners::read [file join $cases good.toml]
} -result {{name slow process ss vdd 1.14 temp 125 res high cap high} {name typical process tt temp 27 res nom cap nom}}

test corners-2.1 {garbled line in a corner table} -body {
    pespiral::corners::read [file join $cases garbled.toml]
} -returnCodes error -match glob -result "corners: *garbled.toml:4: garbled line in a corner table: temp = 27 C"

test corners-2.2 {unknown key} -body {
    pespiral::corners::read [file join $cases unknown_key.toml]
} -returnCodes error -match glob -result "corners: *:5: unknown corner key 'humidity'"

test corners-2.3 {corner without a temperature} -body {
    pespiral::corners::read [file join $cases no_temp.toml]
} -returnCodes error -match glob -result "corners: *:1: corner has no temp"

test corners-2.4 {resistor corner that the kit does not have} -body {
    pespiral::corners::read [file join $cases bad_res.toml]
} -returnCodes error -match glob -result "corners: *:1: res must be nom, high or low"

test corners-2.5 {file with no corner table} -body {
    pespiral::corners::read [file join $cases no_corner.toml]
} -returnCodes error -match glob -result "corners: * has no \\\[\\\[corner\\\]\\\] table"

test corners-2.6 {missing file} -body {
    pespiral::corners::read [file join $cases no_such.toml]
} -returnCodes error -match glob -result "corners: file not found: *no_such.toml"

# SPEC ROWS
test corners-3.1 {the rows of the locked limits} -body {
    set rows [pespiral::corners::specs [file join $root signoff dco.limits.toml]]
    list [dict size $rows] [pespiral::corners::limit $rows swing min] [pespiral::corners::limit $rows core_current max]
} -result {15 0.6 4}

test corners-3.2 {strings, numbers, flags and lists} -body {
    pespiral::corners::specs [file join $cases specs.toml]
} -result {gain {name gain figure ac.gain_db min 50 unit dB} noise {name noise figure noise.pn max -105 stretch 1 corners {typical slow} reason {a reason, with a comma}}}

test corners-3.3 {a row with no bound} -body {
    pespiral::corners::specs [file join $cases spec_no_bound.toml]
} -returnCodes error -match glob -result "corners: *:1: spec row gain has no bound"

test corners-3.6 {a spec row without its figure} -body {
    pespiral::corners::specs [file join $cases good.toml]
} -returnCodes error -match glob -result "corners: *good.toml:11: spec row has no figure"

test corners-3.4 {a bound that the row does not have} -body {
    pespiral::corners::limit [pespiral::corners::specs [file join $cases specs.toml]] gain max
} -returnCodes error -result "corners: the specification has no max of gain"

test corners-3.5 {a file of corners alone has no rows} -body {
    pespiral::corners::specs [file join $cases no_temp.toml]
} -returnCodes error -match glob -result "corners: *no_temp.toml has no \\\[\\\[spec\\\]\\\] table"

cleanupTests
