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
# Runs a Magic script of tests/cases/parasitics in an empty run folder, with the environment env (a
# list of NAME=VALUE), and returns the folder
proc magic_run {name script env} {
    set dir [run_folder $name]
    file delete -force $dir
    file mkdir $dir
    set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set here [pwd]
    cd $dir
    set status [catch {exec env {*}$env magic -dnull -noconsole -rcfile $rc \
        [file join $::root tests cases parasitics $script] </dev/null 2>@1} output]
    cd $here
    if {$status} {
        error "magic failed: $output"
    }
    return $dir
}

# The capacitors of an ext2spice netlist as {net net fF}
proc spice_capacitors {path} {
    if {![file exists $path]} {
        error "magic extraction wrote no $path"
    }
    set chan [open $path r]
    set out {}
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
        lappend out [list $a $b [expr {$unit eq "p" ? $value * 1e3 : $value}]]
    }
    close $chan
    if {$out eq {}} {
        error "magic extraction gave no capacitance"
    }
    return $out
}

# Magic extracts the built dco_spiral with its own capacitance rules (extract style ngspice, every
# coupling kept). Returns the capacitance of the winding's nets to VSS, the CT net left out because
# it also holds the centre-tap exit, the sum of the couplings between the nets of the cell, and
# those couplings as {net net fF}.
proc magic_capacitance {} {
    set layout [file join $::root build layout dco_spiral.mag]
    if {![file exists $layout]} {
        error "no built layout at $layout; run make first"
    }
    set dir [magic_run extract extract.tcl [list PESPIRAL_LAYOUT=[file rootname $layout]]]
    set ground 0.0
    set coupling 0.0
    set pairs {}
    foreach capacitor [spice_capacitors [file join $dir extracted.spice]] {
        lassign $capacitor a b value
        if {"VSS" in [list $a $b]} {
            if {"CT" ni [list $a $b]} {
                set ground [expr {$ground + $value}]
            }
        } else {
            set coupling [expr {$coupling + $value}]
            lappend pairs $capacitor
        }
    }
    return [list $ground $coupling $pairs]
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

# The limit of every comparison of the coupling with Magic's
proc within {model magic} {
    return [expr {abs($model / $magic - 1.0) <= 0.25}]
}

# The design's winding and the model's coupling within it
proc dco_coupling {} {
    source [file join $::root design dco_sizes.tcl]
    set geometry [pespiral::geometry::build $spiral $::tech]
    return [list $geometry [pespiral::parasitics::coupling $geometry $::tech]]
}

# The piece of the geometry that a net of Magic's extraction is. Magic names a net without a label
# m<layer>_<x>_<y># by the lower left corner of its first tile on that layer, in its internal unit of
# 5 nm (n for minus); the piece is that of the conductor holding the point just inside the corner.
proc net_piece {name conductors} {
    if {![regexp {^m([45])_(n?[0-9]+)_(n?[0-9]+)#?$} $name -> layer x y]} {
        return $name
    }
    set x [expr {[string map {n -} $x] * 0.005 + 0.0025}]
    set y [expr {[string map {n -} $y] * 0.005 + 0.0025}]
    foreach c $conductors {
        lassign $c on - piece x1 y1 x2 y2
        if {$on eq "met$layer" && $x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
            return $piece
        }
    }
    return $name
}

# Which part of the printout a pair of pieces goes to: small are the markers' bodies and the port
# stubs, and kinds the model's couplings of the pair
proc pair_group {pair kinds small} {
    if {"CT" in $pair} {
        return "with CT (the tap exit, the centre piece)"
    }
    if {[dict exists $kinds overlap]} {
        return "sharing a crossing"
    }
    if {[lindex $pair 0] in $small || [lindex $pair 1] in $small} {
        return "with a marker's body or a port stub"
    }
    return "of neighbouring turns"
}

# Magic reports capacitance only between two different nets, and the res_generic_m5 markers cut the
# winding into nets of their own: P, RP (the marker's body), w1, RX0A, w2, ..., RCP, CT, RCN, ...,
# w6, RN and N, with the centre-tap exit on the CT net. Like is compared with like through the
# pieces of the geometry's records (coupling's pieces): the model's figure is the sum of its
# couplings between stretches of different pieces, which on this winding is the whole of raw_F (no
# two stretches of one piece couple) plus the centre-tap exit's own couplings, tap_F; Magic's is
# the sum of its capacitors between two nets other than VSS. The printout sets the two side by side
# for each group of pairs and each pair of 1 fF or more. Magic's fringe differs from the model's in
# two ways: it takes less than the whole rule from an edge over a conductor that reaches only a
# few um past it (parasitics-4.3), and a share from one that lies beside the edge within its halo,
# which the model leaves out (about 0.07 fF at each marker's body).
test parasitics-4.2 {coupling between the nets of dco_spiral within 25 % of Magic's} -body {
    lassign [magic_capacitance] ground coupling pairs
    lassign [dco_coupling] geometry model
    set conductors [lindex [pespiral::parasitics::conductors $geometry] 0]
    set small {P N}
    foreach record [dict get $geometry records] {
        if {[lrange $record 0 1] eq {seg marker}} {
            lappend small [lindex $record 10]
        }
    }
    set magic {}
    foreach capacitor $pairs {
        lassign $capacitor a b value
        set pair [lsort [list [net_piece $a $conductors] [net_piece $b $conductors]]]
        dict set magic $pair [expr {([dict exists $magic $pair] ? [dict get $magic $pair] : 0.0) + $value}]
    }
    set own 0.0
    set rows {}
    foreach pair [lsort -unique [concat [dict keys $magic] [dict keys [dict get $model pieces]]]] {
        set kinds [expr {[dict exists $model pieces $pair] ? [dict get $model pieces $pair] : {}}]
        set c [expr {[tcl::mathop::+ 0.0 {*}[dict values $kinds]] * 1e15}]
        set m [expr {[dict exists $magic $pair] ? [dict get $magic $pair] : 0.0}]
        set own [expr {$own + $c}]
        dict lappend rows [pair_group $pair $kinds $small] [list $pair $c $m]
    }
    puts [format "coupling: model %.1f fF (raw_F %.1f, tap_F %.1f), Magic %.1f fF, %+.1f %%" $own \
        [expr {[dict get $model raw_F] * 1e15}] [expr {[dict get $model tap_F] * 1e15}] $coupling \
        [expr {($own / $coupling - 1.0) * 100.0}]]
    dict for {group list} $rows {
        set c [tcl::mathop::+ {*}[lmap row $list {lindex $row 1}]]
        set m [tcl::mathop::+ {*}[lmap row $list {lindex $row 2}]]
        puts [format "  pairs %s: model %.2f fF, Magic %.2f fF" $group $c $m]
        foreach row $list {
            lassign $row pair c m
            if {max($c, $m) >= 1.0} {
                puts [format "    %-8s model %6.2f fF, Magic %6.2f fF, %+.1f %%" $pair $c $m [expr {($c / $m - 1.0) * 100.0}]]
            }
        }
    }
    within $own $coupling
} -result 1

# The three small geometries of the hand calculations below (tests/cases/parasitics), drawn from
# the model's own conductors by parts.tcl and extracted by Magic, separate the parts: the sidewall
# of met5, that of met4, and the overlap and fringe of one crossing. Magic's sidewall rule is the
# model's, the kit's figure over separation plus offset, once for each facing pair. Its fringe
# takes 2/pi atan(0.02 x 68.33 d) of the rule for a conductor that reaches d um past the edge (d at
# most its halo of 8 um), 0.942 at this crossing, where the model takes the whole rule.
test parasitics-4.3 {each part of the coupling within 25 % of Magic's on a small geometry} -body {
    set files [lmap name {bars_met5 bars_met4 crossing} {file join $::root tests cases parasitics $name.geo}]
    set dir [magic_run parts parts.tcl [list PESPIRAL_LIB=[file join $::root lib pespiral] PESPIRAL_PARTS=$files]]
    set out {}
    foreach path $files {
        set name [file rootname [file tail $path]]
        set magic 0.0
        foreach capacitor [spice_capacitors [file join $dir $name.spice]] {
            if {[lsort [lrange $capacitor 0 1]] eq {A B}} {
                set magic [expr {$magic + [lindex $capacitor 2]}]
            }
        }
        set model [expr {[dict get [pespiral::parasitics::coupling [pespiral::geometry::read $path] $::tech] raw_F] * 1e15}]
        puts [format "%s: model %.4f fF, Magic %.4f fF, %+.2f %%" $name $model $magic [expr {($model / $magic - 1.0) * 100.0}]]
        lappend out [within $model $magic]
    }
    return $out
} -result {1 1 1}

# HAND CALCULATIONS OF THE COUPLING
# Figures of coupling in fF to 4 decimals
proc coupled {geometry keys {tech ""}} {
    set figures [pespiral::parasitics::coupling $geometry [expr {$tech eq "" ? $::tech : $tech}]]
    return [lmap key $keys {format %.4f [expr {[dict get $figures $key] * 1e15}]}]
}
proc part {name} {
    return [pespiral::geometry::read [file join $::root tests cases parasitics $name.geo]]
}
# Two bars of a layer 100 um long and 14 um wide, gap um apart, pieces A and B, a port at each end
proc bars {layer gap} {
    set y [format %.3f [expr {14.0 + $gap}]]
    return [dict create params {} records [list \
        [list seg wire $layer 14.000 0.000 0.000 100.000 0.000 +x 0 A] \
        [list seg wire $layer 14.000 0.000 $y 100.000 $y +x 0 B] \
        [list port A $layer 0.000 0.000] [list port A $layer 100.000 0.000] \
        [list port B $layer 0.000 $y] [list port B $layer 100.000 $y]]]
}

# Two met5 bars 100 um long 2 um apart (bars_met5.geo), pieces A and B of a path A then B of
# 200 um. The kit's met5 sidewall, 155 aF / (2 + 0.5 um) a um, over the 100 um that they face gives
# 6200 aF. At the middle of that stretch (x = 50) A lies at 50 / 200 = 0.25 of the path and B at
# 150 / 200 = 0.75, so across_F is 6200 x 0.5^2 = 1550 aF.
test parasitics-6.1 {sidewall of two met5 bars against a hand calculation} -body {
    coupled [part bars_met5] {sidewall_met5_F raw_F across_F}
} -result {6.2000 6.2000 1.5500}

# The same in met4 (bars_met4.geo): 94 aF / (2 + 0.57 um) x 100 um = 3657.59 aF, across a quarter
test parasitics-6.2 {sidewall of two met4 bars against a hand calculation} -body {
    coupled [part bars_met4] {sidewall_met4_F raw_F across_F}
} -result {3.6576 3.6576 0.9144}

# Magic looks 8 um from an edge (sidehalo): bars 8 um apart couple with 155 x 100 / 8.5 =
# 1823.53 aF, and just past the halo, at 8.005 um, not at all
test parasitics-6.3 {met5 bars at the side halo and just past it} -body {
    list {*}[coupled [bars met5 8.0] sidewall_met5_F] {*}[coupled [bars met5 8.005] sidewall_met5_F]
} -result {1.8235 0.0000}

# A met5 bar of piece A (0..100 by 0..14 um) across a met4 bar of piece B (43..57 by -50..50 um)
# (crossing.geo), the path A then B of 200 um:
#   overlap 14 x 14 um2 at 68.33 aF/um2                    = 13392.68 aF
#   met5's two edges over met4, 2 x 14 um at 82.82 aF/um   =  2318.96 aF
#   met4's two edges under met5, 2 x 14 um at 46.98 aF/um  =  1315.44 aF
# Across P and N: the overlap at its centre (50, 7), A at 0.25 and B at (100 + 57) / 200 = 0.785;
# met5's edges at y = 14 and 0 (x = 50), B at 0.82 and 0.75; met4's edges at x = 43 and 57
# (y = 7), A at 0.215 and 0.285, B at 0.785. So each layer's fringe is half at 0.57 and half at 0.5.
test parasitics-6.4 {overlap and fringe of one crossing against a hand calculation} -body {
    coupled [part crossing] {overlap_F fringe_met5_F fringe_met4_F raw_F across_F}
} -result [lmap v [list 13392.68 2318.96 1315.44 17027.08 \
    [expr {13392.68 * 0.535 ** 2 + (2318.96 + 1315.44) / 2.0 * (0.57 ** 2 + 0.5 ** 2)}]] {format %.4f [expr {$v / 1000.0}]}]

# At the crossings of the spiral the met4 underpass lies right under the met5 jog, edge on edge: no
# edge lies over or under the other layer beyond it, so the overlap comes alone. 26 x 14 um2 at
# 68.33 aF/um2 = 24872.12 aF, which is also what Magic extracts from these two boxes.
test parasitics-6.5 {met5 right over met4 of another piece: overlap and no fringe} -body {
    coupled [dict create params {} records {
        {seg wire met5 14.000 0.000 7.000 26.000 7.000 +x 0 A} {seg wire met4 14.000 0.000 7.000 26.000 7.000 +x 0 B}
        {port A met5 0.000 7.000} {port A met5 26.000 7.000} {port B met4 0.000 7.000} {port B met4 26.000 7.000}}] \
        {overlap_F fringe_F}
} -result {24.8721 0.0000}

# The crossings' overlap is that of overlaps, where a piece joins its own met4 through a via pad
# and a square spiral's exit passes under its own turns; the centre-tap exit's overlap is that of
# the tap parts of overlaps
test parasitics-6.6 {the overlap as overlaps has it on the first cut, a square spiral and the design} -body {
    source [file join $root tests cases first_cut_sizes.tcl]
    set first $spiral
    source [file join $root design dco_sizes.tcl]
    set out {}
    foreach params [list $first {shape square turns 2.5 outer 200 width 10 spacing 2} $spiral] {
        set geometry [pespiral::geometry::build $params $tech]
        set overlaps [pespiral::parasitics::overlaps $geometry $tech]
        set tap [tcl::mathop::+ 0.0 {*}[lmap item [dict get $overlaps tap] {lindex $item 0}]]
        lappend out [expr {abs([dict get [pespiral::parasitics::coupling $geometry $tech] overlap_F]
            - [dict get $overlaps cs_F]) < 1e-18}] [format %.3f [expr {$tap * 1e15}]] \
            {*}[coupled $geometry {tap_overlap_F}]
    }
    set out
} -result {1 14.759 14.7593 1 0.000 0.0000 1 17.219 17.2192}

# The limit of the comparisons with Magic, 25 %, on either side and just past it
test parasitics-6.7 {the comparison's limit of 25 %} -body {
    lmap ratio {1.2499 1.2501 0.7501 0.7499} {within $ratio 1.0}
} -result {1 0 1 0}

# A cut-down technology file with the lines of the coupling (full.tech) gives the kit's figures
test parasitics-6.8 {the coupling from a cut-down technology file} -body {
    set small [pespiral::tech::load -magic [file join $root tests cases parasitics full.tech]]
    expr {[coupled [part crossing] {raw_F across_F} $small] eq [coupled [part crossing] {raw_F across_F}]
        && [coupled [part bars_met4] {raw_F} $small] eq [coupled [part bars_met4] {raw_F}]}
} -result 1

# BAD INPUT TO THE COUPLING
test parasitics-7.1 {a technology file without met4's sidewall line} -body {
    set small [pespiral::tech::load -magic [file join $root tests cases parasitics no_m4_sidewall.tech]]
    pespiral::parasitics::coupling [part bars_met4] $small
} -returnCodes error -match glob -result "parasitics: no met4 sidewall_aF: the line defaultsidewall allm4 is missing from extract style ngspice of *no_m4_sidewall.tech"

test parasitics-7.2 {a technology file without the lines of the coupling} -body {
    pespiral::parasitics::coupling [part bars_met5] [pespiral::tech::load -magic [file join $root tests cases small.tech]]
} -returnCodes error -match glob -result "parasitics: no met4 sidewall_aF: *small.tech"

test parasitics-7.3 {a strap under no met5 of its piece} -body {
    set geometry [part bars_met5]
    dict lappend geometry records {strap met4 0.000 30.000 10.000 40.000 A}
    pespiral::parasitics::coupling $geometry $tech
} -returnCodes error -result "parasitics: the strap 0.000 30.000 10.000 40.000 of piece 'A' lies under no met5 segment of its piece"

test parasitics-7.4 {a geometry with no path} -body {
    pespiral::parasitics::coupling [dict create params {} records {}] $tech
} -returnCodes error -result "parasitics: the geometry has no path"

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
