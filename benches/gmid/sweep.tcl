#!/usr/bin/env tclsh
set bench [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench]]
lappend auto_path [file join $root lib]
package require pespiral
source [file join $bench deck.tcl]

set default_lengths {nfet_01v8_lvt {0.15 0.18 0.25 0.5 1 2} pfet_01v8_lvt {least 0.5 1 2}}

proc usage {message} {
    puts stderr "gmid sweep: $message"
    puts stderr "usage: tclsh benches/gmid/sweep.tcl ?-out DIR? ?-work DIR? ?-finger_w UM? ?-jobs N?
       ?-devices {NAME ...}? ?-corners {tt ss ff}? ?-temps {-40 27 125}? ?-lengths {UM|least ...}? ?-vds {V ...}?"
    exit 2
}

# OPTIONS
proc options {arguments} {
    set options [dict create -out [file join $::root build gmid] -work "" -finger_w 5 -jobs "" \
        -devices {nfet_01v8_lvt pfet_01v8_lvt} -corners {tt ss ff} -temps {-40 27 125} -lengths "" \
        -vds {0.3 0.6 0.9}]
    if {[llength $arguments] % 2} {
        usage "options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            usage "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}

    if {${-jobs} eq "" && [catch {exec nproc} -jobs]} {
        usage "nproc failed, give -jobs: ${-jobs}"
    }
    if {![string is integer -strict ${-jobs}] || ${-jobs} < 1} {
        usage "-jobs must be a positive integer, not '${-jobs}'"
    }
    if {![string is double -strict ${-finger_w}] || ${-finger_w} <= 0} {
        usage "-finger_w must be a positive number of um, not '${-finger_w}'"
    }
    foreach temp ${-temps} {
        if {![string is double -strict $temp]} {
            usage "temperature '$temp' is not a number"
        }
    }
    foreach corner ${-corners} {
        if {![regexp {^\w+$} $corner]} {
            usage "corner '$corner' is not a section name"
        }
    }
    foreach drain ${-vds} {
        if {![string is double -strict $drain] || $drain <= 0 || $drain > 1.8} {
            usage "VDS '$drain' must lie in (0, 1.8] V"
        }
    }
    foreach name {-devices -corners -temps -vds} {
        if {[llength [set $name]] == 0} {
            usage "$name is empty"
        }
    }
    dict set options -out [file normalize ${-out}]
    dict set options -work [expr {${-work} eq "" ? [file join [file normalize ${-out}] runs] : [file normalize ${-work}]}]
    dict set options -jobs ${-jobs}
    return $options
}

# Lengths of each device, with "least" taken from the kit's bins and every size checked against them
proc lengths {options} {
    set result {}
    foreach device [dict get $options -devices] {
        if {![dict exists $::default_lengths $device]} {
            usage "unknown device $device (known: [dict keys $::default_lengths])"
        }
        set bins [bench::kit_bins $device]
        set given [dict get $options -lengths]
        set lengths {}
        foreach length [expr {$given eq "" ? [dict get $::default_lengths $device] : $given}] {
            if {$length eq "least"} {
                set length [bench::least_length $bins]
            }
            if {![string is double -strict $length]} {
                usage "length '$length' is not a number"
            }
            if {$length in $lengths} {
                usage "length $length um of $device is given twice"
            }
            bench::check_size $device $bins $length [dict get $options -finger_w]
            lappend lengths $length
        }
        dict set result $device [lsort -real $lengths]
    }
    return $result
}

# RUNS
# Each run has its own folder with the kit's spinit as .spiceinit. Its hsa mode bins a
# multi-finger device by the finger width, as the kit intends, and the local file keeps a
# .spiceinit in HOME out of the runs.
proc start {name} {
    global runs running
    dict with runs $name {}
    file delete -force $dir
    file mkdir $dir
    file copy [bench::kit_file spinit] [file join $dir .spiceinit]
    set chan [open [file join $dir deck.sp] w]
    puts $chan [bench::deck $device $corner $temp $lengths $vds $finger_w]
    close $chan
    set here [pwd]
    cd $dir
    set chan [open |[list ngspice -b deck.sp 2>@1] r]
    cd $here
    fconfigure $chan -blocking 0
    fileevent $chan readable [list collect $name $chan]
    dict set running $name ""
}

proc collect {name chan} {
    global running failures
    dict append running $name [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    set status [catch {close $chan} message]
    set output [dict get $running $name]
    dict unset running $name
    set log [file join [dict get $::runs $name dir] ngspice.log]
    set chan [open $log w]
    puts -nonewline $chan $output
    close $chan

    # ngspice exits 0 after many deck errors, so its log is read as well
    if {[regexp -nocase -line {^.*(error|cannot|could not|failed).*$} $output line]} {
        lappend failures "$name: ngspice reported '[string trim $line]', log $log"
    } elseif {$status} {
        lappend failures "$name: ngspice failed ([lindex [split $message \n] end]), log $log"
    } elseif {![string match "*Compatibility modes selected: hs a*" $output]} {
        lappend failures "$name: the kit's spinit did not set hsa mode, log $log"
    }
    launch
}

proc launch {} {
    global queue running jobs finished
    while {[dict size $running] < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue name]
        start $name
    }
    if {[dict size $running] == 0 && [llength $queue] == 0} {
        set finished 1
    }
}

proc same {values others} {
    if {[llength $values] != [llength $others]} {
        return 0
    }
    foreach value $values other $others {
        if {abs($value - $other) > 1e-9} {
            return 0
        }
    }
    return 1
}

# MAIN
set began [clock milliseconds]
if {[catch {
    set options [options $argv]
    set lengths_of [lengths $options]
} message]} {
    puts stderr $message
    exit 1
}
set out [dict get $options -out]
set jobs [dict get $options -jobs]
set runs {}
foreach device [dict get $options -devices] {
    foreach corner [dict get $options -corners] {
        foreach temp [dict get $options -temps] {
            dict set runs ${device}_${corner}_[pespiral::gmid::temp_name $temp] [dict create device $device \
                corner $corner temp $temp lengths [dict get $lengths_of $device] vds [dict get $options -vds] \
                finger_w [dict get $options -finger_w] \
                dir [file join [dict get $options -work] ${device}_${corner}_[pespiral::gmid::temp_name $temp]]]
        }
    }
}

set queue [dict keys $runs]
set running {}
set failures {}
set finished 0
launch
if {!$finished} {
    vwait finished
}
if {$failures ne {}} {
    puts stderr "gmid sweep: [llength $failures] of [dict size $runs] runs failed, no table written"
    puts stderr [join $failures \n]
    exit 1
}

# TABLES
# Every table is built and read back before any is put in place, so that a failure leaves
# no table of this sweep behind.
file mkdir $out
set written {}
set status [catch {
    dict for {name run} $runs {
        dict with run {}
        set path [file join $out $name.tbl.tmp]
        lappend written $path
        set chan [open $path w]
        puts -nonewline $chan [bench::table $dir $device $corner $temp $lengths $vds $finger_w]
        close $chan
        set table [pespiral::gmid::read $path]
        if {![same [dict get $table lengths] $lengths] || ![same [dict get $table vds] $vds]
                || [llength [dict get $table vgs]] != $bench::vgs_points} {
            error "gmid sweep: $path does not hold the swept grid"
        }
    }
} message]
if {$status} {
    file delete {*}$written
    puts stderr "gmid sweep: no table written: $message"
    exit 1
}
foreach path $written {
    file rename -force $path [file rootname $path]
}
puts [format "gmid sweep: %d tables in %s from %d runs on %d jobs, %.1f s" [llength $written] $out \
    [dict size $runs] $jobs [expr {([clock milliseconds] - $began) / 1000.0}]]
