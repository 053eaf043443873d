lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases readback]
set built_layout [file join $root build layout dco_spiral.mag]
set built_geometry [file join $root build spiral dco_spiral.geo]
set tech [pespiral::tech::load]

# One scratch folder for this run, outside the repository
close [file tempfile scratch readback]
file delete $scratch
file mkdir $scratch

# Returns {exit_status stdout stderr}, run from the repository root
proc run {args} {
    set here [pwd]
    cd $::root
    close [file tempfile errors]
    set status 0
    if {[catch {exec [info nameofexecutable] bin/pespiral {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set chan [open $errors r]
    set message [read $chan]
    close $chan
    file delete $errors
    cd $here
    return [list $status $output $message]
}

proc contents {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

proc figures {name result} {
    puts [format "%s %.4f nH, model %.4f nH, difference %+.4f %%, segments %d and %d, path %.1f and %.1f um" \
        $name {*}[lmap key {layout_L_nH model_L_nH difference_pct layout_segments model_segments
            layout_path_um model_path_um} {dict get $result $key}]]
}

# DRAWING IN MAGIC
# Runs magic/spiral.tcl as the Makefile does. Magic exits 0 after a script error, so the layout
# is looked for afterwards.
proc draw {geometry folder} {
    file mkdir $folder
    set rcfile [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set log [file join $folder magic.log]
    array set ::env [list PESPIRAL_GEOMETRY $geometry PESPIRAL_CELL dco_spiral PESPIRAL_OUT $folder]
    set start [clock milliseconds]
    try {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $::root magic spiral.tcl] \
            < /dev/null >& $log
    } finally {
        unset ::env(PESPIRAL_GEOMETRY) ::env(PESPIRAL_CELL) ::env(PESPIRAL_OUT)
    }
    puts "magic drew [file tail $folder] in [expr {[clock milliseconds] - $start}] ms"
    set layout [file join $folder layout dco_spiral.mag]
    if {![file exists $layout] || [file size $layout] == 0} {
        error "magic did not write $layout:\n[contents $log]"
    }
    return $layout
}

proc default_sizes {} {
    set spiral {}
    source [file join $::root design dco_sizes.tcl]
    return $spiral
}

# Layout and geometry of the default sizes with some parameters changed
proc changed {name args} {
    if {![info exists ::drawn($name)]} {
        set folder [file join $::scratch $name]
        file mkdir $folder
        set geometry [file join $folder spiral.geo]
        pespiral::geometry::write [pespiral::geometry::build [dict merge [default_sizes] $args] $::tech] $geometry
        set ::drawn($name) [list [draw $geometry $folder] $geometry]
    }
    return $::drawn($name)
}

# The fault patch is applied to a copy of geometry.tcl, which a child interpreter sources over the
# package to write the bridged geometry
proc bridged {} {
    if {![info exists ::drawn(bridged)]} {
        set folder [file join $::scratch bridged]
        file mkdir [file join $folder lib pespiral]
        file copy [file join $::root lib pespiral geometry.tcl] [file join $folder lib pespiral]
        exec patch -N -p1 -d $folder -i [file join $::root tests faults crossing_bridged.patch] < /dev/null
        set geometry [file join $folder spiral.geo]
        set child [interp create]
        try {
            $child eval [list lappend auto_path [file join $::root lib]]
            $child eval {package require pespiral}
            $child eval [list source [file join $folder lib pespiral geometry.tcl]]
            $child eval [list set sizes [default_sizes]]
            $child eval [list set geometry $geometry]
            $child eval {pespiral::geometry::write [pespiral::geometry::build $sizes [pespiral::tech::load]] $geometry}
        } finally {
            interp delete $child
        }
        set ::drawn(bridged) [list [draw $geometry $folder] $geometry]
    }
    return $::drawn(bridged)
}

# THE BUILT LAYOUT AGAINST ITS GEOMETRY
test readback-1.1 {built layout within 1 % of the model} -body {
    set result [pespiral::readback::compare $built_layout $built_geometry $tech]
    puts [format "built layout %.4f nH, model %.4f nH, difference %+.4f %%" \
        [dict get $result layout_L_nH] [dict get $result model_L_nH] [dict get $result difference_pct]]
    expr {abs([pespiral::readback::check [dict get $result layout_L_nH] [dict get $result model_L_nH]]) <= 1.0}
} -result 1

test readback-1.2 {built layout has the segment count of the geometry path} -body {
    set result [pespiral::readback::compare $built_layout $built_geometry $tech]
    set count [dict get $result model_segments]
    list [expr {$count > 0}] [expr {[dict get $result layout_segments] - $count}]
} -result {1 0}

test readback-1.3 {built layout has the path length of the geometry} -body {
    set result [pespiral::readback::compare $built_layout $built_geometry $tech]
    puts [format "path length: layout %.3f um, model %.3f um" \
        [dict get $result layout_path_um] [dict get $result model_path_um]]
    expr {[dict get $result model_path_um] > 0
        && abs([dict get $result layout_path_um] - [dict get $result model_path_um]) < 0.005}
} -result 1

test readback-1.4 {command on the built files} -body {
    lassign [run readback -layout $built_layout -geometry $built_geometry] status output
    list $status [regexp -line {^layout_L_nH\s+[0-9.]+$} $output] \
        [regexp -line {^model_L_nH\s+[0-9.]+$} $output] [regexp -line {^difference_pct\s+-?[0-9.]+$} $output]
} -result {0 1 1 1}

# HAND-DRAWN CASES
# hairpin.mag is in half-lambda units (magscale 1 2). Its rects are split and overlap, a via4 is cut
# out of the metal under and over it, and a dead-end met5 stub hangs off the left side.
test readback-2.1 {hairpin gives the drawn centre lines} -body {
    join [dict get [pespiral::readback::read [file join $cases hairpin.mag] $tech] records] \n
} -result [join {
    {seg wire met5 4.000 2.000 0.000 2.000 10.000 +y - P}
    {seg marker met5 4.000 2.000 10.000 2.000 12.000 +y - R1 P N}
    {seg wire met5 4.000 2.000 12.000 2.000 38.000 +y - N}
    {seg wire met5 4.000 2.000 38.000 28.000 38.000 +x - N}
    {seg wire met5 4.000 28.000 38.000 28.000 18.000 -y - N}
    {via via4 26.500 16.500 29.500 19.500 N}
    {seg wire met4 4.000 28.000 18.000 28.000 0.000 -y - N}
} \n]

test readback-2.2 {hairpin in lambda units without magscale reads the same} -body {
    set lines {}
    foreach line [split [string trimright [contents [file join $cases hairpin.mag]]] \n] {
        if {[string match "magscale *" $line]} {
            continue
        }
        if {[regexp {^(rect|rlabel) } $line]} {
            set line [join [lmap word $line {expr {[string is integer -strict $word] ? $word / 2 : $word}}]]
        }
        lappend lines $line
    }
    set path [file join $scratch hairpin_lambda.mag]
    write_file $path [join $lines \n]\n
    expr {[dict get [pespiral::readback::read $path $tech] records]
        eq [dict get [pespiral::readback::read [file join $cases hairpin.mag] $tech] records]}
} -result 1

# A 4 um wide bar that goes on 2 um wide; the narrow bar's maximal rectangle runs through the wide one
test readback-2.3 {width steps where the drawing steps} -body {
    join [pespiral::geometry::path [pespiral::readback::read [file join $cases step.mag] $tech]] \n
} -result [join {
    {seg wire met5 4.000 0.000 2.000 20.000 2.000 +x - w0}
    {seg wire met5 2.000 20.000 2.000 40.000 2.000 +x - w0}
} \n]

# Two branches join the bottom bar to the top bar; the one 12 um from the terminals must be
# taken over the one 32 um away, whichever side of the cell it is on
test readback-2.4 {the shorter of two routes is taken} -body {
    join [pespiral::geometry::path [pespiral::readback::read [file join $cases loop.mag] $tech]] \n
} -result [join {
    {seg wire met5 4.000 0.000 2.000 12.000 2.000 +x - w0}
    {seg wire met5 4.000 12.000 2.000 12.000 38.000 +y - w0}
    {seg wire met5 4.000 12.000 38.000 0.000 38.000 -x - w0}
} \n]

test readback-2.5 {the shorter of two routes is taken when mirrored} -body {
    set lines {}
    foreach line [split [string trimright [contents [file join $cases loop.mag]]] \n] {
        if {[regexp {^(rect|rlabel) } $line]} {
            set index [expr {[string match rect* $line] ? 1 : 2}]
            set x1 [lindex $line $index]
            set x2 [lindex $line [expr {$index + 2}]]
            set line [lreplace $line $index $index [expr {-$x2}]]
            set line [lreplace $line [expr {$index + 2}] [expr {$index + 2}] [expr {-$x1}]]
        }
        lappend lines $line
    }
    set path [file join $scratch loop_mirrored.mag]
    write_file $path [join $lines \n]\n
    join [pespiral::geometry::path [pespiral::readback::read $path $tech]] \n
} -result [join {
    {seg wire met5 4.000 0.000 2.000 -12.000 2.000 -x - w0}
    {seg wire met5 4.000 -12.000 2.000 -12.000 38.000 +y - w0}
    {seg wire met5 4.000 -12.000 38.000 0.000 38.000 +x - w0}
} \n]

# THE 1 % LIMIT, BOTH SIGNS
test readback-3.1 {layout 0.9999 % over the model passes} -body {
    format %.4f [pespiral::readback::check [expr {2.0 * 1.009999}] 2.0]
} -result 0.9999

test readback-3.2 {layout 1.0001 % over the model fails} -body {
    pespiral::readback::check [expr {2.0 * 1.010001}] 2.0
} -returnCodes error -result "readback: the layout's L 2.0200 nH and the model's L 2.0000 nH differ by +1.0001 %, more than 1 %"

test readback-3.3 {layout 0.9999 % under the model passes} -body {
    format %.4f [pespiral::readback::check [expr {2.0 * (1.0 - 0.009999)}] 2.0]
} -result -0.9999

test readback-3.4 {layout 1.0001 % under the model fails} -body {
    pespiral::readback::check [expr {2.0 * (1.0 - 0.010001)}] 2.0
} -returnCodes error -result "readback: the layout's L 1.9800 nH and the model's L 2.0000 nH differ by -1.0001 %, more than 1 %"

test readback-3.5 {model L of zero is refused} -body {
    pespiral::readback::check 2.0 0.0
} -returnCodes error -match glob -result "readback: the model's L is not a positive number*"

# A LAYOUT THAT DISAGREES WITH THE GEOMETRY
test readback-4.1 {layout drawn at spacing 4 fails against the default geometry} -body {
    lassign [changed spacing4 spacing 4] layout
    set result [pespiral::readback::compare $layout $built_geometry $tech]
    figures "spacing 4 layout" $result
    lassign [run readback -layout $layout -geometry $built_geometry] status output message
    list $status [string match [format "*layout's L %.4f nH and the model's L %.4f nH differ*" \
        [dict get $result layout_L_nH] [dict get $result model_L_nH]] $message]
} -result {1 1}

test readback-4.2 {layout drawn at spacing 4 agrees with its own geometry} -body {
    lassign [changed spacing4 spacing 4] layout geometry
    lassign [run readback -layout $layout -geometry $geometry] status
    set status
} -result 0

# A VIA4 BRIDGING THE OUTER CROSSING
test readback-5.1 {bridged geometry holds one via more than the built one} -body {
    lassign [bridged] layout geometry
    expr {[llength [lsearch -all -index 0 [dict get [pespiral::geometry::read $geometry] records] via]]
        - [llength [lsearch -all -index 0 [dict get [pespiral::geometry::read $built_geometry] records] via]]}
} -result 1

# The via joins the outer turn's met5 to the met4 underpass of the other path, so the route
# leaves the inner turns out and L falls
test readback-5.2 {bridged layout fails on a route shorter than the model} -body {
    lassign [bridged] layout geometry
    set result [pespiral::readback::compare $layout $geometry $tech]
    figures "bridged layout" $result
    lassign [run readback -layout $layout -geometry $geometry] status
    list $status [expr {[dict get $result layout_segments] < [dict get $result model_segments]}]
} -result {1 1}

# BAD INPUT
test readback-6.1 {missing layout} -body {
    pespiral::readback::read [file join $scratch no_such.mag] $tech
} -returnCodes error -match glob -result "readback: layout not found: *no_such.mag"

test readback-6.2 {garbled rect line} -body {
    pespiral::readback::read [file join $cases garbled_rect.mag] $tech
} -returnCodes error -match glob -result "readback: *garbled_rect.mag:14: 4 integers expected: rect 0 2400 800"

test readback-6.3 {layout without a P label} -body {
    pespiral::readback::read [file join $cases no_p_label.mag] $tech
} -returnCodes error -match glob -result "readback: *no_p_label.mag has no label P"

test readback-6.4 {break in the winding} -body {
    pespiral::readback::read [file join $cases broken.mag] $tech
} -returnCodes error -match glob -result "readback: P and N are not connected in *broken.mag"

test readback-6.5 {layout of another technology} -body {
    pespiral::readback::read [file join $cases nokit.mag] $tech
} -returnCodes error -match glob -result "readback: *nokit.mag is drawn in technology 'nokit', the PDK is sky130A"

test readback-6.6 {layout cut short before << end >>} -body {
    set path [file join $scratch cut.mag]
    write_file $path [regsub {<< end >>\s*$} [contents [file join $cases hairpin.mag]] ""]
    pespiral::readback::read $path $tech
} -returnCodes error -match glob -result "readback: *cut.mag: no << end >> line, the file is cut short"

test readback-6.7 {command with a missing layout} -body {
    lassign [run readback -layout [file join $scratch no_such.mag] -geometry $built_geometry] status output message
    list $status [string match "pespiral: readback: layout not found: *" $message]
} -result {1 1}

test readback-6.8 {command without a geometry} -body {
    lassign [run readback -layout $built_layout] status
    set status
} -result 2

file delete -force $scratch
# STRAP AND SHIELD
# The design's winding drawn with met4 strapped under it and the li1 shield: the strap is read back
# apart from the route, and the shield, which is not a conductor of the winding, is left out
proc straps_of {geometry} {
    return [lmap r [dict get $geometry records] {expr {[lindex $r 0] eq "strap" ? [lrange $r 2 5] : [continue]}}]
}

test readback-7.1 {strapped and shielded layout within 1 % of the model, with the path's length} -body {
    lassign [changed covered strap met4 shield li1] layout geometry
    set result [pespiral::readback::compare $layout $geometry $tech]
    figures covered $result
    list [expr {abs([dict get $result difference_pct]) <= 1.0}] \
        [expr {[dict get $result layout_segments] - [dict get $result model_segments]}] \
        [expr {abs([dict get $result layout_path_um] - [dict get $result model_path_um]) < 0.005}]
} -result {1 0 1}

test readback-7.2 {the strap read back has the geometry's area and strapped length} -body {
    lassign [changed covered strap met4 shield li1] layout geometry
    set read_back [pespiral::readback::read $layout $tech]
    set written [pespiral::geometry::read $geometry]
    set out {}
    foreach g [list $read_back $written] {
        set boxes [straps_of $g]
        lassign [pespiral::quality::strapping $g [pespiral::geometry::path $g]] - strapped
        set length 0.0
        foreach r $strapped {
            lassign [lrange $r 4 7] x1 y1 x2 y2
            set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
        }
        lappend out [format %.3f [pespiral::parasitics::overlap $boxes $boxes {}]] [format %.3f $length]
    }
    puts "strap area and strapped length: layout [lrange $out 0 1], geometry [lrange $out 2 3]"
    list [expr {[lindex $out 0] eq [lindex $out 2]}] [expr {[lindex $out 1] eq [lindex $out 3]}] \
        [expr {[lindex $out 0] > 0}]
} -result {1 1 1}

test readback-7.3 {the built layout reads back as many strap pieces as its geometry has} -body {
    llength [straps_of [pespiral::readback::read $built_layout $tech]]
} -result [llength [straps_of [pespiral::geometry::read $built_geometry]]]

test readback-7.4 {a layout drawn without a strap reads back none} -body {
    lassign [changed bare strap none shield none] layout geometry
    llength [straps_of [pespiral::readback::read $layout $tech]]
} -result 0

cleanupTests
