#!/usr/bin/env tclsh
set study [file dirname [file normalize [info script]]]
set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $root [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]]
set models [file join $kit libs.tech combined]
set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "/tmp/mirror_study"}]

set samples 30
set ibias 25e-6
set copies 140
set step 0.6            ;# V, gate rise that IBIAS charges at start-up

# CORNERS
set corners {
    ss_hot  {section ss_mm vdd 1.14 temp 125}
    ff_cold {section ff_mm vdd 1.26 temp -40}
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ([llength $values] - 1))}
}

# KIT MATCHING CONSTANT
# The ratio sigma is also worked out from the kit's own constant, since 30 samples leave about
# 13 % of uncertainty on a sampled sigma.
set globals [open [file join $models continuous models_global.spice]]
regexp {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt\s*=\s*([0-9.eE+-]+)} [read $globals] -> avt
close $globals

# RUNS
# ngspice is started in the run folder so that it picks up the kit's spinit as .spiceinit.
file mkdir $run
file copy -force [file join $kit libs.tech ngspice spinit] [file join $run .spiceinit]
cd $run

set results {}
set sizes {}
foreach {corner setting} $corners {
    set header [open $corner.sp w]
    puts $header "* IBIAS mirror mismatch at $corner"
    puts $header ".lib [file join $models sky130.lib.spice] [dict get $setting section]"
    puts $header ".param vdd=[dict get $setting vdd]"
    puts $header ".temp [dict get $setting temp]"
    close $header

    exec ngspice -b $corner.sp [file join $study mirror_mismatch.sp] >& $corner.log

    set log [open $corner.log]
    foreach line [split [read $log] \n] {
        if {[lindex $line 0] ne "sample"} continue
        set size [list [dict get $line w] [dict get $line l]]
        if {$size ni $sizes} {
            lappend sizes $size
        }
        foreach key {ratio_300mv ratio_500mv vgs cgg dvt} {
            dict lappend results [list $corner $size $key] [dict get $line $key]
        }
        dict lappend results [list $corner $size gmid] [expr {[dict get $line gm] / [dict get $line id]}]
    }
    close $log
}

# SUMMARY
set table [list \
    "| diode W x L (um) | corner | Vgs (V) | gm/ID (1/V) | sigma dVt (mV) | Vtail (V) | mean ratio | sigma % | 3 sigma % | 3 sigma % from kit constant | Cgg x141 (pF) | charge time (ns) |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|"]
foreach size $sizes {
    lassign $size width length
    foreach corner [dict keys $corners] {
        set data {}
        foreach key {ratio_300mv ratio_500mv vgs cgg dvt gmid} {
            dict set data $key [dict get $results [list $corner $size $key]]
        }
        set count [llength [dict get $data vgs]]
        if {$count != $samples} {
            error "$corner $width x $length: $count samples in $corner.log, expected $samples"
        }
        set gmid [mean [dict get $data gmid]]
        set expected [expr {300 * $gmid * $avt * sqrt((1 + 1.0 / $copies) / ($width * $length))}]
        set load [expr {($copies + 1) * [mean [dict get $data cgg]]}]
        set charge [expr {$load * $step / $ibias}]
        foreach {key vtail} {ratio_300mv 0.3 ratio_500mv 0.5} {
            set ratios [dict get $data $key]
            set spread [expr {100 * [sigma $ratios] / [mean $ratios]}]
            lappend table [format "| %s x %s | %s | %.3f | %.2f | %.2f | %.1f | %.1f | %.2f | %.2f | %.2f | %.2f | %.0f |" \
                $width $length $corner [mean [dict get $data vgs]] $gmid \
                [expr {1e3 * [sigma [dict get $data dvt]]}] $vtail [mean $ratios] \
                $spread [expr {3 * $spread}] $expected [expr {$load * 1e12}] [expr {$charge * 1e9}]]
        }
    }
}

set summary [open summary.md w]
puts $summary [join $table \n]
close $summary
puts [join $table \n]
