lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc figures {tech} {
    set out {}
    foreach key {rsh_nom rsh_high rsh_low tc1 tref} {
        lappend out [format %g [dict get $tech met5 $key]]
    }
    foreach rule {met5.1 met5.2 met4.1 met4.2} {
        lappend out [format %g [pespiral::tech::rule $tech $rule]]
    }
    foreach layer {met5 met4} {
        lappend out [format %g [pespiral::tech::layer $tech $layer thickness_um]]
    }
    lappend out [format %g [pespiral::tech::layer $tech met5 area_aF_um2]]
    return $out
}

# PDK VALUES
test tech-1.1 {met5 sheet resistance and temperature terms from the PDK} -body {
    set tech [pespiral::tech::load]
    lrange [figures $tech] 0 4
} -result {0.0275 0.032 0.022 0.0035 30}

test tech-1.2 {met5 and met4 rules from the PDK} -body {
    lrange [figures [pespiral::tech::load]] 5 8
} -result {1.6 1.6 0.3 0.3}

test tech-1.3 {metal thicknesses and the default variant's met5 area capacitance} -body {
    lrange [figures [pespiral::tech::load]] 9 end
} -result {1.26 0.845 6.32}

test tech-1.4 {a cut-down technology file gives the same figures} -body {
    figures [pespiral::tech::load -magic [file join $cases small.tech]]
} -result {0.0275 0.032 0.022 0.0035 30 1.6 1.6 0.3 0.3 1.26 0.845 6.32}

# BAD MAGIC FILES
test tech-2.1 {missing Magic technology file} -body {
    pespiral::tech::load -magic [file join $cases no_such.tech]
} -returnCodes error -match glob -result "tech: Magic technology file not found: *no_such.tech"

test tech-2.2 {garbled height in the extract section} -body {
    pespiral::tech::load -magic [file join $cases garbled.tech]
} -returnCodes error -result "tech: thickness of met5 is not a number: '1.2.6'"

# The kit's own file has rule messages with an unmatched quote (capm.7), so such a line must read
# and give its value rather than a Tcl list error
test tech-2.3 {rule line with an unbalanced quote} -body {
    pespiral::tech::rule [pespiral::tech::load -magic [file join $cases unquoted.tech]] met5.1
} -result 1.6

test tech-2.4 {met5 height line missing} -body {
    pespiral::tech::load -magic [file join $cases no_met5.tech]
} -returnCodes error -match glob -result "tech: layer met5 has no height_um *"

test tech-2.5 {met5 sidewall capacitance from the PDK} -body {
    set met5 [dict get [pespiral::tech::load] layers met5]
    list [dict get $met5 sidewall_aF] [dict get $met5 sidewall_offset_um]
} -result {155.0 0.5}

test tech-2.6 {met5 sidewall line missing} -body {
    pespiral::tech::load -magic [file join $cases no_sidewall.tech]
} -returnCodes error -match glob -result "tech: layer met5 has no sidewall_aF *"

test tech-2.7 {met4 sheet resistance and temperature terms from the PDK} -body {
    set met4 [dict get [pespiral::tech::load] met4]
    list [dict get $met4 rsh_nom] [dict get $met4 rsh_high] [dict get $met4 rsh_low] [dict get $met4 tc1] \
        [dict get $met4 param]
} -result {0.046 0.053 0.039 0.003424 sw_sky130_fd_pr__res_generic_m4_rs}

# THE SHIELD'S FIGURES
test tech-2.8 {met5 and met4 over li1 and the li1 sheet from the PDK} -body {
    set tech [pespiral::tech::load]
    list [pespiral::tech::layer $tech met5 over_li_aF_um2] [pespiral::tech::layer $tech met5 over_li_fringe_aF_um] \
        [pespiral::tech::layer $tech met4 over_li_aF_um2] [pespiral::tech::layer $tech li1 sheet_ohm] \
        [pespiral::tech::rule $tech li.1] [pespiral::tech::rule $tech li.3]
} -result {8.03 41.15 11.67 12.8 0.17 0.17}

test tech-2.9 {li1 sheet line missing} -body {
    pespiral::tech::load -magic [file join $cases no_li_sheet.tech]
} -returnCodes error -match glob -result "tech: layer li1 has no sheet_ohm *"

test tech-2.10 {garbled met4 to li1 overlap capacitance} -body {
    pespiral::tech::load -magic [file join $cases garbled_li.tech]
} -returnCodes error -result "tech: met4 to li1 overlap capacitance is not a number: '11.6.7'"

# THE COUPLING'S FIGURES
test tech-2.11 {met4 sidewall, the fringes between met5 and met4 and the side halo from the PDK} -body {
    set tech [pespiral::tech::load]
    list [pespiral::tech::layer $tech met4 sidewall_aF] [pespiral::tech::layer $tech met4 sidewall_offset_um] \
        [pespiral::tech::layer $tech met5 fringe_over_met4_aF_um] [pespiral::tech::layer $tech met4 fringe_under_met5_aF_um] \
        [dict get $tech extract sidehalo_um]
} -result {94.0 0.57 82.82 46.98 8.0}

test tech-2.12 {garbled fringe of met5 over met4} -body {
    pespiral::tech::load -magic [file join $cases parasitics garbled_sideoverlap.tech]
} -returnCodes error -result "tech: met5 fringe capacitance over met4 is not a number: '82.8.2'"

# A file without them still loads; parasitics::coupling asks for them (tests/parasitics.test)
test tech-2.13 {a cut-down file without the coupling's lines loads} -body {
    set tech [pespiral::tech::load -magic [file join $cases small.tech]]
    list [dict exists $tech layers met4 sidewall_aF] [dict get $tech extract]
} -result {0 {}}

# BAD MODEL FILES
test tech-3.1 {missing models folder} -body {
    pespiral::tech::load -models [file join $cases no_such_models]
} -returnCodes error -match glob -result "tech: kit resistor models not found: *no_such_models*"

test tech-3.2 {garbled met5 sheet resistance} -body {
    pespiral::tech::load -models [file join $cases models_garbled]
} -returnCodes error -match glob -result "tech: sw_sky130_fd_pr__res_generic_m5_rs is not a number: '0.0045x'"

# MIM SIDES
test tech-5.1 {least and greatest MIM side from the kit's device generator} -body {
    pespiral::tech::mim_sides
} -result {least 2.0 most 30.0}

test tech-5.2 {unequal least and greatest sides take the larger least and the smaller greatest} -body {
    pespiral::tech::mim_sides [file join $cases mim unequal.tcl]
} -result {least 2.5 most 24.0}

test tech-5.3 {generator defaults without lmin} -body {
    pespiral::tech::mim_sides [file join $cases mim no_lmin.tcl]
} -returnCodes error -match glob -result "tech: defaults of sky130_fd_pr__cap_mim_m3_1 in *no_lmin.tcl have no lmin"

test tech-5.4 {a garbled least side} -body {
    pespiral::tech::mim_sides [file join $cases mim garbled.tcl]
} -returnCodes error -result "tech: lmin of sky130_fd_pr__cap_mim_m3_1 is not a number: '2.0.0'"

test tech-5.5 {a script with the defaults of another device only} -body {
    pespiral::tech::mim_sides [file join $cases mim other_device.tcl]
} -returnCodes error -match glob -result "tech: no defaults of sky130_fd_pr__cap_mim_m3_1 in *other_device.tcl"

test tech-5.6 {a missing generator script} -body {
    pespiral::tech::mim_sides [file join $cases mim no_such.tcl]
} -returnCodes error -match glob -result "tech: Magic device generator script not found: *no_such.tcl"

test tech-5.7 {a name without its value} -body {
    pespiral::tech::mim_sides [file join $cases mim odd.tcl]
} -returnCodes error -match glob -result "tech: defaults of sky130_fd_pr__cap_mim_m3_1 in *odd.tcl do not pair names with values"

test tech-5.8 {a least side of zero} -body {
    pespiral::tech::mim_sides [file join $cases mim zero.tcl]
} -returnCodes error -match glob -result "tech: lmin of sky130_fd_pr__cap_mim_m3_1 in *zero.tcl is not positive: 0.0"

# ENVIRONMENT
test tech-4.1 {PDK_ROOT unset} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    pespiral::tech::load
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result "tech: PDK_ROOT is not set, so the PDK cannot be found"

test tech-4.2 {unknown kit name} -setup {
    set saved $::env(PDK)
    set ::env(PDK) nokit
} -body {
    pespiral::tech::load
} -cleanup {
    set ::env(PDK) $saved
} -returnCodes error -match glob -result "tech: Magic technology file not found: */nokit/libs.tech/magic/nokit.tech"

cleanupTests
