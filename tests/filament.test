lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tests peec.py]
set tech [pespiral::tech::load]
set corners [pespiral::corners::read [file join $root signoff dco.limits.toml]]
set frequencies {1e9 2.4e9 5e9}

close [file tempfile scratch filament]
file delete $scratch
file mkdir $scratch

# Series R of every corner and frequency from one run of the filament solve, as a dict keyed by
# {corner f}. A run that fails, or a point that it did not print, is an error.
proc solve {path} {
    set command [list python3 $::script $path]
    foreach f $::frequencies {
        lappend command --freq $f
    }
    foreach corner $::corners {
        lappend command --at [dict get $corner res]:[dict get $corner temp]
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        regsub {\s*child process exited abnormally$} [string trim $output] "" output
        error "peec.py failed on $path: $output"
    }
    set values {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^corner=(\S+) temp=(\S+) f_hz=(\S+) rdc_ohm=(\S+) r_ohm=(\S+) l_nh=(\S+)$} $line \
                -> res temp f rdc r l] || ![string is double -strict $r]} {
            error "peec.py printed a line that does not parse: $line"
        }
        dict set values [list $res [expr {double($temp)}] [expr {double($f)}]] $r
        dict set values [list $res [expr {double($temp)}] 0.0] $rdc
    }
    set out {}
    foreach corner $::corners {
        foreach f [list {*}$::frequencies 0.0] {
            set key [list [dict get $corner res] [expr {double([dict get $corner temp])}] [expr {double($f)}]]
            if {![dict exists $values $key]} {
                error "peec.py printed no point for [dict get $corner name] at $f Hz"
            }
            dict set out [list [dict get $corner name] $f] [dict get $values $key]
        }
    }
    return $out
}

proc error_percent {value reference} {
    return [expr {100.0 * ($value - $reference) / $reference}]
}

proc within {value reference limit} {
    return [expr {abs([error_percent $value $reference]) <= $limit}]
}

# The model's series R against the solve at one corner and frequency, within 10 %
proc compare {name corner f} {
    set geometry $::geometry($name)
    set model [pespiral::quality::prepare $geometry $::tech]
    set c [pespiral::dco::corner $::corners $corner]
    set rs [dict get [pespiral::quality::at $model $f [dict get $c res] [dict get $c temp]] rs]
    set reference [dict get $::solved($name) [list $corner $f]]
    set error [error_percent $rs $reference]
    puts [format "| %s | %s | %.1f | %.4f | %.4f | %+.2f |" $name $corner [expr {$f / 1e9}] $rs $reference $error]
    if {![within $rs $reference 10.0]} {
        return [format "error %+.2f %% is over 10 %%" $error]
    }
    return ok
}

# GEOMETRIES
# dco is the design's winding bare, dco_strapped the same with met4 strapped under it, whichever of
# the two the design draws
source [file join $root design dco_sizes.tcl]
set params(dco) [dict merge $spiral {strap none shield none}]
set params(dco_strapped) [dict merge $spiral {strap met4 shield none}]
unset spiral
source [file join $root tests cases first_cut_sizes.tcl]
set params(first_cut) $spiral
set params(four_turn) [dict merge $params(dco) {turns 4 outer 200}]
set numbers {dco 1 first_cut 2 four_turn 3 dco_strapped 6}
foreach name [dict keys $numbers] {
    set path($name) [file join $scratch $name.geo]
    set geometry($name) [pespiral::geometry::build $params($name) $tech]
    pespiral::geometry::write $geometry($name) $path($name)
}

# The solves run once, outside the cases, and a case whose solve failed fails with its message
puts "| geometry | corner | f (GHz) | model (ohm) | filament solve (ohm) | error (%) |"
puts "|---|---|---|---|---|---|"
foreach name [dict keys $numbers] {
    if {[catch {solve $path($name)} solved($name)]} {
        set failure($name) $solved($name)
    }
}

dict for {name number} $numbers {
    set case 0
    foreach corner {tt ss_hot ff_cold} {
        foreach f $frequencies {
            incr case
            test filament-$number.$case "series R of $name at $corner and [expr {$f / 1e9}] GHz within 10 %" -body {
                if {[info exists failure($name)]} {
                    error $failure($name)
                }
                compare $name $corner $f
            } -result ok
        }
    }
}

# LIMITS OF THE COMPARISON
test filament-4.1 {10.01 % above the solve fails, 9.99 % passes} -body {
    list [within 1.1001 1.0 10.0] [within 1.0999 1.0 10.0]
} -result {0 1}

test filament-4.2 {10.01 % below the solve fails, 9.99 % passes} -body {
    list [within 0.8999 1.0 10.0] [within 0.9001 1.0 10.0]
} -result {0 1}

# BAD INPUTS
test filament-5.1 {a missing geometry fails with the solve's message} -body {
    solve [file join $scratch no_such.geo]
} -returnCodes error -match glob -result "peec.py failed on *no_such.geo: peec: cannot read the geometry *no_such.geo: No such file or directory"

test filament-5.2 {a garbled geometry fails with the solve's message} -body {
    solve [file join $root tests cases neumann garbled.geo]
} -returnCodes error -match glob -result "peec.py failed on *garbled.geo: peec: *garbled.geo:5: field 6 is not a number: *"

# At DC the strap's met4 and the met5 above it are in parallel, and the solve sums its filaments'
# conductances layer by layer, so the two agree to rounding
test filament-6.10 {DC resistance of the strapped winding equals the solve's within 0.01 % at each corner} -body {
    if {[info exists failure(dco_strapped)]} {
        error $failure(dco_strapped)
    }
    set model [pespiral::quality::prepare $geometry(dco_strapped) $tech]
    set worst 0.0
    foreach corner {tt ss_hot ff_cold} {
        set c [pespiral::dco::corner $corners $corner]
        lassign [pespiral::quality::series $model [dict get $model path] 0.0 [dict get $c res] [dict get $c temp]] line
        set worst [expr {max($worst, abs([error_percent $line [dict get $solved(dco_strapped) [list $corner 0.0]]]))}]
    }
    expr {$worst <= 0.01}
} -result 1

test filament-5.3 {a garbled strap record fails with the solve's message} -body {
    solve [file join $root tests cases strap_garbled.geo]
} -returnCodes error -match glob -result "peec.py failed on *strap_garbled.geo: peec: *strap_garbled.geo:4: *"

file delete -force $scratch
cleanupTests
