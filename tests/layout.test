lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach {name value} {PDK_ROOT /opt/pdk PDK sky130A} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $value
    }
}
set rcfile [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]

# One run folder, outside the repository
close [file tempfile run layout]
file delete $run
file mkdir $run

proc contents {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# A copy of the design's sizes with one group's value replaced
proc sizes_with {name group key value} {
    set text [contents [file join $::root design dco_sizes.tcl]]
    set pattern "(dict set $group $key +)\[^ \\n;\]+"
    if {![regsub -line $pattern $text "\\1$value" text]} {
        error "no $group $key in the sizes file"
    }
    set path [file join $::run $name.tcl]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# Draws one unit cell into its own build folder; returns {status mag_written log}. Magic exits 0
# after a script error, so the cell's file decides, as in the Makefile.
proc draw {name sizes cell} {
    set out [file join $::run $name]
    file mkdir $out
    set log [file join $out draw.log]
    catch {
        exec env HOME=$::run PESPIRAL_SIZES=$sizes PESPIRAL_CELL=$cell PESPIRAL_OUT=$out \
            magic -dnull -noconsole -rcfile $::rcfile [file join $::root magic units.tcl] \
            < /dev/null >& $log
    }
    set mag [file join $out layout $cell.mag]
    return [list [file exists $mag] [contents $log]]
}

test layout-1.1 {the fine unit of the design's sizes is drawn with its seven devices} -body {
    lassign [draw design [file join $root design dco_sizes.tcl] dco_unit_fine] written log
    set text [contents [file join $run design layout dco_unit_fine.mag]]
    list $written [regexp -all -line {^use } $text]
} -result {1 7}

test layout-1.2 {a fine MIM under the kit generator's least side stops the drawing} -body {
    lassign [draw small [sizes_with small fine mim 1.9] dco_unit_fine] written log
    list $written [regexp {sky130_fd_pr__cap_mim_m3_1: the kit's generator changed w from 1.9 to 2} $log]
} -result {0 1}

test layout-1.3 {a coarse MIM just at the least side is drawn} -body {
    lassign [draw least [sizes_with least coarse mim 2.0] dco_unit_coarse] written log
    set written
} -result 1

test layout-1.4 {a pull device of another size is refused, because the pull block is drawn for one} -body {
    lassign [draw pull [sizes_with pull fine pull_w 0.5] dco_unit_fine] written log
    list $written [regexp {the pull block is drawn for 0.42 by 1.0 um devices} $log]
} -result {0 1}

test layout-1.5 {a cell that the script does not draw is refused} -body {
    lassign [draw other [file join $root design dco_sizes.tcl] dco_pair] written log
    list $written [regexp {units.tcl draws no cell dco_pair} $log]
} -result {0 1}

test layout-1.6 {a fixed MIM too wide for a 20 um rail is refused} -body {
    lassign [draw wide [sizes_with wide fixed mim 21] dco_fixed] written log
    list $written [regexp {does not fit under a 20 um rail} $log]
} -result {0 1}

test layout-1.7 {a switch finger too short for a via2 on each half of its stripes is refused} -body {
    lassign [draw finger [sizes_with finger fine switch_w 2.0] dco_unit_fine] written log
    list $written [regexp {a switch finger of 1.000 um leaves} $log]
} -result {0 1}

test layout-1.8 {a coarse unit's row is its MIM's side, the plates' 0.2 um past the capm and 1.2 um between plates} -body {
    set rows {}
    foreach mim {5.85 6.05} {
        draw row$mim [sizes_with row$mim coarse mim $mim] dco_unit_coarse
        set layout [pespiral::mag::read [file join $run row$mim layout dco_unit_coarse.mag] layout]
        lassign [dict get $layout scale] a b
        lappend rows [format %.2f [expr {[lindex [dict get $layout fixed] 3] * 0.01 * $a / $b}]]
    }
    set rows
} -result {7.45 7.65}

file delete -force $run
cleanupTests
