lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tests peec.py]
set cases [file join $root tests cases peec]
set bars [file join $root tests cases neumann]
set small_tech [file join $root tests cases small.tech]
set pi [expr {acos(-1)}]

# One scratch folder for this run, outside the repository
close [file tempfile scratch peec]
file delete $scratch
file mkdir $scratch

# Returns {exit_status stdout stderr} of peec.py
proc peec {args} {
    close [file tempfile errors]
    set status 0
    if {[catch {exec python3 $::script {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set chan [open $errors r]
    set message [read $chan]
    close $chan
    file delete $errors
    return [list $status $output $message]
}

# One dict a printed point, or an error with what peec.py said
proc points {args} {
    lassign [peec {*}$args] status output message
    if {$status != 0 || [string trim $output] eq ""} {
        error "peec.py exited with $status: [string trim $output] [string trim $message]"
    }
    return [parse_points $output]
}

# Every line must parse, and every value but the corner and temperature must be a number
proc parse_points {output} {
    set result {}
    foreach line [split [string trim $output] \n] {
        set point {}
        set keys {corner temp f_hz rdc_ohm r_ohm l_nh}
        if {![regexp {^(?:corner=(\S+) temp=(\S+) )?f_hz=(\S+) rdc_ohm=(\S+) r_ohm=(\S+) l_nh=(\S+)$} \
                $line -> {*}$keys]} {
            error "peec.py printed an unparsed line: $line"
        }
        foreach key $keys {
            set value [set $key]
            if {$key ni {corner temp} && ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "peec.py printed a value that is not a number: $line"
            }
            dict set point $key $value
        }
        lappend result $point
    }
    return $result
}

# Deviation of a value from its reference in percent
proc deviation {value reference} {
    return [expr {100.0 * ($value - $reference) / $reference}]
}

proc within {value reference limit} {
    return [expr {abs([deviation $value $reference]) <= $limit}]
}

# COMPLEX ARITHMETIC
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Bessel J0 or J1 of a complex argument by its power series
proc bessel {order z} {
    set half [cmul $z {0.5 0.0}]
    set quarter [cmul $half $half]
    set term {1.0 0.0}
    if {$order == 1} {
        set term $half
    }
    set sum {0.0 0.0}
    for {set k 0} {$k < 60} {incr k} {
        set sum [list [expr {[lindex $sum 0] + [lindex $term 0]}] [expr {[lindex $sum 1] + [lindex $term 1]}]]
        set scale [expr {-1.0 / (($k + 1) * ($k + 1 + $order))}]
        set term [cmul [cmul $term $quarter] [list $scale 0.0]]
    }
    return $sum
}

# R/Rdc of an isolated round wire of radius a, x = a/delta: Re[(ka/2) J0(ka) / J1(ka)] with
# k = (1-j)/delta. The series gives 1.0204924, 1.2646429, 1.7681317 and 2.2738011 at x = 1 to 4.
proc wire_ratio {x} {
    set z [list $x [expr {-$x}]]
    return [lindex [cmul [cmul $z {0.5 0.0}] [cdiv [bessel 0 $z] [bessel 1 $z]]] 0]
}

# ROUND WIRE
# Radius 10 um, length 10 mm, copper. The ratio takes the DC resistance of the filaments
# themselves, because the cells inside the circle cover 0.6 % less than its area.
set wire_radius 10.0
set wire_length 10000.0
set wire_rho 1.7e-8
set wire_ratios {1 2 3 4}

proc wire_points {} {
    global wire_radius wire_length wire_rho wire_ratios pi
    if {![info exists ::wire_cache]} {
        set freqs {}
        foreach x $wire_ratios {
            lappend freqs --freq [format %.10g \
                [expr {$wire_rho * $x * $x / ($pi * 4e-7 * $pi * pow($wire_radius * 1e-6, 2))}]]
        }
        set ::wire_cache [points --round-wire $wire_radius --length $wire_length --rho $wire_rho \
            {*}$freqs --freq 1000]
    }
    return $::wire_cache
}

test peec-1.1 {round wire against the Bessel ratio within 1 % from a/delta 1 to 4} -body {
    set result {}
    foreach x $wire_ratios point [lrange [wire_points] 0 end-1] {
        set ratio [expr {[dict get $point r_ohm] / [dict get $point rdc_ohm]}]
        set reference [wire_ratio $x]
        puts [format "round wire a/delta %d: R/Rdc %.5f, Bessel %.5f, error %+.3f %%" \
            $x $ratio $reference [deviation $ratio $reference]]
        lappend result [within $ratio $reference 1.0]
    }
    set result
} -result {1 1 1 1}

# Partial self inductance of a straight round wire with uniform current (Grover):
#   L = 2e-4 * l * (ln(2 l / a) - 3/4) nH = 2e-4 * 10000 * (7.600902 - 0.75) = 13.701805 nH
test peec-1.2 {round wire at 1 kHz against the straight wire formula within 0.1 %} -body {
    set value [dict get [lindex [wire_points] end] l_nh]
    puts [format "round wire at 1 kHz: L %.5f nH, formula 13.70180 nH" $value]
    within $value 13.701805 0.1
} -result 1

# STRAIGHT STRIP
# The strip is 10 mm of met5, 12 um wide, so 833.33 squares at 0.03 ohm are 25 ohm.
test peec-1.3 {strip at 1 Hz is the DC resistance} -body {
    set point [lindex [points [file join $cases strip.geo] --sheet met5=0.03 --freq 1] 0]
    list [within [dict get $point rdc_ohm] 25.0 1e-5] [within [dict get $point r_ohm] 25.0 1e-5]
} -result {1 1}

# Mean of ln r from every point of a w x t rectangle, times its area, at (x, y) from the centre.
# kernel is the antiderivative of ln r once in each coordinate.
proc kernel {u v} {
    set square [expr {$u * $u + $v * $v}]
    if {$square == 0} {
        return 0.0
    }
    set value [expr {$u * $v * log($square) - 3 * $u * $v}]
    if {$u != 0} {
        set value [expr {$value + $u * $u * atan($v / $u)}]
    }
    if {$v != 0} {
        set value [expr {$value + $v * $v * atan($u / $v)}]
    }
    return [expr {$value / 2}]
}

proc log_potential {x y w t} {
    set x1 [expr {$x + $w / 2}]
    set x2 [expr {$x - $w / 2}]
    set y1 [expr {$y + $t / 2}]
    set y2 [expr {$y - $t / 2}]
    return [expr {[kernel $x1 $y1] - [kernel $x2 $y1] - [kernel $x1 $y2] + [kernel $x2 $y2]}]
}

# Variance of that potential over the rectangle, by the midpoint rule on a fine grid
proc potential_variance {w t nx ny} {
    set sum 0.0
    set squares 0.0
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {-$w / 2 + $w * ($i + 0.5) / $nx}]
        for {set j 0} {$j < $ny} {incr j} {
            set y [expr {-$t / 2 + $t * ($j + 0.5) / $ny}]
            set value [log_potential $x $y $w $t]
            set sum [expr {$sum + $value}]
            set squares [expr {$squares + $value * $value}]
        }
    }
    set count [expr {$nx * $ny}]
    return [expr {$squares / $count - pow($sum / $count, 2)}]
}

# Low-frequency skin effect of an isolated conductor. The first eddy current is -j w sigma times
# the DC vector potential less its mean, so R/Rdc = 1 + 4 Var(psi) / delta^4, where psi is the
# potential of uniform current in the cross-section, ln r averaged over it and divided by
# -2 pi. A round wire gives Var(psi) = a^4 / 192 and the textbook 1 + (a/delta)^4 / 48.
# For the 12 x 1.26 um strip the frequency is set for an increment of 0.2 %, and the term in
# f^4 is removed with a second point at sqrt(2) times the frequency.
test peec-1.4 {strip increment of R over Rdc against the low-frequency expansion within 1 %} -body {
    set thickness 1.26 ;# allm5 in small.tech
    set variance [expr {[potential_variance 12.0 $thickness 400 40] / (4 * $pi * $pi)}]
    set delta [expr {pow(4 * $variance / 0.002, 0.25) * 1e-6}]
    set frequency [expr {0.03 * $thickness * 1e-6 / ($pi * 4e-7 * $pi * $delta * $delta)}]
    set values [points [file join $cases strip.geo] --tech $small_tech --sheet met5=0.03 \
        --across 32 --through 8 --freq [format %.10g $frequency] \
        --freq [format %.10g [expr {sqrt(2) * $frequency}]]]
    lassign [lmap point $values {expr {[dict get $point r_ohm] / [dict get $point rdc_ohm] - 1}}] \
        first second
    set increment [expr {(4 * $first - $second) / 2}]
    puts [format "strip at %.4g Hz: increment %.6f, expansion 0.002000, error %+.2f %%" \
        $frequency $increment [deviation $increment 0.002]]
    within $increment 0.002 1.0
} -result 1

# MESH
# A single square turn of 12 um met5 at the shortest skin depth (res low, -40 C, 5 GHz)
test peec-2.1 {doubled filaments move R of one turn by less than 0.5 %} -body {
    set turn [file join $cases turn.geo]
    set coarse [dict get [lindex [points $turn --at low:-40 --freq 5e9] 0] r_ohm]
    set fine [dict get [lindex [points $turn --at low:-40 --freq 5e9 --across 32 --through 8] 0] r_ohm]
    puts [format "turn at 5 GHz: R %.5f ohm at 16 x 4 filaments, %.5f at 32 x 8, change %+.3f %%" \
        $coarse $fine [deviation $fine $coarse]]
    within $fine $coarse 0.5
} -result 1

# KIT SHEET RESISTANCE
# rsh (1 + tc1 dT + tc2 dT^2) with tref 30 C. met5 rsh is 0.0275, 0.032 and 0.022 ohm at
# nom, high and low, tc1 3.5e-3, tc2 -7.5e-7. met4 rsh is 0.046, 0.053 and 0.039 ohm,
# tc1 3.424e-3, tc2 -7.739e-7.
#   nom  27 C:  met5 0.027211064, met4 0.045527168
#   high 125 C: met5 0.042423400, met4 0.069869664
#   low  -40 C: met5 0.016529150, met4 0.029504588
# two_layers.geo holds 10 squares of met5 and 12 of met4:
#   nom 0.8184367, high 1.2626700, low 0.5193466 ohm
test peec-3.1 {DC resistance of two layers at the three corners} -body {
    set values [points [file join $cases two_layers.geo] --freq 1 --at nom:27 --at high:125 --at low:-40]
    lmap point $values reference {0.8184367 1.2626700 0.5193466} {
        list [dict get $point corner] [within [dict get $point rdc_ohm] $reference 1e-4] \
            [within [dict get $point r_ohm] $reference 1e-4]
    }
} -result {{nom 1 1} {high 1 1} {low 1 1}}

# Squares of each layer along the path P to N, counted from the file
proc squares {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set count [dict create met5 0.0 met4 0.0]
    foreach line [split $text \n] {
        if {[regexp {^seg (?:wire|marker) (met[45]) (\S+) (\S+) (\S+) (\S+) (\S+) } $line \
                -> layer width x1 y1 x2 y2]} {
            dict set count $layer [expr {[dict get $count $layer] \
                + (abs($x2 - $x1) + abs($y2 - $y1)) / $width}]
        }
    }
    return $count
}

# The design's winding, bare: the strap has a case of its own
proc dco_params {} {
    source [file join $::root design dco_sizes.tcl]
    return [dict merge $spiral {strap none shield none}]
}

test peec-3.2 {DCO spiral at 1 Hz is squares times sheet within 0.01 %} -body {
    set path [file join $scratch dco.geo]
    pespiral::geometry::write [pespiral::geometry::build [dco_params] [pespiral::tech::load]] $path
    set count [squares $path]
    set reference [expr {[dict get $count met5] * 0.027211064 + [dict get $count met4] * 0.045527168}]
    set point [lindex [points $path --at nom:27 --freq 1] 0]
    puts [format "DCO spiral at 1 Hz: %.3f squares of met5, %.3f of met4, R %.6f ohm, hand %.6f" \
        [dict get $count met5] [dict get $count met4] [dict get $point r_ohm] $reference]
    list [within [dict get $point rdc_ohm] $reference 0.01] [within [dict get $point r_ohm] $reference 0.01]
} -result {1 1}

# With the strap, each strapped stretch is met5 and met4 in parallel at DC: its squares take the
# two sheets in parallel, and the rest of the path its own layer's sheet
test peec-3.3 {strapped DCO spiral at 1 Hz is bare squares times sheet plus strapped squares in parallel} -body {
    set path [file join $scratch dco_strapped.geo]
    set geometry [pespiral::geometry::build [dict merge [dco_params] {strap met4}] [pespiral::tech::load]]
    pespiral::geometry::write $geometry $path
    lassign [pespiral::quality::strapping $geometry [pespiral::geometry::path $geometry]] bare strapped
    set b [pespiral::loss::squares $bare]
    set s [dict get [pespiral::loss::squares $strapped] met5]
    set m5 0.027211064
    set m4 0.045527168
    set reference [expr {[dict get $b met5] * $m5 + [dict get $b met4] * $m4 + $s * $m5 * $m4 / ($m5 + $m4)}]
    set point [lindex [points $path --at nom:27 --freq 1] 0]
    puts [format "strapped DCO spiral at 1 Hz: %.3f strapped squares, R %.6f ohm, hand %.6f" $s \
        [dict get $point r_ohm] $reference]
    list [expr {$s > 0}] [within [dict get $point rdc_ohm] $reference 0.01] [within [dict get $point r_ohm] $reference 0.01]
} -result {1 1 1}

# TWO BARS
# The neumann.test hand values put each bar on one filament at a mean distance of 20 um and
# take its own distance as 0.2235 (a + b). The filaments here spread over the cross-section, so
# the mean distance of the two bars is 19.37 um and L moves by about 1 %.
#   aiding 0.1893584 nH, opposing 0.0699477 nH
test peec-4.1 {two bars near the Neumann hand values at 1 MHz, within 1.5 %} -body {
    set aiding [lindex [points [file join $bars bars_aiding.geo] --freq 1e6] 0]
    set opposing [lindex [points [file join $bars bars_opposing.geo] --freq 1e6] 0]
    puts [format "bars at 1 MHz: aiding %.5f nH, opposing %.5f nH" \
        [dict get $aiding l_nh] [dict get $opposing l_nh]]
    list [within [dict get $aiding l_nh] 0.1893584 1.5] [within [dict get $opposing l_nh] 0.0699477 1.5]
} -result {1 1}

test peec-4.2 {opposing bars lose more than aiding bars at 5 GHz} -body {
    set aiding [lindex [points [file join $bars bars_aiding.geo] --at low:-40 --freq 5e9] 0]
    set opposing [lindex [points [file join $bars bars_opposing.geo] --at low:-40 --freq 5e9] 0]
    puts [format "bars at 5 GHz: Rdc %.5f, aiding R %.5f, opposing R %.5f ohm" \
        [dict get $aiding rdc_ohm] [dict get $aiding r_ohm] [dict get $opposing r_ohm]]
    list [expr {[dict get $aiding r_ohm] > [dict get $aiding rdc_ohm]}] \
        [expr {[dict get $opposing r_ohm] > [dict get $aiding r_ohm]}]
} -result {1 1}

# BAD INPUTS
# Exit status, whether stderr is one line, and that line
proc refused {args} {
    lassign [peec {*}$args] status output message
    set lines [split [string trim $message] \n]
    return [list [expr {$status != 0}] [llength $lines] [lindex $lines 0]]
}

test peec-5.1 {missing geometry file} -body {
    refused [file join $cases no_such.geo] --freq 1e9
} -match glob -result {1 1 {peec: cannot read the geometry *no_such.geo: No such file or directory}}

test peec-5.2 {number with two decimal points} -body {
    refused [file join $bars garbled.geo] --freq 1e9
} -match glob -result {1 1 {peec: *garbled.geo:5: field 6 is not a number: *}}

# The quoted brace would upset a glob match on the whole list, so the line is matched alone
test peec-5.3 {unbalanced brace in the tool's own garbled case} -body {
    lassign [refused [file join $root tests cases garbled.geo] --freq 1e9] failed count line
    list $failed $count [string match "peec: *garbled.geo:7: field 6 is not a number: *" $line]
} -result {1 1 1}

test peec-5.4 {only the centre-tap exit, so no path} -body {
    refused [file join $bars empty_path.geo] --freq 1e9
} -match glob -result {1 1 {peec: *empty_path.geo: no wire or marker segments*}}

test peec-5.5 {garbled sheet resistance in the kit parameters} -body {
    refused [file join $cases two_layers.geo] --freq 1e9 --models [file join $cases models_garbled]
} -match glob -result {1 1 {peec: *models_garbled/parameters_res_nom.spice:3: garbled sheet resistance: *0.0.0\}}}

test peec-5.6 {garbled tref in the kit models} -body {
    refused [file join $cases two_layers.geo] --freq 1e9 --at high:27 \
        --models [file join $cases models_garbled]
} -match glob -result {1 1 {peec: *models_garbled/models_resistors.spice:6: garbled tref: *tref = 3O}}

test peec-5.7 {no met4 sheet resistance in the kit parameters} -body {
    refused [file join $cases two_layers.geo] --freq 1e9 --models [file join $cases models_missing]
} -match glob -result {1 1 {peec: *parameters_res_nom.spice: no sw_sky130_fd_pr__res_generic_m4_rs}}

test peec-5.8 {no tc2 of met4 in the kit models} -body {
    refused [file join $cases two_layers.geo] --freq 1e9 --at high:27 \
        --models [file join $cases models_missing]
} -match glob -result {1 1 {peec: *models_resistors.spice: no tc2sky130_fd_pr__res_generic_m4}}

test peec-5.9 {no parameter file for the corner} -body {
    refused [file join $cases two_layers.geo] --freq 1e9 --at low:27 \
        --models [file join $cases models_missing]
} -match glob -result {1 1 {peec: cannot read the resistor parameters *parameters_res_low.spice: No such file or directory}}

test peec-5.10 {a kit that is not on the machine} -setup {
    set saved $env(PDK)
    set env(PDK) nokit
} -body {
    refused [file join $cases two_layers.geo] --freq 1e9
} -cleanup {
    set env(PDK) $saved
} -match glob -result {1 1 {peec: cannot read the technology file */nokit.tech: *}}

test peec-5.11 {corner other than nom, high and low} -body {
    refused [file join $cases two_layers.geo] --freq 1e9 --at ss:27
} -result {1 1 {peec: argument --at: corner 'ss' is not one of nom, high, low}}

test peec-5.12 {temperature that is not a number} -body {
    refused [file join $cases two_layers.geo] --freq 1e9 --at nom:hot
} -result {1 1 {peec: argument --at: temperature 'hot' is not a number}}

test peec-5.13 {frequency that is not a number} -body {
    refused [file join $cases two_layers.geo] --freq 2.4G
} -result {1 1 {peec: argument --freq: not a positive number: '2.4G'}}

test peec-5.14 {zero and negative frequency} -body {
    list [refused [file join $cases two_layers.geo] --freq 0] \
        [refused [file join $cases two_layers.geo] --freq -5]
} -result {{1 1 {peec: argument --freq: not a positive number: '0'}} {1 1 {peec: argument --freq: not a positive number: '-5'}}}

# 1e306 ohm per square overflows the resistance of the thin edge filaments
test peec-5.15 {result that is not finite} -body {
    refused [file join $bars bars_aiding.geo] --sheet met5=1e306 --freq 1e9
} -match glob -result {1 1 {peec: *bars_aiding.geo f_hz=1e+09: resistance is not finite (nan)}}

test peec-5.16 {no frequency} -body {
    refused [file join $cases two_layers.geo]
} -result {1 1 {peec: the following arguments are required: --freq}}

test peec-5.17 {zero filaments across the width} -body {
    refused [file join $cases two_layers.geo] --freq 1e9 --across 0
} -result {1 1 {peec: argument --across: not a positive whole number: '0'}}

test peec-5.18 {sheet resistance missing for a layer of the path} -body {
    refused [file join $cases two_layers.geo] --freq 1e9 --sheet met5=0.03
} -result {1 1 {peec: --sheet gives no value for met4}}

# LIMITS OF THE COMPARISON
# A strap record that reads but cannot be drawn, on the design's strapped winding: the first strap
# record's line goes through the substitution given
proc bad_strap {name pattern replacement} {
    set geometry [pespiral::geometry::build [dict merge [dco_params] {strap met4}] [pespiral::tech::load]]
    set path [file join $::scratch $name.geo]
    pespiral::geometry::write $geometry $path
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {![regsub -line $pattern $text $replacement text]} {
        error "bad_strap: no strap record matches $pattern"
    }
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

test peec-5.19 {a strap on met3 is refused} -body {
    refused [bad_strap strap_met3 {^strap met4 } {strap met3 }] --freq 1e9
} -match glob -result {1 1 {peec: *strap_met3.geo:*: a strap on met3, not on met4}}

test peec-5.20 {a strap rectangle of no area is refused} -body {
    refused [bad_strap strap_flat {^(strap met4 \S+ (\S+) \S+) \S+} {\1 \2}] --freq 1e9
} -match glob -result {1 1 {peec: *strap_flat.geo:*: strap rectangle has no area: *}}

test peec-6.1 {0.51 % off fails the mesh limit and 0.49 % passes} -body {
    list [within 1.0051 1.0 0.5] [within 0.9949 1.0 0.5] [within 1.0049 1.0 0.5] [within 0.9951 1.0 0.5]
} -result {0 0 1 1}

test peec-6.2 {an unparsed line or a value that is not a number fails the reading of points} -body {
    set good "corner=nom temp=27 f_hz=1e+09 rdc_ohm=1.5 r_ohm=1.6 l_nh=2.1"
    list [llength [parse_points $good\n$good]] \
        [catch {parse_points "$good\nwarning: slow"}] \
        [catch {parse_points "f_hz=1e+09 rdc_ohm=1.5 r_ohm=nan l_nh=2.1"}]
} -result {2 1 1}

# THE MODEL AGAINST THE SOLVE
# The design's winding bare and strapped at 2.4 GHz, the three corners of signoff/dco.limits.toml:
# the model's L within 1 % and its series R within 3 % of the solve
set model_corners [pespiral::corners::read [file join $root signoff dco.limits.toml]]

proc model_points {name} {
    if {![info exists ::model_cache($name)]} {
        set strap [expr {$name eq "strapped" ? "met4" : "none"}]
        set geometry [pespiral::geometry::build [dict merge [dco_params] [list strap $strap]] [pespiral::tech::load]]
        set path [file join $::scratch model_$name.geo]
        pespiral::geometry::write $geometry $path
        set arguments {}
        foreach corner {tt ss_hot ff_cold} {
            set c [pespiral::dco::corner $::model_corners $corner]
            lappend arguments --at [dict get $c res]:[dict get $c temp]
        }
        set ::model_cache($name) [list $geometry [points $path --freq 2.4e9 {*}$arguments]]
    }
    return $::model_cache($name)
}

# One figure of the model against the solve: {model solve error_percent}
proc model_against {name corner key} {
    lassign [model_points $name] geometry values
    set c [pespiral::dco::corner $::model_corners $corner]
    set point {}
    foreach candidate $values {
        if {[dict get $candidate corner] eq [dict get $c res] && [dict get $candidate temp] == [dict get $c temp]} {
            set point $candidate
        }
    }
    if {$point eq {}} {
        error "the solve printed no point for $corner"
    }
    set model [pespiral::quality::prepare $geometry [pespiral::tech::load]]
    set at [pespiral::quality::at $model 2.4e9 [dict get $c res] [dict get $c temp]]
    lassign [expr {$key eq "l" ? [list [expr {[dict get $at l] * 1e9}] [dict get $point l_nh]]
        : [list [dict get $at rs] [dict get $point r_ohm]]}] value reference
    set error [deviation $value $reference]
    puts [format "%s %s at %s, 2.4 GHz: model %.4f, solve %.4f, %+.2f %%" $name [expr {$key eq "l" ? "L" : "R"}] \
        $corner $value $reference $error]
    return [list $value $reference $error]
}

set case 0
foreach name {bare strapped} {
    foreach corner {tt ss_hot ff_cold} {
        test peec-8.[incr case] "L of the $name winding at $corner and 2.4 GHz within 1 % of the solve" -body {
            lassign [model_against $name $corner l] value reference
            within $value $reference 1.0
        } -result 1
        test peec-8.[incr case] "series R of the $name winding at $corner and 2.4 GHz within 3 % of the solve" -body {
            lassign [model_against $name $corner r] value reference
            within $value $reference 3.0
        } -result 1
    }
}

test peec-8.13 {1.01 % off fails the L limit and 0.99 % passes, both ways} -body {
    list [within 1.0101 1.0 1.0] [within 0.9899 1.0 1.0] [within 1.0099 1.0 1.0] [within 0.9901 1.0 1.0]
} -result {0 0 1 1}

test peec-8.14 {3.01 % off fails the R limit and 2.99 % passes, both ways} -body {
    list [within 1.0301 1.0 3.0] [within 0.9699 1.0 3.0] [within 1.0299 1.0 3.0] [within 0.9701 1.0 3.0]
} -result {0 0 1 1}

test peec-8.15 {a corner that the solve did not print fails the comparison} -body {
    set saved $model_cache(bare)
    set model_cache(bare) [list [lindex $saved 0] [lrange [lindex $saved 1] 0 1]]
    set status [catch {model_against bare ff_cold r} message]
    set model_cache(bare) $saved
    list $status $message
} -result {1 {the solve printed no point for ff_cold}}

# REFERENCES
test peec-7.1 {Bessel ratio at a/delta 0.3 against its series 1 + x^4/48 - x^8/2880} -body {
    set x 0.3
    expr {abs([wire_ratio $x] - (1 + $x ** 4 / 48 - $x ** 8 / 2880)) < 1e-9}
} -result 1

test peec-7.2 {rectangle potential far away is its area times ln r} -body {
    expr {abs([log_potential 1000.0 0.0 12.0 1.26] / (12.0 * 1.26 * log(1000.0)) - 1) < 1e-6}
} -result 1

file delete -force $scratch
cleanupTests
