lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set post [file join $root benches tuning_post.py]
set fixtures [file join $here fixtures tuning]
set cases [run_folder tuning]
exec python3 [file join $here cases tuning make.py] $cases

# Each expected figure is {hand value, absolute tolerance}
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair hand tolerance
        if {![string is double -strict $value] || abs($value - $hand) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

# Runs the measurement in a run folder as signoff does; returns {status output}
proc post {folder args} {
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec python3 $::post {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# Every line must read "name = number" with a name of its own. The figures of a run are kept after
# its first one.
proc figures {folder args} {
    set key [list $folder {*}$args]
    if {![info exists ::figures($key)]} {
        lassign [post $folder {*}$args] status output
        if {$status != 0} {
            error "tuning_post failed on $key: $output"
        }
        set values [dict create]
        foreach line [split [string trim $output] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
                error "tuning_post printed a line that is not a figure: $line"
            }
            if {[dict exists $values $name]} {
                error "tuning_post printed $name twice"
            }
            dict set values $name $value
        }
        set ::figures($key) $values
    }
    return $::figures($key)
}

# The mode is the case name up to its first underscore
proc pick {case args} {
    set mode [lindex [split $case _] 0]
    set values [figures [file join $::cases $case] $mode]
    return [lmap name $args {dict get $values $name}]
}

proc pick_fixture {mode args} {
    set values [figures $::fixtures $mode --file $mode.log]
    return [lmap name $args {dict get $values $name}]
}

# A copy of a case's log in which the record line that starts with the given words becomes the
# given lines, none to remove it. An & in a line stands for the record itself.
proc broken {name case words lines} {
    set chan [open [file join $::cases $case run.log] r]
    set log [read $chan]
    close $chan
    if {[regsub -line -all "^$words .*$" $log [join $lines \n] log] != 1} {
        error "$case has no single record line '$words'"
    }
    set folder [run_folder bad/$name]
    file mkdir $folder
    set chan [open [file join $folder run.log] w]
    puts -nonewline $chan $log
    close $chan
    return $folder
}

proc broken_post {name case words lines mode} {
    return [post [broken $name $case $words $lines] $mode]
}

# The LC band of make.py: 1 nH across 2.8 pF, 0.1 pF a coarse code and 10 fF a fine code
proc lc {coarse fine} {
    set capacitance [expr {2.8e-12 + $coarse * 0.1e-12 + $fine * 0.01e-12}]
    return [expr {1 / (2 * acos(-1) * sqrt(1e-9 * $capacitance))}]
}

proc mhz {hertz tolerance} {
    return [list [expr {$hertz / 1e6}] $tolerance]
}

proc ghz {hertz tolerance} {
    return [list [expr {$hertz / 1e9}] $tolerance]
}

# FIXTURES
# Runs of tt on the schematic. The figures below come from the echoed records. Coarse: oscillation
# 31 16 at 2133.566603 MHz with a swing of 1.31089 V near 20 ns and 1.3058 V near 30 ns, and 0 16
# at 2860.580662 MHz with 2.15288 V and 2.14804 V, both well above half. The least fine range is at
# coarse 31, 2121.069 - 2069.437 = 51.632 MHz, the greatest coarse step at coarse 0,
# 2825.434 - 2789.148 = 36.286 MHz, so the overlap is 15.346 MHz. The AC resonances at fine 16 are
# 2094.788 MHz (31) and 2825.434 MHz (0).
test tuning-1.1 {the coarse fixture against its records} -body {
    pick_fixture coarse fmin_ghz fmax_ghz overlap_mhz fine_range_min_mhz fine_range_min_code \
        coarse_step_max_mhz coarse_step_max_code ac_fmin_ghz ac_fmax_ghz
} -match within -result {{2.133567 0.00001} {2.860581 0.00001} {15.346 0.001} {51.632 0.001} {31 0}
    {36.286 0.001} {0 0} {2.094788 0.00001} {2.825434 0.00001}}

# Fine: the least step is 2070.996 - 2069.437 = 1.559 MHz at coarse 31 and fine 31, the greatest
# 2889.733 - 2885.587 = 4.146 MHz at coarse 0 and fine 0. The loop lines give
# (0.00396155 + 0.0083399) / 0.00396155 = 3.1052 at coarse 31 and 5.048 at coarse 0.
test tuning-1.2 {the fine fixture against its records} -body {
    pick_fixture fine step_min_mhz step_max_mhz monotonic loop_gain step_min_coarse step_min_fine \
        step_max_coarse step_max_fine loop_gain_coarse
} -match within -result {{1.559 0.001} {4.146 0.001} {1 0} {3.1052 0.0001} {31 0} {31 0} {0 0} {0 0} {31 0}}

# Tank: code 16 at 2409.792 MHz lies 9.792 MHz above 2.4 GHz and code 17 at 2386.973 MHz lies
# 13.027 MHz below it. Q = 2409.792e6 * 1.57389e-11 / (2 * 0.00315493) = 6.0108.
test tuning-1.3 {the tank fixture against its records} -body {
    pick_fixture tank q q_code q_ghz
} -match within -result {{6.0108 0.0001} {16 0} {2.409792 0.00001}}

# KNOWN ANSWERS
test tuning-2.1 {the printed names of each mode, each once and in order} -body {
    list [dict keys [figures [file join $cases coarse_lc] coarse]] \
        [dict keys [figures [file join $cases fine_lc] fine]] \
        [dict keys [figures [file join $cases tank_lc] tank]]
} -result [list [list fmin_ghz fmax_ghz overlap_mhz fine_range_min_mhz fine_range_min_code coarse_step_max_mhz \
    coarse_step_max_code ac_fmin_ghz ac_fmax_ghz] [list step_min_mhz step_max_mhz monotonic loop_gain \
    step_min_coarse step_min_fine step_max_coarse step_max_fine loop_gain_coarse] {q q_code q_ghz}]

# The oscillation lines sit 1 % below the AC resonance. Since df/dC falls as C grows, the least fine
# range is that of coarse 31 (54.00 MHz, against 158.4 MHz at coarse 0) and the greatest coarse step
# that of coarse 0 (48.20 MHz, against 17.08 MHz at coarse 30), for an overlap of 5.81 MHz.
test tuning-2.2 {the coarse figures of the LC band} -body {
    pick coarse_lc fmin_ghz fmax_ghz overlap_mhz fine_range_min_mhz fine_range_min_code \
        coarse_step_max_mhz coarse_step_max_code ac_fmin_ghz ac_fmax_ghz
} -match within -result [list [ghz [expr {0.99 * [lc 31 16]}] 0.00001] [ghz [expr {0.99 * [lc 0 16]}] 0.00001] \
    [mhz [expr {[lc 31 0] - [lc 31 32] - [lc 0 16] + [lc 1 16]}] 0.001] \
    [mhz [expr {[lc 31 0] - [lc 31 32]}] 0.001] {31 0} [mhz [expr {[lc 0 16] - [lc 1 16]}] 0.001] {0 0} \
    [ghz [lc 31 16] 0.00001] [ghz [lc 0 16] 0.00001]]

# The least fine step is the last of coarse 31 (1.624 MHz, against 1.754 MHz for its first and
# 4.577 MHz for the last of coarse 0) and the greatest the first of coarse 0 (5.357 MHz). The loop
# lines give (3.3 + 9.9) / 3.3 = 4 at coarse 0 and (2.4 + 6) / 2.4 = 3.5 at coarse 31.
test tuning-2.3 {the fine figures of the LC band} -body {
    pick fine_lc step_min_mhz step_max_mhz monotonic loop_gain step_min_coarse step_min_fine \
        step_max_coarse step_max_fine loop_gain_coarse
} -match within -result [list [mhz [expr {[lc 31 31] - [lc 31 32]}] 0.0001] \
    [mhz [expr {[lc 0 0] - [lc 0 1]}] 0.0001] {1 0} {3.5 0.00001} {31 0} {31 0} {0 0} {0 0} {31 0}]

# At fine 16, coarse 14 resonates 10.33 MHz above 2.4 GHz and coarse 15 16.84 MHz below. The tank
# lines hold G = 1.6 mS + 50 uS a code and dB/df = 4 pi C, so Q = 2 pi f0 C / G, 28.709 at code 14
# and 28.418 at code 15.
test tuning-2.4 {the tank figures of the LC band} -body {
    pick tank_lc q q_code q_ghz
} -match within -result [list [list [expr {2 * acos(-1) * [lc 14 16] * 4.36e-12 / 2.3e-3}] 0.001] {14 0} \
    [ghz [lc 14 16] 0.00001]]

# LEAST AND GREATEST
# Straight coarse bands of 30 MHz a coarse code and 48 MHz of fine range. In case a the fine range
# is 44 MHz at coarse 0 and 46 MHz at coarse 31, and the coarse step 32 MHz at coarse 0 and 34 MHz
# at coarse 30. Case b swaps the ends of both.
test tuning-3.1 {the least fine range at coarse 0 and the greatest coarse step at coarse 30} -body {
    pick coarse_ends_a overlap_mhz fine_range_min_mhz fine_range_min_code coarse_step_max_mhz coarse_step_max_code
} -match within -result {{10 0.001} {44 0.001} {0 0} {34 0.001} {30 0}}

test tuning-3.2 {the least fine range at coarse 31 and the greatest coarse step at coarse 0} -body {
    pick coarse_ends_b overlap_mhz fine_range_min_mhz fine_range_min_code coarse_step_max_mhz coarse_step_max_code
} -match within -result {{10 0.001} {44 0.001} {31 0} {34 0.001} {0 0}}

# Straight fine bands of 2 MHz a step. Case a has steps of 1.2 MHz at coarse 0 and fine 10 and
# 1.5 MHz at 31 and 20, 2.9 MHz at 31 and 25 and 2.6 MHz at 0 and 5, and a loop gain of 4 at coarse 0
# and 5.5 at coarse 31. Case b has 1.2 MHz at 31 and 7, 1.5 MHz at 0 and 20, 2.9 MHz at 0 and 28,
# 2.6 MHz at 31 and 5, and the loop gains swapped.
test tuning-3.3 {the least step and loop gain at coarse 0, the greatest step at coarse 31} -body {
    pick fine_ends_a step_min_mhz step_min_coarse step_min_fine step_max_mhz step_max_coarse step_max_fine \
        loop_gain loop_gain_coarse monotonic
} -match within -result {{1.2 0.0001} {0 0} {10 0} {2.9 0.0001} {31 0} {25 0} {4 0.00001} {0 0} {1 0}}

test tuning-3.4 {the least step and loop gain at coarse 31, the greatest step at coarse 0} -body {
    pick fine_ends_b step_min_mhz step_min_coarse step_min_fine step_max_mhz step_max_coarse step_max_fine \
        loop_gain loop_gain_coarse monotonic
} -match within -result {{1.2 0.0001} {31 0} {7 0} {2.9 0.0001} {0 0} {28 0} {4 0.00001} {31 0} {1 0}}

# Tanks that fall 7 MHz a coarse code from code 20, with G = 2 mS + 0.1 mS a code and
# dB/df = 50 pS/Hz + 1 pS/Hz a code. Q = f0 dB/df / (2 G).
test tuning-3.5 {the nearest code above 2.4 GHz, 3 MHz against 4 MHz below} -body {
    pick tank_above q q_code q_ghz
} -match within -result [list [list [expr {2403e6 * 7e-11 / 8e-3}] 0.0001] {20 0} {2.403 0.000001}]

test tuning-3.6 {the nearest code below 2.4 GHz, 3 MHz against 4 MHz above} -body {
    pick tank_below q q_code q_ghz
} -match within -result [list [list [expr {2397e6 * 7.1e-11 / 8.2e-3}] 0.0001] {21 0} {2.397 0.000001}]

test tuning-3.7 {a tie at 3.5 MHz either side takes the lower code, above} -body {
    pick tank_tie q q_code q_ghz
} -match within -result [list [list [expr {2403.5e6 * 7e-11 / 8e-3}] 0.0001] {20 0} {2.4035 0.000001}]

# Here the band rises with the code, so the lower code of the tie is the one below
test tuning-3.8 {a tie at 3.5 MHz either side takes the lower code, below} -body {
    pick tank_tie_rising q q_code q_ghz
} -match within -result [list [list [expr {2396.5e6 * 7e-11 / 8e-3}] 0.0001] {20 0} {2.3965 0.000001}]

# MONOTONIC
# The straight fine band of 3.3 with one step changed
test tuning-4.1 {a step that reverses by 0.5 MHz at coarse 31 and fine 12} -body {
    pick fine_reversed monotonic step_min_mhz step_min_coarse step_min_fine
} -match within -result {{0 0} {-0.5 0.0001} {31 0} {12 0}}

test tuning-4.2 {a zero step at coarse 0 and fine 12} -body {
    pick fine_flat monotonic step_min_mhz step_min_coarse step_min_fine
} -match within -result {{0 0} {0 0.0001} {0 0} {12 0}}

test tuning-4.3 {a step of 1 kHz is monotonic} -body {
    pick fine_small monotonic step_min_mhz step_min_coarse step_min_fine
} -match within -result {{1 0} {0.001 0.00001} {0 0} {12 0}}

# MISSING AND REPEATED RECORDS
test tuning-5.1 {a missing log} -body {
    post [run_folder bad/none] coarse
} -match glob -result {1 {tuning_post: no log */bad/none/run.log}}

test tuning-5.2 {one resonance of the coarse log missing} -body {
    broken_post no_resonance coarse_lc "resonance 17 16" {} coarse
} -result {1 {tuning_post: no resonance line for coarse 17 and fine 16}}

test tuning-5.3 {one oscillation missing} -body {
    broken_post no_oscillation coarse_lc "oscillation 0 16" {} coarse
} -result {1 {tuning_post: no oscillation line for coarse 0 and fine 16}}

test tuning-5.4 {the last resonance of the fine log missing} -body {
    broken_post no_fine_resonance fine_lc "resonance 31 32" {} fine
} -result {1 {tuning_post: no resonance line for coarse 31 and fine 32}}

test tuning-5.5 {one loop line missing} -body {
    broken_post no_loop fine_lc "loop 31 16" {} fine
} -result {1 {tuning_post: no loop line for coarse 31 and fine 16}}

test tuning-5.6 {one tank code missing} -body {
    broken_post no_tank tank_lc "tank 5 16" {} tank
} -result {1 {tuning_post: no tank line for coarse 5 and fine 16}}

test tuning-5.7 {a record given twice} -body {
    broken_post twice coarse_lc "resonance 3 16" {& &} coarse
} -match glob -result {1 {tuning_post: */bad/twice/run.log:*: resonance of coarse 3 and fine 16 given twice}}

test tuning-5.8 {a tank record given twice with other values} -body {
    broken_post tank_twice tank_lc "tank 5 16" {& {tank 5 16 2705 715205 0.0019 4.34796E-11}} tank
} -match glob -result {1 {tuning_post: */bad/tank_twice/run.log:*: tank of coarse 5 and fine 16 given twice}}

# GARBLED RECORDS
test tuning-6.1 {a garbled MHz part} -body {
    broken_post garbled coarse_lc "resonance 3 16" {{resonance 3 16 2787x 477250 -0.0099}} coarse
} -match glob -result {1 {tuning_post: */bad/garbled/run.log:*: not a number: 2787x}}

test tuning-6.2 {a garbled code} -body {
    broken_post garbled_code coarse_lc "resonance 3 16" {{resonance 3 1x6 2787 477250 -0.0099}} coarse
} -match glob -result {1 {tuning_post: */bad/garbled_code/run.log:*: not a code: 1x6}}

test tuning-6.3 {a number with an underscore in it} -body {
    broken_post underscore coarse_lc "resonance 3 16" {{resonance 3 16 27_87 477250 -0.0099}} coarse
} -match glob -result {1 {tuning_post: */bad/underscore/run.log:*: not a number: 27_87}}

test tuning-6.4 {a resonance line one field short} -body {
    broken_post short coarse_lc "resonance 3 16" {{resonance 3 16 2787 477250}} coarse
} -match glob -result {1 {tuning_post: */bad/short/run.log:*: resonance lines need 6 fields: resonance 3 16 2787 477250}}

test tuning-6.5 {a loop line one field long} -body {
    broken_post long fine_lc "loop 31 16" {{loop 31 16 -0.006 0.0024 0.0024}} fine
} -match glob -result {1 {tuning_post: */bad/long/run.log:*: loop lines need 5 fields: loop 31 16 -0.006 0.0024 0.0024}}

test tuning-6.6 {a coarse code of 32} -body {
    broken_post coarse_32 tank_lc "tank 5 16" {{tank 32 16 2705 715205 0.00185 4.34796E-11}} tank
} -match glob -result {1 {tuning_post: */bad/coarse_32/run.log:*: code 32 out of range}}

test tuning-6.7 {a fine code of 33} -body {
    broken_post fine_33 fine_lc "resonance 31 32" {& {resonance 31 33 2019 0 -0.0099}} fine
} -match glob -result {1 {tuning_post: */bad/fine_33/run.log:*: code 33 out of range}}

test tuning-6.8 {a negative code} -body {
    broken_post coarse_negative tank_lc "tank 5 16" {{tank -1 16 2705 715205 0.00185 4.34796E-11}} tank
} -match glob -result {1 {tuning_post: */bad/coarse_negative/run.log:*: not a code: -1}}

test tuning-6.9 {a MHz part that is not whole} -body {
    broken_post half_mhz coarse_lc "resonance 3 16" {{resonance 3 16 2787.5 477250 -0.0099}} coarse
} -match glob -result {1 {tuning_post: */bad/half_mhz/run.log:*: 2787.5 MHz and 477250 Hz is no split frequency}}

test tuning-6.10 {an Hz part of 1e6} -body {
    broken_post whole_mhz coarse_lc "resonance 3 16" {{resonance 3 16 2787 1000000 -0.0099}} coarse
} -match glob -result {1 {tuning_post: */bad/whole_mhz/run.log:*: 2787 MHz and 1e+06 Hz is no split frequency}}

test tuning-6.11 {a negative Hz part} -body {
    broken_post negative_hz coarse_lc "resonance 3 16" {{resonance 3 16 2787 -1 -0.0099}} coarse
} -match glob -result {1 {tuning_post: */bad/negative_hz/run.log:*: 2787 MHz and -1 Hz is no split frequency}}

test tuning-6.12 {an Hz part of 999999 is read} -body {
    set folder [broken most_hz tank_above "tank 20 16" {{tank 20 16 2402 999999 0.004 7.00000E-11}}]
    lassign [post $folder tank] status output
    list $status [regexp -line {^q_code = 20$} $output] [regexp -line {^q_ghz = 2.403$} $output]
} -result {0 1 1}

test tuning-6.13 {a G of nan} -body {
    broken_post nan coarse_lc "resonance 3 16" {{resonance 3 16 2787 477250 nan}} coarse
} -match glob -result {1 {tuning_post: */bad/nan/run.log:*: not a number: nan}}

test tuning-6.14 {a G_on of inf} -body {
    broken_post inf fine_lc "loop 0 16" {{loop 0 16 -inf 0.0033}} fine
} -match glob -result {1 {tuning_post: */bad/inf/run.log:*: not a number: -inf}}

test tuning-6.15 {a code with a plus sign} -body {
    broken_post code_plus coarse_lc "resonance 3 16" {{resonance +3 16 2787 477250 -0.0099}} coarse
} -match glob -result {1 {tuning_post: */bad/code_plus/run.log:*: not a code: +3}}

# Both are numbers in C's notation, which ngspice may print
test tuning-6.16 {a number that ends in a point is read} -body {
    lindex [broken_post trailing_point coarse_lc "resonance 3 16" {{resonance 3 16 2787. 477250 -0.0099}} coarse] 0
} -result 0

test tuning-6.17 {an exponent without a sign is read} -body {
    lindex [broken_post exponent_sign coarse_lc "resonance 3 16" {{resonance 3 16 2787 4.7725e5 -0.0099}} coarse] 0
} -result 0

# LOSS AND SLOPE
test tuning-7.1 {a G_off of 0 at coarse 31} -body {
    broken_post g_off_zero fine_lc "loop 31 16" {{loop 31 16 -0.006 0}} fine
} -result {1 {tuning_post: the tank with the tail off has no loss at coarse 31: G = 0 S}}

test tuning-7.2 {a negative G_off at coarse 0} -body {
    broken_post g_off_negative fine_lc "loop 0 16" {{loop 0 16 -0.0099 -0.001}} fine
} -result {1 {tuning_post: the tank with the tail off has no loss at coarse 0: G = -0.001 S}}

# The loop gain at coarse 31 becomes (1e-9 + 0.006) / 1e-9 = 6000001, so coarse 0 holds the least
test tuning-7.3 {a G_off of 1 nS is read} -body {
    set folder [broken g_off_small fine_lc "loop 31 16" {{loop 31 16 -0.006 1e-9}}]
    lassign [post $folder fine] status output
    list $status [regexp -line {^loop_gain = 4$} $output] [regexp -line {^loop_gain_coarse = 0$} $output]
} -result {0 1 1}

test tuning-7.4 {a G of 0 in the chosen tank line} -body {
    broken_post tank_g_zero tank_above "tank 20 16" {{tank 20 16 2403 0 0 7.00000E-11}} tank
} -result {1 {tuning_post: the tank at coarse 20 has no loss: G = 0 S}}

test tuning-7.5 {a negative G in the chosen tank line} -body {
    broken_post tank_g_negative tank_above "tank 20 16" {{tank 20 16 2403 0 -0.004 7.00000E-11}} tank
} -result {1 {tuning_post: the tank at coarse 20 has no loss: G = -0.004 S}}

test tuning-7.6 {a dB/df of 0 in the chosen tank line} -body {
    broken_post tank_slope_zero tank_above "tank 20 16" {{tank 20 16 2403 0 0.004 0}} tank
} -result {1 {tuning_post: Im(1/Z) falls with frequency at coarse 20: 0 S/Hz}}

test tuning-7.7 {a negative dB/df in the chosen tank line} -body {
    broken_post tank_slope_negative tank_above "tank 20 16" {{tank 20 16 2403 0 0.004 -7.00000E-11}} tank
} -result {1 {tuning_post: Im(1/Z) falls with frequency at coarse 20: -7e-11 S/Hz}}

# MODES AND OPTIONS
test tuning-8.1 {an unknown mode} -body {
    post [file join $cases coarse_lc] medium
} -result {1 {tuning_post: usage: tuning_post.py coarse|fine|finemc|tank [--file NAME]}}

test tuning-8.2 {no mode} -body {
    post [file join $cases coarse_lc]
} -result {1 {tuning_post: usage: tuning_post.py coarse|fine|finemc|tank [--file NAME]}}

test tuning-8.3 {an unknown option} -body {
    post [file join $cases coarse_lc] coarse --fil run.log
} -result {1 {tuning_post: usage: tuning_post.py coarse|fine|finemc|tank [--file NAME], not '--fil'}}

test tuning-8.4 {--file without a name} -body {
    post [file join $cases coarse_lc] coarse --file
} -result {1 {tuning_post: usage: tuning_post.py coarse|fine|finemc|tank [--file NAME], not '--file'}}

test tuning-8.5 {a named file in the current folder without SIGNOFF_DIR} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    set before [pwd]
    cd $fixtures
    set status [catch {exec python3 $post tank --file tank.log 2>@1} output]
    cd $before
    list $status [regexp -line {^q_code = 16$} $output]
} -result {0 1}

# SUSTAINED OSCILLATION
# Straight coarse bands with oscillations at 2036 MHz (31) and 2966 MHz (0). The swing near 20 ns is
# 1.2 V at coarse 31 and 2 V at coarse 0, and near 30 ns it is half of that unless a case says
# otherwise.
test tuning-9.1 {a swing that falls to half at both ends is sustained} -body {
    pick coarse_half fmin_ghz fmax_ghz
} -match within -result {{2.036 0.000001} {2.966 0.000001}}

test tuning-9.2 {a swing that falls to 49 % at coarse 31} -body {
    post [file join $cases coarse_falling_31] coarse
} -result {1 {tuning_post: no sustained oscillation at coarse 31: the swing fell from 1.2 to 0.588 V}}

test tuning-9.3 {a swing that falls to 49 % at coarse 0} -body {
    post [file join $cases coarse_falling_0] coarse
} -result {1 {tuning_post: no sustained oscillation at coarse 0: the swing fell from 2 to 0.98 V}}

# A tank that rings down after the current pulse, to a hundredth of its swing at both ends
test tuning-9.4 {a ringing tank} -body {
    post [file join $cases coarse_ringing] coarse
} -result {1 {tuning_post: no sustained oscillation at coarse 31: the swing fell from 0.0128 to 0.000128 V}}

test tuning-9.5 {a garbled swing near 20 ns} -body {
    broken_post garbled_va coarse_lc "oscillation 31 16" {{oscillation 31 16 2024 39642 1.31x 1.3}} coarse
} -match glob -result {1 {tuning_post: */bad/garbled_va/run.log:*: not a number: 1.31x}}

test tuning-9.6 {a garbled swing near 30 ns} -body {
    broken_post garbled_vb coarse_lc "oscillation 0 16" {{oscillation 0 16 2896 72773.2 2.15 2,14}} coarse
} -match glob -result {1 {tuning_post: */bad/garbled_vb/run.log:*: not a number: 2,14}}

test tuning-9.7 {the swing near 30 ns missing} -body {
    broken_post no_vb coarse_lc "oscillation 0 16" {{oscillation 0 16 2896 72773.2 2.15}} coarse
} -match glob -result {1 {tuning_post: */bad/no_vb/run.log:*: oscillation lines need 7 fields: oscillation 0 16 2896 72773.2 2.15}}

test tuning-9.8 {both swings missing} -body {
    broken_post no_swing coarse_lc "oscillation 31 16" {{oscillation 31 16 2024 39642}} coarse
} -match glob -result {1 {tuning_post: */bad/no_swing/run.log:*: oscillation lines need 7 fields: oscillation 31 16 2024 39642}}

# When the crossings cannot be measured, ngspice echoes empty MHz and Hz parts and the two swings
test tuning-9.9 {a transient without crossings} -body {
    broken_post no_crossing coarse_lc "oscillation 31 16" {{oscillation 31 16   0 0}} coarse
} -match glob -result {1 {tuning_post: */bad/no_crossing/run.log:*: oscillation lines need 7 fields: oscillation 31 16   0 0}}

# A core that barely rings keeps its swing, but little of it
test tuning-9.10 {a swing of 0.099 V near 30 ns} -body {
    broken_post faint coarse_lc "oscillation 31 16" {{oscillation 31 16 2024 39642 0.12 0.099}} coarse
} -result {1 {tuning_post: no sustained oscillation at coarse 31: a swing of 0.099 V near 30 ns}}

test tuning-9.11 {a swing of 0.1 V near 30 ns is enough} -body {
    lindex [broken_post faint_enough coarse_lc "oscillation 31 16" {{oscillation 31 16 2024 39642 0.12 0.1}} coarse] 0
} -result 0

# FINEMC
test tuning-10.1 {finemc on the LC band: least and greatest step at coarse 16} -body {
    pick finemc_lc monotonic step_min_mhz step_max_mhz step_min_fine step_max_fine
} -match within -result [list {1 0} [mhz [expr {[lc 16 31] - [lc 16 32]}] 0.002] \
    [mhz [expr {[lc 16 0] - [lc 16 1]}] 0.002] {31 0} {0 0}]

test tuning-10.2 {a sample whose step reverses at one code prints monotonic = 0} -body {
    pick finemc_reversed monotonic step_min_mhz step_min_fine
} -match within -result {{0 0} {-0.3 0.000001} {20 0}}

test tuning-10.3 {a finemc log without fine code 7} -body {
    broken_post finemc_gap finemc_lc "resonance 16 7" {} finemc
} -result {1 {tuning_post: no resonance line for coarse 16 and fine 7}}

test tuning-10.4 {a fine log given to finemc has no coarse 16} -body {
    post [file join $cases fine_lc] finemc
} -result {1 {tuning_post: no resonance line for coarse 16 and fine 0}}

remove_run_folders
cleanupTests
