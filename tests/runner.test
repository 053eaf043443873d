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

cleanupTests
