package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set study [file join [file dirname $here] benches study mirror_mismatch.tcl]

# Rows of the study's table as lists of cells
proc table {output} {
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^\| [0-9]} $line]} {
            lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return $rows
}

# The sampled 3 sigma of every size and corner must lie within the spread that 30 samples allow
# of the figure from the kit's matching constant, which catches a factor of 2 or a sigma taken
# from the wrong column
test study-1.1 {sampled mismatch agrees with the kit constant} -setup {
    set run [file join [temporaryDirectory] mirror_study]
} -body {
    set rows [table [exec [info nameofexecutable] $study $run]]
    set bad {}
    foreach row $rows {
        lassign $row size corner - - - vtail ratio - sampled expected
        set quotient [expr {$sampled / $expected}]
        if {$quotient < 0.65 || $quotient > 1.5} {
            lappend bad "$size $corner $vtail: $sampled against $expected"
        }
    }
    list [llength $rows] $bad
} -cleanup {
    file delete -force $run
} -result {32 {}}

test study-1.2 {a kit that is not on the machine fails} -setup {
    set run [file join [temporaryDirectory] mirror_study_nokit]
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set env(PDK) nokit
} -body {
    catch {exec [info nameofexecutable] $study $run} message
} -cleanup {
    set env(PDK) $saved
    file delete -force $run
} -result 1

# The reference's 7.5-turn example is compared only, so the case holds the run to three rows of
# numbers and the reference's sentence, and leaves the figures to doc/spiral_model.md
test study-2.1 {the 7.5-turn example prints Q for three widths beside the reference} -body {
    set output [exec [info nameofexecutable] [file join [file dirname $here] benches study planar_example.tcl]]
    set rows 0
    foreach line [split $output \n] {
        if {[regexp {^(10|13|20)\s+[0-9]+\s+[0-9.]+\s+[0-9.]+(\s+-?[0-9.]+){6}\s*$} $line]} {
            incr rows
        }
    }
    list $rows [string match "*reference, section 3: at 1 GHz*" $output]
} -result {3 1}

# The expansion step alone, on one three-finger transistor between nets A and B: three fingers,
# two capacitors to VSS and one between A and B
set cost [file join [file dirname $here] benches study extraction_cost.tcl]
set cost_cases [file join $here cases study_cost]

test study-3.1 {a three-finger transistor becomes three fingers with three net capacitors} -setup {
    set expanded [file join [temporaryDirectory] tiny_extracted.spice]
} -body {
    set output [exec [info nameofexecutable] $cost -expand-only \
        -netlist [file join $cost_cases tiny.spice] -o $expanded]
    set channel [open $expanded]
    set text [read $channel]
    close $channel
    list [lindex [regexp -inline -line {^\| tiny, flat \|.*$} $output] 0] \
        [regexp -all -line {^XM1_[123] A B VSS VSS \S+ L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 } $text] \
        [regexp -all -line {^C\S+ \S+ \S+ 1f$} $text]
} -cleanup {
    file delete $expanded
} -result {{| tiny, flat | 1 | 1 | 3 | 2 | 3 |} 3 3}

test study-3.2 {a transistor width that is not a number fails} -setup {
    set expanded [file join [temporaryDirectory] garbled_extracted.spice]
} -body {
    list [catch {exec [info nameofexecutable] $cost -expand-only \
        -netlist [file join $cost_cases garbled.spice] -o $expanded} message] \
        [string match {*garbled.spice:3: W=abc of XM1*} $message]
} -cleanup {
    file delete -force $expanded
} -result {1 1}

# A small run folder whose bank uses a unit of its own and a cell that the core shares: the
# substitution drops the unit alone
set banks [file join [file dirname $here] benches study extracted_banks.tcl]
set banks_cases [file join $here cases extracted_banks]

test study-4.1 {the extracted bank replaces the schematic one and every other subcircuit stays} -setup {
    set work [file join [temporaryDirectory] extracted_banks_small]
} -body {
    set output [exec [info nameofexecutable] $banks -deck-only -cell banks \
        -run [file join $banks_cases run] -extracted [file join $banks_cases banks.spice] -work $work]
    set channel [open [file join $work cells.spice]]
    set text [read $channel]
    close $channel
    list [lindex [regexp -inline -line {^dropped: .*$} $output] 0] \
        [lmap {- name} [regexp -all -inline -line {^\.subckt (\S+)} $text] {set name}] \
        [regexp -all -line {^C0 P N 2.5e-15$} $text] [regexp -all -line {^XU[01] } $text]
} -cleanup {
    file delete -force $work
} -result {{dropped: unit} {shared spare banks core} 1 0}

test study-4.2 {a missing extracted netlist fails} -setup {
    set work [file join [temporaryDirectory] extracted_banks_missing]
} -body {
    list [catch {exec [info nameofexecutable] $banks -deck-only -cell banks \
        -run [file join $banks_cases run] -extracted [file join $banks_cases absent.spice] \
        -work $work} message] [string match {*missing *absent.spice*} $message]
} -cleanup {
    file delete -force $work
} -result {1 1}

test study-4.3 {extracted ports in another order fail} -setup {
    set work [file join [temporaryDirectory] extracted_banks_ports]
} -body {
    list [catch {exec [info nameofexecutable] $banks -deck-only -cell banks \
        -run [file join $banks_cases run] -extracted [file join $banks_cases banks_ports.spice] \
        -work $work} message] [string match {*ports of banks differ*} $message] [file exists $work]
} -cleanup {
    file delete -force $work
} -result {1 1 0}

test study-4.4 {an extracted netlist without the bank fails} -setup {
    set work [file join [temporaryDirectory] extracted_banks_other]
} -body {
    list [catch {exec [info nameofexecutable] $banks -deck-only -cell banks \
        -run [file join $banks_cases run] -extracted [file join $cost_cases tiny.spice] \
        -work $work} message] [string match {*tiny.spice does not define banks*} $message]
} -cleanup {
    file delete -force $work
} -result {1 1}

cleanupTests
