lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

# FILLING THE TEMPLATE
test report-1.1 {fields filled in, a block kept and a block dropped} -body {
    pespiral::dco::fill "L is \$L nH.\n<!-- if shown -->\nshown \[\$x\]\n<!-- end -->\n<!-- if hidden -->\nhidden\n<!-- end -->\nend" \
        {L 2.920 shown 1 x 3 hidden 0}
} -result "L is 2.920 nH.\nshown \[3\]\nend"

test report-1.2 {a field that the figures do not give} -body {
    pespiral::dco::fill "L is \$L nH, Q \$Q." {L 2.920}
} -returnCodes error -result {dco: the report's template: can't read "Q": no such variable}

test report-1.3 {a block without a field of its name} -body {
    pespiral::dco::fill "<!-- if shown -->\nshown\n<!-- end -->" {}
} -returnCodes error -result "dco: the report has no field shown for its block"

test report-1.4 {a block that is not closed} -body {
    pespiral::dco::fill "<!-- if shown -->\nshown" {shown 1}
} -returnCodes error -result "dco: the report's block shown is not closed"

test report-1.5 {a block opened inside another} -body {
    pespiral::dco::fill "<!-- if a -->\n<!-- if b -->\n<!-- end -->" {a 1 b 1}
} -returnCodes error -result "dco: the report's block b opens inside block a"

test report-1.6 {an end without a block} -body {
    pespiral::dco::fill "text\n<!-- end -->" {}
} -returnCodes error -result "dco: the report closes a block that it did not open"

cleanupTests
