lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pespiral
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Returns {exit_status stdout stderr}, run from the repository root
proc run {args} {
    set here [pwd]
    cd $::root
    close [file tempfile errors]
    set status 0
    if {[catch {exec [info nameofexecutable] bin/pespiral {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set chan [open $errors r]
    set message [read $chan]
    close $chan
    file delete $errors
    cd $here
    return [list $status $output $message]
}

test cli-1.1 {geometry of the default sizes} -body {
    lassign [run geometry -sizes tests/cases/first_cut_sizes.tcl] status output
    list $status [regexp -line {^inner_um\s+70\.000$} $output]
} -result {0 1}

test cli-1.2 {inductance of the default sizes} -body {
    lassign [run inductance -sizes tests/cases/first_cut_sizes.tcl] status output
    list $status [regexp -line {^L_nH\s+[0-9.]+$} $output]
} -result {0 1}

test cli-2.1 {unknown command} -body {
    lassign [run layout] status
    expr {$status != 0}
} -result 1

test cli-2.2 {spacing under met5.2} -body {
    lassign [run geometry spacing 1.595 -sizes tests/cases/first_cut_sizes.tcl] status output message
    list [expr {$status != 0}] [string match "*geometry: spacing 1.595 um is under met5.2*" $message]
} -result {1 1}

test cli-2.3 {missing sizes file} -body {
    lassign [run geometry -sizes design/no_such_sizes.tcl] status output message
    list [expr {$status != 0}] [string match "*sizes file not found*" $message]
} -result {1 1}

test cli-2.4 {size with a garbled -winding is refused before any run} -body {
    lassign [run size -limits signoff/dco.limits.toml -gmid build/gmid -sizes design/dco_sizes.tcl \
        -winding kept -work [file join [::tcltest::temporaryDirectory] size_cli]] status output message
    list [expr {$status != 0}] [string match "*size: -winding must be search or keep, got 'kept'*" $message]
} -result {1 1}

test cli-2.5 {size -winding keep needs the winding in the sizes file} -body {
    set sizes [file join [::tcltest::temporaryDirectory] no_winding.tcl]
    set chan [open $sizes w]
    puts $chan "dict set spiral shape symmetric"
    close $chan
    lassign [run size -limits signoff/dco.limits.toml -gmid build/gmid -sizes $sizes -winding keep \
        -work [file join [::tcltest::temporaryDirectory] size_cli]] status output message
    file delete $sizes
    list [expr {$status != 0}] [string match "*size -winding keep needs the spiral's turns in the sizes file*" $message]
} -result {1 1}

test cli-2.6 {geometry with a garbled strap is refused} -body {
    lassign [run geometry strap met4x -sizes tests/cases/first_cut_sizes.tcl] status output message
    list [expr {$status != 0}] [string match "*geometry: unknown strap 'met4x'; the straps are none and met4*" $message]
} -result {1 1}

cleanupTests
