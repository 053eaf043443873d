lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases centroid]
set magic [file join [pespiral::tech::pdk_dir] magic $::env(PDK).tech]

# Returns {exit_status stdout stderr}, run from the repository root
proc run {args} {
    set here [pwd]
    cd $::root
    close [file tempfile errors]
    set status 0
    if {[catch {exec [info nameofexecutable] bin/pespiral {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        # exec adds a line of its own after the output of a child that failed
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set chan [open $errors r]
    set message [read $chan]
    close $chan
    file delete $errors
    cd $here
    return [list $status $output $message]
}

proc case {name} {
    return [file join $::cases $name]
}

# The command on a case, as {exit_status stdout}
proc centroid {layout sets args} {
    lassign [run centroid -layout [case $layout] -sets [case $sets] {*}$args] status output
    return [list $status $output]
}

# The library's verdicts as {set direction pass ...}
proc verdicts {layout sets axis} {
    set layout [pespiral::centroid::parse [case $layout]]
    set members [pespiral::centroid::members [pespiral::centroid::sets [case $sets]] [dict get $layout instances]]
    set out {}
    foreach row [pespiral::centroid::check $layout $members $axis 1.0] {
        lappend out [dict get $row set] [dict get $row direction] [dict get $row pass]
    }
    return $out
}

# A refused run: non-zero status, no PASS anywhere on stdout, and the message
proc refused {layout sets args} {
    lassign [run centroid -layout $layout -sets $sets {*}$args] status output message
    return [list [expr {$status != 0}] [expr {![string match *PASS* $output]}] [string trim $message]]
}

# UNITS
test centroid-1.1 {a file unit of magscale 1 2 is half the kit's lambda of 0.01 um} -body {
    lassign [pespiral::readback::technology $magic] name lambda
    set unit [pespiral::centroid::unit [pespiral::centroid::parse [case column.mag]] $magic]
    list $name [format %.4f $lambda] [format %.4f $unit]
} -result {sky130A 0.0100 0.0050}

# The kit's 2.4 by 4.6 um capacitor cell is drawn 484 by 918 file units
test centroid-1.2 {a kit cell read with the same units has the size in its name} -body {
    set path [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_pr mag \
        sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield.mag]
    set layout [pespiral::centroid::parse $path]
    set unit [pespiral::centroid::unit $layout $magic]
    lassign [pespiral::centroid::box $layout] x1 y1 x2 y2
    list [format %.2f [expr {($x2 - $x1) * $unit}]] [format %.2f [expr {($y2 - $y1) * $unit}]]
} -result {2.42 4.59}

test centroid-1.3 {a layout of another technology is refused} -body {
    refused [case other_tech.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *other_tech.mag is drawn in technology 'nokit', the PDK is sky130A}}

# PLACEMENT
test centroid-2.1 {centres of a plain, a mirrored and two rotated instances} -body {
    set layout [pespiral::centroid::parse [case turned.mag]]
    lmap name {A M R Q} {pespiral::centroid::centre [dict get $layout instances $name]}
} -result {{100.0 50.0} {500.0 50.0} {150.0 300.0} {250.0 0.0}}

test centroid-2.2 {the box is the union of the rects and the placed instances} -body {
    pespiral::centroid::box [pespiral::centroid::parse [case turned.mag]]
} -result {0 -100 600 500}

test centroid-2.3 {FIXED_BBOX is taken over the drawing} -body {
    list [pespiral::centroid::box [pespiral::centroid::parse [case column.mag]]] \
        [pespiral::centroid::box [pespiral::centroid::parse [case shifted.mag]]]
} -result {{0 0 200 800} {0 0 200 802}}

test centroid-2.4 {the pitch is the least distance between centres of one cell along each direction} -body {
    set grid [pespiral::centroid::parse [case grid.mag]]
    set members [pespiral::centroid::members [pespiral::centroid::sets [case grid.sets]] [dict get $grid instances]]
    list [pespiral::centroid::pitch $grid $members x] [pespiral::centroid::pitch $grid $members y]
} -result {200.0 100.0}

test centroid-2.5 {sets keep the file's order and its glob patterns} -body {
    pespiral::centroid::sets [case turned.sets]
} -result {low {A M} turned {R Q}}

# LIMIT
# column.mag stacks eight units of 0.5 um pitch about y = 2.0 um. The sets of above.sets sit 0.25 um
# above that axis and those of below.sets 0.25 um under it, exactly half a pitch. shifted.mag moves
# the axis up by one file unit (0.005 um) with its FIXED_BBOX.
test centroid-3.1 {offsets of exactly half a pitch pass} -body {
    lassign [centroid column.mag above.sets] status output
    list $status [regexp -all -line {^centroid: \S+ y count \d offset 0\.250 um pitch 0\.500 um limit 0\.250 um PASS$} $output] \
        [lindex [split $output \n] end]
} -result {0 2 {centroid: PASS}}

test centroid-3.2 {exactly half a pitch on the other side passes too} -body {
    verdicts column.mag below.sets y
} -result {lower y 1 spread y 1}

test centroid-3.3 {offsets a bit under half a pitch pass} -body {
    lassign [centroid shifted.mag above.sets] status output
    list $status [regexp -all -line {^centroid: \S+ y count \d offset 0\.245 um .* limit 0\.250 um PASS$} $output] \
        [lindex [split $output \n] end]
} -result {0 2 {centroid: PASS}}

test centroid-3.4 {offsets a bit over half a pitch fail} -body {
    lassign [centroid shifted.mag below.sets] status output
    list $status [regexp -all -line {^centroid: \S+ y count \d offset 0\.255 um .* limit 0\.250 um FAIL$} $output] \
        [lindex [split $output \n] end]
} -result {1 2 {centroid: FAIL (2 sets off the axis)}}

# TWO SETS
# wide (U5 U6) is 1.0 um off the axis and fails, near (U2 U4) is 0.25 um off and passes
foreach {number file} {1 wide_first.sets 2 wide_second.sets} {
    test centroid-4.$number "the failing set is found in $file" -body {
        lassign [centroid column.mag $file] status output
        list $status \
            [regexp -line {^centroid: wide y count 2 offset 1\.000 um pitch 0\.500 um limit 0\.250 um FAIL$} $output] \
            [regexp -line {^centroid: near y count 2 offset 0\.250 um pitch 0\.500 um limit 0\.250 um PASS$} $output] \
            [lindex [split $output \n] end]
    } -result {1 1 1 {centroid: FAIL (1 sets off the axis)}}
}

test centroid-4.3 {the verdicts do not depend on the order of the sets} -body {
    list [verdicts column.mag wide_first.sets y] [verdicts column.mag wide_second.sets y]
} -result {{wide y 0 near y 1} {near y 1 wide y 0}}

# AXES
# grid.mag is three by three units of 1.0 by 0.5 um. left (G01 G02) is 1.0 um left of the vertical
# axis and 0.25 um above the horizontal one. bottom (G10 G20) is 0.5 um right and 0.5 um below.
test centroid-5.1 {the vertical axis alone} -body {
    centroid grid.mag grid.sets -axis x
} -result {1 {centroid: left x count 2 offset 1.000 um pitch 1.000 um limit 0.500 um FAIL
centroid: bottom x count 2 offset 0.500 um pitch 1.000 um limit 0.500 um PASS
centroid: middle x count 1 offset 0.000 um pitch 1.000 um limit 0.500 um PASS
centroid: FAIL (1 sets off the axis)}}

test centroid-5.2 {the horizontal axis alone} -body {
    centroid grid.mag grid.sets -axis y
} -result {1 {centroid: left y count 2 offset 0.250 um pitch 0.500 um limit 0.250 um PASS
centroid: bottom y count 2 offset 0.500 um pitch 0.500 um limit 0.250 um FAIL
centroid: middle y count 1 offset 0.000 um pitch 0.500 um limit 0.250 um PASS
centroid: FAIL (1 sets off the axis)}}

test centroid-5.3 {both axes} -body {
    verdicts grid.mag grid.sets xy
} -result {left x 0 left y 1 bottom x 1 bottom y 0 middle x 1 middle y 1}

test centroid-5.4 {both axes count a set once} -body {
    lassign [centroid grid.mag grid.sets -axis xy] status output
    list $status [llength [split $output \n]] [lindex [split $output \n] end]
} -result {1 7 {centroid: FAIL (2 sets off the axis)}}

test centroid-5.5 {a ring about the centre passes on both axes} -body {
    lassign [centroid grid.mag ring.sets -axis xy] status output
    list $status [regexp -all -line {offset 0\.000 um .* PASS$} $output] [lindex [split $output \n] end]
} -result {0 4 {centroid: PASS}}

test centroid-5.6 {the axis is y unless given} -body {
    expr {[centroid grid.mag grid.sets] eq [centroid grid.mag grid.sets -axis y]}
} -result 1

test centroid-5.7 {an unknown axis is refused} -body {
    refused [case grid.mag] [case grid.sets] -axis z
} -result {1 1 {pespiral: centroid: the axis must be x, y or xy, got 'z'}}

# HAND CALCULATION
# turned.mag places four units of box 0 0 200 100, in file units of 0.005 um. A is not moved, so
# its centre is (100, 50). M is mirrored, x' = 600 - x, so it spans x 400 to 600 and its centre is
# (500, 50). R is turned, x' = y + 100 and y' = 400 - x, so it spans x 100 to 200 and y 200 to 400,
# centre (150, 300). Q is turned the other way, x' = 300 - y and y' = x - 100, so it spans x 200 to
# 300 and y -100 to 100, centre (250, 0). With the rect at 0 450 50 500 the cell's box is
# 0 -100 600 500, so the axes are x = 300 and y = 200.
# Along x the centres 100, 150, 250 and 500 give a pitch of 50 (0.250 um, limit 0.125 um); along y
# the centres 0, 50 and 300 give 50 as well.
# low (A M): x (100 + 500) / 2 = 300, offset 0; y (50 + 50) / 2 = 50, offset 150 = 0.750 um.
# turned (R Q): x (150 + 250) / 2 = 200, offset 100 = 0.500 um; y (300 + 0) / 2 = 150, offset 50
# = 0.250 um, twice the limit.
test centroid-6.1 {a rotated and mirrored case against the hand calculation} -body {
    centroid turned.mag turned.sets -axis xy
} -result {1 {centroid: low x count 2 offset 0.000 um pitch 0.250 um limit 0.125 um PASS
centroid: low y count 2 offset 0.750 um pitch 0.250 um limit 0.125 um FAIL
centroid: turned x count 2 offset 0.500 um pitch 0.250 um limit 0.125 um FAIL
centroid: turned y count 2 offset 0.250 um pitch 0.250 um limit 0.125 um FAIL
centroid: FAIL (2 sets off the axis)}}

# REFUSED INPUTS
test centroid-7.1 {missing layout} -body {
    refused [case no_such.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: layout not found: *no_such.mag}}

test centroid-7.2 {missing set file} -body {
    refused [case column.mag] [case no_such.sets]
} -match glob -result {1 1 {pespiral: centroid: set file not found: *no_such.sets}}

test centroid-7.3 {not a Magic file} -body {
    refused [case not_magic.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *not_magic.mag:1: not a Magic layout}}

test centroid-7.4 {a rect with a non-integer coordinate} -body {
    refused [case bad_rect.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *bad_rect.mag:5: '20.5' is not an integer: rect 0 0 20.5 20}}

test centroid-7.5 {a transform with a non-integer offset} -body {
    refused [case bad_transform.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *bad_transform.mag:6: '12.5' is not an integer: transform 1 0 0 0 1 12.5}}

test centroid-7.6 {a use block without its box, followed by another} -body {
    refused [case no_box.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *no_box.mag:7: the use block of U0 ends without a box line}}

test centroid-7.7 {a file cut short inside a use block} -body {
    refused [case cut.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *cut.mag: the use block of U1 has no box line, the file is cut short}}

test centroid-7.8 {a use block without a transform} -body {
    refused [case no_transform.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *no_transform.mag:6: the use block of U0 has no transform line}}

test centroid-7.9 {an array is refused} -body {
    refused [case array.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *array.mag:5: U0 is an array; arrays are not read*}}

test centroid-7.10 {an unknown line in a use block} -body {
    refused [case stray_use.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *stray_use.mag:6: unknown line in the use block of U0: orientation 90}}

test centroid-7.11 {an unknown line in a rect section} -body {
    refused [case stray_rect.mag] [case centred.sets]
} -match glob -result {1 1 {pespiral: centroid: *stray_rect.mag:6: unknown line: rectangle 0 0 10 10}}

test centroid-7.12 {a set that matches nothing} -body {
    refused [case column.mag] [case nothing.sets]
} -result {1 1 {pespiral: centroid: set ghost matches no instance}}

test centroid-7.13 {an instance in two sets} -body {
    refused [case column.mag] [case twice.sets]
} -result {1 1 {pespiral: centroid: instance U3 is in both set low and set high}}

test centroid-7.14 {a set without a pattern} -body {
    refused [case column.mag] [case bare.sets]
} -match glob -result {1 1 {pespiral: centroid: *bare.sets:2: set lonely has no pattern}}

test centroid-7.15 {a set file of comments only} -body {
    refused [case column.mag] [case empty.sets]
} -match glob -result {1 1 {pespiral: centroid: *empty.sets names no set}}

test centroid-7.16 {one instance in the sets gives no pitch} -body {
    refused [case grid.mag] [case alone.sets]
} -result {1 1 {pespiral: centroid: no pitch along y, since no two instances of one cell in the sets have different y centres}}

test centroid-7.17 {a column gives no pitch across it} -body {
    refused [case column.mag] [case centred.sets] -axis x
} -result {1 1 {pespiral: centroid: no pitch along x, since no two instances of one cell in the sets have different x centres}}

test centroid-7.18 {a command without a set file is a usage error} -body {
    lassign [run centroid -layout [case column.mag]] status output message
    list $status [string match "usage: *pespiral centroid -layout CELL.mag -sets FILE ?-axis x|y|xy?*" $message]
} -result {2 1}

# THE BANK'S SETS
# Bit k of the coarse bank holds the 2^k units XC(2^k - 1) to XC(2^(k + 1) - 2)
test centroid-8.1 {magic/dco_banks.sets takes each coarse unit into its bit} -body {
    set instances {}
    for {set i 0} {$i <= 30} {incr i} {
        dict set instances XC$i {}
    }
    set members [pespiral::centroid::members \
        [pespiral::centroid::sets [file join $root magic dco_banks.sets]] $instances]
    set expected {}
    for {set k 0} {$k <= 4} {incr k} {
        set names {}
        for {set i [expr {(1 << $k) - 1}]} {$i <= (1 << ($k + 1)) - 2} {incr i} {
            lappend names XC$i
        }
        dict set expected bit$k $names
    }
    list [expr {$members eq $expected}] [dict keys $members] [lmap names [dict values $members] {llength $names}]
} -result {1 {bit0 bit1 bit2 bit3 bit4} {1 2 4 8 16}}

cleanupTests
