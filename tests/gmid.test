lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
source [file join $root benches gmid deck.tcl]
set cases [file join $here cases gmid]
set sweep [file join $root benches gmid sweep.tcl]
set small [file join $cases nfet_01v8_lvt_tt_27.tbl]

proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch near near

proc rounded {values} {
    return [lmap value $values {format %.6g $value}]
}

# HAND-WRITTEN TABLE
# tests/cases/gmid/nfet_01v8_lvt_tt_27.tbl has L 0.15 and 0.5 um, VDS 0.3 and 0.9 V and VGS 0 to
# 0.4 V in 0.1 V steps. At L 0.15 um and VDS 0.3 V its gm/ID is 20 25 22 14 8, so the peak is
# the second point, and at L 0.5 um it is 28 24 18 12 9, with the peak at the first.
test gmid-1.1 {a point between the grid lines, bilinear in VGS and VDS} -body {
    # VDS 0.3: ID/W (1e-7 + 1e-6) / 2, gm/ID (22 + 14) / 2; VDS 0.9: 1.1e-6 and 20. Midway:
    set table [pespiral::gmid::read $small]
    set point [pespiral::gmid::at $table 0.15 0.6 0.25]
    rounded [lmap name {id_per_w gm_id gm_gds cgg_per_w cdd_per_w} {dict get $point $name}]
} -result {8.25e-07 19 38.5 1.55e-15 5e-16}

test gmid-1.2 {the header figures and the grid} -body {
    set table [pespiral::gmid::load $cases nfet_01v8_lvt tt 27]
    lmap key {kit device corner temp finger_w_um lengths vds vgs} {dict get $table $key}
} -result {sky130A nfet_01v8_lvt tt 27 5 {0.15 0.5} {0.3 0.9} {0.00 0.10 0.20 0.30 0.40}}

test gmid-1.3 {vgs_for on the branch above the peak at the second point} -body {
    # 18 lies between 22 at 0.2 V and 14 at 0.3 V, halfway
    set table [pespiral::gmid::read $small]
    rounded [list [pespiral::gmid::vgs_for $table 0.15 0.3 18] [pespiral::gmid::vgs_for $table 0.15 0.3 23]]
} -result {0.25 0.166667}

test gmid-1.4 {vgs_for takes the upper of two crossings} -body {
    # 21 is met at 0.02 V below the peak and at 0.2 + 0.1 / 8 V above it
    set table [pespiral::gmid::read $small]
    rounded [pespiral::gmid::vgs_for $table 0.15 0.3 21]
} -result 0.2125

test gmid-1.5 {vgs_for with the peak at the first point} -body {
    # 21 lies between 24 at 0.1 V and 18 at 0.2 V, halfway
    set table [pespiral::gmid::read $small]
    rounded [pespiral::gmid::vgs_for $table 0.5 0.3 21]
} -result 0.15

test gmid-1.6 {vgs_for between the VDS grid lines} -body {
    # At VDS 0.6 gm/ID is 21 26 23 15 9, so 19 is halfway from 0.2 to 0.3 V
    set table [pespiral::gmid::read $small]
    rounded [pespiral::gmid::vgs_for $table 0.15 0.6 19]
} -result 0.25

test gmid-1.7 {size from the hand-read VGS and current density} -body {
    # gm/ID 18 at 0.25 V, where ID/W is 5.5e-7 A/um, so 110 uA needs 200 um. At L 0.5 um and
    # VDS 0.9 V gm/ID 20 sits on the 0.2 V point with 8e-8 A/um, so 8 uA needs 100 um.
    set table [pespiral::gmid::read $small]
    set first [pespiral::gmid::size $table 0.15 0.3 18 110e-6]
    set second [pespiral::gmid::size $table 0.5 0.9 20 8e-6]
    rounded [list [dict get $first w_um] [dict get $first vgs] [dict get $second w_um] [dict get $second vgs]]
} -result {200 0.25 100 0.2}

test gmid-1.8 {gm/ID at a current density} -body {
    set table [pespiral::gmid::read $small]
    rounded [list [pespiral::gmid::gm_id_for $table 0.15 0.3 5.5e-7] [pespiral::gmid::gm_id_for $table 0.5 0.9 8e-8]]
} -result {18 20}

test gmid-1.9 {size refuses a current that is not positive} -body {
    pespiral::gmid::size [pespiral::gmid::read $small] 0.15 0.3 18 0
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: drain current '0' A is not positive"

# BOUNDS
test gmid-2.1 {VGS just inside both ends} -body {
    set table [pespiral::gmid::read $small]
    rounded [list [dict get [pespiral::gmid::at $table 0.15 0.3 0.3999] id_per_w] \
        [dict get [pespiral::gmid::at $table 0.15 0.3 0.0001] id_per_w] \
        [dict get [pespiral::gmid::at $table 0.15 0.3 0.4] id_per_w]]
} -result {9.991e-06 1.009e-09 1e-05}

test gmid-2.2 {VGS just above the grid} -body {
    pespiral::gmid::at [pespiral::gmid::read $small] 0.15 0.3 0.4001
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: VGS 0.4001 V is above the table's greatest 0.4 V"

test gmid-2.3 {VGS just below the grid} -body {
    pespiral::gmid::at [pespiral::gmid::read $small] 0.15 0.3 -0.0001
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: VGS -0.0001 V is below the table's least 0 V"

test gmid-2.4 {VDS just inside both ends} -body {
    set table [pespiral::gmid::read $small]
    rounded [list [dict get [pespiral::gmid::at $table 0.15 0.3001 0.2] id_per_w] \
        [dict get [pespiral::gmid::at $table 0.15 0.8999 0.2] id_per_w]]
} -result {1.00017e-07 1.99983e-07}

test gmid-2.5 {VDS just below the grid} -body {
    pespiral::gmid::at [pespiral::gmid::read $small] 0.15 0.2999 0.2
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: VDS 0.2999 V is below the table's least 0.3 V"

test gmid-2.6 {VDS just above the grid} -body {
    pespiral::gmid::vgs_for [pespiral::gmid::read $small] 0.15 0.9001 20
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: VDS 0.9001 V is above the table's greatest 0.9 V"

test gmid-2.7 {gm/ID just inside the peak and the least} -body {
    set table [pespiral::gmid::read $small]
    rounded [list [pespiral::gmid::vgs_for $table 0.15 0.3 24.99] [pespiral::gmid::vgs_for $table 0.15 0.3 8.01]]
} -result {0.100333 0.399833}

test gmid-2.8 {gm/ID just above the peak} -body {
    pespiral::gmid::vgs_for [pespiral::gmid::read $small] 0.15 0.3 25.01
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: gm/ID 25.01 1/V is above the greatest 25 1/V at L 0.15 um, VDS 0.3 V"

test gmid-2.9 {gm/ID just below the least} -body {
    pespiral::gmid::size [pespiral::gmid::read $small] 0.15 0.3 7.99 1e-3
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: gm/ID 7.99 1/V is below the least 8 1/V above the peak at L 0.15 um, VDS 0.3 V"

test gmid-2.10 {the peak of the other length bounds its own lookups} -body {
    set table [pespiral::gmid::read $small]
    list [rounded [pespiral::gmid::vgs_for $table 0.5 0.3 28]] [catch {pespiral::gmid::vgs_for $table 0.5 0.3 28.01}]
} -result {0 1}

test gmid-2.11 {current density just inside both ends} -body {
    set table [pespiral::gmid::read $small]
    rounded [list [pespiral::gmid::gm_id_for $table 0.15 0.3 1.01e-9] [pespiral::gmid::gm_id_for $table 0.15 0.3 0.99e-5]]
} -result {20.0056 8.06667}

test gmid-2.12 {current density just below the least} -body {
    pespiral::gmid::gm_id_for [pespiral::gmid::read $small] 0.15 0.3 0.99e-9
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: current density 0.99e-9 A/um is below the least 1e-09 A/um at L 0.15 um, VDS 0.3 V"

test gmid-2.13 {current density just above the greatest} -body {
    pespiral::gmid::gm_id_for [pespiral::gmid::read $small] 0.15 0.3 1.01e-5
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: current density 1.01e-5 A/um is above the greatest 1e-05 A/um at L 0.15 um, VDS 0.3 V"

test gmid-2.14 {both lengths of the table are found} -body {
    set table [pespiral::gmid::read $small]
    rounded [list [dict get [pespiral::gmid::at $table 0.15 0.3 0] gm_id] [dict get [pespiral::gmid::at $table 0.5 0.3 0] gm_id]]
} -result {20 28}

test gmid-2.15 {a length just off the table's} -body {
    pespiral::gmid::at [pespiral::gmid::read $small] 0.1501 0.3 0.2
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: no length 0.1501 um in the table (lengths 0.15 0.5 um)"

test gmid-2.16 {a length between the table's} -body {
    pespiral::gmid::gm_id_for [pespiral::gmid::read $small] 0.25 0.3 1e-7
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_tt_27.tbl: no length 0.25 um in the table (lengths 0.15 0.5 um)"

# BAD TABLES
test gmid-3.1 {a missing table} -body {
    pespiral::gmid::load $cases nfet_01v8_lvt ff -40
} -returnCodes error -match glob -result "gmid: table not found: *cases/gmid/nfet_01v8_lvt_ff_n40.tbl"

test gmid-3.2 {a garbled number} -body {
    pespiral::gmid::read [file join $cases garbled.tbl]
} -returnCodes error -match glob -result "gmid: *garbled.tbl line 10: vgs '0.2O' is not a finite number"

test gmid-3.3 {a short line} -body {
    pespiral::gmid::read [file join $cases short_row.tbl]
} -returnCodes error -match glob -result "gmid: *short_row.tbl line 9: garbled row '0.15 0.3 0.10 1.0e-08 25 20 1.2e-15', expected 8 numbers"

test gmid-3.4 {a table of another kit} -body {
    pespiral::gmid::read [file join $cases nokit.tbl]
} -returnCodes error -match glob -result "gmid: *nokit.tbl line 2: table of kit nokit, the PDK is sky130A"

test gmid-3.5 {a wrong format version} -body {
    pespiral::gmid::read [file join $cases wrong_header.tbl]
} -returnCodes error -match glob -result "gmid: *wrong_header.tbl line 1: wrong header 'pespiral-gmid 2', expected 'pespiral-gmid 1'"

test gmid-3.6 {a row off the VGS grid} -body {
    pespiral::gmid::read [file join $cases off_grid.tbl]
} -returnCodes error -match glob -result "gmid: *off_grid.tbl line 15: row off the grid: VGS 0.25 V, expected 0.20 V"

test gmid-3.7 {a row missing inside the table} -body {
    pespiral::gmid::read [file join $cases missing_row.tbl]
} -returnCodes error -match glob -result "gmid: *missing_row.tbl line 17: missing row: L 0.15 um, VDS 0.9 V ends after 4 of 5 VGS points"

test gmid-3.8 {the last row missing} -body {
    pespiral::gmid::read [file join $cases missing_last_row.tbl]
} -returnCodes error -match glob -result "gmid: *missing_last_row.tbl line 26: missing row: L 0.5 um, VDS 0.9 V ends after 4 of 5 VGS points"

test gmid-3.9 {nan and inf} -body {
    list [catch {pespiral::gmid::read [file join $cases nan.tbl]} first] $first \
        [catch {pespiral::gmid::read [file join $cases inf.tbl]} second] $second
} -match glob -result {1 {gmid: *nan.tbl line 20: gm_id 'nan' is not a finite number} 1 {gmid: *inf.tbl line 21: gm_gds 'inf' is not a finite number}}

test gmid-3.10 {a zero current density} -body {
    pespiral::gmid::read [file join $cases zero_current.tbl]
} -returnCodes error -match glob -result "gmid: *zero_current.tbl line 8: id_per_w 0 is not positive"

test gmid-3.11 {a table whose header does not match its name} -body {
    pespiral::gmid::load $cases nfet_01v8_lvt ss 27
} -returnCodes error -match glob -result "gmid: *nfet_01v8_lvt_ss_27.tbl holds corner tt, asked for ss"

test gmid-3.12 {temperatures in file names} -body {
    lmap temp {27 125 -40} {pespiral::gmid::temp_name $temp}
} -result {27 125 n40}

# KIT BINS
# The pfet_01v8_lvt's bins start at L 0.35 um and both devices' at W 0.42 um
test gmid-4.1 {least lengths from the kit} -body {
    list [bench::least_length [bench::kit_bins nfet_01v8_lvt]] [bench::least_length [bench::kit_bins pfet_01v8_lvt]]
} -result {0.15 0.35}

test gmid-4.2 {least length of bins in both orders} -body {
    list [bench::least_length {{0.5 1 0.42 1} {0.35 0.5 0.42 1}}] [bench::least_length {{0.35 0.5 0.42 1} {0.5 1 0.42 1}}]
} -result {0.35 0.35}

test gmid-4.3 {sizes just inside the bins} -body {
    set pfet [bench::kit_bins pfet_01v8_lvt]
    set nfet [bench::kit_bins nfet_01v8_lvt]
    list [bench::check_size pfet_01v8_lvt $pfet 0.35 5] [bench::check_size nfet_01v8_lvt $nfet 0.15 0.42]
} -result {{} {}}

test gmid-4.4 {a pfet length just below the least} -body {
    bench::check_size pfet_01v8_lvt [bench::kit_bins pfet_01v8_lvt] 0.349 5
} -returnCodes error -result "gmid sweep: pfet_01v8_lvt has no model bin for L 0.349 um, W 5 um (kit: L 0.35 to 20.2 um, W 0.42 to 1010 um)"

test gmid-4.5 {a finger just narrower than the least} -body {
    bench::check_size nfet_01v8_lvt [bench::kit_bins nfet_01v8_lvt] 0.15 0.419
} -returnCodes error -result "gmid sweep: nfet_01v8_lvt has no model bin for L 0.15 um, W 0.419 um (kit: L 0.15 to 20.2 um, W 0.42 to 1010 um)"

# CUT-DOWN SWEEP AGAINST A SECOND SIMULATION
# The driver sweeps both devices at tt, 27 C, their least length and VDS 0.6 V. A second deck
# runs each device as 4 fingers of 5 um (W 20 um) at one point. ID and gm come from its
# operating point, Cgg from the imaginary part of the AC gate current and Cdd from that of the
# AC drain current at 1 MHz.
proc kit_run {deck dir} {
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined spinit] [file join $dir .spiceinit]
    set chan [open [file join $dir deck.sp] w]
    puts $chan $deck
    close $chan
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status || [regexp -nocase -line {^.*(error|cannot|could not|failed).*$} $output line]} {
        error "ngspice failed in $dir: [expr {[info exists line] ? $line : [string range $output 0 400]}]"
    }
    return $output
}

proc check_deck {} {
    set lib [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice]
    set lines [list "* gm/ID table check, four fingers of 5 um" ".lib $lib tt" ".temp 27" \
        "vgn gn 0 0.5 ac 1" "vdn dn 0 0.6" "xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=4" \
        "vdd rail 0 1.2" "vgp rail gp 0.7 ac 1" "vdp rail dp 0.6" \
        "xp dp gp rail rail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 nf=4" \
        ".control" "set num_threads=1" "op"]
    foreach {name device} {n nfet_01v8_lvt p pfet_01v8_lvt} {
        lappend lines "let ${name}_id = abs(@m.x$name.msky130_fd_pr__$device\[id\])" \
            "let ${name}_gm = abs(@m.x$name.msky130_fd_pr__$device\[gm\])" "print ${name}_id ${name}_gm"
    }
    lappend lines "ac lin 1 1meg 1meg" "let n_cgg = abs(imag(i(vgn))) / (2 * pi * 1e6)" \
        "let p_cgg = abs(imag(i(vgp))) / (2 * pi * 1e6)" "print n_cgg p_cgg" \
        "alter vgn acmag=0" "alter vgp acmag=0" "alter vdn acmag=1" "alter vdp acmag=1" \
        "ac lin 1 1meg 1meg" "let n_cdd = abs(imag(i(vdn))) / (2 * pi * 1e6)" \
        "let p_cdd = abs(imag(i(vdp))) / (2 * pi * 1e6)" "print n_cdd p_cdd" ".endc" ".end"
    return [join $lines \n]
}

# Table values at the check point, for W 20 um, beside the second simulation's
proc compare {table output name length gate} {
    set point [pespiral::gmid::at $table $length 0.6 $gate]
    set id [expr {[dict get $point id_per_w] * 20}]
    set gm [expr {[dict get $point gm_id] * $id}]
    set cgg [expr {[dict get $point cgg_per_w] * 20}]
    set cdd [expr {[dict get $point cdd_per_w] * 20}]
    set result {}
    foreach {quantity value} [list id $id gm $gm cgg $cgg cdd $cdd] {
        set other [printed $output ${name}_$quantity]
        puts [format "%s %s: table %.5g, W 20 um simulation %.5g" $name $quantity $value $other]
        lappend result [format %.4f [expr {$value / $other}]]
    }
    return $result
}

test gmid-5.1 {the cut-down sweep writes both tables on the full VGS grid} -body {
    set out [run_folder sweep]
    puts [exec [info nameofexecutable] $sweep -out $out -corners tt -temps 27 -lengths least -vds 0.6 -jobs 2]
    set result {}
    foreach device {nfet_01v8_lvt pfet_01v8_lvt} {
        set table [pespiral::gmid::load $out $device tt 27]
        lappend result [dict get $table lengths] [dict get $table vds] [llength [dict get $table vgs]] \
            [lindex [dict get $table vgs] end]
    }
    list {*}$result [lsort [glob -tails -directory $out *.tbl]]
} -result {0.15 0.6 121 1.20 0.35 0.6 121 1.20 {nfet_01v8_lvt_tt_27.tbl pfet_01v8_lvt_tt_27.tbl}}

test gmid-5.2 {the second simulation runs} -body {
    set check [kit_run [check_deck] [run_folder check]]
    regexp -all -line {^[np]_(id|gm|cgg|cdd) = } $check
} -result 8

# Ratios of table to simulation of ID, gm, Cgg and Cdd. Binning the 20 um device by its total width
# instead of its finger width raises the nfet's ID by 16 % here, and the nfet's Cgg without the
# overlaps is about half.
test gmid-5.3 {nfet_01v8_lvt at VGS 0.5 V, VDS 0.6 V against 4 fingers of 5 um} -body {
    set table [pespiral::gmid::load [run_folder sweep] nfet_01v8_lvt tt 27]
    set ratios [compare $table $check n 0.15 0.5]
    lmap ratio $ratios tolerance {0.01 0.01 0.02 0.03} {expr {abs($ratio - 1) <= $tolerance ? "ok" : $ratio}}
} -result {ok ok ok ok}

test gmid-5.4 {pfet_01v8_lvt at VSG 0.7 V, VSD 0.6 V against 4 fingers of 5 um} -body {
    set table [pespiral::gmid::load [run_folder sweep] pfet_01v8_lvt tt 27]
    set ratios [compare $table $check p 0.35 0.7]
    lmap ratio $ratios tolerance {0.01 0.01 0.02 0.03} {expr {abs($ratio - 1) <= $tolerance ? "ok" : $ratio}}
} -result {ok ok ok ok}

# DRIVER FAILURES
test gmid-6.1 {a run that fails leaves no table} -body {
    set out [run_folder failed]
    set status [catch {exec [info nameofexecutable] $sweep -out $out -devices nfet_01v8_lvt -corners zz \
        -temps 27 -lengths 0.15 -vds 0.6 -jobs 1} message]
    list $status [string match "*1 of 1 runs failed, no table written*section definition zz not found*" $message] \
        [glob -nocomplain -directory $out *.tbl*]
} -result {1 1 {}}

test gmid-6.2 {a pfet length below the kit's least is refused before any run} -body {
    set out [run_folder refused]
    set status [catch {exec [info nameofexecutable] $sweep -out $out -devices pfet_01v8_lvt -corners tt \
        -temps 27 -lengths 0.15 -vds 0.6} message]
    list $status $message [file exists $out]
} -result {1 {gmid sweep: pfet_01v8_lvt has no model bin for L 0.15 um, W 5 um (kit: L 0.35 to 20.2 um, W 0.42 to 1010 um)} 0}

test gmid-6.3 {no job count of zero} -body {
    catch {exec [info nameofexecutable] $sweep -out [run_folder refused] -jobs 0} message
    lindex [split $message \n] 0
} -result "gmid sweep: -jobs must be a positive integer, not '0'"

# A value that ngspice did not write fails the table, whether a number or a whole point
test gmid-6.4 {a nan in a run's output} -body {
    set dir [file join [run_folder sweep] runs nfet_01v8_lvt_tt_27]
    set chan [open [file join $dir x1.txt] r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set broken [run_folder broken]
    file mkdir $broken
    set chan [open [file join $broken x1.txt] w]
    puts $chan [join [lreplace $lines 51 51 [regsub {\S+\s*$} [lindex $lines 51] "nan"]] \n]
    close $chan
    bench::instance_rows $broken x1 nfet_01v8_lvt 5
} -returnCodes error -match glob -result "gmid sweep: *broken/x1.txt point 50: value 'nan'"

test gmid-6.5 {a point missing from a run's output} -body {
    set dir [file join [run_folder sweep] runs nfet_01v8_lvt_tt_27]
    set chan [open [file join $dir x1.txt] r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set broken [run_folder broken]
    file mkdir $broken
    set chan [open [file join $broken x1.txt] w]
    puts $chan [join [lrange $lines 0 end-1] \n]
    close $chan
    bench::instance_rows $broken x1 nfet_01v8_lvt 5
} -returnCodes error -match glob -result "gmid sweep: *broken/x1.txt has 120 sweep points, expected 121"

remove_run_folders
cleanupTests
