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
# none to remove them. An & in a line stands for the matched line itself. The other files are
# links to the case's own.
proc broken {name case file pattern lines} {
    set folder [run_folder bad/$name]
    file mkdir $folder
    set text [read_file [file join $::cases $case $file]]
    if {[regsub -line -all $pattern $text [join $lines \n] text] != 1} {
        error "$case/$file has no single line matching '$pattern'"
    }
    write_file [file join $folder $file] $text
    foreach path [glob -directory [file join $::cases $case] *] {
        if {[file tail $path] ne $file} {
            file link -symbolic [file join $folder [file tail $path]] $path
        }
    }
    return $folder
}

# A copy of a case without one of its files
proc without {name case file} {
    set folder [run_folder bad/$name]
    file mkdir $folder
    foreach path [glob -directory [file join $::cases $case] *] {
        if {[file tail $path] ne $file} {
            file link -symbolic [file join $folder [file tail $path]] $path
        }
    }
    return $folder
}

proc broken_post {name case file pattern lines args} {
    return [post [broken $name $case $file $pattern $lines] --from 1e-9 {*}$args]
}


# KNOWN LC TANK
# tests/cases/noise/lc.sp: 2 nH of two grounded halves and 300 ohm across, held by
# -g vlim tanh(v / vlim) with g = 10 mS and vlim = 0.1 V, at 27 C. Its only noise at the tank is the
# resistor's, 4 k T / R raised by a factor of 100. The peak A of v(outp, outn) is where the
# fundamental of the limiter meets the loss: (2 g vlim / (pi A)) * integral over 0..pi of
# tanh(A cos t / vlim) cos t dt = 1 / R, found by bisection. Each code is a capacitance C1, read
# from the deck, beside which CP adds 36.7 fF per mA of the tail current. The tail current is
# gm = 0.5 mS times the 5 V that IBIAS sets on RB = 200 kohm, passed on by a behavioural
# resistor of 200 kohm, so 2.5 mA.
set inductance 2e-9
set resistance 300.0
set kelvin 300.15
set push_capacitance 36.7e-12
set transconductance 0.5e-3
set bias_resistance 200e3
set tail_current [expr {$transconductance * $bias_resistance * 25e-6}]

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
set deck [read_file [file join $here cases noise lc.sp]]
if {![regexp {set codes = \( near (\S+) upper (\S+) \)} $deck -> first second]} {
    error "lc.sp names no capacitance of near and upper"
}

# A white current of one-sided density S across C moves the phase by sigma_phi^2 = S t / (4 C^2 A^2),
# so c = S / (4 C^2 A^2 w0^2) and L(df) = f0^2 c / df^2 = k T / (4 pi^2 R C^2 A^2 df^2). Leeson's
# 2 k T / P (f0 / (2 Q df))^2 with P = A^2 / 2R and Q = 2 pi f0 C R comes to the same. The pushing
# is -f0 CP / (2 C), and both resistors of the bias reach the tail current as gm^2 4 k T R.
set tail_density [expr {$transconductance ** 2 * 4 * $boltzmann * $kelvin * 2 * $bias_resistance}]
foreach code {near upper} value [list $first $second] {
    set capacitance($code) [expr {$value + $push_capacitance * $tail_current}]
    set resonance($code) [expr {1.0 / (2 * $pi * sqrt($inductance * $capacitance($code)))}]
    set diffusion($code) [expr {10 * log10($boltzmann * $kelvin / (4 * $pi ** 2 * $resistance \
        * $capacitance($code) ** 2 * $peak ** 2 * 1e12))}]
    set pushing($code) [expr {-$resonance($code) * $push_capacitance / (2 * $capacitance($code))}]
    set tail_part($code) [expr {10 * log10($pushing($code) ** 2 * $tail_density / 2e12)}]
}

set lc [run_folder lc]
write_file [file join $lc run.log] [lindex [pespiral::spice::run $deck $lc] 0]

proc pick_lc {args} {
    set values [figures $::lc --from 10e-9]
    return [lmap name $args {dict get $values $name}]
}

# The deck's seed fixes its noise. Over the seeds 1 to 10 the white part spread by 0.34 dB rms at
# near (1007 cycles) and 0.33 dB at upper (1039 cycles), with means 0.14 and 0.16 dB under the
# formula (tests/cases/noise/lc.sp with its seed line changed, then benches/noise_post.py).
test noise-1.1 {the white part of the LC tank lies within 3 dB of the formula at each code} -body {
    pick_lc near_white_dbc upper_white_dbc
} -match within -result [list [list $diffusion(near) 3] [list $diffusion(upper) 3]]

test noise-1.2 {the Leeson figure, swing, frequency and Q of the LC tank} -body {
    pick_lc near_leeson_dbc near_swing_vpp near_f0_ghz near_q near_noise_factor near_factor \
        upper_leeson_dbc upper_f0_ghz upper_q
} -match within -result [list [list $diffusion(near) 0.2] [list [expr {2 * $peak}] [expr {0.02 * $peak}]] \
    [list [expr {$resonance(near) / 1e9}] [expr {0.002 * $resonance(near) / 1e9}]] \
    [list [expr {2 * $pi * $resonance(near) * $capacitance(near) * $resistance}] 0.05] {1 0} {100 0} \
    [list $diffusion(upper) 0.2] [list [expr {$resonance(upper) / 1e9}] [expr {0.002 * $resonance(upper) / 1e9}]] \
    [list [expr {2 * $pi * $resonance(upper) * $capacitance(upper) * $resistance}] 0.05]]

# Densities with pair_a + pair_b + tail = 4 tank give F = 2, which raises the Leeson figure by
# 3.0103 dB and leaves the measured one as it was. Both figures are printed to six digits.
test noise-1.3 {device densities raise the Leeson figure by 10 log10(F)} -body {
    set folder [run_folder bad/lc_devices]
    file mkdir $folder
    foreach path [glob -directory $lc *.txt] {
        file copy -force $path $folder
    }
    set log [read_file [file join $lc run.log]]
    foreach {name value} {pair_a 1e-22 pair_b 1.5e-22 tail 1.5e-22 tank 1e-22} {
        regsub -line "^density near $name .*$" $log "density near $name $value" log
    }
    write_file [file join $folder run.log] $log
    lassign [pick_lc near_leeson_dbc near_white_dbc] leeson measured
    set values [figures $folder --from 10e-9]
    list [expr {[dict get $values near_leeson_dbc] - $leeson}] [expr {[dict get $values near_white_dbc] - $measured}] \
        [dict get $values near_noise_factor]
} -match within -result {{3.0103 0.002} {0 0} {2 0}}

# The sources draw from the seeded generator, so a second run of the same deck repeats every figure
test noise-1.4 {a second run of the LC deck prints the same figures} -body {
    set again [run_folder lc_again]
    write_file [file join $again run.log] [lindex [pespiral::spice::run $deck $again] 0]
    expr {[figures $again --from 10e-9] eq [figures $lc --from 10e-9]}
} -result 1

# The resistor records carry the behavioural resistor's noise, which .noise leaves out, so the
# two parts are equal
test noise-1.5 {the pushing and the tail part of the LC tank against the formula} -body {
    pick_lc near_push_mhz_ma near_tail_dbc upper_push_mhz_ma upper_tail_dbc near_current_a2hz \
        near_resistors_a2hz near_own_a2hz
} -match within -result [list [list [expr {$pushing(near) / 1e9}] [expr {0.01 * abs($pushing(near)) / 1e9}]] \
    [list $tail_part(near) 0.05] [list [expr {$pushing(upper) / 1e9}] [expr {0.01 * abs($pushing(upper)) / 1e9}]] \
    [list $tail_part(upper) 0.05] [list [expr {$tail_density / 2}] [expr {0.005 * $tail_density}]] \
    [list [expr {$tail_density / 2}] [expr {0.005 * $tail_density}]] {0 0}]

# Every figure is printed to six digits
test noise-1.6 {the total of the LC tank is the power sum of its parts, and the figure the worse total} -body {
    lassign [pick_lc pn_1mhz_dbc near_total_dbc near_white_dbc near_tail_dbc upper_total_dbc upper_white_dbc \
        upper_tail_dbc] figure near white near_tail upper upper_white upper_tail
    list [expr {$near - 10 * log10(10 ** ($white / 10) + 10 ** ($near_tail / 10))}] \
        [expr {$upper - 10 * log10(10 ** ($upper_white / 10) + 10 ** ($upper_tail / 10))}] \
        [expr {$figure - max($near, $upper)}]
} -match within -result {{0 0.002} {0 0.002} {0 0}}

# SYNTHETIC WALKS
# make.py draws periods of 1 / 2.4 GHz (near) and 1 / 2.475 GHz (upper) with a random walk of
# c = 1e-9 * 1e12 / 2.4e9^2 s, which is -90 dBc/Hz at 1 MHz at near or -110 dBc/Hz under the factor
# of 100 in its logs, and 20 log10(2.475 / 2.4) = 0.27 dB more at upper. With a fixed seed the
# draw is the same in every run, and 1000 cycles give it about 0.3 dB rms. The pushing runs give
# -20 MHz/mA at near and -24 MHz/mA at upper.
set per_code {total_dbc white_dbc tail_dbc f0_ghz push_mhz_ma current_a2hz own_a2hz resistors_a2hz
    leeson_dbc swing_vpp cycles jitter_fs diffusion_share noise_factor q factor coarse fine}
set names pn_1mhz_dbc
foreach code {near upper} {
    foreach name $per_code {
        lappend names ${code}_$name
    }
}

test noise-2.1 {the printed names, each once and in order} -body {
    dict keys [figures [file join $cases walk] --from 1e-9]
} -result $names

test noise-2.2 {a random walk of known rate at each code} -body {
    pick walk near_white_dbc near_cycles near_f0_ghz near_swing_vpp near_coarse near_fine \
        upper_white_dbc upper_cycles upper_f0_ghz upper_coarse upper_fine
} -match within -result {{-110 1} {1000 0} {2.4 0.001} {1 0.000001} {7 0} {16 0}
    {-109.73 1} {1000 0} {2.475 0.001} {2 0} {32 0}}

# White timing noise of 120 fs on each crossing adds 2 (120 fs)^2 to the period variance of
# (269 fs)^2 of the walk, 1.5 dB, and cancels in the long-run sum
test noise-2.3 {white crossing noise leaves the rate as it was} -body {
    lassign [pick walk near_white_dbc] clean
    lassign [pick walk_offsets near_white_dbc near_diffusion_share] noisy share
    list [expr {$noisy - $clean}] $share
} -match within -result {{0 0.05} {0.72 0.03}}

# The records hold a tank at 2400 MHz with G = 4 mS and dB/df = 50 pS/Hz, so Q = 15, and the
# densities 2, 3 and 5e-22 A^2/Hz against 4 k T G at 300 K, printed to six digits. The swing is
# 1 Vpp, so P = A^2 G / 2 = 0.5 mW.
test noise-2.4 {the Leeson figure of the records} -body {
    lassign [pick walk near_f0_ghz near_leeson_dbc near_noise_factor near_q] f0 leeson noise_factor q
    set tank [expr {4 * $boltzmann * 300 * 4e-3}]
    set expected_factor [expr {1 + 10e-22 / (4 * $tank)}]
    set hand [expr {10 * log10(2 * $expected_factor * $boltzmann * 300 / (0.5 ** 2 * 4e-3 / 2) \
        * ($f0 * 1e9 / (2 * 15 * 1e6)) ** 2)}]
    list [expr {$leeson - $hand}] [expr {$noise_factor - $expected_factor}] $q
} -match within -result {{0 0.001} {0 0.00001} {15 0.0001}}

# TAIL PART
# The case tail holds 2e-19 A^2/Hz at near, 5e-20 of it the tail device's own, and 1e-19 at
# upper, 1e-21 of it own, with the resistors irb (10 kohm, G2 = 1e3) and irc (50 kohm, G2 = 4e4)
# at 300 K. Each pushing run's current carries a ripple of 0.5 mA at 2 f0.
proc tail_hand {push total own} {
    set resistors [expr {4 * $::boltzmann * 300 * (1e3 / 1e4 + 4e4 / 5e4)}]
    return [expr {10 * log10(($push * 1e9) ** 2 * ($total - $own + $resistors) / 2e12)}]
}

test noise-2.5 {the tail part of hand values} -body {
    pick tail near_tail_dbc near_push_mhz_ma near_resistors_a2hz upper_tail_dbc upper_push_mhz_ma
} -match within -result [list [list [tail_hand -20 2e-19 5e-20] 0.01] {-20 0.0001} \
    [list [expr {4 * $boltzmann * 300 * 0.9}] 1e-25] [list [tail_hand -24 1e-19 1e-21] 0.01] {-24 0.0001}]

# Every figure is printed to six digits
test noise-2.6 {the total is the power sum of the white and the tail part} -body {
    lassign [pick tail near_total_dbc near_white_dbc near_tail_dbc] total white part
    expr {$total - 10 * log10(10 ** ($white / 10) + 10 ** ($part / 10))}
} -match within -result {{0 0.002}}

# The own part of 1e-19 of the 2e-19 A^2/Hz leaves 1e-19 where 1.99e-19 was. Both figures are
# printed to six digits.
test noise-2.7 {the tail device's own part is taken off} -body {
    lassign [pick walk near_tail_dbc upper_tail_dbc] before upper
    set values [figures [broken own_half walk run.log {^current near .*$} {{current near 2e-19 1e-19}}] --from 1e-9]
    list [expr {[dict get $values near_tail_dbc] - $before}] [expr {[dict get $values upper_tail_dbc] - $upper}]
} -match within -result [list [list [expr {10 * log10(1e-19 / 1.99e-19)}] 0.002] {0 0}]

test noise-2.8 {without resistor records the resistors' part is zero} -body {
    pick walk near_resistors_a2hz upper_resistors_a2hz
} -result {0 0}

# A tail current of ten times the density at one code makes that code the worse
test noise-2.9 {the figure is the worse total, near worse} -body {
    lassign [pick near_worse pn_1mhz_dbc near_total_dbc upper_total_dbc] figure near upper
    list [expr {$figure == $near}] [expr {$near > $upper}]
} -result {1 1}

test noise-2.10 {the figure is the worse total, upper worse} -body {
    lassign [pick upper_worse pn_1mhz_dbc near_total_dbc upper_total_dbc] figure near upper
    list [expr {$figure == $upper}] [expr {$upper > $near}]
} -result {1 1}

# LIMITS
test noise-3.1 {250 cycles are enough} -body {
    pick cycles_250 near_cycles
} -result 250

test noise-3.2 {249 cycles are too few} -body {
    post [file join $cases cycles_249] --from 1e-9
} -result {1 {noise_post: near: 249 cycles after 1e-09 s, fewer than 250}}

# The share of the long-run sum in the period variance, 0.51 and 0.49 by the construction of
# make.py, less the ends of the record
test noise-3.3 {a diffusion share of 0.51 is enough} -body {
    pick share_51 near_diffusion_share
} -match within -result {{0.51 0.005}}

test noise-3.4 {a diffusion share of 0.49 is not} -body {
    post [file join $cases share_49] --from 1e-9
} -match glob -result {1 {noise_post: near: the phase diffusion does not stand clear of the crossing noise: *}}

test noise-3.5 {crossing noise alone} -body {
    post [file join $cases crossing_noise] --from 1e-9
} -match glob -result {1 {noise_post: near: the phase diffusion does not stand clear of the crossing noise: -* s^2 of *}}

test noise-3.6 {a swing that falls to 51 % is sustained} -body {
    pick fading_51 near_swing_vpp near_cycles
} -match within -result {{0.755 0.01} {300 0}}

test noise-3.7 {a swing that falls to 49 %} -body {
    post [file join $cases fading_49] --from 1e-9
} -result {1 {noise_post: near: no sustained oscillation: the swing fell from 1 to 0.49 V}}

# Each window's edges 0.1 MHz inside and outside: 2.395 to 2.405 GHz at near, 2.45 to 2.50 GHz
# at upper
set number 7
foreach {case ghz} {near_low_inside 2.3951 near_high_inside 2.4049 upper_low_inside 2.4501 upper_high_inside 2.4999} {
    set code [lindex [split $case _] 0]
    test noise-3.[incr number] "$case: an oscillation at $ghz GHz" -body {
        pick $case ${code}_f0_ghz
    } -match within -result [list [list $ghz 0.00002]]
}
foreach {case ghz} {near_low_outside 2.3949 near_high_outside 2.4051 upper_low_outside 2.4499 upper_high_outside 2.5001} {
    set code [lindex [split $case _] 0]
    set window [expr {$code eq "near" ? "2.395 to 2.405" : "2.45 to 2.5"}]
    test noise-3.[incr number] "$case: an oscillation at $ghz GHz" -body {
        post [file join $cases $case] --from 1e-9
    } -result [list 1 "noise_post: $code: the oscillation at $ghz GHz lies outside $window GHz"]
}

test noise-3.16 {pushing runs of equal currents} -body {
    post [file join $cases push_equal] --from 1e-9
} -result {1 {noise_post: near: the pushing runs drew the same current, 0.0028 and 0.0028 A}}

test noise-3.17 {a pushing run of 18 cycles in its window} -body {
    post [file join $cases push_slow] --from 1e-9
} -match glob -result {1 {noise_post: */push_slow/push_upper_low.txt: 18 cycles in the last 1e-08 s, fewer than 20}}

test noise-3.18 {a pushing run shorter than its window} -body {
    post [file join $cases push_short] --from 1e-9
} -match glob -result {1 {noise_post: */push_short/push_near_low.txt runs 8.5* s, less than the window of 1e-08 s}}

# Pushing from (2.3975 - 2.4025) GHz over 1.01 % of 2.8 mA, and from (2.472 - 2.06) GHz over 0.25 mA
test noise-3.19 {pushing runs whose currents lie 1.01 % apart} -body {
    pick push_apart_101 near_push_mhz_ma
} -match within -result [list [list [expr {-5e6 / (2.8e-3 * 0.0101) / 1e9}] 0.01]]

test noise-3.20 {pushing runs whose currents lie 0.99 % apart} -body {
    post [file join $cases push_apart_099] --from 1e-9
} -match glob -result {1 {noise_post: near: the pushing runs drew the same current, 0.0028 and 0.00282772 A}}

test noise-3.21 {pushing runs at one frequency} -body {
    post [file join $cases push_flat] --from 1e-9
} -match glob -result {1 {noise_post: near: both pushing runs oscillated at 2.4025e+09 Hz}}

test noise-3.22 {a pushing run of 19 cycles in its window} -body {
    post [file join $cases push_cycles_19] --from 1e-9
} -match glob -result {1 {noise_post: */push_cycles_19/push_upper_low.txt: 19 cycles in the last 1e-08 s, fewer than 20}}

test noise-3.23 {a pushing run of 20 cycles in its window} -body {
    pick push_cycles_20 upper_push_mhz_ma
} -match within -result [list [list [expr {(2.472e9 - 2.06e9) / 0.25e-3 / 1e9}] 0.5]]

# MISSING AND GARBLED
test noise-4.1 {no waveform file of near} -body {
    post [without no_near walk noise_near.txt] --from 1e-9
} -match glob -result {1 {noise_post: no waveform file */bad/no_near/noise_near.txt}}

test noise-4.2 {no waveform file of upper} -body {
    post [file join $cases no_upper] --from 1e-9
} -match glob -result {1 {noise_post: no waveform file */no_upper/noise_upper.txt}}

test noise-4.3 {no pushing file} -body {
    post [file join $cases no_push] --from 1e-9
} -match glob -result {1 {noise_post: no waveform file */no_push/push_upper_high.txt}}

test noise-4.4 {no log} -body {
    post [without no_log walk run.log] --from 1e-9
} -match glob -result {1 {noise_post: no log */bad/no_log/run.log}}

test noise-4.5 {an empty waveform file} -body {
    set folder [without empty_table walk noise_upper.txt]
    write_file [file join $folder noise_upper.txt] ""
    post $folder --from 1e-9
} -match glob -result {1 {noise_post: */bad/empty_table/noise_upper.txt is empty}}

test noise-4.6 {a waveform without v(outn)} -body {
    broken_post no_outn cycles_250 noise_near.txt {^ time .*$} {{ time v(outp) v(outx)}}
} -match glob -result {1 {noise_post: */bad/no_outn/noise_near.txt has no vector v(outn)}}

test noise-4.7 {a pushing run without i(vct)} -body {
    broken_post no_current walk push_near_high.txt {^ time .*$} {{ time v(outp) v(outn) i(vdd)}}
} -match glob -result {1 {noise_post: */bad/no_current/push_near_high.txt has no vector i(vct)}}

test noise-4.8 {a garbled value in a row} -body {
    broken_post garbled_row cycles_250 noise_near.txt {^ 4.3166666667e-10 .*$} {{ 4.3166666667e-10 1.2x 1.2}}
} -match glob -result {1 {noise_post: */bad/garbled_row/noise_near.txt:*: not a number in: 4.3166666667e-10 1.2x 1.2}}

test noise-4.9 {a short row} -body {
    broken_post short_row cycles_250 noise_near.txt {^ 4.3166666667e-10 .*$} {{ 4.3166666667e-10 1.2}}
} -match glob -result {1 {noise_post: */bad/short_row/noise_near.txt:*: 2 values in a row of 3 vectors}}

test noise-4.10 {a nan in a row} -body {
    broken_post nan_row cycles_250 noise_near.txt {^ 4.3166666667e-10 .*$} {{ 4.3166666667e-10 nan 1.2}}
} -match glob -result {1 {noise_post: */bad/nan_row/noise_near.txt:*: not a number in: 4.3166666667e-10 nan 1.2}}

test noise-4.11 {a time that steps back} -body {
    broken_post time_back cycles_250 noise_near.txt {^ 4.3166666667e-10 .*$} {{ 4.1000000000e-10 1.2 1.2}}
} -match glob -result {1 {noise_post: */bad/time_back/noise_near.txt:*: time does not increase}}

# Every kind of record missing, given twice and garbled
set number 11
foreach {kind code line} {
    code upper {code upper 2 32}
    tank near {tank near 2400 0 0.004 5.00000E-11}
    current near {current near 2.00000E-19 1.00000E-21}
    sources upper {sources upper 100 300}
} {
    set fields [llength $line]
    test noise-4.[incr number] "no $kind line of $code" -body {
        broken_post no_${kind}_$code walk run.log "^$kind $code .*$" {}
    } -match glob -result "1 {noise_post: no $kind line of $code in */bad/no_${kind}_$code/run.log}"

    test noise-4.[incr number] "a $kind line of $code given twice" -body {
        broken_post ${kind}_twice walk run.log "^$kind $code .*$" {& &}
    } -match glob -result "1 {noise_post: */bad/${kind}_twice/run.log:*: $kind line of $code given twice}"

    set short [lrange $line 0 end-1]
    test noise-4.[incr number] "a $kind line without its last field" -body {
        broken_post ${kind}_short walk run.log "^$kind $code .*$" [list $short]
    } -match glob -result "1 {noise_post: */bad/${kind}_short/run.log:*: $kind lines need $fields fields: $short}"

    set garbled [lreplace $line end end [lindex $line end]x]
    test noise-4.[incr number] "a garbled $kind line" -body {
        broken_post ${kind}_garbled walk run.log "^$kind $code .*$" [list $garbled]
    } -match glob -result "1 {noise_post: */bad/${kind}_garbled/run.log:*: not a number: [lindex $garbled end]}"

    set other [lreplace $line 1 1 middle]
    test noise-4.[incr number] "a $kind line of an unknown code" -body {
        broken_post ${kind}_middle walk run.log "^$kind $code .*$" [list $other]
    } -match glob -result "1 {noise_post: */bad/${kind}_middle/run.log:*: a $kind line needs a code of near, upper: $other}"
}

test noise-4.32 {no density of the tail} -body {
    broken_post no_tail cycles_250 run.log {^density near tail .*$} {}
} -match glob -result {1 {noise_post: no density tail of near in */bad/no_tail/run.log}}

test noise-4.33 {a density given twice} -body {
    broken_post density_twice cycles_250 run.log {^density upper pair_b .*$} {& &}
} -match glob -result {1 {noise_post: */bad/density_twice/run.log:*: density pair_b of upper given twice}}

test noise-4.34 {an unknown density} -body {
    broken_post unknown_density cycles_250 run.log {^density near tail .*$} {{density near tails 5e-22}}
} -match glob -result {1 {noise_post: */bad/unknown_density/run.log:*: a density line needs a name of pair_a, pair_b, tail, tank: density near tails 5e-22}}

# When a .noise run leaves no vector, ngspice echoes the density without its value
test noise-4.35 {a density without its value} -body {
    broken_post empty_density cycles_250 run.log {^density near pair_a .*$} {{density near pair_a }}
} -match glob -result {1 {noise_post: */bad/empty_density/run.log:*: density lines need 4 fields: density near pair_a}}

test noise-4.36 {a garbled density} -body {
    broken_post garbled_density cycles_250 run.log {^density near tank .*$} {{density near tank 6.6e-23x}}
} -match glob -result {1 {noise_post: */bad/garbled_density/run.log:*: not a number: 6.6e-23x}}

test noise-4.37 {a negative density} -body {
    broken_post negative_density cycles_250 run.log {^density near tail .*$} {{density near tail -5e-22}}
} -match glob -result {1 {noise_post: */bad/negative_density/run.log:*: density tail of near is negative: -5e-22}}

test noise-4.38 {a tank density of 0} -body {
    broken_post tank_density_zero cycles_250 run.log {^density upper tank .*$} {{density upper tank 0}}
} -result {1 {noise_post: upper: the tank has no noise density}}

test noise-4.39 {a G of 0} -body {
    broken_post g_zero cycles_250 run.log {^tank near .*$} {{tank near 2400 0 0 5e-11}}
} -result {1 {noise_post: near: the tank with the tail off has no loss: G = 0 S}}

test noise-4.40 {a negative dB/df} -body {
    broken_post slope_negative cycles_250 run.log {^tank near .*$} {{tank near 2400 0 0.004 -5e-11}}
} -result {1 {noise_post: near: Im(1/Z) falls with frequency at the resonance: -5e-11 S/Hz}}

test noise-4.41 {an Hz part of 1e6} -body {
    broken_post whole_mhz cycles_250 run.log {^tank near .*$} {{tank near 2400 1000000 0.004 5e-11}}
} -result {1 {noise_post: near: 2400 MHz and 1e+06 Hz is no split frequency}}

test noise-4.42 {a factor of 0} -body {
    broken_post factor_zero cycles_250 run.log {^sources near .*$} {{sources near 0 300}}
} -result {1 {noise_post: near: a factor of 0 and a temperature of 300 K}}

test noise-4.43 {a fine code of 33} -body {
    broken_post fine_33 walk run.log {^code near .*$} {{code near 7 33}}
} -result {1 {noise_post: near: coarse 7 and fine 33 is no code}}

test noise-4.44 {a negative tail current density} -body {
    broken_post current_negative walk run.log {^current upper .*$} {{current upper -2e-19 1e-21}}
} -result {1 {noise_post: upper: a negative density of the tail current: -2e-19 and 1e-21 A^2/Hz}}

test noise-4.45 {a tail device's part over the whole} -body {
    broken_post own_over walk run.log {^current near .*$} {{current near 2e-19 3e-19}}
} -result {1 {noise_post: near: the tail device's own part, 3e-19 A^2/Hz, exceeds the tail current's density of 2e-19 A^2/Hz}}

test noise-4.46 {a tail current without noise besides the tail device's own} -body {
    broken_post own_whole walk run.log {^current near .*$} {{current near 2e-19 2e-19}}
} -result {1 {noise_post: near: the tail current has no noise besides the tail device's own}}

test noise-4.47 {no resistor record at upper} -body {
    broken_post resistor_missing tail run.log {^resistor upper irc .*$} {}
} -result {1 {noise_post: the resistors differ between the codes: irb irc against irb}}

test noise-4.48 {a resistor given twice} -body {
    broken_post resistor_twice tail run.log {^resistor near irb .*$} {& &}
} -match glob -result {1 {noise_post: */bad/resistor_twice/run.log:*: resistor irb of near given twice}}

test noise-4.49 {a resistor line without its gain} -body {
    broken_post resistor_short tail run.log {^resistor near irb .*$} {{resistor near irb 1e4}}
} -match glob -result {1 {noise_post: */bad/resistor_short/run.log:*: resistor lines need 5 fields: resistor near irb 1e4}}

test noise-4.50 {a garbled resistor} -body {
    broken_post resistor_garbled tail run.log {^resistor near irb .*$} {{resistor near irb 1e4 1e3x}}
} -match glob -result {1 {noise_post: */bad/resistor_garbled/run.log:*: not a number: 1e3x}}

test noise-4.51 {a resistor of a negative gain} -body {
    broken_post resistor_negative tail run.log {^resistor near irb .*$} {{resistor near irb 1e4 -1e3}}
} -match glob -result {1 {noise_post: */bad/resistor_negative/run.log:*: resistor irb of near is negative: 1e4 -1e3}}

test noise-4.52 {a resistor of 0 ohm} -body {
    broken_post resistor_zero tail run.log {^resistor near irb .*$} {{resistor near irb 0 1e3}}
} -result {1 {noise_post: near: resistor irb of 0 ohm}}

test noise-4.53 {a resistor of an unknown code} -body {
    broken_post resistor_middle tail run.log {^resistor near irb .*$} {{resistor middle irb 1e4 1e3}}
} -match glob -result {1 {noise_post: */bad/resistor_middle/run.log:*: a resistor line needs a code of near, upper: resistor middle irb 1e4 1e3}}

# OPTIONS
test noise-5.1 {no --from} -body {
    post [file join $cases walk]
} -result {1 {noise_post: --from SECONDS is required (usage: noise_post.py --from SECONDS [--log NAME])}}

test noise-5.2 {an unknown option} -body {
    post [file join $cases walk] --from 1e-9 --file noise.txt
} -result {1 {noise_post: usage: noise_post.py --from SECONDS [--log NAME], not '--file'}}

test noise-5.3 {a garbled --from} -body {
    post [file join $cases walk] --from 1ns
} -result {1 {noise_post: --from: not a number: 1ns}}

test noise-5.4 {a window that opens after the run} -body {
    post [file join $cases cycles_250] --from 1e-6
} -match glob -result {1 {noise_post: near: --from 1e-06 s lies outside the run, 4.16667e-10 to * s}}

test noise-5.5 {a named log in the current folder without SIGNOFF_DIR} -body {
    set folder [run_folder renamed]
    file mkdir $folder
    foreach path [glob -directory [file join $cases cycles_250] *] {
        file copy -force $path $folder
    }
    file rename [file join $folder run.log] [file join $folder deck.log]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set before [pwd]
    cd $folder
    set status [catch {exec python3 $post --from 1e-9 --log deck.log 2>@1} output]
    cd $before
    list $status [regexp -line {^near_cycles = 250$} $output]
} -result {0 1}

remove_run_folders
cleanupTests
