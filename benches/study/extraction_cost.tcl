#!/usr/bin/env tclsh
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc fail {message} {
    puts stderr "extraction_cost: $message"
    exit 1
}
source [file join [file dirname [info script]] netlist.tcl]

# OPTIONS
set options [dict create -netlist [file join $root build netlist dco_core.spice] -o "" -c 1f \
    -bench startup -corner tt -work [file join $root build extraction_cost]]
set expand_only 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    set flag [lindex $argv $i]
    if {$flag eq "-expand-only"} {
        set expand_only 1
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

set netlist [file normalize [dict get $options -netlist]]
set work [file normalize [dict get $options -work]]
set expanded [dict get $options -o]
if {$expanded eq ""} {
    set expanded [file join $work dco_core.extracted.spice]
}
set expanded [file normalize $expanded]
set bench [dict get $options -bench]
set corner [dict get $options -corner]
set capacitance [dict get $options -c]
if {![regexp -nocase {^([0-9]*\.?[0-9]+(e[+-]?[0-9]+)?)(meg|[fpnumkgt])?$} $capacitance -> mantissa]
        || $mantissa == 0} {
    fail "-c $capacitance is not a positive SPICE value"
}
if {$bench ni {startup coarse fine tank}} {
    fail "-bench $bench is not one of startup, coarse, fine, tank"
}

proc tokens {text where} {
    regsub -all {\s*=\s*} $text = text
    set result [regexp -all -inline {[^\s=']+='[^']*'|[^\s=']+=\{[^\}]*\}|\S+} $text]
    foreach token $result {
        if {[regexp -all ' $token] % 2} {
            fail "$where: unbalanced quote in $token"
        }
    }
    return $result
}

# Nodes of an element line, and for X lines the model or subcircuit and the parameters
proc element {text where} {
    set words [tokens $text $where]
    set name [lindex $words 0]
    set letter [string tolower [string index $name 0]]
    if {$letter eq "x"} {
        set positional {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                lappend params $key $value
            } elseif {[llength $params]} {
                fail "$where: $word after the parameters of $name"
            } else {
                lappend positional $word
            }
        }
        if {[llength $positional] < 2} {
            fail "$where: $name has no nodes or no subcircuit"
        }
        return [dict create name $name nodes [lrange $positional 0 end-1] \
            model [lindex $positional end] params $params]
    }
    set counts {r 2 c 2 l 2 d 2 v 2 i 2 b 2 f 2 h 2 q 3 m 4 e 4 g 4 k 0}
    if {![dict exists $counts $letter]} {
        fail "$where: element $name of a kind that is not read"
    }
    set count [dict get $counts $letter]
    if {[llength $words] < $count + 1 + ($count > 0)} {
        fail "$where: $name has too few fields"
    }
    return [dict create name $name nodes [lrange $words 1 $count] model "" params {}]
}

proc read_netlist {path} {
    set blocks {}
    set outside {}
    set block ""
    foreach entry [logical_lines $path] {
        lassign $entry number text
        set where "$path:$number"
        set trimmed [string trim $text]
        set word [string tolower [lindex [split $trimmed] 0]]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            set item [list comment $text]
        } elseif {$word eq ".subckt"} {
            if {$block ne ""} {
                fail "$where: .subckt inside [dict get $block name]"
            }
            set words [tokens $trimmed $where]
            if {[llength $words] < 2} {
                fail "$where: .subckt without a name"
            }
            set pins [lmap pin [lrange $words 2 end] {
                if {[string match *=* $pin]} continue
                set pin
            }]
            set block [dict create name [lindex $words 1] header $text pins $pins items {} where $where]
            lappend outside [list block [lindex $words 1]]
            continue
        } elseif {$word eq ".ends"} {
            if {$block eq ""} {
                fail "$where: .ends without .subckt"
            }
            dict set block ends $text
            if {[dict exists $blocks [string tolower [dict get $block name]]]} {
                fail "$where: [dict get $block name] is defined twice"
            }
            dict set blocks [string tolower [dict get $block name]] $block
            set block ""
            continue
        } elseif {[string index $trimmed 0] eq "."} {
            if {$word eq ".end"} {
                fail "$where: .end in a netlist of subcircuits"
            }
            set item [list directive $text]
        } else {
            if {$block eq ""} {
                fail "$where: element outside a subcircuit"
            }
            set item [list element $text [element $trimmed $where] $where]
        }
        if {$block eq ""} {
            lappend outside $item
        } else {
            dict lappend block items $item
        }
    }
    if {$block ne ""} {
        fail "$path: [dict get $block name] has no .ends"
    }
    if {![dict size $blocks]} {
        fail "$path: no subcircuit"
    }
    return [list $outside $blocks]
}

# FINGER SPLIT
proc parameter {params key} {
    foreach {name value} $params {
        if {[string tolower $name] eq $key} {
            return $value
        }
    }
    return ""
}

proc kit_transistor {info} {
    expr {[llength [dict get $info nodes]] == 4
        && [regexp -nocase {^sky130_fd_pr__\S*fet} [dict get $info model]]}
}

proc number {value} {
    format %.10g $value
}

proc split_fingers {info where} {
    set params [dict get $info params]
    set width [parameter $params w]
    set length [parameter $params l]
    set fingers [parameter $params nf]
    if {$fingers eq ""} {
        set fingers 1
    }
    if {![string is double -strict $width] || $width <= 0} {
        fail "$where: W=$width of [dict get $info name] is not a positive number"
    }
    if {![string is double -strict $length] || $length <= 0} {
        fail "$where: L=$length of [dict get $info name] is not a positive number"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        fail "$where: nf=$fingers of [dict get $info name] is not a positive integer"
    }
    if {$fingers == 1} {
        return {}
    }
    set finger [expr {double($width) / $fingers}]
    set values [dict create w [number $finger] nf 1 \
        ad [number [expr {$finger * 0.29}]] as [number [expr {$finger * 0.29}]] \
        pd [number [expr {2 * ($finger + 0.29)}]] ps [number [expr {2 * ($finger + 0.29)}]] \
        nrd [number [expr {0.29 / $finger}]] nrs [number [expr {0.29 / $finger}]]]
    set fields {}
    set seen {}
    foreach {key value} $params {
        set lower [string tolower $key]
        if {[dict exists $values $lower]} {
            set value [dict get $values $lower]
            lappend seen $lower
        }
        lappend fields $key=$value
    }
    dict for {key value} $values {
        if {$key ni $seen} {
            lappend fields $key=$value
        }
    }
    set lines {}
    for {set n 1} {$n <= $fingers} {incr n} {
        lappend lines [join [list [dict get $info name]_$n {*}[dict get $info nodes] \
            [dict get $info model] {*}$fields]]
    }
    return $lines
}

# EXPANSION
proc expand {blocks capacitance} {
    set result {}
    dict for {key block} $blocks {
        set cell [dict get $block name]
        set lines [list [dict get $block header]]
        set before 0
        set after 0
        set instances {}
        set names {}
        set nets {}
        foreach pin [dict get $block pins] {
            dict set nets [string tolower $pin] $pin
        }
        foreach item [dict get $block items] {
            lassign $item kind text info where
            if {$kind ne "element"} {
                lappend lines $text
                continue
            }
            foreach node [dict get $info nodes] {
                if {![dict exists $nets [string tolower $node]]} {
                    dict set nets [string tolower $node] $node
                }
            }
            set model [string tolower [dict get $info model]]
            if {[dict exists $blocks $model]} {
                lappend instances $model
                lappend names [dict get $info name]
                lappend lines $text
                continue
            }
            incr before
            set fingers {}
            if {[kit_transistor $info]} {
                set fingers [split_fingers $info $where]
            }
            if {[llength $fingers]} {
                lappend lines {*}$fingers
                incr after [llength $fingers]
                lappend names {*}[lmap line $fingers {lindex $line 0}]
            } else {
                lappend lines $text
                incr after
                lappend names [dict get $info name]
            }
        }

        if {![dict exists $nets vss]} {
            fail "[dict get $block where]: subcircuit $cell has no VSS net"
        }
        set ground [dict get $nets vss]
        set pins [lmap pin [dict get $block pins] {string tolower $pin}]
        set internal 0
        set sorted {}
        dict for {lower spelling} $nets {
            if {$lower in {0 vss}} continue
            lappend sorted $spelling
            if {$lower ni $pins} {
                incr internal
            }
        }
        set sorted [lsort -dictionary $sorted]

        set capacitors {}
        set index 0
        foreach net $sorted {
            lappend capacitors "Cgnd[incr index] $net $ground $capacitance"
        }
        set index 0
        for {set i 0} {$i < [llength $sorted]} {incr i} {
            foreach j [list [expr {$i + 1}] [expr {$i + 2}]] {
                if {$j < [llength $sorted]} {
                    lappend capacitors "Ccpl[incr index] [lindex $sorted $i] [lindex $sorted $j] $capacitance"
                }
            }
        }
        lappend names {*}[lmap line $capacitors {lindex $line 0}]
        set lower [lmap name $names {string tolower $name}]
        if {[llength [lsort -unique $lower]] != [llength $lower]} {
            fail "[dict get $block where]: element names of $cell clash after the expansion"
        }
        if {[llength $capacitors]} {
            lappend lines "* net capacitors" {*}$capacitors
        }
        lappend lines [dict get $block ends]

        dict set result $key [dict create name $cell lines $lines before $before after $after \
            nets [llength $sorted] internal $internal \
            capacitors [llength $capacitors] instances $instances]
    }
    return $result
}

# Flat totals of a cell: devices before and after, internal nets, added capacitors
proc flat {cells key {path {}}} {
    if {$key in $path} {
        fail "subcircuit $key instantiates itself"
    }
    set cell [dict get $cells $key]
    set totals [list [dict get $cell before] [dict get $cell after] [dict get $cell internal] \
        [dict get $cell capacitors]]
    foreach child [dict get $cell instances] {
        set totals [lmap a $totals b [flat $cells $child [list {*}$path $key]] {expr {$a + $b}}]
    }
    return $totals
}

proc copies {cells key {count 1}} {
    set result [dict create $key $count]
    foreach child [dict get $cells $key instances] {
        dict for {name number} [copies $cells $child $count] {
            dict incr result $name $number
        }
    }
    return $result
}

lassign [read_netlist $netlist] outside blocks
set cells [expand $blocks $capacitance]

set used {}
dict for {key cell} $cells {
    lappend used {*}[dict get $cell instances]
}
set tops [lmap key [dict keys $cells] {
    if {$key in $used} continue
    set key
}]
if {[llength $tops] != 1} {
    fail "$netlist: cannot tell the top subcircuit among [join $tops {, }]"
}
set top [lindex $tops 0]

# EXPANDED NETLIST
file mkdir [file dirname $expanded]
set channel [open $expanded w]
puts $channel "* [dict get $cells $top name] with every kit transistor split into fingers and $capacitance on every net"
foreach item $outside {
    lassign $item kind text
    if {$kind eq "block"} {
        puts $channel [join [dict get $cells [string tolower $text] lines] \n]
    } else {
        puts $channel $text
    }
}
close $channel

# COUNTS
set counted [copies $cells $top]
puts "| subcircuit | copies | devices before | devices after | nets | capacitors added |"
puts "|---|---|---|---|---|---|"
foreach key [lsort [dict keys $cells]] {
    set cell [dict get $cells $key]
    puts [format "| %s | %d | %d | %d | %d | %d |" [dict get $cell name] [dict get $counted $key] \
        [dict get $cell before] [dict get $cell after] [dict get $cell nets] [dict get $cell capacitors]]
}
lassign [flat $cells $top] before after nets added
incr nets [expr {[dict get $cells $top nets] - [dict get $cells $top internal]}]
puts [format "| %s, flat | 1 | %d | %d | %d | %d |" [dict get $cells $top name] $before $after $nets $added]
puts "expanded netlist: $expanded"
if {$expand_only} {
    exit 0
}

# BENCH SETUP
proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            set label $name
            set n 1
            while {[dict exists $result $label]} {
                set label "$name#[incr n]"
            }
            dict set result $label $value
        }
    }
    return $result
}

proc tail {text} {
    join [lrange [split [string trimright $text] \n] end-15 end] \n
}

proc normal {text where} {
    string tolower [join [tokens [string trim $text] $where]]
}

set config [file join $root signoff dco.toml]
set post [post_command $config $bench]
set folder [file join $work $bench.$corner]
set schematic_run [file join $folder schematic]
set copy [file join $folder extracted]
file mkdir $folder
set ::env(OMP_NUM_THREADS) 1
cd $root

# SCHEMATIC RUN
# signoff writes to its own folder under the scratch area, so that the shared build/signoff
# folders of other runs are left alone.
set start [clock milliseconds]
if {[catch {exec signoff sim $config $bench --corner $corner --schematic -j 1 --out $schematic_run 2>@1} output]} {
    fail "signoff sim $bench at $corner failed:\n[tail $output]"
}
set schematic_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set deck [file join $schematic_run spec $bench $corner]
set schematic_log [read_file [file join $deck run.log]]
if {[set line [failed_run $schematic_log]] ne ""} {
    fail "schematic run of $bench at $corner: $line"
}
set schematic_post ""
if {$post ne ""} {
    set schematic_post [read_file [file join $deck post.log]]
}

# EXTRACTION-LIKE DECK
file delete -force $copy
file mkdir $copy
file copy [file join $deck run.sp] [file join $copy run.sp]

set replaced {}
set kept {}
set inside ""
foreach entry [logical_lines [file join $deck cells.spice]] {
    lassign $entry number text
    set trimmed [string trim $text]
    set word [string tolower [lindex [split $trimmed] 0]]
    if {$word eq ".subckt"} {
        set inside [string tolower [lindex [split $trimmed] 1]]
        if {[dict exists $cells $inside]} {
            dict set replaced $inside {}
        }
    } elseif {[dict exists $replaced $inside] && $trimmed ne ""
            && [string index $trimmed 0] ni {* .}} {
        dict lappend replaced $inside [normal $trimmed cells.spice:$number]
    }
    if {$inside eq "" || ![dict exists $cells $inside]} {
        lappend kept $text
    }
    if {$word eq ".ends"} {
        set inside ""
    }
}

# The netlist can be written again while signoff runs, so the deck's cells must still be the ones
# that were expanded.
dict for {key block} $blocks {
    if {![dict exists $replaced $key]} {
        fail "[file join $deck cells.spice] does not define [dict get $block name]"
    }
    set lines {}
    foreach item [dict get $block items] {
        lassign $item kind text info where
        if {$kind eq "element"} {
            lappend lines [normal $text $where]
        }
    }
    if {$lines ne [dict get $replaced $key]} {
        fail "[dict get $block name] in [file join $deck cells.spice] differs from $netlist"
    }
}
set channel [open [file join $copy cells.spice] w]
puts $channel [join $kept \n]
puts $channel "* extraction-like cells from $expanded"
dict for {key cell} $cells {
    puts $channel [join [dict get $cell lines] \n]
    puts $channel ""
}
close $channel

set cores 0
foreach entry [logical_lines [file join $copy run.sp]] {
    set text [string trim [lindex $entry 1]]
    if {[regexp -nocase {^\.(include|inc|lib)\s+"?([^"\s]+)"?} $text -> - included]
            && [file pathtype $included] eq "relative" && ![file exists [file join $copy $included]]} {
        fail "run.sp includes $included, which is not in $copy"
    }
    if {[string match -nocase x* $text]
            && [string equal -nocase [dict get [element $text run.sp] model] [dict get $cells $top name]]} {
        incr cores
    }
}

set channel [open [file join $copy .spiceinit] w]
puts $channel "set ngbehavior=hsa"
puts $channel "set ng_nomodcheck"
close $channel

# EXTRACTION-LIKE RUN
cd $copy
set start [clock milliseconds]
if {[catch {exec ngspice -b run.sp >& run.log}]} {
    fail "ngspice failed in $copy:\n[tail [read_file run.log]]"
}
set copy_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set copy_log [read_file run.log]
if {[set line [failed_run $copy_log]] ne ""} {
    fail "ngspice in $copy: $line"
}
cd $root
set copy_post ""
if {$post ne ""} {
    set ::env(SIGNOFF_DIR) $copy
    if {[catch {exec bash -e -o pipefail -c $post 2>@1} copy_post]} {
        fail "post-processing of $copy failed:\n[tail $copy_post]"
    }
    set channel [open [file join $copy post.log] w]
    puts $channel $copy_post
    close $channel
}

# SUMMARY
set report {}
lappend report "$bench at $corner, $capacitance per added capacitor, [dict get $cells $top name] instances in the deck: $cores" ""
lappend report "| run | devices per core | capacitors per core | seconds | ratio |" "|---|---|---|---|---|"
lappend report [format "| schematic (signoff sim) | %d | 0 | %.1f | 1.00 |" $before $schematic_seconds]
lappend report [format "| extraction-like (ngspice -b) | %d | %d | %.1f | %.2f |" $after $added $copy_seconds \
    [expr {$copy_seconds / $schematic_seconds}]]

foreach {title schematic_text copy_text} [list "Deck figures" $schematic_log $copy_log \
        "Post-processed figures" $schematic_post $copy_post] {
    set left [figures $schematic_text]
    set right [figures $copy_text]
    if {![dict size $left] && ![dict size $right]} continue
    lappend report "" $title "" "| figure | schematic | extraction-like | change (%) |" "|---|---|---|---|"
    set labels [dict keys $left]
    foreach label [dict keys $right] {
        if {$label ni $labels} {
            lappend labels $label
        }
    }
    foreach label $labels {
        set a -
        set b -
        if {[dict exists $left $label]} {
            set a [dict get $left $label]
        }
        if {[dict exists $right $label]} {
            set b [dict get $right $label]
        }
        set change -
        if {[string is double -strict $a] && [string is double -strict $b] && $a != 0} {
            set change [format %+.3f [expr {100.0 * ($b - $a) / abs($a)}]]
        }
        lappend report "| $label | $a | $b | $change |"
    }
}

set channel [open [file join $folder summary.md] w]
puts $channel [join $report \n]
close $channel
puts [join $report \n]
