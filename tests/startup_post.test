lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set post [file join $root benches startup_post.py]
set cases [run_folder startup]
exec python3 [file join $here cases startup make.py] $cases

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

# Every line must read "name = number" with a name of its own. The figures of a case are kept after
# its first run.
proc figures {case} {
    if {![info exists ::figures($case)]} {
        lassign [post [file join $::cases $case] --en 5e-9] status output
        if {$status != 0} {
            error "startup_post failed on $case: $output"
        }
        set values [dict create]
        foreach line [split [string trim $output] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
                error "startup_post printed a line that is not a figure: $line"
            }
            if {[dict exists $values $name]} {
                error "startup_post printed $name twice"
            }
            dict set values $name $value
        }
        set ::figures($case) $values
    }
    return $::figures($case)
}

proc pick {case args} {
    return [lmap name $args {dict get [figures $case] $name}]
}

proc write_table {name text} {
    set folder [run_folder bad/$name]
    file mkdir $folder
    set chan [open [file join $folder startup.txt] w]
    puts -nonewline $chan $text
    close $chan
    return $folder
}

# Four rows of two quiet copies over 10 ns
set header " time v(outp_lo) v(outn_lo) v(xlo.tail) i(vdd_lo) v(outp_hi) v(outn_hi) v(xhi.tail) i(vdd_hi)\n"
set quiet " 1.2 1.2 0.3 -2e-3 1.2 1.2 0.3 -2e-3\n"
set small "$header 0$quiet 2e-9$quiet 6e-9$quiet 1e-8$quiet"

# KNOWN WAVEFORMS
# Unless a case says otherwise, a copy holds 0.5 V peak at 2.5 GHz from EN at 5 ns, on a common
# mode of 1.2 V over a tail at 0.3 V, drawing 2 mA.
test startup-1.1 {the printed names, each once and in order} -body {
    dict keys [figures rise]
} -result [list settle_ns_lo swing_vpp_lo current_ma_lo stress_v_lo freq_ghz_lo \
    settle_ns_hi swing_vpp_hi current_ma_hi stress_v_hi freq_ghz_hi settle_ns swing_vpp current_ma stress_v]

# Envelope 0.6 (1 - exp(-t / 5 ns)) V from EN, at 2.4 GHz (lo) and 2.5 GHz (hi). It reaches 95 % at
# 5 ns * ln 20 = 14.979 ns, and a cycle's envelope is that of its middle, so the settled cycle starts
# within half a period of it. The tail at 0.35 V rises by 0.04 V sin^2 with the swing, so the drain
# to tail peak is 1.2 + 0.3 - 0.35 - 0.04 = 1.11 V. The supply draws 2.5 mA from EN with a 0.8 mA
# ripple at twice the frequency, so a mean over the whole file would read 2.5 * 60 / 65 = 2.31 mA.
test startup-1.2 {a rising envelope against its hand figures} -body {
    pick rise settle_ns_lo swing_vpp_lo current_ma_lo stress_v_lo freq_ghz_lo \
        settle_ns_hi swing_vpp_hi current_ma_hi stress_v_hi freq_ghz_hi
} -match within -result {{14.979 0.21} {1.2 0.002} {2.5 0.005} {1.11 0.002} {2.4 0.0002}
    {14.979 0.2} {1.2 0.002} {2.5 0.005} {1.11 0.002} {2.5 0.0002}}

# Copy lo has 0.3 mV of noise on each node and no oscillation, and draws 1.8 mA over a tail at
# 0.5 V. Copy hi holds 1.6 V peak over a tail at 0.5 V, so its drain to tail peak is only 1.5 V and
# the gate-drain peak of 1.6 V is its stress. The run ends 30 ns after EN.
test startup-1.3 {a dead oscillator fails the row with the run length and no swing} -body {
    pick dead settle_ns_lo swing_vpp_lo freq_ghz_lo current_ma_lo stress_v_lo stress_v_hi \
        settle_ns swing_vpp current_ma stress_v
} -match within -result {{30 0.001} {0 0} {0 0} {1.8 0.005} {0.7 0.001} {1.6 0.002}
    {30 0.001} {0 0} {2.6 0.005} {1.6 0.002}}

# The late case is the rising one started 10 ns after EN, a whole number of periods of either copy
test startup-1.4 {a late start moves the settle time by the delay} -body {
    lassign [pick rise settle_ns_lo settle_ns_hi] lo hi
    lassign [pick late settle_ns_lo settle_ns_hi swing_vpp_lo freq_ghz_lo] late_lo late_hi swing frequency
    list [expr {$late_lo - $lo}] [expr {$late_hi - $hi}] $swing $frequency
} -match within -result {{10 0.001} {10 0.001} {1.2 0.002} {2.4 0.0002}}

# The rising copies of 1.2 change frequency by 50 MHz on a rising crossing, lo after 72 cycles and
# hi after 60 of its first frequency. The 8-cycle window just before a step is off by 6 MHz, so the
# settle time is the step itself: 72 / 2.4 = 30 ns, 60 / 2.45 = 24.490 ns, 72 / 2.45 = 29.388 ns and
# 60 / 2.4 = 25 ns.
test startup-1.5 {a frequency step up in lo and down in hi} -body {
    pick steps_a settle_ns_lo freq_ghz_lo settle_ns_hi freq_ghz_hi settle_ns
} -match within -result {{30 0.001} {2.45 0.0002} {24.490 0.001} {2.4 0.0002} {30 0.001}}

test startup-1.6 {a frequency step down in lo and up in hi} -body {
    pick steps_b settle_ns_lo freq_ghz_lo settle_ns_hi freq_ghz_hi settle_ns
} -match within -result {{29.388 0.001} {2.4 0.0002} {25 0.001} {2.45 0.0002} {29.388 0.001}}

test startup-1.7 {the final frequency takes the sign of the step} -body {
    lassign [pick steps_a freq_ghz_lo freq_ghz_hi] up_lo down_hi
    lassign [pick steps_b freq_ghz_lo freq_ghz_hi] down_lo up_hi
    list [expr {$up_lo > 2.4}] [expr {$down_hi < 2.45}] [expr {$down_lo < 2.45}] [expr {$up_hi > 2.4}]
} -result {1 1 1 1}

# WORST OF THE TWO COPIES
# One copy settles with 6 ns (17.97 ns) at 2.4 GHz, 0.7 V peak over a 0.2 V tail (stress 1.35 V) and
# 2 mA. The other settles with 3 ns (8.99 ns) at 2.5 GHz, 0.4 V peak over a 0.4 V tail (stress 1.0 V)
# and 3.2 mA. Case a puts the first in lo and b in hi.
test startup-2.1 {the later settle, smaller swing, larger current and stress, lo holding settle and stress} -body {
    pick unequal_a settle_ns_lo settle_ns_hi swing_vpp_lo swing_vpp_hi stress_v_lo current_ma_hi \
        settle_ns swing_vpp current_ma stress_v
} -match within -result {{17.974 0.21} {8.987 0.2} {1.4 0.002} {0.8 0.002} {1.35 0.002} {3.2 0.005}
    {17.974 0.21} {0.8 0.002} {3.2 0.005} {1.35 0.002}}

test startup-2.2 {the same picks with the copies swapped} -body {
    pick unequal_b settle_ns_lo settle_ns_hi swing_vpp_lo swing_vpp_hi stress_v_hi current_ma_lo \
        settle_ns swing_vpp current_ma stress_v
} -match within -result {{8.987 0.2} {17.974 0.21} {0.8 0.002} {1.4 0.002} {1.35 0.002} {3.2 0.005}
    {17.974 0.21} {0.8 0.002} {3.2 0.005} {1.35 0.002}}

# LIMITS
# Copy lo holds 0.5 V peak at 2.4 GHz from EN. Noise never arms the first upward zero at EN, so the
# first cycle starts one period later, at 0.4167 ns. The run ends a quarter period after its 61st
# crossing, 61.25 periods or 25.521 ns after EN, and a change falls on a rising crossing.
test startup-3.1 {an envelope step 5.3 % of the final envelope moves the settle time to it} -body {
    pick envelope_over settle_ns_lo swing_vpp_lo
} -match within -result {{8.3333 0.001} {1.056 0.002}}

test startup-3.2 {an envelope step 4.7 % of the final envelope leaves the settle time} -body {
    pick envelope_under settle_ns_lo swing_vpp_lo
} -match within -result {{0.41667 0.001} {1.0493 0.002}}

# The window that spans the step and 7 earlier cycles is off by 7 / 8 of the step, 1.93 MHz, so it
# is the first settled one for a 2.2 MHz step: 13 periods after EN
test startup-3.3 {a frequency step of 2.2 MHz moves the settle time} -body {
    pick frequency_over settle_ns_lo freq_ghz_lo
} -match within -result {{5.4167 0.001} {2.4022 0.00002}}

test startup-3.4 {a frequency step of 1.8 MHz leaves the settle time} -body {
    pick frequency_under settle_ns_lo freq_ghz_lo
} -match within -result {{0.41667 0.001} {2.4018 0.00002}}

# Here the run ends a quarter period after the crossing that closes the 40th or 39th cycle, 41.25 or
# 40.25 periods after EN
test startup-3.5 {40 cycles settle} -body {
    pick cycles_40 settle_ns_lo settle_ns_hi swing_vpp
} -match within -result {{0.41667 0.001} {0.41667 0.001} {1.0 0.002}}

test startup-3.6 {39 cycles never settle, and the swing is that of the last 16} -body {
    pick cycles_39 settle_ns_lo settle_ns_hi swing_vpp settle_ns
} -match within -result {{16.771 0.001} {16.771 0.001} {1.0 0.002} {16.771 0.001}}

# A 10 % envelope step after 29 or 30 cycles leaves 32 or 31 cycles after it
test startup-3.7 {32 settled cycles at the end of the run settle} -body {
    pick settled_32 settle_ns_lo swing_vpp_lo
} -match within -result {{12.0833 0.001} {1.1 0.002}}

test startup-3.8 {31 settled cycles at the end of the run never settle} -body {
    pick settled_31 settle_ns_lo swing_vpp_lo
} -match within -result {{25.521 0.001} {1.1 0.002}}

test startup-3.9 {an oscillation of 1.1 mV peak is counted} -body {
    pick floor_over settle_ns_lo swing_vpp_lo freq_ghz_lo
} -match within -result {{0.41667 0.001} {0.0022 0.00005} {2.4 0.0002}}

test startup-3.10 {an oscillation of 0.9 mV peak is noise} -body {
    pick floor_under settle_ns_lo swing_vpp_lo freq_ghz_lo
} -match within -result {{25.521 0.001} {0 0} {0 0}}

# 0.2 V exp(t / 69.4 ns) grows 0.6 % a cycle, so by the 5 % rule alone it would settle 16 cycles
# before the end. Over the last 16 of its 120 cycles the swing is the envelope at the last positive
# and negative peaks, 0.2 V (exp(50.104 / 69.4) + exp(50.313 / 69.4)) = 0.8246 V.
test startup-3.11 {a growing envelope never settles} -body {
    pick growing settle_ns_lo swing_vpp_lo
} -match within -result {{50.521 0.001} {0.8246 0.002}}

# 0.6 V exp(-t / 20 ns): the swing over the last 16 cycles is set by the first peaks of that span,
# 0.6 V (exp(-43.854 / 20) + exp(-44.063 / 20)) = 0.13324 V
test startup-3.12 {a falling envelope never settles} -body {
    pick falling settle_ns_lo swing_vpp_lo
} -match within -result {{50.521 0.001} {0.13324 0.0005}}

# FILE AND OPTIONS
test startup-4.1 {a named file in the current folder without SIGNOFF_DIR} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    set folder [write_table named $small]
    file rename -force [file join $folder startup.txt] [file join $folder other.txt]
    set before [pwd]
    cd $folder
    set status [catch {exec python3 $post --en 5e-9 --file other.txt 2>@1} output]
    cd $before
    list $status [regexp -line {^settle_ns = 5$} $output] [regexp -line {^swing_vpp = 0$} $output] \
        [regexp -line {^current_ma = 2$} $output]
} -result {0 1 1 1}

test startup-4.2 {a missing file} -body {
    post [run_folder bad/none] --en 5e-9
} -match glob -result {1 {startup_post: no waveform file */bad/none/startup.txt}}

test startup-4.3 {a short row} -body {
    post [write_table short [string map {"6e-9 1.2 1.2 0.3 -2e-3 1.2" "6e-9 1.2 1.2 0.3 -2e-3"} $small]] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt:4: 8 values in a row of 9 vectors}}

test startup-4.4 {a value that is not a number} -body {
    post [write_table word [string map {"6e-9 1.2 1.2 0.3 -2e-3" "6e-9 1.2 1.2 0.3 -2e-3x"} $small]] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt:4: not a number in: 6e-9 1.2 1.2 0.3 -2e-3x *}}

test startup-4.5 {a value of nan} -body {
    post [write_table nan [string map {"6e-9 1.2" "6e-9 nan"} $small]] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt:4: not a number in: 6e-9 nan *}}

test startup-4.6 {a missing vector} -body {
    post [write_table vector [string map {v(xhi.tail) v(xhi.source)} $small]] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt has no vector v(xhi.tail)}}

test startup-4.7 {a vector name in other case} -body {
    post [write_table case [string map {v(outn_lo) V(outn_lo)} $small]] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt has no vector v(outn_lo)}}

test startup-4.8 {time that runs backwards} -body {
    post [write_table backwards [string map {" 6e-9 " " 1e-9 "} $small]] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt:4: time does not increase}}

test startup-4.9 {time that repeats} -body {
    post [write_table repeated [string map {" 6e-9 " " 2e-9 "} $small]] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt:4: time does not increase}}

test startup-4.10 {a file with a header and no rows} -body {
    post [write_table header $header] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt has fewer than two rows}}

test startup-4.11 {an empty file} -body {
    post [write_table empty ""] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt is empty}}

test startup-4.12 {EN after the end of the run} -body {
    post [write_table late_en $small] --en 2e-8
} -result {1 {startup_post: --en 2e-08 s lies outside the run, 0 to 1e-08 s}}

test startup-4.13 {no EN time} -body {
    post [write_table no_en $small]
} -result {1 {startup_post: --en SECONDS is required}}

test startup-4.14 {an EN time that is not a number} -body {
    post [write_table word_en $small] --en 5ns
} -result {1 {startup_post: --en: not a number: 5ns}}

# Python's float() takes underscores, which wrdata never prints
test startup-4.15 {a value with an underscore in it} -body {
    post [write_table underscore [string map {"6e-9 1.2" "6e-9 1_2"} $small]] --en 5e-9
} -match glob -result {1 {startup_post: *startup.txt:4: not a number in: 6e-9 1_2 *}}

test startup-4.16 {an EN time with an underscore in it} -body {
    post [write_table underscore_en $small] --en 5_0e-10
} -result {1 {startup_post: --en: not a number: 5_0e-10}}

remove_run_folders
cleanupTests
