#!/usr/bin/env tclsh
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require pespiral

set tech [pespiral::tech::load]
set corners [pespiral::corners::read [file join $root signoff dco.limits.toml]]
source [file join $root design dco_sizes.tcl]
set base [dict remove $spiral turns width outer strap shield]

# GRID AND AREA SHARE OF THE SIZING
set share [expr {[dict get $pespiral::dco::design area_share] * [dict get [pespiral::dco::targets \
    [pespiral::corners::specs [file join $root signoff dco.limits.toml]]] area]}]
set core [dict get $pespiral::dco::design core_um2]

# SPIRAL Q, CT OPEN, AT 2.4 GHZ
set rows {}
foreach turns {2 3 4} {
    foreach width {8 10 12 14 16} {
        foreach outer {160 180 200 220 240 260} {
            foreach {label cover} {"met5 alone" {strap none shield none} "strap" {strap met4 shield none}
                    "strap and shield" {strap met4 shield li1}} {
                set params [dict merge $base $cover [dict create turns $turns width $width outer $outer]]
                if {[catch {pespiral::geometry::build $params $tech} geometry]} {
                    continue
                }
                set field [expr {$outer + 2.0 * ([dict get $params guard_gap] + [dict get $params guard_width])}]
                if {$field ** 2 + $core > $share} {
                    continue
                }
                set model [pespiral::quality::prepare $geometry $tech]
                set qs [lmap name {tt ss_hot ff_cold} {
                    pespiral::dco::spiral_q $model [pespiral::dco::corner $corners $name] 2.4e9
                }]
                lappend rows [list $turns $width $outer $label [expr {[dict get $model L_H] * 1e9}] {*}$qs]
            }
        }
    }
}
puts "| turns | width (um) | outer (um) | cover | L (nH) | Q tt | Q ss_hot | Q ff_cold |"
puts "|---|---|---|---|---|---|---|---|"
foreach row [lsort -real -decreasing -index 6 $rows] {
    puts [format "| %s | %s | %s | %s | %.3f | %.2f | %.2f | %.2f |" {*}$row]
}
