namespace eval pespiral::fingers {
    variable geometry {ad as pd ps}
}

# Joins the fingers of each kit MOSFET in an extracted netlist into one device with m, so that the
# benches on the extracted core solve one device where Magic writes one a finger. Fingers join where
# model, l, w, gate and body are equal and the drain and source are the same two nets in either
# order. The joined device takes each side's mean area and perimeter, a finger whose drain is the
# first finger's source giving its areas to the other side. Junction charge and current are linear
# in area and perimeter, so m fingers of the mean are the fingers' sum. The kit's models divide the
# mismatch of the threshold by sqrt(l w mult), so mult is m too and the joined device varies as its
# fingers do together. Every other line is kept as it stands. A joined device takes its name from
# names where that holds its identity (see schematic_names), so that a bench's probes find it by the
# schematic's name. Returns {text devices_before devices_after}.
proc pespiral::fingers::merge {text who {names {}}} {
    variable geometry
    set out {}
    set groups {}
    set before 0
    foreach {number line} [joined [split $text \n]] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            lappend out [list line $line]
            continue
        }
        incr before
        lassign $words name drain gate source body model
        set params [parameters [lrange $words 6 end] "$who:$number"]
        foreach key [concat w l $geometry] {
            if {![dict exists $params $key]} {
                error "$who:$number: $name has no $key"
            }
        }
        foreach key {m mult nf} {
            if {[dict exists $params $key] && [dict get $params $key] != 1} {
                error "$who:$number: $name has $key=[dict get $params $key]; only single fingers are joined"
            }
        }
        set key [list {*}[identity $model [dict get $params l] $gate $body $drain $source] \
            [format %.6g [dict get $params w]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain gate $gate source $source \
                body $body model $model params $params count 1]
            lappend out [list device $key]
            continue
        }
        set group [dict get $groups $key]
        set sides [expr {$drain eq [dict get $group drain] ? {ad as pd ps} : {as ad ps pd}}]
        dict incr group count
        foreach key_here $geometry key_there $sides {
            dict set group params $key_here [expr {[dict get $group params $key_here] + [dict get $params $key_there]}]
        }
        dict set groups $key $group
    }

    set text {}
    set used {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend text $value
            continue
        }
        set group [dict get $groups $value]

        # A second finger width on the same nets keeps its own name
        set identity [lrange $value 0 end-1]
        if {[dict exists $names $identity] && ![dict exists $used [dict get $names $identity]]} {
            dict set group name [dict get $names $identity]
            dict set used [dict get $names $identity] 1
        }
        set count [dict get $group count]
        set params [dict get $group params]
        foreach key $geometry {
            dict set params $key [expr {[dict get $params $key] / $count}]
        }
        dict unset params nf
        dict set params m $count
        dict set params mult $count
        set fields [list [dict get $group name] [dict get $group drain] [dict get $group gate] \
            [dict get $group source] [dict get $group body] [dict get $group model]]
        dict for {key number} $params {
            lappend fields $key=[format %.10g $number]
        }
        lappend text [join $fields]
    }
    return [list [join $text \n] $before [dict size $groups]]
}

# What makes two fingers one device, finger width aside: model, length, gate, body and the two
# nets of drain and source, in lower case because SPICE ignores case
proc pespiral::fingers::identity {model l gate body drain source} {
    return [list [string tolower $model] [format %.6g $l] [string tolower $gate] [string tolower $body] \
        [lsort [list [string tolower $drain] [string tolower $source]]]]
}

# The MOSFETs of one subcircuit of a schematic netlist, each identity to its name. Only the
# subcircuit's own devices are named; those of its subcells have no nets of its own to match.
proc pespiral::fingers::schematic_names {text cell who} {
    set names {}
    set inside 0
    set found 0
    foreach {number line} [joined [split $text \n]] {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            incr found $inside
            continue
        }
        if {$card eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $card] || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            continue
        }
        if {![regexp -nocase {\ml=([0-9.eE+-]+)} $line -> l] || ![string is double -strict $l]} {
            error "$who:$number: [lindex $words 0] has no numeric L"
        }
        lassign $words name drain gate source body model
        set identity [identity $model $l $gate $body $drain $source]
        if {[dict exists $names $identity]} {
            error "$who:$number: $name and [dict get $names $identity] are the same device"
        }
        dict set names $identity $name
    }
    if {!$found} {
        error "$who has no subcircuit $cell"
    }
    return $names
}

# Continuation lines joined to the line they continue, as {number line ...} with the number of
# each line's first line in the file
proc pespiral::fingers::joined {lines} {
    set out {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "+" && $out ne {}} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $number $line
        }
    }
    return $out
}

# NAME=VALUE words as a dict of numbers
proc pespiral::fingers::parameters {words where} {
    set out {}
    foreach word $words {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
            error "$where: garbled device parameter '$word'"
        }
        dict set out [string tolower $key] $value
    }
    return $out
}
