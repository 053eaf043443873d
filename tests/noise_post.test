lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set post [file join $root benches noise_post.py]
set cases [run_folder noise]
exec python3 [file join $here cases noise make.py] $cases
set pi [expr {acos(-1)}]
set boltzmann 1.380649e-23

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
            error "noise_post failed on $key: $output"
        }
        set values [dict create]
        foreach line [split [string trim $output] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
                error "noise_post printed a line that is not a figure: $line"
            }
            if {[dict exists $values $name]} {
                error "noise_post printed $name twice"
            }
            dict set values $name $value
        }
        set ::figures($key) $values
    }
    return $::figures($key)
}

# The synthetic cases of make.py open their window at 1 ns
proc pick {case args} {
    set values [figures [file join $::cases $case] --from 1e-9]
    return [lmap name $args {dict get $values $name}]
}

proc read_file {path} {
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

# A copy of a case in which the lines of one file that match the pattern become the given lines,
# none to remove them. An & in a line stands for the matched line itself.
proc broken {name case file pattern lines} {
    set folder [run_folder bad/$name]
    file mkdir $folder
    foreach other {run.log noise.txt} {
        set text [read_file [file join $::cases $case $other]]
        if {$other eq $file && [regsub -line -all $pattern $text [join $lines \n] text] != 1} {
            error "$case/$file has no single line matching '$pattern'"
        }
        write_file [file join $folder $other] $text
    }
    return $folder
}

proc broken_post {name case file pattern lines args} {
    return [post [broken $name $case $file $pattern $lines] --from 1e-9 {*}$args]
}

# KNOWN LC TANK
# tests/cases/noise/lc.sp: 2 nH of two grounded halves, 2.2 pF and 300 ohm across, held by
# -g vlim tanh(v / vlim) with g = 10 mS and vlim = 0.1 V, at 27 C. Its only noise is the resistor's,
# 4 k T / R raised by a factor of 100. The peak A of v(outp, outn) is where the fundamental of the
# limiter meets the loss: (2 g vlim / (pi A)) * integral over 0..pi of tanh(A cos t / vlim) cos t dt
# = 1 / R, found by bisection.
set inductance 2e-9
set capacitance 2.2e-12
set resistance 300.0
set kelvin 300.15

proc amplitude {g vlim} {
    set low 1e-6
    set high 10.0
    set steps 400
    for {set i 0} {$i < 60} {incr i} {
        set a [expr {($low + $high) / 2.0}]
        set sum 0.0
        for {set k 0} {$k < $steps} {incr k} {
            set t [expr {$::pi * ($k + 0.5) / $steps}]
            set sum [expr {$sum + tanh($a * cos($t) / $vlim) * cos($t)}]
        }
        if {2.0 * $g * $vlim * $sum / $steps / $a > 1.0 / $::resistance} {
            set low $a
        } else {
            set high $a
        }
    }
    return $a
}

set peak [amplitude 10e-3 0.1]
set resonance [expr {1.0 / (2 * $pi * sqrt($inductance * $capacitance))}]

# A white current of one-sided density S across C moves the phase by sigma_phi^2 = S t / (4 C^2 A^2),
# so c = S / (4 C^2 A^2 w0^2) and L(df) = f0^2 c / df^2 = k T / (4 pi^2 R C^2 A^2 df^2). Leeson's
# 2 k T / P (f0 / (2 Q df))^2 with P = A^2 / 2R and Q = 2 pi f0 C R comes to the same.
set diffusion [expr {10 * log10($boltzmann * $kelvin / (4 * $pi ** 2 * $resistance * $capacitance ** 2 \
    * $peak ** 2 * 1e12))}]

set lc [run_folder lc]
set deck [read_file [file join $here cases noise lc.sp]]
write_file [file join $lc run.log] [lindex [pespiral::spice::run $deck $lc] 0]

proc pick_lc {args} {
    set values [figures $::lc --from 10e-9]
    return [lmap name $args {dict get $values $name}]
}

# The deck's seed fixes its noise. Over the seeds 1 to 10 the figure spreads by 0.33 dB rms at the
# 1006 cycles of this deck.
test noise-1.1 {the phase noise of the LC tank lies within 3 dB of the formula} -body {
    pick_lc pn_1mhz_dbc
} -match within -result [list [list $diffusion 3]]

test noise-1.2 {the Leeson figure, swing, frequency and Q of the LC tank} -body {
    pick_lc leeson_1mhz_dbc swing_vpp f0_ghz q noise_factor factor
} -match within -result [list [list $diffusion 0.2] [list [expr {2 * $peak}] [expr {0.02 * $peak}]] \
    [list [expr {$resonance / 1e9}] [expr {0.002 * $resonance / 1e9}]] \
    [list [expr {2 * $pi * $resonance * $capacitance * $resistance}] 0.05] {1 0} {100 0}]

# Densities with pair_a + pair_b + tail = 4 tank give F = 2, which raises the Leeson figure by
# 3.0103 dB and leaves the measured one as it was. Both figures are printed to six digits.
test noise-1.3 {device densities raise the Leeson figure by 10 log10(F)} -body {
    set folder [run_folder bad/lc_devices]
    file mkdir $folder
    file copy -force [file join $lc noise.txt] $folder
    set log [read_file [file join $lc run.log]]
    foreach {name value} {pair_a 1e-22 pair_b 1.5e-22 tail 1.5e-22 tank 1e-22} {
        regsub -line "^density $name .*$" $log "density $name $value" log
    }
    write_file [file join $folder run.log] $log
    lassign [pick_lc leeson_1mhz_dbc pn_1mhz_dbc] leeson measured
    set values [figures $folder --from 10e-9]
    list [expr {[dict get $values leeson_1mhz_dbc] - $leeson}] [expr {[dict get $values pn_1mhz_dbc] - $measured}] \
        [dict get $values noise_factor]
} -match within -result {{3.0103 0.002} {0 0} {2 0}}

# The sources draw from the seeded generator, so a second run of the same deck repeats every figure
test noise-1.4 {a second run of the LC deck prints the same figures} -body {
    set again [run_folder lc_again]
    write_file [file join $again run.log] [lindex [pespiral::spice::run $deck $again] 0]
    expr {[figures $again --from 10e-9] eq [figures $lc --from 10e-9]}
} -result 1

# SYNTHETIC WALKS
# make.py draws periods of 1 / 2.4 GHz with a random walk of c = 1e-9 * 1e12 / 2.4e9^2 s, which
# is -90 dBc/Hz at 1 MHz or -110 dBc/Hz under the factor of 100 in its logs. With a fixed seed the
# draw is the same in every run, and 1000 cycles give it about 0.3 dB rms.
test noise-2.1 {the printed names, each once and in order} -body {
    dict keys [figures [file join $cases walk] --from 1e-9]
} -result {pn_1mhz_dbc leeson_1mhz_dbc f0_ghz swing_vpp cycles jitter_fs diffusion_share noise_factor q factor}

test noise-2.2 {a random walk of known rate} -body {
    pick walk pn_1mhz_dbc cycles f0_ghz swing_vpp
} -match within -result {{-110 1} {1000 0} {2.4 0.001} {1 0.000001}}

# White timing noise of 120 fs on each crossing adds 2 (120 fs)^2 to the period variance of
# (269 fs)^2 of the walk, 1.5 dB, and cancels in the long-run sum
test noise-2.3 {white crossing noise leaves the rate as it was} -body {
    lassign [pick walk pn_1mhz_dbc] clean
    lassign [pick walk_offsets pn_1mhz_dbc diffusion_share] noisy share
    list [expr {$noisy - $clean}] $share
} -match within -result {{0 0.05} {0.72 0.03}}

# The records hold a tank at 2400 MHz with G = 4 mS and dB/df = 50 pS/Hz, so Q = 15, and the
# densities 2, 3 and 5e-22 A^2/Hz against 4 k T G at 300 K, printed to six digits. The swing is
# 1 Vpp, so P = A^2 G / 2 = 0.5 mW.
test noise-2.4 {the Leeson figure of the records} -body {
    lassign [pick walk f0_ghz leeson_1mhz_dbc noise_factor q] f0 leeson noise_factor q
    set tank [expr {4 * $boltzmann * 300 * 4e-3}]
    set expected_factor [expr {1 + 10e-22 / (4 * $tank)}]
    set hand [expr {10 * log10(2 * $expected_factor * $boltzmann * 300 / (0.5 ** 2 * 4e-3 / 2) \
        * ($f0 * 1e9 / (2 * 15 * 1e6)) ** 2)}]
    list [expr {$leeson - $hand}] [expr {$noise_factor - $expected_factor}] $q
} -match within -result {{0 0.001} {0 0.00001} {15 0.0001}}

# LIMITS
test noise-3.1 {250 cycles are enough} -body {
    pick cycles_250 cycles
} -result 250

test noise-3.2 {249 cycles are too few} -body {
    post [file join $cases cycles_249] --from 1e-9
} -result {1 {noise_post: 249 cycles after 1e-09 s, fewer than 250}}

# The share of the long-run sum in the period variance, 0.51 and 0.49 by the construction of
# make.py, less the ends of the record
test noise-3.3 {a diffusion share of 0.51 is enough} -body {
    pick share_51 diffusion_share
} -match within -result {{0.51 0.005}}

test noise-3.4 {a diffusion share of 0.49 is not} -body {
    post [file join $cases share_49] --from 1e-9
} -match glob -result {1 {noise_post: the phase diffusion does not stand clear of the crossing noise: *}}

test noise-3.5 {crossing noise alone} -body {
    post [file join $cases crossing_noise] --from 1e-9
} -match glob -result {1 {noise_post: the phase diffusion does not stand clear of the crossing noise: -* s^2 of *}}

test noise-3.6 {a swing that falls to 51 % is sustained} -body {
    pick fading_51 swing_vpp cycles
} -match within -result {{0.755 0.01} {300 0}}

test noise-3.7 {a swing that falls to 49 %} -body {
    post [file join $cases fading_49] --from 1e-9
} -result {1 {noise_post: no sustained oscillation: the swing fell from 1 to 0.49 V}}

# MISSING AND GARBLED
test noise-4.1 {no waveform file} -body {
    set folder [run_folder bad/no_table]
    file mkdir $folder
    file copy -force [file join $cases walk run.log] $folder
    post $folder --from 1e-9
} -match glob -result {1 {noise_post: no waveform file */bad/no_table/noise.txt}}

test noise-4.2 {no log} -body {
    set folder [run_folder bad/no_log]
    file mkdir $folder
    file copy -force [file join $cases walk noise.txt] $folder
    post $folder --from 1e-9
} -match glob -result {1 {noise_post: no log */bad/no_log/run.log}}

test noise-4.3 {an empty waveform file} -body {
    set folder [run_folder bad/empty_table]
    file mkdir $folder
    file copy -force [file join $cases walk run.log] $folder
    write_file [file join $folder noise.txt] ""
    post $folder --from 1e-9
} -match glob -result {1 {noise_post: */bad/empty_table/noise.txt is empty}}

test noise-4.4 {a waveform without v(outn)} -body {
    broken_post no_outn cycles_250 noise.txt {^ time .*$} {{ time v(outp) v(outx)}}
} -match glob -result {1 {noise_post: */bad/no_outn/noise.txt has no vector v(outn)}}

test noise-4.5 {a garbled value in a row} -body {
    broken_post garbled_row cycles_250 noise.txt {^ 4.3166666667e-10 .*$} {{ 4.3166666667e-10 1.2x 1.2}}
} -match glob -result {1 {noise_post: */bad/garbled_row/noise.txt:*: not a number in: 4.3166666667e-10 1.2x 1.2}}

test noise-4.6 {a short row} -body {
    broken_post short_row cycles_250 noise.txt {^ 4.3166666667e-10 .*$} {{ 4.3166666667e-10 1.2}}
} -match glob -result {1 {noise_post: */bad/short_row/noise.txt:*: 2 values in a row of 3 vectors}}

test noise-4.7 {a nan in a row} -body {
    broken_post nan_row cycles_250 noise.txt {^ 4.3166666667e-10 .*$} {{ 4.3166666667e-10 nan 1.2}}
} -match glob -result {1 {noise_post: */bad/nan_row/noise.txt:*: not a number in: 4.3166666667e-10 nan 1.2}}

test noise-4.8 {a time that steps back} -body {
    broken_post time_back cycles_250 noise.txt {^ 4.3166666667e-10 .*$} {{ 4.1000000000e-10 1.2 1.2}}
} -match glob -result {1 {noise_post: */bad/time_back/noise.txt:*: time does not increase}}

test noise-4.9 {no tank line} -body {
    broken_post no_tank cycles_250 run.log {^tank .*$} {}
} -match glob -result {1 {noise_post: no tank line in */bad/no_tank/run.log}}

test noise-4.10 {no sources line} -body {
    broken_post no_sources cycles_250 run.log {^sources .*$} {}
} -match glob -result {1 {noise_post: no sources line in */bad/no_sources/run.log}}

test noise-4.11 {no density of the tail} -body {
    broken_post no_tail cycles_250 run.log {^density tail .*$} {}
} -match glob -result {1 {noise_post: no density tail in */bad/no_tail/run.log}}

test noise-4.12 {a density given twice} -body {
    broken_post density_twice cycles_250 run.log {^density pair_b .*$} {& &}
} -match glob -result {1 {noise_post: */bad/density_twice/run.log:*: density pair_b given twice}}

test noise-4.13 {a tank line given twice} -body {
    broken_post tank_twice cycles_250 run.log {^tank .*$} {& &}
} -match glob -result {1 {noise_post: */bad/tank_twice/run.log:*: tank line given twice}}

test noise-4.14 {an unknown density} -body {
    broken_post unknown_density cycles_250 run.log {^density tail .*$} {{density tails 5e-22}}
} -match glob -result {1 {noise_post: */bad/unknown_density/run.log:*: a density line needs a name of pair_a, pair_b, tail, tank and a value: density tails 5e-22}}

# When a .noise run leaves no vector, ngspice echoes the density without its value
test noise-4.15 {a density without its value} -body {
    broken_post empty_density cycles_250 run.log {^density pair_a .*$} {{density pair_a }}
} -match glob -result {1 {noise_post: */bad/empty_density/run.log:*: a density line needs a name of pair_a, pair_b, tail, tank and a value: density pair_a}}

test noise-4.16 {a garbled density} -body {
    broken_post garbled_density cycles_250 run.log {^density tank .*$} {{density tank 6.6e-23x}}
} -match glob -result {1 {noise_post: */bad/garbled_density/run.log:*: not a number: 6.6e-23x}}

test noise-4.17 {a negative density} -body {
    broken_post negative_density cycles_250 run.log {^density tail .*$} {{density tail -5e-22}}
} -match glob -result {1 {noise_post: */bad/negative_density/run.log:*: density tail is negative: -5e-22}}

test noise-4.18 {a tank density of 0} -body {
    broken_post tank_density_zero cycles_250 run.log {^density tank .*$} {{density tank 0}}
} -result {1 {noise_post: the tank has no noise density}}

test noise-4.19 {a tank line without its slope} -body {
    broken_post tank_short cycles_250 run.log {^tank .*$} {{tank 2400 0 0.004}}
} -match glob -result {1 {noise_post: */bad/tank_short/run.log:*: tank lines need 5 fields: tank 2400 0 0.004}}

test noise-4.20 {a garbled G} -body {
    broken_post garbled_g cycles_250 run.log {^tank .*$} {{tank 2400 0 0,004 5e-11}}
} -match glob -result {1 {noise_post: */bad/garbled_g/run.log:*: not a number: 0,004}}

test noise-4.21 {a G of 0} -body {
    broken_post g_zero cycles_250 run.log {^tank .*$} {{tank 2400 0 0 5e-11}}
} -result {1 {noise_post: the tank with the tail off has no loss: G = 0 S}}

test noise-4.22 {a negative dB/df} -body {
    broken_post slope_negative cycles_250 run.log {^tank .*$} {{tank 2400 0 0.004 -5e-11}}
} -result {1 {noise_post: Im(1/Z) falls with frequency at the resonance: -5e-11 S/Hz}}

test noise-4.23 {an Hz part of 1e6} -body {
    broken_post whole_mhz cycles_250 run.log {^tank .*$} {{tank 2400 1000000 0.004 5e-11}}
} -result {1 {noise_post: 2400 MHz and 1e+06 Hz is no split frequency}}

test noise-4.24 {a factor of 0} -body {
    broken_post factor_zero cycles_250 run.log {^sources .*$} {{sources 0 300}}
} -result {1 {noise_post: a factor of 0 and a temperature of 300 K}}

test noise-4.25 {a sources line without the temperature} -body {
    broken_post sources_short cycles_250 run.log {^sources .*$} {{sources 100}}
} -match glob -result {1 {noise_post: */bad/sources_short/run.log:*: sources lines need 3 fields: sources 100}}

# OPTIONS
test noise-5.1 {no --from} -body {
    post [file join $cases walk]
} -result {1 {noise_post: --from SECONDS is required (usage: noise_post.py --from SECONDS [--file NAME] [--log NAME])}}

test noise-5.2 {an unknown option} -body {
    post [file join $cases walk] --from 1e-9 --form 2e-9
} -result {1 {noise_post: usage: noise_post.py --from SECONDS [--file NAME] [--log NAME], not '--form'}}

test noise-5.3 {a garbled --from} -body {
    post [file join $cases walk] --from 1ns
} -result {1 {noise_post: --from: not a number: 1ns}}

test noise-5.4 {a window that opens after the run} -body {
    post [file join $cases cycles_250] --from 1e-6
} -match glob -result {1 {noise_post: --from 1e-06 s lies outside the run, 4.16667e-10 to * s}}

test noise-5.5 {named files in the current folder without SIGNOFF_DIR} -body {
    set folder [run_folder renamed]
    file mkdir $folder
    file copy -force [file join $cases cycles_250 noise.txt] [file join $folder wave.txt]
    file copy -force [file join $cases cycles_250 run.log] [file join $folder deck.log]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set before [pwd]
    cd $folder
    set status [catch {exec python3 $post --from 1e-9 --file wave.txt --log deck.log 2>@1} output]
    cd $before
    list $status [regexp -line {^cycles = 250$} $output]
} -result {0 1}

remove_run_folders
cleanupTests
