# Runs every tests/*.test in its own tclsh, as many side by side as this process has cores (or
# PESPIRAL_JOBS), and prints one line a file in file order, ending with "N passed, N failed".
# A failed case listed in signoff/pending as pespiral:CASE is printed as a listed miss and does
# not fail the run; a listed case that passes or does not exist fails it. With -files {NAME ...}
# only those tests/NAME.test run.
set here [file dirname [file normalize [info script]]]
set pending [file join [file dirname $here] signoff pending]
set only {}
if {[lindex $argv 0] eq "-files"} {
    set argv [lassign $argv - only]
}
if {[llength $argv] == 2} {
    lassign $argv here pending
}

proc give_up {message} {
    puts $message
    puts "0 passed, 1 failed"
    exit 1
}

proc listed_cases {path} {
    set cases {}
    if {![file exists $path]} {
        give_up "no pending list at $path"
    }
    set chan [open $path r]
    foreach line [split [read $chan] \n] {
        if {[regexp {^pespiral:([^:\s]+)\s} "$line " -> name]} {
            lappend cases $name
        }
    }
    close $chan
    return $cases
}

# JOB COUNT
# nproc honours the affinity mask but also caps its answer by OMP_NUM_THREADS and
# OMP_THREAD_LIMIT, so both are cleared for it.
if {[info exists env(PESPIRAL_JOBS)]} {
    if {![regexp {^\s*([0-9]{1,6})\s*$} $env(PESPIRAL_JOBS) -> jobs] || [scan $jobs %d] < 1} {
        give_up "PESPIRAL_JOBS must be a positive integer, not \"$env(PESPIRAL_JOBS)\""
    }
    set jobs [scan $jobs %d]
} elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} jobs] ||
        ![regexp {^[0-9]+$} $jobs] || [scan $jobs %d] < 1} {
    set jobs 1
} else {
    set jobs [scan $jobs %d]
}

set listed [listed_cases $pending]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {$only ne {}} {
    set files [lmap name $only {
        if {![file exists [file join $here $name.test]]} {
            give_up "no test file $name.test in $here"
        }
        file join $here $name.test
    }]
}
if {$files eq {}} {
    give_up "no test files in $here"
}

# CHILD RUNS
set scratch_root [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    pespiral-runner-[pid]]
set env(OMP_NUM_THREADS) 1
set next 0
set active 0
set finished 0

proc start {index} {
    global files scratch_root output started index_of active
    set file [lindex $files $index]
    set scratch [file join $scratch_root [file rootname [file tail $file]]]
    set started($index) [clock milliseconds]
    set output($index) ""
    incr active
    if {[catch {
        file mkdir $scratch
        open |[list [info nameofexecutable] $file -verbose pe -tmpdir $scratch 2>@1] r
    } chan]} {
        finish $index "could not be started" $chan
        return
    }
    set index_of($chan) $index
    fconfigure $chan -blocking 0
    fileevent $chan readable [list collect $chan]
}

proc start_more {} {
    global next files active jobs
    while {$next < [llength $files] && $active < $jobs} {
        set index $next
        incr next
        start $index
    }
}

# Switch the channel back to blocking before close, because a non-blocking close of a pipeline
# neither waits for the child nor reports its exit status.
proc collect {chan} {
    global output index_of
    set index $index_of($chan)
    append output($index) [read $chan]
    if {![eof $chan]} {
        return
    }
    unset index_of($chan)
    fconfigure $chan -blocking 1
    if {![catch {close $chan} message options]} {
        finish $index "" ""
        return
    }
    lassign [dict get $options -errorcode] kind - value
    switch -- $kind {
        CHILDSTATUS {set how "exited with status $value"}
        CHILDKILLED {set how "was killed by $value"}
        default {set how "could not be closed"}
    }
    finish $index $how $message
}

# Output is kept in the form exec gives it, the error message after the child's own lines
proc finish {index how message} {
    global files scratch_root output ending wall active finished
    set wall($index) [expr {([clock milliseconds] - $::started($index)) / 1000.0}]
    regsub {\n$} $output($index) {} output($index)
    set ending($index) $how
    if {$how ne ""} {
        append output($index) [expr {$output($index) eq "" ? "" : "\n"}] $message
    }
    file delete -force [file join $scratch_root [file rootname [file tail [lindex $files $index]]]]
    incr active -1
    start_more
    incr finished
}

# RESULTS IN FILE ORDER
set passed 0
set failed {}
set seen {}
start_more
for {set index 0} {$index < [llength $files]} {incr index} {
    while {![info exists ending($index)]} {
        vwait finished
    }
    set name [file tail [lindex $files $index]]
    set total ""
    regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output($index) \
        -> total pass skip fail
    foreach line [split $output($index) \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> case]} {
            lappend seen $case
        }
        if {[regexp {^==== (\S+) FAILED} $line -> case]} {
            lappend seen $case
            lappend failed $case
        }
    }
    if {$total eq ""} {
        puts "$name: no summary, the file did not run to its end"
        puts $output($index)
        lappend failed $name
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip cases skipped; a case that cannot run fails"
        lappend failed "$name:skipped"
    }
    if {$ending($index) ne ""} {
        puts "$name: the file $ending($index) after its summary"
        lappend failed "$name:exit"
    }
    incr passed $pass
    puts [format "%-24s %3d passed %3d failed %6.1f s" $name $pass $fail $wall($index)]
    if {$fail > 0 || $ending($index) ne ""} {
        puts $output($index)
    }
}

set unlisted {}
foreach case $failed {
    if {$case in $listed} {
        puts "listed miss: $case"
    } else {
        lappend unlisted $case
    }
}
file delete -force $scratch_root

# A run of some files only cannot tell a missing case from one of a file left out
foreach case $listed {
    if {$only ne {} && $case ni $seen} {
        continue
    }
    if {$case ni $failed} {
        puts "pending row pespiral:$case names a case that [expr {$case in $seen ? "passes" : "does not exist"}]"
        lappend unlisted "pending:$case"
    }
}
puts "[expr {$passed}] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
