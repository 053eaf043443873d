lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]
set tech [pespiral::tech::load]

proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch near near

# One square turn, outer 120 um, 10 um wide: a 10 um lead and sides of 110, 110, 110 and 98 um on
# met5 (438 um), and a 15 um met4 exit. No two runs lie within 5.4 um of each other, so every
# long edge is exposed.
proc loop {} {
    return [pespiral::geometry::build {shape square turns 1 outer 120 width 10 spacing 2} $::tech]
}
proc loop_substrate {} {
    set path [pespiral::geometry::path [loop]]
    return [pespiral::parasitics::substrate $path $path $::tech]
}

# HAND CALCULATIONS ON THE SINGLE TURN
# met5 area 4380 um2 at 6.32 aF/um2        = 27681.6 aF
# met5 edges 2 * 438 um at 38.85 aF/um     = 34032.6 aF
# met4 area 150 um2 at 8.42 aF/um2         =  1263.0 aF
# met4 edges 2 * 15 um at 36.68 aF/um      =  1100.4 aF
# Cox                                      = 64077.6 aF = 64.078 fF
test parasitics-1.1 {Cox of the single-turn loop against a hand calculation} -body {
    expr {[dict get [loop_substrate] cox_F] * 1e15}
} -match near -result {64.078 0.005}

# Csub = A eps_si / depth = 4530e-12 m2 * 11.9 * 8.8542e-12 F/m / 50e-6 m = 9.546 fF
test parasitics-1.2 {Csub of the single-turn loop against a hand calculation} -body {
    expr {[dict get [loop_substrate] csub_F] * 1e15}
} -match near -result {9.546 0.005}

# Rsub = rho depth / A = 0.1 ohm m * 50e-6 m / 4530e-12 m2 = 1103.75 ohm
test parasitics-1.3 {Rsub of the single-turn loop against a hand calculation} -body {
    dict get [loop_substrate] rsub_ohm
} -match near -result {1103.75 0.005}

# At each crossing of the DCO spiral the 12 um met4 underpass lies under the met5 jog of the
# other path over one pitch and a width (14 + 12 um), the via pads aside: 312 um2. Two crossings
# at 68.33 aF/um2 give 42.638 fF, where equation 4's n w^2 would give 19.7 fF.
test parasitics-1.4 {Cs of the DCO spiral against a hand calculation} -body {
    source [file join $root tests cases first_cut_sizes.tcl]
    set geometry [pespiral::geometry::build $spiral $tech]
    expr {[dict get [pespiral::parasitics::overlaps $geometry $tech] cs_F] * 1e15}
} -match near -result {42.638 0.005}

# The centre-tap exit, 6 um wide, passes under the 12 um bottom side of each of the three turns
test parasitics-1.5 {overlap of the centre-tap exit under the DCO spiral} -body {
    source [file join $root tests cases first_cut_sizes.tcl]
    set geometry [pespiral::geometry::build $spiral $tech]
    set parts [dict get [pespiral::parasitics::overlaps $geometry $tech] tap]
    list [llength $parts] [format %.3f [expr {[lindex $parts 0 0] * 1e15}]]
} -result {3 4.920}

# OVERLAP AND EDGES
test parasitics-2.1 {overlap of two boxes less a cut} -body {
    pespiral::parasitics::overlap {{0 0 10 10}} {{5 5 20 20}} {{6 6 7 7}}
} -result 24.0

test parasitics-2.2 {overlap counts a doubly covered area once} -body {
    pespiral::parasitics::overlap {{0 0 10 10} {0 0 10 10}} {{0 0 4 10} {2 0 6 10}} {}
} -result 60.0

test parasitics-2.3 {union of unequal intervals in both orders} -body {
    list [pespiral::parasitics::span {{0 10} {5 8} {20 25}}] [pespiral::parasitics::span {{20 25} {5 8} {0 10}}]
} -result {15.0 15.0}

# A 100 um met5 run with a neighbour 5.3 um away (inside the 5.3711 um height) shields one edge
# along their common 60 um; at 5.4 um it does not
proc edge_with_neighbour {gap} {
    set run {seg wire met5 10.000 0.000 0.000 100.000 0.000 +x 0 w1}
    set y [format %.3f [expr {10.0 + $gap}]]
    set other [list seg wire met5 10.000 40.000 $y 100.000 $y +x 1 w1]
    return [pespiral::parasitics::exposed $run [list $run $other] $::tech]
}
test parasitics-2.4 {a neighbour just inside the halo shields the facing edge} -body {
    edge_with_neighbour 5.3
} -result 140.0

test parasitics-2.5 {a neighbour just outside the halo does not} -body {
    edge_with_neighbour 5.4
} -result 200.0

# BAD INPUT
test parasitics-3.1 {negative substrate resistivity} -body {
    set path [pespiral::geometry::path [loop]]
    pespiral::parasitics::substrate $path $path $tech {rho_ohm_cm -10}
} -returnCodes error -result "parasitics: substrate rho must be positive"

test parasitics-3.2 {a path with no conductor} -body {
    pespiral::parasitics::substrate {} {} $tech
} -returnCodes error -result "parasitics: the path has no conductor area"

# AGAINST MAGIC'S EXTRACTION
# Magic extracts the built dco_spiral with its own capacitance rules (extract style ngspice, every
# coupling kept). Returns the capacitance of the winding's nets to VSS, the CT net left out because
# it also holds the centre-tap exit, and the sum of the couplings between the nets of the cell.
proc magic_capacitance {} {
    set layout [file join $::root build layout dco_spiral.mag]
    if {![file exists $layout]} {
        error "no built layout at $layout; run make first"
    }
    set dir [run_folder extract]
    file delete -force $dir
    file mkdir $dir
    set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set here [pwd]
    cd $dir
    set status [catch {exec env PESPIRAL_LAYOUT=[file rootname $layout] magic -dnull -noconsole \
        -rcfile $rc [file join $::root tests cases parasitics extract.tcl] </dev/null 2>@1} output]
    cd $here
    set path [file join $dir extracted.spice]
    if {$status || ![file exists $path]} {
        error "magic extraction failed: $output"
    }
    set chan [open $path r]
    set ground 0.0
    set coupling 0.0
    set count 0
    foreach line [split [read $chan] \n] {
        # ext2spice marks nets with no DC path with a trailing $ comment
        regsub {\s*\$.*$} $line {} line
        if {[string index $line 0] ne "C"} {
            continue
        }
        # ext2spice writes a value of 100 fF or more in pF
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fp])$} $line -> a b value unit]} {
            close $chan
            error "unparsed capacitor line in $path: $line"
        }
        set value [expr {$unit eq "p" ? $value * 1e3 : $value}]
        incr count
        if {"VSS" in [list $a $b]} {
            if {"CT" ni [list $a $b]} {
                set ground [expr {$ground + $value}]
            }
        } else {
            set coupling [expr {$coupling + $value}]
        }
    }
    close $chan
    if {$count == 0} {
        error "magic extraction gave no capacitance"
    }
    return [list $ground $coupling]
}

proc dco_model {} {
    source [file join $::root design dco_sizes.tcl]
    return [pespiral::quality::prepare [pespiral::geometry::build $spiral $::tech] $::tech]
}

# The two figures differ by the centre piece of the winding (14 by 12 um, about 2 fF), which
# Magic puts on the CT net
test parasitics-4.1 {Cox of dco_spiral within 10 % of Magic's capacitance of the winding to VSS} -body {
    lassign [magic_capacitance] ground coupling
    set cox [expr {[dict get [dco_model] cox_F] * 1e15}]
    puts [format "Cox: model %.1f fF, Magic %.1f fF, %+.1f %%" $cox $ground [expr {($cox / $ground - 1.0) * 100.0}]]
    expr {abs($cox / $ground - 1.0) <= 0.10}
} -result 1

# The model couples the winding only through Cs at the crossings and the centre-tap exit's
# overlap. Magic also sees the fringe at the crossings and the sidewalls of neighbouring turns.
test parasitics-4.2 {coupling within dco_spiral within 25 % of Magic's} -body {
    lassign [magic_capacitance] ground coupling
    set model [dco_model]
    set own [dict get $model cs_F]
    dict for {side c} [dict get $model halves tap_F] {
        set own [expr {$own + 2.0 * $c}]
    }
    set own [expr {$own * 1e15}]
    puts [format "coupling: model %.1f fF, Magic %.1f fF, %+.1f %%" $own $coupling [expr {($own / $coupling - 1.0) * 100.0}]]
    expr {abs($own / $coupling - 1.0) <= 0.25}
} -result 1

# SHIELD
# One straight met5 segment 100 um long and 10 um wide over an li1 shield of 1.5 um strips and
# 0.5 um gaps. By hand, with the kit's extract figures (met5 over li1 8.03 aF/um2 and 41.15 aF/um
# of edge, met5 to the substrate 6.32 aF/um2): 1000 um2 x (0.75 x 8.03 + 0.25 x 6.32) + 200 um x
# 41.15 = 7602.5 + 8230 = 15832.5 aF. One strip 1.5 um by 120 um of li1 at 12.8 ohm a square adds a
# third of its 1024 ohm, 341.33 ohm.
proc shielded {records} {
    return [dict create params {shield_strip 1.5 shield_gap 0.5} records $records]
}
set bar {seg wire met5 10 0 0 100 0 +x 0 w1}
set strip {shield li1 0 -60 1.5 60}

test parasitics-5.1 {Cox of a segment over the shield against the hand calculation} -body {
    set figures [pespiral::parasitics::shield [shielded [list $bar $strip]] [list $bar] [list $bar] $tech]
    list [format %.4f [expr {[dict get $figures cox_F] * 1e15}]] [dict get $figures csub_F] \
        [format %.2f [dict get $figures rsub_ohm]]
} -result {15.8325 0.0 341.33}

test parasitics-5.2 {half the records take twice the shield's resistance} -body {
    set half {seg wire met5 10 0 0 50 0 +x 0 w1}
    set figures [pespiral::parasitics::shield [shielded [list $bar $strip]] [list $half] [list $bar] $tech]
    format %.2f [dict get $figures rsub_ohm]
} -result 682.67

test parasitics-5.3 {a shielded geometry without strips fails} -body {
    pespiral::parasitics::shield [shielded [list $bar {shield li1 0 -60 2.0 60}]] [list $bar] [list $bar] $tech
} -returnCodes error -result "parasitics: the geometry has no shield strips"

test parasitics-5.4 {a shielded geometry without its strip width fails} -body {
    pespiral::parasitics::shield [dict create params {shield_gap 0.5} records [list $bar $strip]] \
        [list $bar] [list $bar] $tech
} -returnCodes error -result "parasitics: the shielded geometry has no shield_strip"

# A met5 edge over a strap (kind edge) adds its fringe and no area
test parasitics-5.5 {a strapped stretch faces the substrate with met4's area and both layers' edges} -body {
    set under {seg wire met4 10 0 0 100 0 +x 0 w1}
    set edge {seg edge met5 10 0 0 100 0 +x 0 w1}
    set figures [pespiral::parasitics::substrate [list $under $edge] [list $under $edge] $tech]
    format %.4f [expr {[dict get $figures cox_F] * 1e15}]
} -result [format %.4f [expr {(1000 * 8.42 + 200 * 36.68 + 200 * 38.85) * 1e-3}]]

remove_run_folders
cleanupTests
