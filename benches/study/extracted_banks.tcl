#!/usr/bin/env tclsh
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc fail {message} {
    puts stderr "extracted_banks: $message"
    exit 1
}
source [file join [file dirname [info script]] netlist.tcl]

# OPTIONS
set options [dict create \
    -run [file join $root build signoff dco.sim.startup spec startup ss_hot] \
    -extracted [file join $root build signoff dco netlists dco_banks.spice] \
    -cell dco_banks -bench startup -work ""]
set schematic 0
set deck_only 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set flag [lindex $argv $i]
    if {$flag eq "-schematic"} {
        set schematic 1
        continue
    }
    if {$flag eq "-deck-only"} {
        set deck_only 1
        continue
    }
    if {![dict exists $options $flag]} {
        fail "unknown option $flag"
    }
    if {$i + 1 >= [llength $argv]} {
        fail "$flag needs a value"
    }
    dict set options $flag [lindex $argv [incr i]]
}
set run [file normalize [dict get $options -run]]
set extracted [file normalize [dict get $options -extracted]]
set cell [string tolower [dict get $options -cell]]
set work [dict get $options -work]
if {$work eq ""} {
    set work [file join $root build extracted_banks [expr {$schematic ? "schematic" : "extracted"}]]
}
set work [file normalize $work]

# NETLIST READING
# Subcircuit named by an X line, after its parameters are taken off
proc instance_of {text} {
    regsub -all {\S+\s*=\s*('[^']*'|\{[^\}]*\}|\S+)} $text "" text
    string tolower [lindex [regexp -all -inline {\S+} $text] end]
}

# Subcircuits of a netlist, each with its pins, the subcircuits it instantiates and its lines
proc read_blocks {path} {
    set blocks {}
    set outside {}
    set name ""
    foreach entry [logical_lines $path] {
        set line [lindex $entry 1]
        set words [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $words 0]]
        if {$word eq ".subckt"} {
            if {$name ne ""} {
                fail "$path: .subckt inside $name"
            }
            if {[llength $words] < 2} {
                fail "$path: .subckt without a name"
            }
            set name [string tolower [lindex $words 1]]
            if {[dict exists $blocks $name]} {
                fail "$path: $name is defined twice"
            }
            set pins [lmap pin [lrange $words 2 end] {
                if {[string match *=* $pin]} continue
                string tolower $pin
            }]
            dict set blocks $name [dict create pins $pins instances {} lines [list $line]]
            lappend outside [list block $name]
            continue
        }
        if {$name eq ""} {
            if {$word eq ".ends"} {
                fail "$path: .ends without .subckt"
            }
            lappend outside [list line $line]
            continue
        }
        dict with blocks $name {
            lappend lines $line
            if {[string match x* $word]} {
                lappend instances [instance_of $line]
            }
        }
        if {$word eq ".ends"} {
            set name ""
        }
    }
    if {$name ne ""} {
        fail "$path: $name has no .ends"
    }
    return [list $outside $blocks]
}

# Every subcircuit of the netlist below one, through any depth
proc below {blocks name} {
    set found {}
    set queue [list $name]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        foreach child [dict get $blocks $current instances] {
            if {[dict exists $blocks $child] && $child ni $found} {
                lappend found $child
                lappend queue $child
            }
        }
    }
    return $found
}

# INPUTS
set deck [file join $run run.sp]
set cells [file join $run cells.spice]
foreach path [list $deck $cells $extracted] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}
lassign [read_blocks $cells] outside blocks
if {![dict exists $blocks $cell]} {
    fail "$cells does not define $cell"
}
lassign [read_blocks $extracted] - layout_blocks
if {![dict exists $layout_blocks $cell]} {
    fail "$extracted does not define $cell"
}
set schematic_pins [dict get $blocks $cell pins]
set layout_pins [dict get $layout_blocks $cell pins]
if {$schematic_pins ne $layout_pins} {
    fail "ports of $cell differ\n  schematic: $schematic_pins\n  extracted: $layout_pins"
}

# SUBSTITUTION
# A unit below the bank stays when the deck, the extracted bank or a kept subcircuit still
# instantiates it.
set top_instances {}
foreach entry [logical_lines $deck] {
    set line [lindex $entry 1]
    if {[string match -nocase x* [string trim $line]]} {
        lappend top_instances [instance_of $line]
    }
}
set dropped {}
if {!$schematic} {
    set dropped [below $blocks $cell]
    set used [list {*}$top_instances {*}[dict get $layout_blocks $cell instances]]
    dict for {name block} $blocks {
        if {$name ne $cell && $name ni $dropped} {
            lappend used {*}[dict get $block instances]
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach name $dropped {
            if {$name in $used} {
                set dropped [lsearch -all -inline -not -exact $dropped $name]
                lappend used {*}[dict get $blocks $name instances]
                set changed 1
            }
        }
    }
}

set text {}
foreach item $outside {
    lassign $item kind value
    if {$kind eq "line"} {
        lappend text $value
    } elseif {$value eq $cell && !$schematic} {
        lappend text "* $cell extracted, from $extracted" {*}[dict get $layout_blocks $cell lines]
    } elseif {$value ni $dropped} {
        lappend text {*}[dict get $blocks $value lines]
    }
}
file delete -force $work
file mkdir $work
set channel [open [file join $work cells.spice] w]
puts $channel [join $text \n]
close $channel
file copy $deck [file join $work run.sp]
set channel [open [file join $work .spiceinit] w]
puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $channel

foreach entry [logical_lines $deck] {
    set line [lindex $entry 1]
    if {[regexp -nocase {^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?} $line -> - included]
            && ![file exists [file join $work $included]]} {
        fail "run.sp includes $included, which is not in $work"
    }
}
puts "deck: [file join $work run.sp]"
puts "dropped: [expr {[llength $dropped] ? [join $dropped {, }] : "none"}]"
if {$deck_only} {
    exit 0
}

# POST COMMAND
set post [post_command [file join $root signoff dco.toml] [dict get $options -bench]]

# RUN
set ::env(OMP_NUM_THREADS) 1
cd $work
set start [clock milliseconds]
set status [catch {exec ngspice -b run.sp >& run.log}]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set log [read_file run.log]
if {$status || [set line [failed_run $log]] ne ""} {
    fail "ngspice failed in $work: [expr {$status ? [join [lrange [split $log \n] end-10 end] \n] : $line}]"
}
set output ""
if {$post ne ""} {
    cd $root
    set ::env(SIGNOFF_DIR) $work
    if {[catch {exec bash -e -o pipefail -c $post 2>@1} output]} {
        fail "post-processing in $work failed:\n$output"
    }
    set channel [open [file join $work post.log] w]
    puts $channel $output
    close $channel
}

# FIGURES
puts "wall_s = [format %.1f $seconds]"
foreach line [split "$log\n$output" \n] {
    if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> figure value]} {
        puts "$figure = $value"
    }
}
