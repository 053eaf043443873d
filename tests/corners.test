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

cleanupTests
