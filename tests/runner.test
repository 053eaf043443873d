package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set suites [file join $here cases runner]

# Exit code and closing line of the runner on one test folder and one pending list
proc run_on {folder pending} {
    set code [catch {exec [info nameofexecutable] [file join $::here all.tcl] $folder $pending \
        2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code [lindex [split [string trim $output] \n] end]]
}

proc run {suite pending} {
    return [run_on [file join $::suites $suite] [file join $::suites $pending]]
}

test runner-1.1 {every case passes} -body {
    run good pending_none
} -result {0 {1 passed, 0 failed}}

test runner-1.2 {a failed case that is listed does not fail the run} -body {
    run listed pending_a2
} -result {0 {1 passed, 1 failed}}

test runner-1.3 {a failed case that is not listed fails the run} -body {
    run unlisted pending_none
} -result {1 {1 passed, 1 failed}}

test runner-1.4 {a listed case that passes fails the run} -body {
    run stale pending_a1
} -result {1 {1 passed, 0 failed}}

test runner-1.5 {a listed case that does not exist fails the run} -body {
    run good pending_a2
} -result {1 {1 passed, 0 failed}}

test runner-1.6 {a file that stops before its summary fails} -body {
    run crash pending_none
} -result {1 {0 passed, 1 failed}}

test runner-1.7 {a skipped case fails} -body {
    run skip pending_none
} -result {1 {1 passed, 1 failed}}

test runner-1.8 {a folder with no test files fails} -setup {
    set empty [file join [temporaryDirectory] runner_empty]
    file mkdir $empty
} -body {
    run_on $empty [file join $suites pending_none]
} -cleanup {
    file delete -force $empty
} -result {1 {0 passed, 1 failed}}

test runner-1.9 {a missing pending list fails} -body {
    run good no_such_pending
} -result {1 {0 passed, 1 failed}}

# RUNNING SOME FILES
proc run_only {names suite pending} {
    set code [catch {exec [info nameofexecutable] [file join $::here all.tcl] -files $names \
        [file join $::suites $suite] [file join $::suites $pending] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code [lindex [split [string trim $output] \n] end]]
}

test runner-2.1 {a named file runs} -body {
    run_only a good pending_none
} -result {0 {1 passed, 0 failed}}

test runner-2.2 {a named file that does not exist fails} -body {
    run_only b good pending_none
} -result {1 {0 passed, 1 failed}}

test runner-2.3 {a failed case that is listed does not fail a run of its file} -body {
    run_only a listed pending_a2
} -result {0 {1 passed, 1 failed}}

# The same pair fails a whole run (runner-1.5), because there the case would have been seen
test runner-2.4 {a listed case outside the named files is not called missing} -body {
    run_only a good pending_a2
} -result {0 {1 passed, 0 failed}}

test runner-2.5 {a listed case of a named file that passes still fails the run} -body {
    run_only a stale pending_a1
} -result {1 {1 passed, 0 failed}}

# SIDE BY SIDE
# Exit code, output lines and elapsed seconds of the runner on one suite, with PESPIRAL_JOBS taken
# from settings only and the command put behind launcher (for example taskset)
proc run_timed {settings suite pending {launcher {}}} {
    set names [lsort -unique [list PESPIRAL_JOBS {*}[dict keys $settings]]]
    set saved [array get ::env]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    array set ::env $settings
    set start [clock milliseconds]
    set code [catch {exec {*}$launcher [info nameofexecutable] [file join $::here all.tcl] \
        [file join $::suites $suite] [file join $::suites $pending] 2>@1} output]
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach name $names {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code [split [string trim $output] \n] $elapsed]
}

# File names and seconds of the per-file lines, in the order printed
proc file_lines {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^(\S+\.test) +\d+ passed +\d+ failed +(\d+\.\d) s$} $line -> name seconds]} {
            lappend found $name $seconds
        }
    }
    return $found
}

# In the overlap suite a.test waits 2 s and b.test 1 s, so b.test ends first when both run at once
test runner-3.1 {two files run side by side and print in file order} -body {
    lassign [run_timed {PESPIRAL_JOBS 2} overlap pending_none] code lines elapsed
    set found [file_lines $lines]
    set reported [expr {[dict get $found a.test] + [dict get $found b.test]}]
    list $code [dict keys $found] [lindex $lines end] [expr {$elapsed < 3.0}] \
        [expr {$elapsed < $reported}]
} -result {0 {a.test b.test} {2 passed, 0 failed} 1 1}

test runner-3.2 {one job runs every file in order} -body {
    lassign [run_timed {PESPIRAL_JOBS 1} overlap pending_none] code lines elapsed
    list $code [dict keys [file_lines $lines]] [lindex $lines end] [expr {$elapsed >= 3.0}]
} -result {0 {a.test b.test} {2 passed, 0 failed} 1}

test runner-3.3 {the job count follows the cores the runner may use} -body {
    lassign [run_timed {} overlap pending_none {taskset -c 0}] code lines elapsed
    list $code [dict keys [file_lines $lines]] [lindex $lines end] [expr {$elapsed >= 3.0}]
} -result {0 {a.test b.test} {2 passed, 0 failed} 1}

# nproc alone would answer 1 here
test runner-3.4 {two cores give two jobs whatever OMP_NUM_THREADS says} -body {
    lassign [run_timed {OMP_NUM_THREADS 1} overlap pending_none {taskset -c 0,1}] code lines elapsed
    list $code [dict keys [file_lines $lines]] [lindex $lines end] [expr {$elapsed < 3.0}]
} -result {0 {a.test b.test} {2 passed, 0 failed} 1}

test runner-3.5 {the per-file line gives the file's wall time in seconds} -body {
    lassign [run_timed {PESPIRAL_JOBS 2} overlap pending_none] code lines
    set found [file_lines $lines]
    list [expr {[dict get $found a.test] >= 2.0}] [expr {[dict get $found b.test] >= 1.0}]
} -result {1 1}

test runner-3.6 {a job count that is not a number fails} -body {
    lassign [run_timed {PESPIRAL_JOBS two} good pending_none] code lines
    list $code [lindex $lines 0] [lindex $lines end]
} -result {1 {PESPIRAL_JOBS must be a positive integer, not "two"} {0 passed, 1 failed}}

test runner-3.7 {a job count of zero, below zero, a fraction or empty fails} -body {
    lmap jobs {0 -2 2.5 {}} {
        lassign [run_timed [list PESPIRAL_JOBS $jobs] good pending_none] code lines
        list $code [lindex $lines end]
    }
} -result [lrepeat 4 {1 {0 passed, 1 failed}}]

test runner-3.8 {a file that exits abnormally after its summary fails} -body {
    lrange [run_timed {PESPIRAL_JOBS 2} late_exit pending_none] 0 1
} -match glob -result {1 {{a.test: the file exited with status 3 after its summary} {a.test *1 passed *0 failed *s} * {1 passed, 1 failed}}}

cleanupTests
