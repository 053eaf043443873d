lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set tech [pespiral::tech::load]
set limits [file join $root signoff dco.limits.toml]
set gmid [file join $root build gmid]
set corners [pespiral::corners::read $limits]

proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch near near

# WORST CORNER
test dco-1.1 {the least of unequal corner values, in both orders} -body {
    list [pespiral::dco::worst {{tt 0.9} {ss_hot 0.7} {ff_cold 1.4}} least] \
        [pespiral::dco::worst {{ff_cold 1.4} {ss_hot 0.7} {tt 0.9}} least]
} -result {{ss_hot 0.7} {ss_hot 0.7}}

test dco-1.2 {the greatest of unequal corner values, in both orders} -body {
    list [pespiral::dco::worst {{tt 3.5} {ff_cold 3.9} {ss_hot 3.4}} greatest] \
        [pespiral::dco::worst {{ss_hot 3.4} {ff_cold 3.9} {tt 3.5}} greatest]
} -result {{ff_cold 3.9} {ff_cold 3.9}}

test dco-1.3 {no values to pick from} -body {
    pespiral::dco::worst {} least
} -returnCodes error -result "dco: no values to pick the worst from"

# TANK
# An ideal 3 nH inductor swept every 25 MHz: with 1.5 pF across it resonates at
# 1 / (2 pi sqrt(3e-9 * 1.5e-12)) = 2.37254 GHz
proc ideal_sweep {} {
    lmap f [pespiral::dco::frequencies] {list $f 1e-3 [expr {-1.0 / (2.0 * acos(-1) * $f * 3e-9)}]}
}
test dco-2.1 {resonance on a swept ideal inductor against the hand value} -body {
    pespiral::dco::resonance [ideal_sweep] 1.5e-12
} -match near -result {2.37254e9 0.001}

test dco-2.2 {the capacitance that brings the inductor to a frequency} -body {
    pespiral::dco::capacitance_at [ideal_sweep] 2.37254e9
} -match near -result {1.5e-12 0.002}

test dco-2.3 {a capacitance that resonates outside the sweep} -body {
    pespiral::dco::resonance [ideal_sweep] 1e-15
} -returnCodes error -match glob -result "dco: no resonance with *"

# A fixed 0.5 pF and 100 uS, LSB units of 30 fF on and 10 fF off (4 and 1 uS), fine units of 3 and
# 1 fF (0.5 and 0.2 uS). Code 0 with 16 fine units on: 500 + 31 * 10 + 16 * 3 + 16 * 1 = 874 fF and
# 100 + 31 + 8 + 3.2 = 142.2 uS. Code 31: 500 + 930 + 64 = 1494 fF, 235.2 uS. Code 5 (units 1 and 4
# on) with no fine unit on: 500 + 5 * 30 + 26 * 10 + 32 * 1 = 942 fF, 152.4 uS.
set synthetic [dict create sweep [ideal_sweep] coarse {30e-15 4e-6 10e-15 1e-6} fine_unit {3e-15 0.5e-6 1e-15 0.2e-6} \
    c_fix 0.5e-12 g_fix 1e-4]
test dco-2.4 {the bank's capacitance and conductance at three codes} -body {
    lmap point {{0 16} {31 16} {5 0}} {
        lassign [pespiral::dco::tank $synthetic {*}$point] c g
        list [format %.1f [expr {$c * 1e15}]] [format %.1f [expr {$g * 1e6}]]
    }
} -result {{874.0 142.2} {1494.0 235.2} {942.0 152.4}}

# Frequency falls as code and fine count rise, so every coarse and fine step lowers it. The top is
# 874 fF on 3 nH: 1 / (2 pi sqrt(3e-9 * 874e-15)) = 3.1082 GHz
test dco-2.5 {band of the synthetic tank: top, bottom and the sense of the steps} -body {
    set band [pespiral::dco::band $synthetic]
    list [expr {[dict get $band fmax] > [dict get $band fmin]}] [expr {[dict get $band step_min] > 0}] \
        [format %.4f [expr {[dict get $band fmax] / 1e9}]]
} -result {1 1 3.1082}

# HAND CALCULATION AT ONE OPERATING POINT
# The committed pair at ss_hot and its tail, on a tank of 160 ohm (6.25 mS). From the gm/ID table at
# the pair's current density: gm = gm/ID * ID and gds = gm / (gm/gds), so the loop gain is
# (gm - gds) / 2 / 6.25 mS. The pair's transistor-level gm sits lower than the table's because its
# source rises to the tail node (body effect), so they agree within 15 %.
proc committed {} {
    source [file join $::root design dco_sizes.tcl]
    return [list $pair $tail]
}
test dco-3.1 {loop gain at ss_hot by hand from the table against the sizing's transistor figures} -body {
    lassign [committed] pair tail
    set ss [pespiral::dco::corner $corners ss_hot]
    set current [dict get $tail current]
    set w [dict get $pair w]
    set table [pespiral::gmid::load $gmid nfet_01v8_lvt ss 125]
    set gm_id [pespiral::gmid::gm_id_for $table 0.15 0.6 [expr {$current / 2.0 / $w}]]
    set gm [expr {$gm_id * $current / 2.0}]
    set vgs [pespiral::gmid::vgs_for $table 0.15 0.6 $gm_id]
    set gds [expr {$gm / [dict get [pespiral::gmid::at $table 0.15 0.6 $vgs] gm_gds]}]
    set hand [expr {($gm - $gds) / 2.0 / 6.25e-3}]
    set figures [lindex [pespiral::dco::pair_ac $tech $ss [list [list $w $current]] 2.3e9 [run_folder pair]] 0]
    set sized [pespiral::dco::loop_gain $figures 6.25e-3]
    puts [format "loop gain at ss_hot on 160 ohm: hand %.3f (gm/ID %.2f), sizing %.3f" $hand $gm_id $sized]
    expr {abs($sized / $hand - 1.0) < 0.15}
} -result 1

# (4 / pi) I R is the swing of a pair that switches fully, so the core's transient must not exceed
# it, and a pair that switches at all gives more than 0.7 of it. R is the sizing's tank resistance at
# the bottom of the band at ss_hot, I the tail current that the run reads.
proc committed_sizes {} {
    source [file join $::root design dco_sizes.tcl]
    return [dict create pair_w [dict get $pair w] en [list [dict get $tail enable_w] [dict get $tail enable_nf]] \
        coarse [list [dict get $coarse mim] [dict get $coarse switch_w]] \
        fine [list [dict get $fine mim] [dict get $fine switch_w]] fixed [dict get $fixed mim]]
}

proc core_runs {counts} {
    source [file join $::root design dco_sizes.tcl]
    set model [pespiral::quality::prepare [pespiral::geometry::build $spiral $::tech] $::tech]
    set tech [dict merge $::tech [dict create mim [pespiral::tech::mim_sides]]]
    return [pespiral::dco::core_swing $model $tech [pespiral::dco::corner $::corners ss_hot] [committed_sizes] \
        $counts 31 32 32e-9 10e-9 [run_folder core_[join $counts _]]]
}

proc tank_r {} {
    set chan [open [file join $::root design sizing.md] r]
    set text [read $chan]
    close $chan
    if {![regexp -line {^\| tank R, differential \|[^|]*\| ([0-9.]+) ss_hot} $text -> r]} {
        error "design/sizing.md gives no tank R at ss_hot"
    }
    return $r
}

test dco-3.2 {the core's swing at ss_hot against (4 / pi) I R} -body {
    source [file join $::root design dco_sizes.tcl]
    set run [lindex [core_runs [list [dict get $tail copies]]] 0]
    set hand [expr {4.0 / acos(-1) * [dict get $run current] * [tank_r]}]
    puts [format "swing at ss_hot: core %.3f Vpp, (4 / pi) I R %.3f Vpp at %.3f mA" [dict get $run swing] $hand \
        [expr {[dict get $run current] * 1e3}]]
    set ratio [expr {[dict get $run swing] / $hand}]
    list [expr {$ratio > 0.7}] [expr {$ratio <= 1.0}]
} -result {1 1}

test dco-3.5 {more tail units give more current and more swing, the counts given in falling order} -body {
    source [file join $::root design dco_sizes.tcl]
    set copies [dict get $tail copies]
    lassign [core_runs [list [expr {$copies + 6}] [expr {$copies - 6}]]] more fewer
    list [expr {[dict get $more copies] - [dict get $fewer copies]}] \
        [expr {[dict get $more current] > [dict get $fewer current]}] \
        [expr {[dict get $more swing] > [dict get $fewer swing]}] \
        [expr {[dict get $more supply] > [dict get $more current]}]
} -result {12 1 1 1}

# TAIL SEARCH
# A stand-in core whose swing grows by a fixed step a tail unit up to a ceiling and whose tail is
# 46 uA a unit, so that the search runs without ngspice. The counts that it was given are kept in
# order.
proc stand_in {swing_per_unit {ceiling 10.0}} {
    set ::given {}
    rename pespiral::dco::core_swing real_core_swing
    proc pespiral::dco::core_swing {model tech corner sizes counts code fine stop window dir} [string map [list @ $swing_per_unit % $ceiling] {
        lappend ::given $counts
        lmap copies $counts {dict create copies $copies swing [expr {min(%, @ * $copies)}] current [expr {46e-6 * $copies}]}
    }]
}

proc real_core {} {
    rename pespiral::dco::core_swing {}
    rename real_core_swing pespiral::dco::core_swing
}

test dco-3.6 {the tail search interpolates inside its first spread} -setup {
    stand_in 0.01
} -body {
    lassign [pespiral::dco::tail_for_swing {} {} {} {} 3.0e-3 0.62 [run_folder search]] current copies
    list [format %.4e $current] [format %.1f $copies] $::given
} -cleanup {
    real_core
} -result {2.8520e-03 62.0 {{54 60 66}}}

test dco-3.7 {a target under the spread moves the centre down once} -setup {
    stand_in 0.01
} -body {
    lassign [pespiral::dco::tail_for_swing {} {} {} {} 3.0e-3 0.45 [run_folder search]] current copies
    list [format %.1f $copies] $::given
} -cleanup {
    real_core
} -result {45.0 {{54 60 66} {41 45 50}}}

test dco-3.8 {a target over the spread moves the centre up once} -setup {
    stand_in 0.01
} -body {
    lassign [pespiral::dco::tail_for_swing {} {} {} {} 3.0e-3 0.80 [run_folder search]] current copies
    list [format %.1f $copies] $::given
} -cleanup {
    real_core
} -result {80.0 {{54 60 66} {72 80 88}}}

test dco-3.9 {a core that does not oscillate fails} -setup {
    stand_in 0.0
} -body {
    pespiral::dco::tail_for_swing {} {} {} {} 3.0e-3 0.66 [run_folder search]
} -cleanup {
    real_core
} -returnCodes error -result {dco: the core does not oscillate with 66 tail units}

test dco-3.10 {a swing that stays under the target after three spreads fails} -setup {
    stand_in 0.01 0.5
} -body {
    pespiral::dco::tail_for_swing {} {} {} {} 3.0e-3 0.66 [run_folder search]
} -cleanup {
    real_core
} -returnCodes error -match glob -result {dco: no count of tail units from * gives 0.660 Vpp}

# REPLICA
# Tcl divides integers as integers, and a sizes file writes a whole width without a point
test dco-3.3 {the replica of a 280 um switch over 79 copies, given as integers} -body {
    pespiral::dco::replica_width 280 79
} -result 3.54

test dco-3.4 {a replica no narrower than the pull devices} -body {
    pespiral::dco::replica_width 28.0 79
} -result 0.42

# BAD INPUT
test dco-4.1 {a sizing without gm/ID tables} -body {
    pespiral::dco::size $limits [file join $root build no_gmid] $tech {} {{3} {12} {240}} [run_folder none]
} -returnCodes error -match glob -result "gmid: *"

test dco-4.2 {a specification without the swing row} -body {
    set rows [pespiral::corners::specs $limits]
    pespiral::dco::targets [dict remove $rows swing]
} -returnCodes error -result "corners: the specification has no min of swing"

test dco-4.3 {a corner that the specification does not have} -body {
    pespiral::dco::corner $corners slow_cold
} -returnCodes error -result "dco: no corner named slow_cold in the specification"

# UNITS AT THE LEAST MIM SIDE
# A 3.2 fF step at ss_hot would take a fine unit of about 1.9 um at the Q rule's switch. The kit's
# generator draws nothing under 2 um, so the unit keeps 2 um and widens its switch instead.
proc least_setup {least} {
    set unit_tech $::tech
    dict set unit_tech mim [dict create least $least most 30.0]
    set ss [pespiral::dco::corner $::corners ss_hot]
    lassign [lindex [pespiral::dco::units $unit_tech $ss {{6.0 60.0}} 2.5e9 [run_folder reference]] 0] c_on g_on
    set reference [list 6.0 60.0 $c_on [expr {2.0 * acos(-1) * 2.5e9 * $c_on / $g_on}]]
    return [list $unit_tech $ss $reference]
}

test dco-6.1 {a fine unit that would need a MIM under the least side keeps the least side} -body {
    lassign [least_setup 2.0] unit_tech ss reference
    lassign [pespiral::dco::pick_unit $unit_tech $ss $reference 3.2e-15 step fine [run_folder least]] side width figures
    lassign $figures c_on - c_off
    set step [expr {$c_on - $c_off}]
    puts [format "least-side fine unit: %s um with a %s um switch, step %.4f fF" $side $width [expr {$step * 1e15}]]
    list $side [expr {$width > [pespiral::dco::switch_width $reference 2.0]}] [expr {$step <= 3.2e-15}] \
        [expr {$step >= 0.98 * 3.2e-15}]
} -result {2.0 1 1 1}

test dco-6.2 {a least side of 2.5 um is kept as well} -body {
    lassign [least_setup 2.5] unit_tech ss reference
    lindex [pespiral::dco::pick_unit $unit_tech $ss $reference 3.2e-15 step fine [run_folder least25]] 0
} -result 2.5

test dco-6.3 {a step that no switch brings down at the least side} -body {
    lassign [least_setup 2.0] unit_tech ss reference
    pespiral::dco::pick_unit $unit_tech $ss $reference 1e-15 step fine [run_folder least_none]
} -returnCodes error -match glob -result "dco: no fine unit at the kit's least MIM side of 2 um brings the step down to 1 fF; *"

test dco-6.4 {a unit picked without the kit's MIM sides} -body {
    pespiral::dco::pick_unit $tech [pespiral::dco::corner $corners ss_hot] {6.0 60.0 4.3e-14 48.0} 3.2e-15 \
        step fine [run_folder no_sides]
} -returnCodes error -result "dco: the tech figures hold no least MIM side; the sizing reads it from the kit's generator"

# RAILS
# 100 um of a 20 um met4 rail is 5 squares: at tt 5 * 0.046 * (1 + 3.424e-3 * (27 - 30)
# - 7.739e-7 * 9) = 0.22764 ohm before the skin factor of 0.845 um met4, which adds under 0.02 % at
# 2.4 GHz. At ss_hot 5 * 0.053 * (1 + 3.424e-3 * 95 - 7.739e-7 * 9025) = 0.34935 ohm.
test dco-7.1 {one tank rail at tt and ss_hot against the hand values} -body {
    list [format %.4f [pespiral::dco::rail $tech [pespiral::dco::corner $corners tt] 2.4e9]] \
        [format %.4f [pespiral::dco::rail $tech [pespiral::dco::corner $corners ss_hot] 2.4e9]]
} -result {0.2277 0.3494}

# THE COMMITTED SIZES
# The sizing is a fixed sequence of ngspice runs, so a run now must write the committed files again.
# It keeps the winding, as make size does.
test dco-5.1 {the sizing run again writes the committed sizes and report} -body {
    set out [run_folder size]
    file mkdir $out
    set status [catch {exec [info nameofexecutable] [file join $root bin pespiral] size -limits $limits -gmid $gmid \
        -sizes [file join $root design dco_sizes.tcl] -crossings [file join $root signoff crossings.toml] -winding keep \
        -o [file join $out sizes.tcl] -report [file join $out sizing.md] \
        -work [file join $out work] 2>@1} output]
    set same {}
    foreach {made committed} [list sizes.tcl design/dco_sizes.tcl sizing.md design/sizing.md] {
        set chan [open [file join $out $made] r]
        set a [read $chan]
        close $chan
        set chan [open [file join $root $committed] r]
        set b [read $chan]
        close $chan
        lappend same [expr {$a eq $b}]
    }
    list $status {*}$same
} -result {0 1 1}

remove_run_folders
cleanupTests
