lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set built [file join $root build layout dco_spiral.mag]
foreach {name value} {PDK_ROOT /opt/pdk PDK sky130A} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $value
    }
}
set rcfile [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]

# One run folder, outside the repository
close [file tempfile run spacing]
file delete $run
file mkdir $run
set layouts [file join $run layout]

proc contents {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# Returns the exit status of a Magic run, with its log in log. Magic crashes at start-up when
# HOME is not set, so every run is given the run folder as its HOME, and as TMPDIR for the
# scratch folder of the check.
proc magic_run {script log args} {
    set status 0
    if {[catch {
        exec env HOME=$::run TMPDIR=$::run {*}$args \
            magic -dnull -noconsole -rcfile $::rcfile $script < /dev/null >& $log
    } message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return $status
}

# CASES
# small and mid are drawn by magic/spiral.tcl, the cases by tests/cases/spacing/draw.tcl. A
# failure here fails every case that needs them.
proc cases {} {
    if {[info exists ::drawn]} {
        if {$::drawn ne "ok"} {
            error $::drawn
        }
        return $::layouts
    }
    set ::drawn "drawing the cases failed"
    set sizes {small {turns 2 outer 120 width 8 spacing 2} mid {turns 2 outer 140 width 8 spacing 2}}
    dict for {cell params} $sizes {
        set geometry [file join $::run $cell.geo]
        if {[catch {
            exec [info nameofexecutable] [file join $::root bin pespiral] geometry {*}$params -o $geometry
        } message]} {
            set ::drawn "bin/pespiral geometry failed for $cell: $message"
            error $::drawn
        }
        set log [file join $::run $cell.log]
        magic_run [file join $::root magic spiral.tcl] $log \
            PESPIRAL_GEOMETRY=$geometry PESPIRAL_CELL=$cell PESPIRAL_OUT=$::run
        if {![file exists [file join $::layouts $cell.mag]]} {
            set ::drawn "magic did not draw $cell:\n[contents $log]"
            error $::drawn
        }
    }
    set here [pwd]
    cd $::layouts
    try {
        set log [file join $::run draw.log]
        set status [magic_run [file join $::root tests cases spacing draw.tcl] $log \
            PESPIRAL_GEOMETRY=[file join $::run small.geo]]
    } finally {
        cd $here
    }
    if {$status != 0 || ![file exists [file join $::layouts garbled.gds]]} {
        set ::drawn "the case drawer failed with status $status:\n[contents $log]"
        error $::drawn
    }
    set ::drawn ok
    return $::layouts
}

# Runs magic/spacing.tcl on a layout and returns {status findings summary}: the FAIL lines
# without their prefix and the last line, which must be the summary
proc check {path} {
    set log [file join $::run check.log]
    set status [magic_run [file join $::root magic spacing.tcl] $log PESPIRAL_LAYOUT=$path]
    set lines [regexp -all -inline -line {^spacing: .*$} [contents $log]]
    set ::lines $lines
    set findings {}
    foreach line [lrange $lines 0 end-1] {
        if {[string match "spacing: FAIL *" $line]} {
            lappend findings [string range $line 14 end]
        }
    }
    return [list $status $findings [lindex $lines end]]
}

proc case {name} {
    return [file join [cases] $name]
}

# What check returns for a run that ends in summary with the findings given
proc outcome {status summary args} {
    return [list $status $args $summary]
}

# The name the check gives the spiral of the first instance of cell in top, placed at the origin
proc spiral {top cell} {
    return "$top/${cell}_0 ($cell) at 0.000 0.000"
}

# THE BUILT LAYOUT
# The inner radius and outer size that the check must find come from the built geometry file.
# The winding reaches 1 um below the outer turn at the bottom, where the terminal pieces run.
proc built_expectation {} {
    set geometry [pespiral::geometry::read [file join $::root build spiral dco_spiral.geo]]
    set inner [format %.3f [dict get $geometry inner]]
    set half [expr {[dict get $geometry params outer] / 2.0}]
    return [format "spacing: spiral dco_spiral at 0.000 0.000: inner radius %s um, pespiral_inner_um '%s', winding %.3f %.3f %.3f %.3f um" \
        $inner $inner [expr {-$half}] [expr {-$half - 1.0}] $half $half]
}

test spacing-1.1 {built dco_spiral passes with the inner radius of its geometry} -body {
    set before [contents $built]
    set result [check $built]
    puts [join $::lines \n]
    list {*}$result [string equal $before [contents $built]] \
        [lsearch -inline -glob $::lines "spacing: spiral *"] [lsearch -inline -glob $::lines "spacing: ring *"]
} -result [list {*}[outcome 0 {spacing: PASS 1 spiral in dco_spiral, no finding}] 1 [built_expectation] \
    {spacing: ring dco_spiral at 0.000 0.000: tap, li and met1 cut once each, met1 on VSS}]

test spacing-1.2 {a spiral cell drawn from its geometry passes} -body {
    check [case small.mag]
} -result [outcome 0 {spacing: PASS 1 spiral in small, no finding}]

test spacing-1.3 {an instance turned by 90 degrees is found at its place} -body {
    list {*}[check [case rotated.mag]] [lsearch -inline -glob $::lines "spacing: spiral *"]
} -result [list {*}[outcome 0 {spacing: PASS 1 spiral in rotated, no finding}] \
    "spacing: spiral rotated/small_0 (small) at 300.000 100.000: inner radius 42.000 um,\
    pespiral_inner_um '42.000', winding 239.000 40.000 360.000 160.000 um"]

# SPACING
# small is 120 um wide with an inner radius of 42 um, mid 140 um wide with 52 um
test spacing-2.1 {two spirals exactly at the limit pass} -body {
    check [case pair_limit.mag]
} -result [outcome 0 {spacing: PASS 2 spirals in pair_limit, no finding}]

test spacing-2.2 {two spirals 0.01 um under the limit fail} -body {
    check [case pair_under.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 2 spirals in pair_under} \
    "pair [spiral pair_under small] and pair_under/small_1 (small) at 161.990 0.000 are 41.990 um apart,\
    under the larger inner radius 42.000 um"]

test spacing-2.3 {smaller radius first, at the larger radius, passes} -body {
    check [case unequal_small_mid_limit.mag]
} -result [outcome 0 {spacing: PASS 2 spirals in unequal_small_mid_limit, no finding}]

test spacing-2.4 {smaller radius first, 0.01 um under the larger radius, fails} -body {
    check [case unequal_small_mid_under.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 2 spirals in unequal_small_mid_under} \
    "pair [spiral unequal_small_mid_under small] and unequal_small_mid_under/mid_0 (mid) at 181.990 0.000\
    are 51.990 um apart, under the larger inner radius 52.000 um"]

test spacing-2.5 {larger radius first, at the larger radius, passes} -body {
    check [case unequal_mid_small_limit.mag]
} -result [outcome 0 {spacing: PASS 2 spirals in unequal_mid_small_limit, no finding}]

test spacing-2.6 {larger radius first, 0.01 um under the larger radius, fails} -body {
    check [case unequal_mid_small_under.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 2 spirals in unequal_mid_small_under} \
    "pair [spiral unequal_mid_small_under mid] and unequal_mid_small_under/small_0 (small) at 181.990 0.000\
    are 51.990 um apart, under the larger inner radius 52.000 um"]

# GUARD RING
test spacing-3.1 {a spiral without a guard ring fails} -body {
    check [case ring_missing.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in ring_missing} \
    "ring [spiral ring_missing small_noring]: no guard ring (no tap, li or met1 within 42.000 um of the winding)"]

test spacing-3.2 {a closed ring fails in each conductor} -body {
    check [case ring_closed.mag]
} -result [outcome 1 {spacing: FAIL 3 findings, 1 spiral in ring_closed} \
    "ring [spiral ring_closed small_closed]: tap is closed, a shorted turn round the spiral" \
    "ring [spiral ring_closed small_closed]: li is closed, a shorted turn round the spiral" \
    "ring [spiral ring_closed small_closed]: met1 is closed, a shorted turn round the spiral"]

test spacing-3.3 {a ring cut twice fails in each conductor} -body {
    check [case ring_twice.mag]
} -result [outcome 1 {spacing: FAIL 3 findings, 1 spiral in ring_twice} \
    "ring [spiral ring_twice small_twice]: tap is cut 2 times" \
    "ring [spiral ring_twice small_twice]: li is cut 2 times" \
    "ring [spiral ring_twice small_twice]: met1 is cut 2 times"]

test spacing-3.4 {a ring without its right side fails} -body {
    check [case ring_side.mag]
} -result [outcome 1 {spacing: FAIL 3 findings, 1 spiral in ring_side} \
    "ring [spiral ring_side small_side]: tap is missing on the right side" \
    "ring [spiral ring_side small_side]: li is missing on the right side" \
    "ring [spiral ring_side small_side]: met1 is missing on the right side"]

test spacing-3.5 {a ring labelled VDD fails} -body {
    check [case ring_vdd.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in ring_vdd} \
    "ring [spiral ring_vdd small_vdd]: met1 is on VDD, not VSS"]

# PROPERTY
# The drawn inner radius of small is 42 um
test spacing-4.1 {a cell without pespiral_inner_um fails} -body {
    check [case property_missing.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in property_missing} \
    "property [spiral property_missing small_noprop]: cell small_noprop has no pespiral_inner_um"]

test spacing-4.2 {pespiral_inner_um nan fails} -body {
    check [case property_nan.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in property_nan} \
    "property [spiral property_nan small_nan]: pespiral_inner_um of cell small_nan is 'nan',\
    not a positive number of um"]

test spacing-4.3 {pespiral_inner_um 70um fails} -body {
    check [case property_text.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in property_text} \
    "property [spiral property_text small_text]: pespiral_inner_um of cell small_text is '70um',\
    not a positive number of um"]

test spacing-4.4 {pespiral_inner_um inf fails} -body {
    check [case property_inf.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in property_inf} \
    "property [spiral property_inf small_inf]: pespiral_inner_um of cell small_inf is 'inf',\
    not a positive number of um"]

test spacing-4.5 {a negative pespiral_inner_um fails} -body {
    check [case property_negative.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in property_negative} \
    "property [spiral property_negative small_negative]: pespiral_inner_um of cell small_negative is '-42',\
    not a positive number of um"]

test spacing-4.6 {pespiral_inner_um 6 nm over the drawn radius fails} -body {
    check [case property_over.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in property_over} \
    "property [spiral property_over small_over]: pespiral_inner_um of cell small_over is 42.006 um,\
    the drawn inner radius 42.000 um"]

test spacing-4.7 {pespiral_inner_um 6 nm under the drawn radius fails} -body {
    check [case property_under.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in property_under} \
    "property [spiral property_under small_under]: pespiral_inner_um of cell small_under is 41.994 um,\
    the drawn inner radius 42.000 um"]

test spacing-4.8 {pespiral_inner_um 5 nm over the drawn radius passes} -body {
    check [case property_edge.mag]
} -result [outcome 0 {spacing: PASS 1 spiral in property_edge, no finding}]

test spacing-4.9 {a spiral read from GDS is found and fails for want of the property} -body {
    check [case single.gds]
} -result [outcome 1 {spacing: FAIL 1 finding, 1 spiral in single} \
    "property [spiral single small]: cell small has no pespiral_inner_um (GDS carries no property)"]

# INPUT
test spacing-5.1 {a missing layout fails} -body {
    check [file join [cases] no_such_layout.mag]
} -result [outcome 2 {spacing: FAIL the check did not run to its end} \
    "cannot check: [file join $layouts no_such_layout.mag] does not exist"]

test spacing-5.2 {a .mag file cut short fails} -body {
    lassign [check [case garbled.mag]] status findings summary
    list $status [llength $findings] [string match "cannot check: *garbled.mag*" [lindex $findings 0]] $summary
} -result {2 1 1 {spacing: FAIL the check did not run to its end}}

test spacing-5.3 {a GDS file cut short fails} -body {
    lassign [check [case garbled.gds]] status findings summary
    list $status [llength $findings] \
        [string match "cannot check: magic could not read *garbled.gds: *Unexpected EOF*" [lindex $findings 0]] \
        $summary
} -result {2 1 1 {spacing: FAIL the check did not run to its end}}

test spacing-5.4 {a layout without a spiral fails} -body {
    check [case no_spiral.mag]
} -result [outcome 1 {spacing: FAIL 1 finding, 0 spirals in no_spiral} {layout no_spiral: no spiral found}]

test spacing-5.5 {a layout file of another kind fails} -body {
    check [file join $root design dco_sizes.tcl]
} -result [outcome 2 {spacing: FAIL the check did not run to its end} \
    "cannot check: [file join $root design dco_sizes.tcl] is neither a .mag nor a .gds file"]

file delete -force $run
cleanupTests
