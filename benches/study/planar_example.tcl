# Run as: tclsh benches/study/planar_example.tcl
# The 7.5-turn example of Substrate Effects of Micromachined Planar Inductor (section 3), computed
# by the tool's own model on a stack of that example, and set beside what the reference's text says.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require pespiral

# STACK
# The text gives N = 7.5, an inner diameter of 20 um, t = 3 um and W = 13 um. Everything else is
# stated here: aluminium of 2.8 uohm cm (0.00933 ohm/sq at 3 um), 2 um between turns, 4 um of
# oxide (eps_r 3.9) under the winding, a 1 um underpass 1 um below it, and a 10 ohm cm substrate.
# Cox takes the area term of equation 1 only, as the reference does.
set eps_ox [expr {3.9 * 8.8541878128}]
set sheet [expr {2.8e-8 / 3e-6}]
set resistor [dict create tc1 0.0 tc2 0.0 tref 27.0 rsh_nom $sheet rsh_high $sheet rsh_low $sheet]
set tech [dict create \
    layers [dict create \
        met5 [dict create height_um 4.0 thickness_um 3.0 area_aF_um2 [expr {$eps_ox / 4.0}] \
            fringe_aF_um 0.0 over_met4_aF_um2 [expr {$eps_ox / 1.0}]] \
        met4 [dict create height_um 2.0 thickness_um 1.0 area_aF_um2 [expr {$eps_ox / 2.0}] \
            fringe_aF_um 0.0]] \
    rules {met5.1 1.0 met5.2 1.0 met4.1 1.0 met4.2 1.0} \
    met5 $resistor met4 [dict replace $resistor rsh_nom [expr {2.8e-8 / 1e-6}] \
        rsh_high [expr {2.8e-8 / 1e-6}] rsh_low [expr {2.8e-8 / 1e-6}]] \
    substrate {rho_ohm_cm 10.0 eps_r 11.9 depth_um 50.0}]

# WIDTHS
# The example's 13 um and the two widths that the text compares, each with 8 rings round the
# same 20 um opening
set freqs {0.5 1 2 3 4 5}
puts [format "%-8s %-8s %-7s %-8s %s" width_um outer_um L_nH SRF_GHz [join [lmap f $freqs {format "Q@%-5s" $f}] "  "]]
foreach width {10 13 20} {
    set outer [expr {20 + 2 * (8 * $width + 7 * 2)}]
    set geometry [pespiral::geometry::build [dict create shape square turns 7.5 outer $outer \
        width $width spacing 2] $tech]
    set model [pespiral::quality::prepare $geometry $tech]
    set row [format "%-8s %-8s %-7.3f %-8.3f" $width $outer [expr {[dict get $model L_H] * 1e9}] \
        [expr {[pespiral::quality::srf $model nom 27] / 1e9}]]
    foreach f $freqs {
        append row [format "  %-6.2f " [dict get [pespiral::quality::at $model [expr {$f * 1e9}] nom 27] q]]
    }
    puts $row
}
puts "reference, section 3: at 1 GHz the 20 um coil is the best choice, with Q near 5;"
puts "at 3 GHz and above the 10 um coil is. Its plot of Q against frequency did not survive."
