namespace eval pespiral::choose {}

# Outer size, on the 5 nm grid, at which build(outer) reaches the target L in nH. A size at which
# the turns do not fit counts as too small. L grows with the outer size.
proc pespiral::choose::solve {build target tech} {
    set low 20.0
    set high 1000.0
    if {[catch {inductance [{*}$build $high] $tech} top] || $top < $target} {
        error "choose: $target nH is out of reach below an outer size of $high um"
    }
    for {set i 0} {$i < 40 && $high - $low > 0.01} {incr i} {
        set middle [expr {round(($low + $high) / 2.0 / 0.005) * 0.005}]
        if {[catch {inductance [{*}$build $middle] $tech} value] || $value < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {round($high / 0.005) * 0.005}]
}

proc pespiral::choose::inductance {geometry tech} {
    return [dict get [pespiral::inductance::total $geometry $tech] L_nH]
}

proc pespiral::choose::symmetric_geometry {params turns tech outer} {
    return [pespiral::geometry::build [dict merge $params [list shape symmetric turns $turns outer $outer]] $tech]
}

# A pair whose coils stand apart by their own inner radius, the least safe spacing
proc pespiral::choose::pair_geometry {params turns tech outer} {
    set coil [dict merge $params [list shape square turns $turns outer $outer]]
    set inner [dict get [pespiral::geometry::build $coil $tech] inner]
    set distance [expr {max(ceil($inner / 0.005) * 0.005, [dict get $params spacing])}]
    return [pespiral::geometry::build [dict merge $coil [list shape pair distance $distance]] $tech]
}

# Differential Q at f and differential self-resonance of a subcircuit (P, N, SUB) in ngspice
proc pespiral::choose::differential {header subckt f dir} {
    set name [lindex [regexp -inline {\.subckt (\S+)} $subckt] 1]
    set deck [join [list "differential Q and resonance" $header $subckt "X1 p n 0 $name" \
        "I1 n p dc 0 ac 1" "R1 n 0 1e12" ".control" "set num_threads=1" \
        "ac lin 1 [pespiral::pair::number $f] [pespiral::pair::number $f]" \
        "let q = imag(v(p) - v(n))/real(v(p) - v(n))" "print q" \
        "ac lin 20001 3e6 60e9" "let zi = imag(v(p) - v(n))" "meas ac srf when zi=0 fall=1" \
        ".endc" ".end"] \n]
    lassign [pespiral::spice::run $deck $dir] - values
    foreach key {q srf} {
        if {![dict exists $values $key]} {
            error "choose: ngspice printed no $key for $name"
        }
    }
    return [list [dict get $values q] [dict get $values srf]]
}

# Both kinds for a target L and frequency, each at the turns given: the outer size that reaches L,
# differential Q and self-resonance, K of the pair against its lone coil, the area inside a guard
# ring and the least spacing to another spiral
proc pespiral::choose::compare {params target f tech symmetric_turns pair_turns dir} {
    set ring [expr {2.0 * ([dict get $params guard_gap] + [dict get $params guard_width])}]
    set header [pespiral::spice::kit_header $tech nom]
    set rows {}
    foreach turns $symmetric_turns {
        set outer [solve [list pespiral::choose::symmetric_geometry $params $turns $tech] $target $tech]
        set geometry [symmetric_geometry $params $turns $tech $outer]
        set model [pespiral::quality::prepare $geometry $tech]
        lassign [differential $header [pespiral::pimodel::two_port $model candidate $f "choose"] $f \
            [file join $dir symmetric_$turns]] q srf
        lappend rows [dict create kind symmetric turns $turns outer $outer L_H [dict get $model L_H] \
            q $q srf $srf K "" area [expr {($outer + $ring) ** 2}] inner [dict get $geometry inner] \
            spacing [dict get $geometry inner]]
    }
    foreach turns $pair_turns {
        set outer [solve [list pespiral::choose::pair_geometry $params $turns $tech] $target $tech]
        set geometry [pair_geometry $params $turns $tech $outer]
        set model [pespiral::quality::prepare $geometry $tech]
        lassign [differential $header [pespiral::pair::own_subckt $model candidate $f] $f \
            [file join $dir pair_$turns]] q srf
        set single [pespiral::quality::prepare [pespiral::geometry::build \
            [dict merge $params [list shape square turns $turns outer $outer]] $tech] $tech]
        set distance [dict get $geometry params distance]
        lappend rows [dict create kind pair turns $turns outer $outer L_H [dict get $model L_H] \
            q $q srf $srf K [pespiral::pair::metric [dict get $model L_H] [dict get $single L_H]] \
            area [expr {(2.0 * $outer + $distance + $ring) * ($outer + $ring)}] \
            inner [dict get $geometry inner] spacing $distance]
    }
    return $rows
}

# The candidate of highest Q within the area, the smaller area between equal Q
proc pespiral::choose::pick {rows area_limit} {
    set best {}
    foreach row $rows {
        if {[dict get $row area] > $area_limit || [dict get $row srf] <= 0} {
            continue
        }
        if {$best eq {} || [dict get $row q] > [dict get $best q]
                || ([dict get $row q] == [dict get $best q] && [dict get $row area] < [dict get $best area])} {
            set best $row
        }
    }
    if {$best eq {}} {
        error "choose: no candidate fits an area of $area_limit um2"
    }
    return $best
}

proc pespiral::choose::report {rows best target f area_limit} {
    set lines [list "# Choice of spiral" ""]
    lappend lines "Written by `bin/pespiral choose` for a differential L of [format %.4f $target] nH at DC," \
        "with Q at [format %g [expr {$f / 1e9}]] GHz at the typical corner, with the width, spacing and guard ring of" \
        "design/dco_sizes.tcl, each winding bare (no strap or shield, which only the symmetric spiral takes)." \
        "Q and the self-resonance are differential, from ngspice runs of the tool's own" \
        "models with the middle of the winding left open. A pair's coils stand apart by their inner radius," \
        "the least spacing that Modeling and Analysis of CMOS Differential Inductors and Series-Connected" \
        "Inductors (sections 3 and 4) takes as safe. K is equation 2 of that reference at the same frequency." \
        "Area is the winding's extent with the guard ring round it." ""
    lappend lines "| kind | turns | outer (um) | L (nH) | Q | SRF (GHz) | K (%) | area (um2) | inner radius (um) | least spacing (um) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set k ""
        if {[dict get $row K] ne ""} {
            set k [format %+.2f [expr {[dict get $row K] * 100.0}]]
        }
        lappend lines [format "| %s | %s | %.3f | %.4f | %.3f | %.3f | %s | %.0f | %.3f | %.3f |" \
            [dict get $row kind] [dict get $row turns] [dict get $row outer] [expr {[dict get $row L_H] * 1e9}] \
            [dict get $row q] [expr {[dict get $row srf] / 1e9}] $k [dict get $row area] \
            [dict get $row inner] [dict get $row spacing]]
    }
    lappend lines "" "The choice is the [dict get $best kind] spiral of [dict get $best turns] turns and an outer size of" \
        "[format %.3f [dict get $best outer]] um, the highest Q within [format %.0f $area_limit] um2. Its inner radius is" \
        "[format %.3f [dict get $best inner]] um, so no other spiral may come closer to it than\
        [format %.3f [dict get $best spacing]] um."
    return [join $lines \n]\n
}
