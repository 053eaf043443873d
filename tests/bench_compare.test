lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set tech [pespiral::tech::load]
set corners [pespiral::corners::read [file join $root signoff dco.limits.toml]]

# A deck as signoff builds it: the title line, the kit at the corner, the built core, the spiral
# model and the rails, then the rest of the deck
proc compose {path name} {
    set corner [pespiral::dco::corner $::corners $name]
    set text [deck_text $path]
    set title [lindex [split $text \n] 0]
    set rest [join [lrange [split $text \n] 1 end] \n]
    set lines [list $title [pespiral::dco::header $::tech $corner] \
        ".param vdd=[dict get $corner vdd]" \
        ".include [file join $::root build netlist dco_core.spice]" \
        ".include [file join $::root build spiral dco_spiral_3port.spice]" \
        ".include [file join $::root build spiral dco_rails.spice]" $rest]
    return [join $lines \n]
}

# Echoed "KIND COARSE FINE MHZ HZ" lines as {KIND,FINE frequency}
proc echoed {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(resonance|oscillation) 16 (\d+) (\d+) (\S+)} $line -> kind fine mhz hz]} {
            dict set found $kind,$fine [expr {$mhz * 1e6 + $hz}]
        }
    }
    foreach key {resonance,15 resonance,16 oscillation,15 oscillation,16} {
        if {![dict exists $found $key]} {
            error "the deck echoed no $key line"
        }
    }
    return $found
}

# A figure that a post script printed as "name = value"
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
        error "no figure $name in: $output"
    }
    return $value
}

# A figure of design/sizing.md's budget table: the first number before the corner's name in the
# row, with or without its unit between
proc budget {quantity name} {
    set pattern "(\[0-9.]+)(?: \[A-Za-z]+)? $name"
    set chan [open [file join $::root design sizing.md] r]
    set text [read $chan]
    close $chan
    foreach line [split $text \n] {
        if {[string match "| $quantity |*" $line]} {
            set cells [split $line |]
            if {[regexp $pattern [lindex $cells 3] -> value]} {
                return $value
            }
        }
    }
    error "design/sizing.md has no $quantity row with a figure at $name"
}

# AC AGAINST TRANSIENT
# The fine step at coarse 16 from the AC resonance and from two transient runs, and the shift of the
# oscillation above the small-signal resonance at fine 16
set compare [run_folder compare]
lassign [pespiral::spice::run [compose [file join $here cases compare step.sp] tt] $compare \
    [pespiral::spice::init $tech]] output
set found [echoed $output]
set step_ac [expr {[dict get $found resonance,15] - [dict get $found resonance,16]}]
set step_tr [expr {[dict get $found oscillation,15] - [dict get $found oscillation,16]}]
set shift [expr {[dict get $found oscillation,16] / [dict get $found resonance,16] - 1.0}]
puts [format "tt, coarse 16: fine step %.4f MHz by AC, %.4f MHz by transient; oscillation %.4f GHz against resonance %.4f GHz, %+.2f %%" \
    [expr {$step_ac / 1e6}] [expr {$step_tr / 1e6}] [expr {[dict get $found oscillation,16] / 1e9}] \
    [expr {[dict get $found resonance,16] / 1e9}] [expr {$shift * 100}]]

test compare-1.1 {the AC fine step is the transient's within 15 %} -body {
    expr {$step_ac > 0 && $step_tr > 0 && abs($step_ac / $step_tr - 1.0) < 0.15}
} -result 1

test compare-1.2 {the oscillation lies 0 to 4 % above the AC resonance} -body {
    expr {$shift > 0.0 && $shift < 0.04}
} -result 1

# LOOP GAIN AGAINST THE SIZING
# The fine bench and its post script at ss_hot, against the sizing's small-signal loop gain there
set fine [run_folder fine]
lassign [pespiral::spice::run [compose [file join $root benches fine.sp] ss_hot] $fine \
    [pespiral::spice::init $tech]] output
set chan [open [file join $fine run.log] w]
puts $chan $output
close $chan
set ::env(SIGNOFF_DIR) $fine
set figures [exec python3 [file join $root benches tuning_post.py] fine]
unset ::env(SIGNOFF_DIR)
set gain [figure $figures loop_gain]
set sized [budget "small-signal loop gain" ss_hot]
puts [format "ss_hot: loop gain %.3f from the fine bench, %.2f in design/sizing.md" $gain $sized]

test compare-2.1 {the fine bench's loop gain at ss_hot is the sizing's within 5 %} -body {
    expr {abs($gain / $sized - 1.0) < 0.05}
} -result 1

# SWING AND CURRENT AGAINST A HAND CALCULATION
# The startup bench at ss_hot. Copy lo sits at coarse 31 and fine 32, where a fully switched pair gives
# (4 / pi) I R across the tank's differential resistance R, and incomplete switching gives less. The
# block draws the tail and the two bias branches of the mirror, stage_fingers times IBIAS each.
set startup [run_folder startup]
lassign [pespiral::spice::run [compose [file join $root benches startup.sp] ss_hot] $startup \
    [pespiral::spice::init $tech]] output
set ::env(SIGNOFF_DIR) $startup
set figures [exec python3 [file join $root benches startup_post.py] --en 5e-9]
unset ::env(SIGNOFF_DIR)
set sized [sizes_groups [file join $root design dco_sizes.tcl]]
set chan [open [file join $root design sizing.md] r]
set report [read $chan]
close $chan
if {![regexp -line {^- ss_hot: the copy gives ([0-9.]+) mA} $report -> tail_ma]} {
    error "design/sizing.md gives no tail current at ss_hot"
}
set r_tank [budget "tank R, differential" ss_hot]
set swing_hand [expr {4.0 / acos(-1) * $tail_ma * 1e-3 * $r_tank}]
set current_hand [expr {$tail_ma + 2.0 * [dict get $sized tail ibias] * [dict get $sized tail stage_fingers] * 1e3}]
set swing [figure $figures swing_vpp_lo]
set current [figure $figures current_ma_lo]
puts [format "ss_hot, copy lo: swing %.4f Vpp against %.4f Vpp by hand (%.3f mA, %.0f ohm); current %.4f mA against %.4f mA" \
    $swing $swing_hand $tail_ma $r_tank $current $current_hand]

test compare-3.1 {the swing at ss_hot lies within 0.85 and 1.05 of the fully switched figure} -body {
    expr {$swing > 0.85 * $swing_hand && $swing < 1.05 * $swing_hand}
} -result 1

test compare-3.2 {the current at ss_hot is the tail and the bias branches within 3 %} -body {
    expr {abs($current / $current_hand - 1.0) < 0.03}
} -result 1

# The sizing sets the tail on the core's swing runs at ss_hot, which must read what the bench reads
set swing_sized [budget swing ss_hot]
puts [format "ss_hot, copy lo: swing %.4f Vpp from the startup bench, %.3f Vpp in design/sizing.md (%+.2f %%)" \
    $swing $swing_sized [expr {($swing / $swing_sized - 1.0) * 100}]]

test compare-3.3 {the startup bench's swing at ss_hot is the sizing's within 3 %} -body {
    expr {abs($swing / $swing_sized - 1.0) < 0.03}
} -result 1

remove_run_folders
cleanupTests
