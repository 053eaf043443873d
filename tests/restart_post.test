lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set post [file join $root benches restart_post.py]
set cases [run_folder restart]
exec python3 [file join $here cases restart make.py] $cases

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
        lassign [post [file join $::cases $case]] status output
        if {$status != 0} {
            error "restart_post failed on $case: $output"
        }
        set values [dict create]
        foreach line [split [string trim $output] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
                error "restart_post printed a line that is not a figure: $line"
            }
            if {[dict exists $values $name]} {
                error "restart_post printed $name twice"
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

# Writes steady.txt and restart.txt into a folder of their own
proc write_runs {name steady restart} {
    set folder [run_folder bad/$name]
    file mkdir $folder
    foreach file {steady.txt restart.txt} text [list $steady $restart] {
        set chan [open [file join $folder $file] w]
        puts -nonewline $chan $text
        close $chan
    }
    return $folder
}

# Four quiet rows, EN given at each
set header " time v(outp) v(outn) v(en) i(vdd1) v(x1.ng) v(x1.nb) v(x1.end)\n"
proc quiet {args} {
    set text $::header
    foreach time {0 2e-9 6e-9 1e-8} en $args {
        append text " $time 1.2 1.2 $en -2e-3 0.7 0.7 0\n"
    }
    return $text
}
set high [quiet 1.2 1.2 1.2 1.2]
set pulse [quiet 1.2 0 0 1.2]

# KNOWN WAVEFORMS
# Unless a case says otherwise, the steady run holds EN high and the restart has EN fall at 2.05 ns
# and rise at 12.05 ns. Each oscillates at 2.4 GHz, the steady run from its start and the restart
# from EN's rise, with an envelope of 0.6 (1 - exp(-t / 5 ns)) V, and draws 2.5 mA. The steady run
# is 100 ns long and the restart ends 100 ns after EN rises.
test restart-1.1 {the printed names, each once and in order} -body {
    dict keys [figures settles]
} -result [list settle_ns swing_ratio current_ratio freq_offset_mhz oscillates gate_offset_mv end_at_rise_v \
    en_low_ns steady_settle_ns steady_swing_vpp steady_current_ma steady_freq_ghz \
    steady_gate_offset_mv]

# The envelope reaches 95 % at 5 ns * ln 20 = 14.979 ns, and a cycle's envelope is that of its
# middle, so the settled cycle starts within half a period of it. The restart draws 2.25 mA with
# its gate 2 mV over NB, and END falls to 0.3 V by EN's rise.
test restart-1.2 {a restart like the steady run, against its hand figures} -body {
    pick settles settle_ns swing_ratio current_ratio freq_offset_mhz oscillates gate_offset_mv \
        end_at_rise_v en_low_ns steady_settle_ns steady_swing_vpp steady_current_ma \
        steady_freq_ghz steady_gate_offset_mv
} -match within -result {{14.979 0.21} {1 0.002} {0.9 0.001} {0 0.01} {1 0} {2 0.01} {0.3 0.001}
    {10 0.001} {14.979 0.21} {1.2 0.002} {2.5 0.005} {2.4 0.0002} {0.3 0.01}}

# An envelope of 20 ns reaches 95 % at 59.915 ns; one of 30 ns at 89.872 ns, which leaves 24 cycles
# to the end of the run
test restart-1.3 {a slow restart settles where its envelope reaches 95 % of the steady state} -body {
    pick slow_in settle_ns swing_ratio
} -match within -result {{59.915 0.21} {0.993 0.002}}

test restart-1.4 {a slower restart never settles and takes the run's length} -body {
    pick slow_out settle_ns swing_ratio
} -match within -result {{100 0.001} {0.964 0.002}}

# 0.8 of the steady envelope until 288 cycles, 120 ns, then the steady envelope; the run ends
# 160 ns after EN
test restart-1.5 {an envelope step moves the settle time to it} -body {
    pick late settle_ns swing_ratio
} -match within -result {{120 0.001} {1 0.002}}

# The dead restart has 0.3 mV of noise on each node and draws 1 mA
test restart-1.6 {a dead restart takes the run's length, no frequency and no oscillation} -body {
    pick dead settle_ns oscillates freq_offset_mhz current_ratio
} -match within -result {{100 0.001} {0 0} {0 0} {0.4 0.001}}

test restart-1.7 {a dead restart's swing is its noise} -body {
    expr {[pick dead swing_ratio] < 0.0012 / 1.2}
} -result 1

# BANDS
# The restarts of this group hold their envelope from EN's middle. Noise never arms the first
# upward zero there, so the first cycle starts one period later, at 0.41667 ns.
test restart-2.1 {an envelope 5.3 % under the steady state never settles} -body {
    pick swing_low_out settle_ns swing_ratio
} -match within -result {{100 0.001} {0.947 0.001}}

test restart-2.2 {an envelope 4.7 % under the steady state settles} -body {
    pick swing_low_in settle_ns swing_ratio
} -match within -result {{0.41667 0.001} {0.953 0.001}}

test restart-2.3 {an envelope 5.3 % over the steady state never settles} -body {
    pick swing_high_out settle_ns swing_ratio
} -match within -result {{100 0.001} {1.053 0.001}}

test restart-2.4 {an envelope 4.7 % over the steady state settles} -body {
    pick swing_high_in settle_ns swing_ratio
} -match within -result {{0.41667 0.001} {1.047 0.001}}

test restart-2.5 {a frequency 2.2 MHz over the steady state never settles} -body {
    pick frequency_high_out settle_ns freq_offset_mhz
} -match within -result {{100 0.001} {2.2 0.05}}

test restart-2.6 {a frequency 1.8 MHz over the steady state settles} -body {
    pick frequency_high_in settle_ns freq_offset_mhz
} -match within -result {{0.41667 0.001} {1.8 0.05}}

test restart-2.7 {a frequency 2.2 MHz under the steady state never settles} -body {
    pick frequency_low_out settle_ns freq_offset_mhz
} -match within -result {{100 0.001} {-2.2 0.05}}

test restart-2.8 {a frequency 1.8 MHz under the steady state settles} -body {
    pick frequency_low_in settle_ns freq_offset_mhz
} -match within -result {{0.41667 0.001} {-1.8 0.05}}

# An envelope step of 0.8 to 1 after 29 or 30 cycles of a run that ends a quarter period after its
# 61st crossing, 25.521 ns after EN, leaves 32 or 31 cycles after it
test restart-2.9 {32 settled cycles at the end of the run settle} -body {
    pick settled_32 settle_ns
} -match within -result {{12.0833 0.001}}

test restart-2.10 {31 settled cycles at the end of the run never settle} -body {
    pick settled_31 settle_ns
} -match within -result {{25.521 0.001}}

# LATER OF THE TWO
# Both restarts start at 2.45 GHz and move to 2.4 GHz, and their envelopes step from 0.8 to 1. In
# the first the frequency moves after 50 cycles and the envelope after 100: 50 / 2.45 + 50 / 2.4 =
# 41.241 ns. In the second the envelope steps after 50 cycles and the frequency after 100:
# 100 / 2.45 = 40.816 ns.
test restart-3.1 {the envelope settling later than the frequency sets the time} -body {
    pick envelope_later settle_ns
} -match within -result {{41.241 0.001}}

test restart-3.2 {the frequency settling later than the envelope sets the time} -body {
    pick frequency_later settle_ns
} -match within -result {{40.816 0.001}}

# THE STEADY RUN
# A steady run that holds 0.6 V peak from its start, in runs that end a quarter period after the
# crossing that closes the 40th or 39th cycle
test restart-4.1 {a steady run of 40 cycles gives the steady state} -body {
    pick steady_cycles_40 steady_settle_ns steady_swing_vpp
} -match within -result {{0.41667 0.001} {1.2 0.002}}

test restart-4.2 {a steady run of 39 cycles fails} -body {
    post [file join $cases steady_cycles_39]
} -match glob -result {1 {restart_post: */steady.txt: the steady run has 39 cycles, fewer than 40}}

# An envelope step of 0.8 to 1 after 9 or 10 cycles of the 40
test restart-4.3 {a steady run settled for 32 cycles gives the steady state} -body {
    pick steady_settled_32 steady_settle_ns
} -match within -result {{3.75 0.001}}

test restart-4.4 {a steady run settled for 31 cycles fails} -body {
    post [file join $cases steady_settled_31]
} -match glob -result {1 {restart_post: */steady.txt: the steady run is settled for 31 cycles at its end, fewer than 32, so it gives no steady state}}

test restart-4.5 {a steady run that never oscillates fails} -body {
    post [file join $cases steady_dead]
} -match glob -result {1 {restart_post: */steady.txt: the steady run has 0 cycles, fewer than 40}}

test restart-4.6 {a restart that ends within 16 cycles of EN fails} -body {
    post [file join $cases short]
} -match glob -result {1 {restart_post: */restart.txt: the run ends 6e-09 s after EN rises, within 16 cycles}}

# EN
test restart-5.1 {a restart with EN that never moves} -body {
    post [write_runs still $high $high]
} -match glob -result {1 {restart_post: */restart.txt: EN moves by 0 V, less than 0.5 V}}

test restart-5.2 {a restart with EN that moves by 0.4 V} -body {
    post [write_runs small $high [quiet 1.2 0.8 0.8 1.2]]
} -match glob -result {1 {restart_post: */restart.txt: EN moves by 0.4 V, less than 0.5 V}}

test restart-5.3 {a steady run with EN low for a while} -body {
    post [write_runs steady_low $pulse $pulse]
} -match glob -result {1 {restart_post: */steady.txt: EN must stay high in the steady run, not fall to 0 V}}

test restart-5.4 {a steady run with EN at 0.49 V} -body {
    post [write_runs steady_half [quiet 1.2 0.49 1.2 1.2] $pulse]
} -match glob -result {1 {restart_post: */steady.txt: EN must stay high in the steady run, not fall to 0.49 V}}

test restart-5.5 {a restart with EN low at the start} -body {
    post [write_runs restart_low $high [quiet 0 0 1.2 1.2]]
} -match glob -result {1 {restart_post: */restart.txt: EN must start high, fall once and then rise once, not start low, fall 0 and rise 1 times}}

test restart-5.6 {a restart with EN falling and never rising} -body {
    post [write_runs restart_off $high [quiet 1.2 1.2 0 0]]
} -match glob -result {1 {restart_post: */restart.txt: EN must start high, fall once and then rise once, not start high, fall 1 and rise 0 times}}

test restart-5.7 {a restart with EN low twice} -body {
    post [write_runs restart_twice $high [quiet 1.2 0 1.2 0]]
} -match glob -result {1 {restart_post: */restart.txt: EN must start high, fall once and then rise once, not start high, fall 2 and rise 1 times}}

# FILES AND OPTIONS
test restart-6.1 {a missing steady run} -body {
    set folder [write_runs missing $high $pulse]
    file delete [file join $folder steady.txt]
    post $folder
} -match glob -result {1 {restart_post: no waveform file */missing/steady.txt}}

test restart-6.2 {a missing restart} -body {
    set folder [write_runs missing_restart $high $pulse]
    file delete [file join $folder restart.txt]
    post $folder
} -match glob -result {1 {restart_post: no waveform file */missing_restart/restart.txt}}

test restart-6.3 {a missing vector} -body {
    post [write_runs vector $high [string map {v(x1.end) v(x1.enb)} $pulse]]
} -match glob -result {1 {restart_post: */restart.txt has no vector v(x1.end)}}

test restart-6.4 {a value that is not a number} -body {
    post [write_runs word [string map {" 6e-9 1.2 " " 6e-9 1.2x "} $high] $pulse]
} -match glob -result {1 {restart_post: */steady.txt:4: not a number in: 6e-9 1.2x *}}

test restart-6.5 {a short row} -body {
    post [write_runs row $high [string map {" 6e-9 1.2 1.2 " " 6e-9 1.2 "} $pulse]]
} -match glob -result {1 {restart_post: */restart.txt:4: 7 values in a row of 8 vectors}}

test restart-6.6 {files named on the command line} -body {
    set folder [write_runs named $pulse $high]
    file copy -force [file join $cases settles steady.txt] [file join $folder other.txt]
    file copy -force [file join $cases settles restart.txt] [file join $folder again.txt]
    lassign [post $folder --steady other.txt --restart again.txt] status output
    list $status [regexp -line {^en_low_ns = 10$} $output]
} -result {0 1}

test restart-6.7 {an unknown option} -body {
    post [write_runs option $high $pulse] --rise 1e-9
} -result {1 {restart_post: usage: restart_post.py [--steady NAME] [--restart NAME], not '--rise'}}

remove_run_folders
cleanupTests
