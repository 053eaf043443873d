lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
set cases [file join $here cases known]
set tech [pespiral::tech::load]
set header [pespiral::spice::corner_header $tech tt nom nom]
set init [pespiral::spice::init $tech]
set pi [expr {acos(-1)}]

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

# Each expected figure is {least, greatest}
proc between {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair low high
        if {![string is double -strict $value] || $value < $low || $value > $high} {
            return 0
        }
    }
    return 1
}
customMatch between between

proc percent {hand share} {
    return [list $hand [expr {abs($hand) * $share / 100.0}]]
}

# STAND-INS
# Element values of tests/cases/known. The spiral is 1 nH from OUTP to OUTN with 100 ohm across it,
# and each rail 1 mohm, which the hand values leave out.
# The bank puts 3 pF across the tank, 100 fF * 2^i for coarse bit C[i] and 10 fF for every fine bit,
# so the capacitance is 3 pF + coarse * 100 fF + fine * 10 fF. In the negative stand-in F[5] switches
# -20 fF as well, which takes one fine unit off every fine code above 5.
set inductance 1e-9
set resistance 100.0
set unit_fixed 3e-12
set unit_coarse 100e-15
set unit_fine 10e-15

proc capacitance {coarse fine {negative 0}} {
    set c [expr {$::unit_fixed + $coarse * $::unit_coarse + $fine * $::unit_fine}]
    if {$negative && $fine > 5} {
        set c [expr {$c - 2 * $::unit_fine}]
    }
    return $c
}

# f = 1 / (2 pi sqrt(L C)), in GHz
proc resonance {coarse fine {negative 0}} {
    return [expr {1e-9 / (2 * $::pi * sqrt($::inductance * [capacitance $coarse $fine $negative]))}]
}

# A fine step lowers f from code k to k + 1, in MHz
proc fine_step {coarse fine {negative 0}} {
    return [expr {1e3 * ([resonance $coarse $fine $negative] - [resonance $coarse [expr {$fine + 1}] $negative])}]
}

# Peak A of v(outp, outn) where the fundamental of the pair's -g vlim tanh(v / vlim) meets the loss:
# (2 g vlim / (pi A)) * integral over 0..pi of tanh(A cos t / vlim) cos t dt = 1 / R, found by bisection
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

# Time in ns for the bench's kick of 4e-17 C, 4e-17 / C on the tank, to grow to the final peak at the
# small-signal rate (g - 1 / R) / 2C
proc growth {g vlim c} {
    set start [expr {4e-17 / $c}]
    return [expr {1e9 * log([amplitude $g $vlim] / $start) * 2.0 * $c / ($g - 1.0 / $::resistance)}]
}

# Copy lo of the startup bench runs at coarse 31 and fine 32, copy hi at coarse 0 and fine 0
set c_lo [capacitance 31 32]
set c_hi [capacitance 0 0]

# BENCH RUNS
# Builds the deck of a bench on a stand-in core as signoff does, runs it and its post script in a run
# folder of its own, and returns {status output} of the post script. A case keeps its first run.
proc bench {core bench} {
    if {[info exists ::runs($core,$bench)]} {
        return $::runs($core,$bench)
    }
    set folder [run_folder $core-$bench]

    # Signoff takes off the bench's title line, which ngspice would read here as a diode
    set lines [lrange [split [deck_text [file join $::root benches $bench.sp]] \n] 1 end]
    set cells [lmap name [list bank spiral rails $core] {string cat ".include " [file join $::cases $name.sp]}]
    set deck [join [list "$bench bench on the $core stand-in" $::header ".param vdd=1.2" ".temp 27" \
        {*}$cells {*}$lines] \n]
    set log [lindex [pespiral::spice::run $deck $folder $::init] 0]
    set chan [open [file join $folder run.log] w]
    puts -nonewline $chan $log
    close $chan

    if {$bench eq "startup"} {
        set post [list [file join $::root benches startup_post.py] --en 5e-9]
    } else {
        set post [list [file join $::root benches tuning_post.py] $bench]
    }
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec python3 {*}$post 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    regsub {\n?child process exited abnormally$} $output {} output
    set ::runs($core,$bench) [list $status $output]
    return $::runs($core,$bench)
}

# The figures of a bench that passed, each printed once as "name = number"
proc figures {core bench} {
    if {[info exists ::figures($core,$bench)]} {
        return $::figures($core,$bench)
    }
    lassign [bench $core $bench] status output
    if {$status != 0} {
        error "the post script of $bench failed on $core: $output"
    }

    set values [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "the post script of $bench printed a line that is not a figure: $line"
        }
        if {[dict exists $values $name]} {
            error "the post script of $bench printed $name twice"
        }
        dict set values $name $value
    }
    set ::figures($core,$bench) $values
    return $values
}

proc pick {core bench args} {
    return [lmap name $args {dict get [figures $core $bench] $name}]
}

# TOLERANCES
# The next stage of every bench adds about 0.11 mS and 3.4 fF across the tank (an AC run of it alone
# at 2.4 GHz), which the hand values leave out. Loop gain, Q and swing therefore read about 1 % low,
# and the AC resonances 0.05 % low. The transients read lower still. Their trapezoidal steps take
# (w h)^2 / 12 off the frequency, 0.07 % at 5 ps and 0.28 % at 10 ps near 2.9 GHz, and the
# harmonics of the limiting pair take up to 0.2 % more.

# STARTUP
# The prompt core has g = 30 mS and vlim = 0.1 V, three times the tank's 10 mS. The envelope cannot
# settle before the small-signal growth has reached the final peak, and we allow as much again for
# the approach under limiting and the 5 % band.
set prompt_lo [growth 30e-3 0.1 $c_lo]
set prompt_hi [growth 30e-3 0.1 $c_hi]
test known-1.1 {a prompt start settles within twice its growth time in both copies} -body {
    pick prompt startup settle_ns_lo settle_ns_hi settle_ns
} -match between -result [list [list $prompt_lo [expr {2 * $prompt_lo}]] \
    [list $prompt_hi [expr {2 * $prompt_hi}]] [list $prompt_lo [expr {2 * $prompt_lo}]]]

# The swing is 2A. The tail sits at 1.2 V - 450 ohm * 2 mA = 0.3 V under a common mode of 1.2 V, so the
# stress is the drain to tail peak 1.2 + A / 2 - 0.3 V. The tail source draws the 2 mA, and the
# frequency of each copy is its LC resonance.
set peak [amplitude 30e-3 0.1]
test known-1.2 {a prompt start holds the swing, current, stress and frequency of the stand-in} -body {
    pick prompt startup swing_vpp_lo swing_vpp_hi current_ma_lo current_ma_hi stress_v freq_ghz_lo freq_ghz_hi
} -match within -result [list [percent [expr {2 * $peak}] 2] [percent [expr {2 * $peak}] 2] {2 0.005} {2 0.005} \
    [list [expr {0.9 + $peak / 2}] 0.01] [percent [resonance 31 32] 1] [percent [resonance 0 0] 1]]

# The late core has g = 11 mS and vlim = 0.5 V, an excess of 1 mS over the tank. Copy lo grows at
# 1 mS / 2C = 7.8e7 / s, from 6.2 uV to its final peak in about 140 ns, and the post script needs 32
# settled cycles before the end of the run.
set late_lo [growth 11e-3 0.5 $c_lo]
set late_hi [growth 11e-3 0.5 $c_hi]
set late_last [expr {225 - 32 / [resonance 31 32]}]
test known-1.3 {a late start settles after its growth time and inside the run} -body {
    pick late startup settle_ns_lo settle_ns_hi settle_ns
} -match between -result [list [list $late_lo $late_last] [list $late_hi [expr {2 * $late_hi}]] \
    [list $late_lo $late_last]]

# The dead core has g = 9 mS against the tank's 10 mS, so the kick dies away and the run length after
# EN, 230 - 5 ns, stands as the settle time
test known-1.4 {a dead core never settles, so the row holds the run length} -body {
    pick dead startup settle_ns_lo settle_ns_hi settle_ns swing_vpp freq_ghz_lo freq_ghz_hi current_ma
} -match within -result {{225 0.001} {225 0.001} {225 0.001} {0 0} {0 0} {0 0} {2 0.005}}

# FINE
# The least step is the last one of coarse 31, the greatest the first one of coarse 0
test known-2.1 {the fine steps at both coarse ends against the hand values} -body {
    pick prompt fine step_min_mhz step_max_mhz
} -match within -result [list [percent [fine_step 31 31] 1] [percent [fine_step 0 0] 1]]

test known-2.2 {every fine code lowers the frequency, least at coarse 31 and greatest at coarse 0} -body {
    pick prompt fine monotonic step_min_coarse step_min_fine step_max_coarse step_max_fine
} -result {1 31 31 0 0}

# The loop gain is g / (1 / R) = g R
test known-2.3 {the loop gain of the prompt and the dead core} -body {
    concat [pick prompt fine loop_gain] [pick dead fine loop_gain]
} -match within -result [list [percent [expr {30e-3 * $resistance}] 3] [percent [expr {9e-3 * $resistance}] 3]]

# Fine code 6 turns on F[5], which takes 10 fF off, so the frequency rises by about 4.7 MHz from code 5
# at coarse 0 and by less at coarse 31. The tank stays above 3 pF, so the first step of coarse 0 is
# still the greatest.
test known-2.4 {one fine bit of negative capacitance is not monotonic} -body {
    pick negative fine monotonic step_min_coarse step_min_fine step_max_coarse step_max_fine
} -result {0 0 5 0 0}

test known-2.5 {the negative step and the greatest step against the hand values} -body {
    pick negative fine step_min_mhz step_max_mhz
} -match within -result [list [percent [fine_step 0 5 1] 1] [percent [fine_step 0 0 1] 1]]

# COARSE
# fmin is the oscillation at coarse 31 and fmax at coarse 0, both at fine 16
test known-3.1 {the band edges of the transients and of the AC runs} -body {
    pick prompt coarse fmin_ghz fmax_ghz ac_fmin_ghz ac_fmax_ghz
} -match within -result [list [percent [resonance 31 16] 0.5] [percent [resonance 0 16] 0.5] \
    [percent [resonance 31 16] 0.2] [percent [resonance 0 16] 0.2]]

# The overlap is the least fine range f(c, 0) - f(c, 32) less the greatest coarse step
# f(c, 16) - f(c + 1, 16), over every coarse code c
set ranges {}
set coarse_steps {}
for {set c 0} {$c < 32} {incr c} {
    lappend ranges [list $c [expr {1e3 * ([resonance $c 0] - [resonance $c 32])}]]
    if {$c < 31} {
        lappend coarse_steps [list $c [expr {1e3 * ([resonance $c 16] - [resonance [expr {$c + 1}] 16])}]]
    }
}
lassign [lindex [lsort -real -index 1 $ranges] 0] range_code fine_range
lassign [lindex [lsort -real -index 1 -decreasing $coarse_steps] 0] step_code coarse_step
test known-3.2 {the overlap, the least fine range and the greatest coarse step} -body {
    pick prompt coarse overlap_mhz fine_range_min_mhz coarse_step_max_mhz
} -match within -result [list [list [expr {$fine_range - $coarse_step}] 0.3] [percent $fine_range 1] \
    [percent $coarse_step 1]]

test known-3.3 {the codes of the least fine range and the greatest coarse step} -body {
    pick prompt coarse fine_range_min_code coarse_step_max_code
} -result [list $range_code $step_code]

# TANK
# At fine 16 the code nearest 2.4 GHz is taken, where q = R / (2 pi f L) of the parallel tank
set distances {}
for {set c 0} {$c < 32} {incr c} {
    lappend distances [list $c [expr {abs([resonance $c 16] - 2.4)}]]
}
set tank_code [lindex [lsort -real -index 1 $distances] 0 0]
set tank_f [resonance $tank_code 16]
test known-4.1 {the loaded Q of the tank nearest 2.4 GHz} -body {
    pick prompt tank q q_code q_ghz
} -match within -result [list [percent [expr {$resistance / (2 * $pi * $tank_f * 1e9 * $inductance)}] 3] \
    [list $tank_code 0] [percent $tank_f 0.2]]

# DEAD CORE
# The dead core leaves 1 mS of the tank's loss, so the swing that the current pulse puts on the tank
# decays as exp(-1 mS t / 2C), and the next stage only adds to that loss. Between the windows near
# 20 ns and 30 ns, 9 ns apart, coarse 31 (6.26 pF at fine 16) keeps at most 48.7 % of its swing. The
# lower bound allows twice the 0.11 mS of the next stage. The post script checks coarse 31 first.
set c_dead [capacitance 31 16]
set kept_high [expr {exp(-1e-3 * 9e-9 / (2 * $c_dead))}]
set kept_low [expr {exp(-1.22e-3 * 9e-9 / (2 * $c_dead))}]
test known-5.1 {a dead core fails the coarse bench, its swing falling below half} -body {
    lassign [bench dead coarse] status output
    set pattern {^tuning_post: no sustained oscillation at coarse 31: the swing fell from (\S+) to (\S+) V$}
    if {![regexp $pattern $output -> start end]} {
        return [list $status $output]
    }
    list $status [expr {$end / $start}]
} -match between -result [list {1 1} [list $kept_low $kept_high]]

# The fine and tank benches measure the tank alone, so a dead core still gives the LC resonance
test known-5.2 {a dead core gives the fine steps and the tank of the stand-in} -body {
    concat [pick dead fine step_min_mhz step_max_mhz monotonic] [pick dead tank q q_ghz]
} -match within -result [list [percent [fine_step 31 31] 1] [percent [fine_step 0 0] 1] {1 0} \
    [percent [expr {$resistance / (2 * $pi * $tank_f * 1e9 * $inductance)}] 3] [percent $tank_f 0.2]]

remove_run_folders
cleanupTests
