# Runs every tests/*.test in its own tclsh and ends with the line "N passed, N failed".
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

proc listed_cases {path} {
    set cases {}
    if {![file exists $path]} {
        puts "no pending list at $path"
        puts "0 passed, 1 failed"
        exit 1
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

set listed [listed_cases $pending]
set passed 0
set failed {}
set seen {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {$only ne {}} {
    set files [lmap name $only {
        if {![file exists [file join $here $name.test]]} {
            puts "no test file $name.test in $here"
            puts "0 passed, 1 failed"
            exit 1
        }
        file join $here $name.test
    }]
}
if {$files eq {}} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    set name [file tail $file]
    set scratch [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
        pespiral-runner-[pid] [file rootname $name]]
    file mkdir $scratch
    set status [catch {exec [info nameofexecutable] $file -verbose pe -tmpdir $scratch 2>@1} output]
    file delete -force $scratch
    set total ""
    regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail
    foreach line [split $output \n] {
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
        puts $output
        lappend failed $name
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip cases skipped; a case that cannot run fails"
        lappend failed "$name:skipped"
    }
    incr passed $pass
    puts [format "%-24s %3d passed %3d failed" $name $pass $fail]
    if {$fail > 0} {
        puts $output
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
file delete -force [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] \
    pespiral-runner-[pid]]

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
