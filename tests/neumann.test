lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tests neumann.py]
set cases [file join $root tests cases neumann]
set tech [pespiral::tech::load]

# One scratch folder for this run, outside the repository
close [file tempfile scratch neumann]
file delete $scratch
file mkdir $scratch

# Returns {exit_status stdout stderr} of neumann.py
proc neumann {args} {
    close [file tempfile errors]
    set status 0
    if {[catch {exec python3 $::script {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set chan [open $errors r]
    set message [read $chan]
    close $chan
    file delete $errors
    return [list $status $output $message]
}

# Inductance in nH that neumann.py prints, or an error with what it said
proc neumann_value {args} {
    lassign [neumann {*}$args] status output message
    if {$status != 0 || ![regexp {^L_nH = ([0-9.]+)$} [string trim $output] -> value]} {
        error "neumann.py exited with $status: [string trim $output] [string trim $message]"
    }
    return $value
}

# Deviation of a value from its reference in percent
proc deviation {value reference} {
    return [expr {100.0 * ($value - $reference) / $reference}]
}

proc within {value reference limit} {
    return [expr {abs([deviation $value $reference]) <= $limit}]
}

proc write_geometry {name params} {
    set path [file join $::scratch $name.geo]
    pespiral::geometry::write [pespiral::geometry::build $params $::tech] $path
    return $path
}

# Both methods read the same file; the Neumann figure is the reference
proc compare {name params} {
    set path [write_geometry $name $params]
    set greenhouse [dict get [pespiral::inductance::total [pespiral::geometry::read $path] $::tech] L_nH]
    set reference [neumann_value $path]
    set error [deviation $greenhouse $reference]
    puts [format "%s: Greenhouse %.4f nH, Neumann %.4f nH, error %+.2f %%" $name $greenhouse $reference $error]
    if {![within $greenhouse $reference 3.0]} {
        return [format "error %+.2f %% is over 3 %%" $error]
    }
    return ok
}

# The design's winding with the strap taken out, so that 1.3 and 2.1 stay the bare comparison
proc symmetric_params {} {
    source [file join $::root design dco_sizes.tcl]
    return [dict merge $spiral {strap none}]
}

# The design's winding as drawn, with its strap and shield
proc strapped_params {} {
    source [file join $::root design dco_sizes.tcl]
    return $spiral
}

# GREENHOUSE AGAINST NEUMANN
test neumann-1.1 {square spiral of 3 turns} -body {
    compare square_3 {shape square turns 3 outer 220 width 12 spacing 2}
} -result ok

test neumann-1.2 {square spiral of 2.5 turns} -body {
    compare square_2.5 {shape square turns 2.5 outer 220 width 12 spacing 2}
} -result ok

test neumann-1.3 {centre-tapped symmetric spiral of the DCO sizes} -body {
    compare symmetric [symmetric_params]
} -result ok

test neumann-1.4 {series pair 20 um apart} -body {
    compare pair_20 {shape pair turns 5 outer 256 width 10 spacing 2 distance 20}
} -result ok

test neumann-1.5 {series pair 100 um apart} -body {
    compare pair_100 {shape pair turns 5 outer 256 width 10 spacing 2 distance 100}
} -result ok

# neumann.py splits each strapped stretch between met5 and met4 by their sheets at nom and 27 C
test neumann-1.6 {the design's strapped winding} -body {
    compare strapped [strapped_params]
} -result ok

# CONVERGENCE
test neumann-2.1 {doubled filaments and Gauss points move the symmetric spiral by at most 0.3 %} -body {
    set path [write_geometry symmetric_fine [symmetric_params]]
    set coarse [neumann_value $path]
    set fine [neumann_value $path --across 12 --through 6 --order 16]
    puts [format "symmetric: %.4f nH at 6 x 3 filaments, %.4f nH at 12 x 6, change %+.3f %%" \
        $coarse $fine [deviation $fine $coarse]]
    within $fine $coarse 0.3
} -result 1

test neumann-2.2 {doubled filaments and Gauss points move the strapped winding by at most 0.3 %} -body {
    set path [write_geometry strapped_fine [strapped_params]]
    set coarse [neumann_value $path]
    set fine [neumann_value $path --across 12 --through 6 --order 16]
    puts [format "strapped: %.4f nH at 6 x 3 filaments, %.4f nH at 12 x 6, change %+.3f %%" \
        $coarse $fine [deviation $fine $coarse]]
    within $fine $coarse 0.3
} -result 1

# HAND CALCULATIONS
# Two met5 bars of l = 100 um, width 12, 20 um apart, each a single filament (--across 1
# --through 1). Two filaments of length l at distance d give
#   M(l, d) = 2e-4 * (l asinh(l/d) - sqrt(l^2 + d^2) + d) nH
# and a filament with itself takes d = R = 0.2235 * (12 + 1.26) = 2.963610 um.
#   M(100, R)  = 2e-4 * (100 * 4.212129 - 100.043905 + 2.963610) = 0.0648265 nH
#   M(100, 20) = 2e-4 * (100 * 2.312438 - 101.980390 + 20)       = 0.0298527 nH
#   aiding   L = 2 * 0.0648265 + 2 * 0.0298527 = 0.1893584 nH
#   opposing L = 2 * 0.0648265 - 2 * 0.0298527 = 0.0699477 nH
test neumann-3.1 {two aiding bars against the closed form} -body {
    set value [neumann_value [file join $cases bars_aiding.geo] --across 1 --through 1]
    within $value 0.1893584 0.01
} -result 1

test neumann-3.2 {two opposing bars against the closed form} -body {
    set value [neumann_value [file join $cases bars_opposing.geo] --across 1 --through 1]
    within $value 0.0699477 0.01
} -result 1

# The aiding bars with met4 strapped under both over their whole length, one filament a layer
# and sheets of 0.03 (met5) and 0.06 ohm (met4), so met5 carries a = 2/3 of the current and met4
# b = 1/3. The filaments lie at the middle of each layer, met5 at 5.3711 + 0.63 = 6.0011 um and
# met4 at 4.0211 + 0.4225 = 4.4436 um, so h = 1.5575 um apart, and a met4 filament's own distance
# is R4 = 0.2235 * (12 + 0.845) = 2.870858 um. With D = sqrt(20^2 + h^2) = 20.060553 um,
#   L = 2 a^2 M(l, R) + 2 b^2 M(l, R4) + 4 a b M(l, h) + 2 (a^2 + b^2) M(l, 20) + 4 a b M(l, D)
#   M(100, R4) = 2e-4 * (100 * 4.243913 - 100.041201 + 2.870858) = 0.0654442 nH
#   M(100, h)  = 2e-4 * (100 * 4.855296 - 100.012128 + 1.5575)   = 0.0774150 nH
#   M(100, D)  = 2e-4 * (100 * 2.309474 - 101.992283 + 20.060553) = 0.0298031 nH
#   L = 0.0576236 + 0.0145432 + 0.0688133 + 0.0331697 + 0.0264917 = 0.2006415 nH
test neumann-3.3 {two aiding bars strapped all along against the closed form} -body {
    set value [neumann_value [file join $cases bars_strapped.geo] --across 1 --through 1 \
        --sheet met5=0.03,met4=0.06]
    within $value 0.2006415 0.01
} -result 1

# BAD INPUTS
# Exit status, whether stderr is one line, and that line
proc refused {args} {
    lassign [neumann {*}$args] status output message
    set lines [split [string trim $message] \n]
    return [list [expr {$status != 0}] [llength $lines] [lindex $lines 0]]
}

test neumann-4.1 {missing geometry file} -body {
    refused [file join $cases no_such.geo]
} -match glob -result {1 1 {neumann: cannot read the geometry *no_such.geo: No such file or directory}}

test neumann-4.2 {number with two decimal points} -body {
    refused [file join $cases garbled.geo]
} -match glob -result {1 1 {neumann: *garbled.geo:5: field 6 is not a number: *}}

# The quoted brace would upset a glob match on the whole list, so the line is matched alone
test neumann-4.3 {unbalanced brace in the tool's own garbled case} -body {
    lassign [refused [file join $root tests cases garbled.geo]] failed count line
    list $failed $count [string match "neumann: *garbled.geo:7: field 6 is not a number: *" $line]
} -result {1 1 1}

test neumann-4.4 {wrong title line} -body {
    refused [file join $root tests cases wrong_header.geo]
} -match glob -result {1 1 {neumann: *wrong_header.geo:1: not a pespiral geometry file}}

test neumann-4.5 {layer outside met4 and met5} -body {
    refused [file join $cases unknown_layer.geo]
} -match glob -result {1 1 {neumann: *unknown_layer.geo:5: unknown layer 'met3'}}

test neumann-4.6 {direction against the end points} -body {
    refused [file join $cases wrong_direction.geo]
} -match glob -result {1 1 {neumann: *wrong_direction.geo:5: direction -x does not match the end points}}

test neumann-4.7 {only the centre-tap exit, so no path} -body {
    refused [file join $cases empty_path.geo]
} -match glob -result {1 1 {neumann: *empty_path.geo: no wire or marker segments*}}

test neumann-4.8 {technology file without a met5 height} -body {
    refused --tech [file join $root tests cases no_met5.tech] [file join $cases bars_aiding.geo]
} -match glob -result {1 1 {neumann: *no_met5.tech: no height for allm5 in extract style ngspice}}

test neumann-4.9 {technology file with a garbled met5 height} -body {
    refused --tech [file join $root tests cases garbled.tech] [file join $cases bars_aiding.geo]
} -match glob -result {1 1 {neumann: *garbled.tech: garbled height line: height allm5 5.3711 1.2.6}}

test neumann-4.10 {a kit that is not on the machine} -setup {
    set saved $env(PDK)
    set env(PDK) nokit
} -body {
    refused [file join $cases bars_aiding.geo]
} -cleanup {
    set env(PDK) $saved
} -match glob -result {1 1 {neumann: cannot read the technology file */nokit.tech: *}}

test neumann-4.11 {zero filaments across the width} -body {
    refused --across 0 [file join $cases bars_aiding.geo]
} -result {1 1 {neumann: argument --across: not a positive whole number: '0'}}

test neumann-4.12 {one filament across and through is accepted} -body {
    lindex [neumann --across 1 --through 1 --order 1 [file join $cases bars_aiding.geo]] 0
} -result 0

# SHEETS OF A STRAPPED WINDING
set peec_cases [file join $root tests cases peec]

test neumann-4.13 {a strapped geometry with no met4 sheet given} -body {
    refused [file join $cases bars_strapped.geo] --sheet met5=0.03
} -result {1 1 {neumann: --sheet gives no value for met4}}

test neumann-4.14 {garbled sheet resistance in the kit parameters} -body {
    refused [file join $cases bars_strapped.geo] --models [file join $peec_cases models_garbled]
} -match glob -result {1 1 {neumann: *models_garbled/parameters_res_nom.spice:3: garbled sheet resistance: *0.0.0\}}}

test neumann-4.15 {no met4 sheet resistance in the kit parameters} -body {
    refused [file join $cases bars_strapped.geo] --models [file join $peec_cases models_missing]
} -match glob -result {1 1 {neumann: *models_missing/parameters_res_nom.spice: no sw_sky130_fd_pr__res_generic_m4_rs}}

test neumann-4.16 {no tc2 of met4 in the kit models} -body {
    refused [file join $cases bars_strapped.geo] --at high:27 \
        --models [file join $peec_cases models_missing]
} -match glob -result {1 1 {neumann: *models_missing/models_resistors.spice: no tc2sky130_fd_pr__res_generic_m4}}

# The technology file is given, so that the kit's resistor files are the first to be missed
test neumann-4.17 {resistor files of a kit that is not on the machine} -setup {
    set saved $env(PDK)
    set env(PDK) nokit
} -body {
    refused --tech [file join $env(PDK_ROOT) $saved libs.tech magic $saved.tech] \
        [file join $cases bars_strapped.geo]
} -cleanup {
    set env(PDK) $saved
} -match glob -result {1 1 {neumann: cannot read the resistor parameters */nokit/libs.tech/combined/continuous/parameters_res_nom.spice: *}}

test neumann-4.18 {a bare geometry reads no resistor files} -body {
    neumann_value [file join $cases bars_aiding.geo] --across 1 --through 1 \
        --models [file join $cases no_such_models]
} -result 0.189358

test neumann-4.19 {a sheet of zero is refused} -body {
    refused [file join $cases bars_strapped.geo] --sheet met5=0,met4=0.06
} -result {1 1 {neumann: sheet resistance of met5 is 0 ohm, not positive}}

test neumann-4.20 {a temperature that takes a sheet below zero is refused} -body {
    refused [file join $cases bars_strapped.geo] --at low:-100000
} -match glob -result {1 1 {neumann: sheet resistance of met5 is -* ohm, not positive}}

test neumann-4.21 {--sheet and --at together} -body {
    refused [file join $cases bars_strapped.geo] --sheet met5=0.03,met4=0.06 --at nom:27
} -result {1 1 {neumann: --sheet sets the sheet resistance, so --at has no use}}

test neumann-4.22 {a corner outside the kit's} -body {
    refused [file join $cases bars_strapped.geo] --at typical:27
} -result {1 1 {neumann: argument --at: corner 'typical' is not one of nom, high, low}}

# LIMITS OF THE COMPARISON
test neumann-5.1 {3.01 % above the reference fails} -body {
    within 1.0301 1.0 3.0
} -result 0

test neumann-5.2 {2.99 % above the reference passes} -body {
    within 1.0299 1.0 3.0
} -result 1

test neumann-5.3 {3.01 % below the reference fails} -body {
    within 0.9699 1.0 3.0
} -result 0

test neumann-5.4 {2.99 % below the reference passes} -body {
    within 0.9701 1.0 3.0
} -result 1

test neumann-5.5 {0.31 % off fails the convergence limit} -body {
    list [within 1.0031 1.0 0.3] [within 0.9969 1.0 0.3]
} -result {0 0}

test neumann-5.6 {0.29 % off passes the convergence limit} -body {
    list [within 1.0029 1.0 0.3] [within 0.9971 1.0 0.3]
} -result {1 1}

file delete -force $scratch
cleanupTests
