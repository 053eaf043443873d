lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases fingers]

proc slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc merged {name} {
    lassign [pespiral::fingers::merge [slurp [file join $::cases $name.spice]] $name.spice] text before after
    return [list [lsearch -all -inline -regexp [split $text \n] {^X.*fet_}] $before $after]
}

# JOINING
# core.spice: X0, X2 and X3 run OUTP to tail and X1 tail to OUTP (its source area is OUTP's side).
# Mean drain side (0.8 + 0.8 + 0.8 + 0.7) / 4 = 0.775 and perimeter (5.3 * 3 + 5.2) / 4 = 5.275,
# source side (0.4 * 3 + 0.5) / 4 = 0.425 and (2.6 * 3 + 2.7) / 4 = 2.625, four fingers of 5 um.
test fingers-1.1 {fingers of one device join, the swapped ones with their sides exchanged} -body {
    lindex [merged core] 0 0
} -result {X0 OUTP OUTN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.775 pd=5.275 as=0.425 ps=2.625 w=5 l=0.15 m=4 mult=4}

test fingers-1.2 {another gate, another length and another finger width stay apart} -body {
    lmap line [lrange [lindex [merged core] 0] 1 end] {lindex $line 0}
} -result {X4 X5 X7}

test fingers-1.3 {the counts before and after} -body {
    lrange [merged core] 1 2
} -result {7 4}

test fingers-1.4 {capacitors, MIMs and the subcircuit lines are kept as they stand} -body {
    lassign [pespiral::fingers::merge [slurp [file join $cases core.spice]] core.spice] text
    list [lsearch -inline [split $text \n] C0*] [lsearch -inline [split $text \n] X8*] \
        [lsearch -inline [split $text \n] .ends]
} -result {{C0 OUTP tail 1.5e-15} {X8 OUTP bp sky130_fd_pr__cap_mim_m3_1 l=2 w=2} .ends}

# The joined device puts the same mean on each side whichever finger comes first
test fingers-1.5 {the order of the fingers does not change the sums} -body {
    set lines [split [slurp [file join $cases core.spice]] \n]
    set swapped [join [list {*}[lrange $lines 0 1] [lindex $lines 3] [lindex $lines 2] {*}[lrange $lines 4 end]] \n]
    lassign [pespiral::fingers::merge $swapped swapped] text
    lrange [lsearch -inline -regexp [split $text \n] {^X1 }] 1 end
} -result {tail OUTN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.425 pd=2.625 as=0.775 ps=5.275 w=5 l=0.15 m=4 mult=4}

# BAD INPUTS
test fingers-2.1 {a device with m is refused} -body {
    merged multiplied
} -returnCodes error -result {multiplied.spice:2: X0 has m=2; only single fingers are joined}

test fingers-2.5 {a device of several fingers is refused} -body {
    merged nf
} -returnCodes error -result {nf.spice:2: X0 has nf=2; only single fingers are joined}

test fingers-2.2 {a garbled parameter is refused} -body {
    merged garbled
} -returnCodes error -result {garbled.spice:2: garbled device parameter 'l=0.1.5'}

test fingers-2.3 {a device without its drain area is refused} -body {
    merged no_area
} -returnCodes error -result {no_area.spice:2: X0 has no ad}

test fingers-2.4 {the command fails on a missing netlist} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin pespiral] fingers \
        -netlist [file join $cases none.spice] -o [file join [tcltest::temporaryDirectory] out.spice] 2>@1} output]
    list $status [string match "*netlist not found*" $output]
} -result {1 1}

# NAMES FROM THE SCHEMATIC
proc named {} {
    set names [pespiral::fingers::schematic_names [slurp [file join $::cases schematic.spice]] core schematic.spice]
    lassign [pespiral::fingers::merge [slurp [file join $::cases core.spice]] core.spice $names] text
    return [lmap line [lsearch -all -inline -regexp [split $text \n] {^X.*fet_}] {lindex $line 0}]
}

test fingers-3.1 {joined devices take the schematic's names, whatever the case of the nets} -body {
    named
} -result {XMA XMB X5 X7}

test fingers-3.2 {a schematic without the subcircuit fails} -body {
    pespiral::fingers::schematic_names [slurp [file join $cases schematic.spice]] nocell schematic.spice
} -returnCodes error -result {schematic.spice has no subcircuit nocell}

test fingers-3.3 {two schematic devices on the same nets fail} -body {
    pespiral::fingers::schematic_names [slurp [file join $cases twice.spice]] core twice.spice
} -returnCodes error -result {twice.spice:3: XM2 and XM1 are the same device}

cleanupTests
