namespace eval spacing {
    variable tolerance_um 0.005         ;# drawn inner radius against pespiral_inner_um
    variable bucket_um 2.0              ;# square of the connectivity search
    variable planes {metal5 {5} rm5 {5} via4 {4 5} metal4 {4}}
    variable conductors {
        tap {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
        li {locali viali psubdiffcont mvpsubdiffcont nsubdiffcont mvnsubdiffcont ndiffc pdiffc
            mvndiffc mvpdiffc polycont}
        met1 {metal1 viali via1}
    }
    variable findings 0
    variable messages {}
    variable files
    variable rects
    variable labels
    variable owners
}

proc spacing::say {text} {
    puts "spacing: $text"
}

proc spacing::finding {text} {
    variable findings
    incr findings
    say "FAIL $text"
}

# An input that cannot be checked; the message is the whole story, so no stack is printed
proc spacing::refuse {text} {
    return -code error -errorcode {SPACING INPUT} $text
}

proc spacing::um {value} {
    variable base_per_um
    set text [format %.3f [expr {$value / $base_per_um}]]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

# READING
# Magic prints its messages through puts, so they are caught here. Magic carries on after a
# format error in a .mag file or a broken GDS stream, and only these messages tell.
proc spacing::capture {script} {
    variable messages {}
    rename ::puts ::spacing::console
    proc ::puts {args} {
        set words [lrange $args 0 end-1]
        if {[lindex $words 0] eq "-nonewline"} {
            set words [lrange $words 1 end]
        }
        set channel [expr {[llength $words] == 1 ? [lindex $words 0] : "stdout"}]
        lappend ::spacing::messages [list $channel [lindex $args end]]
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::spacing::console ::puts
    }
    return $messages
}

proc spacing::complaints {messages} {
    set text {}
    foreach message $messages {
        lassign $message channel line
        if {$channel eq "stderr" || [string match "*Creating new cell*" $line]} {
            append text " " [string trim $line]
        }
    }
    return [string trim [regsub -all {\s+} $text " "]]
}

# Lambda per micron, taken after the layout is read, which may load its technology
proc spacing::lambda_per_um {} {
    capture {
        box 0 0 1um 1um
        set micron [lindex [box values] 2]
        box 0 0 1l 1l
        set lambda [lindex [box values] 2]
    }
    if {![string is integer -strict $micron] || ![string is integer -strict $lambda] || $lambda <= 0} {
        refuse "magic gave no box size (1 um is '$micron', 1 lambda is '$lambda')"
    }
    return [expr {double($micron) / $lambda}]
}

# Loads the layout, then writes every cell of it into the scratch folder. All cells are read
# before the file paths move there, because Magic reads a subcell only when it is needed.
proc spacing::read_layout {path scratch} {
    if {![file exists $path]} {
        refuse "$path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        refuse "$path cannot be read"
    }
    switch -- [string tolower [file extension $path]] {
        .mag {set command [list load [file normalize $path]]}
        .gds {set command [list gds read [file normalize $path]]}
        default {refuse "$path is neither a .mag nor a .gds file"}
    }
    set messages [capture {
        {*}$command
        select top cell
        expand
    }]
    set problem [complaints $messages]
    if {$problem ne ""} {
        refuse "magic could not read $path: $problem"
    }
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]

    # Magic skips a bad line of a .mag file without a word, so every file that it read is
    # parsed here as well
    if {[string tolower [file extension $path]] eq ".mag"} {
        set sources {}
        foreach message $messages {
            set line [string trim [lindex $message 1]]
            if {[regexp {^Cell (\S+) read from path (.+)$} $line -> cell folder]} {
                dict set sources $cell [file join $folder $cell.mag]
            } elseif {[regexp {^Cell (\S+) read from current working directory$} $line -> cell]} {
                dict set sources $cell [file join [pwd] $cell.mag]
            }
        }
        foreach cell $cells {
            if {![dict exists $sources $cell]} {
                refuse "magic did not say where it read cell $cell from"
            }
            parse [dict get $sources $cell]
        }
    }
    set tops [lsearch -all -inline -not -exact [cellname list topcells] "(UNNAMED)"]
    if {$tops eq {}} {
        refuse "$path holds no cell"
    }
    set problem [complaints [capture {
        foreach cell $cells {
            cellname filepath $cell $scratch
        }
        writeall force {*}$cells
    }]]
    if {$problem ne ""} {
        refuse "magic could not write the cells of $path: $problem"
    }
    foreach cell $cells {
        if {![file exists [file join $scratch $cell.mag]]} {
            refuse "magic did not write cell $cell of $path"
        }
    }
    return $tops
}

# WRITTEN CELLS
# Returns a dict of the scale, the paint by layer, the uses, the labels and the properties
proc spacing::parse {path} {
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    if {[lindex $lines 0] ne "magic"} {
        refuse "$path:1: not a Magic cell"
    }
    set cell [dict create scale {1 1} paint {} uses {} labels {} properties {}]
    set section ""
    set paint {}
    set int {-?[0-9]+}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                break
            }
            continue
        }
        set where "$path:$count"
        if {[regexp {^(tech|timestamp) } $line]} {
            continue
        }
        if {[regexp "^magscale ($int) ($int)$" $line -> a b]} {
            if {$a <= 0 || $b <= 0} {
                refuse "$where: bad scale: $line"
            }
            dict set cell scale [list $a $b]
            continue
        }
        if {[regexp "^rect ($int) ($int) ($int) ($int)$" $line -> x1 y1 x2 y2]} {
            if {$x1 >= $x2 || $y1 >= $y2} {
                refuse "$where: empty rectangle: $line"
            }
            dict lappend paint $section [list $x1 $y1 $x2 $y2]
            continue
        }
        if {[regexp {^use (\S+) +(\S+)( \S+)?$} $line -> child instance]} {
            dict lappend cell uses [list $child $instance {}]
            continue
        }
        if {[regexp {^array } $line]} {
            refuse "$where: arrayed instance, which the check does not read: $line"
        }
        if {[regexp "^transform ($int) ($int) ($int) ($int) ($int) ($int)$" $line -> a b c d e f]} {
            set uses [dict get $cell uses]
            if {$uses eq {} || [lindex $uses end 2] ne {}} {
                refuse "$where: transform without a use: $line"
            }
            lset uses end 2 [list $a $b $c $d $e $f]
            dict set cell uses $uses
            continue
        }
        if {[regexp "^box ($int) ($int) ($int) ($int)$" $line]} {
            continue
        }
        if {[regexp "^rlabel (\\S+) (?:s )?($int) ($int) ($int) ($int) $int (.*)$" $line -> layer x1 y1 x2 y2 text]
                || [regexp "^flabel (\\S+) (?:s )?($int) ($int) ($int) ($int) $int \\S+ $int $int $int $int (.*)$" \
                    $line -> layer x1 y1 x2 y2 text]} {
            dict lappend cell labels [list $layer $x1 $y1 $x2 $y2 $text]
            continue
        }
        if {[regexp {^port } $line]} {
            continue
        }
        if {$section eq "properties" && [regexp {^\S+ (\S+) ?(.*)$} $line -> key value]} {
            dict set cell properties $key $value
            continue
        }
        refuse "$where: unexpected line: $line"
    }
    if {$section ne "end"} {
        refuse "$path: no << end >> line"
    }
    dict set cell paint $paint
    foreach use [dict get $cell uses] {
        if {[lindex $use 2] eq {}} {
            refuse "$path: use [lindex $use 1] has no transform"
        }
    }
    return $cell
}

proc spacing::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# FLATTENING
# Coordinates become integers in a base unit that every written scale divides. Each rectangle
# keeps the index of the instance whose own paint it is.
proc spacing::load_cells {scratch lambda_per_um} {
    variable files
    variable base_per_um
    variable bucket
    variable bucket_um
    array unset files
    set denominator 1
    foreach path [glob -nocomplain -directory $scratch *.mag] {
        set cell [parse $path]
        set files([file rootname [file tail $path]]) $cell
        lassign [dict get $cell scale] a b
        set reduced [expr {$b / [gcd $a $b]}]
        set denominator [expr {$denominator * $reduced / [gcd $denominator $reduced]}]
    }
    set base_per_um [expr {$lambda_per_um * $denominator}]
    set bucket [expr {max(1, int(round($bucket_um * $base_per_um)))}]
    return $denominator
}

proc spacing::flatten {cell path transform denominator depth} {
    variable files
    variable rects
    variable labels
    variable owners
    if {![info exists files($cell)]} {
        refuse "cell $cell was not written"
    }
    if {$depth > 64} {
        refuse "the hierarchy under $cell is more than 64 levels deep"
    }
    set data $files($cell)
    lassign [dict get $data scale] a b
    set factor [expr {$a * $denominator / $b}]
    set owner [llength $owners]
    lappend owners [list $path $cell [dict get $data properties]]
    lassign $transform ta tb td te tx ty
    dict for {layer boxes} [dict get $data paint] {
        foreach box $boxes {
            lassign [lmap v $box {expr {$v * $factor}}] x1 y1 x2 y2
            lassign [apply_transform $transform $x1 $y1] u1 v1
            lassign [apply_transform $transform $x2 $y2] u2 v2
            lappend rects [list $layer [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
                [expr {max($u1, $u2)}] [expr {max($v1, $v2)}] $owner]
        }
    }
    foreach label [dict get $data labels] {
        lassign $label layer x1 y1 x2 y2 text
        lassign [apply_transform $transform [expr {$x1 * $factor}] [expr {$y1 * $factor}]] u1 v1
        lassign [apply_transform $transform [expr {$x2 * $factor}] [expr {$y2 * $factor}]] u2 v2
        lappend labels [list $layer [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
            [expr {max($u1, $u2)}] [expr {max($v1, $v2)}] $text]
    }
    foreach use [dict get $data uses] {
        lassign $use child instance matrix
        lassign $matrix a b c d e f
        set child_transform [list \
            [expr {$ta * $a + $tb * $d}] [expr {$ta * $b + $tb * $e}] \
            [expr {$td * $a + $te * $d}] [expr {$td * $b + $te * $e}] \
            [expr {$ta * $c * $factor + $tb * $f * $factor + $tx}] \
            [expr {$td * $c * $factor + $te * $f * $factor + $ty}]]
        flatten $child $path/$instance $child_transform $denominator [expr {$depth + 1}]
    }
}

proc spacing::apply_transform {transform x y} {
    lassign $transform a b d e tx ty
    return [list [expr {$a * $x + $b * $y + $tx}] [expr {$d * $x + $e * $y + $ty}]]
}

# CONNECTIVITY
# Boxes that overlap or share an edge are joined; a shared corner does not join them. With
# planes given, two boxes join only when they share a plane.
proc spacing::touch {p q} {
    lassign $p a1 b1 a2 b2
    lassign $q c1 d1 c2 d2
    set ox [expr {min($a2, $c2) - max($a1, $c1)}]
    set oy [expr {min($b2, $d2) - max($b1, $d1)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

proc spacing::root {name i} {
    upvar 1 $name parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# Returns the group number of each box, numbered from 0 in order of first appearance. Boxes are
# sorted into square buckets and only boxes that share a bucket are compared.
proc spacing::groups {boxes {planes {}}} {
    variable bucket
    set count [llength $boxes]
    set i 0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set parent($i) $i
        set left($i) $x1
        set bottom($i) $y1
        set right($i) $x2
        set top($i) $y2
        for {set gx [expr {$x1 / $bucket}]} {$gx <= $x2 / $bucket} {incr gx} {
            for {set gy [expr {$y1 / $bucket}]} {$gy <= $y2 / $bucket} {incr gy} {
                lappend cells($gx,$gy) $i
            }
        }
        incr i
    }
    foreach {key members} [array get cells] {
        set size [llength $members]
        for {set m 0} {$m < $size - 1} {incr m} {
            set i [lindex $members $m]
            set x1 $left($i)
            set y1 $bottom($i)
            set x2 $right($i)
            set y2 $top($i)
            foreach j [lrange $members [expr {$m + 1}] end] {
                if {$parent($i) == $parent($j)} {
                    continue
                }
                set ox [expr {min($x2, $right($j)) - max($x1, $left($j))}]
                set oy [expr {min($y2, $top($j)) - max($y1, $bottom($j))}]
                if {$ox < 0 || $oy < 0 || ($ox == 0 && $oy == 0)} {
                    continue
                }
                if {$planes ne {}} {
                    set shared 0
                    foreach plane [lindex $planes $i] {
                        if {$plane in [lindex $planes $j]} {
                            set shared 1
                        }
                    }
                    if {!$shared} {
                        continue
                    }
                }
                set ri [root parent $i]
                set rj [root parent $j]
                if {$ri != $rj} {
                    set parent($ri) $rj
                }
            }
        }
    }
    set numbers {}
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set r [root parent $i]
        if {![dict exists $numbers $r]} {
            dict set numbers $r [dict size $numbers]
        }
        lappend result [dict get $numbers $r]
    }
    return $result
}

proc spacing::bbox {boxes} {
    set box [lindex $boxes 0]
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        set box [list [expr {min([lindex $box 0], $x1)}] [expr {min([lindex $box 1], $y1)}] \
            [expr {max([lindex $box 2], $x2)}] [expr {max([lindex $box 3], $y2)}]]
    }
    return $box
}

proc spacing::clip {box window} {
    lassign $box x1 y1 x2 y2
    lassign $window w1 v1 w2 v2
    set box [list [expr {max($x1, $w1)}] [expr {max($y1, $v1)}] [expr {min($x2, $w2)}] [expr {min($y2, $v2)}]]
    lassign $box x1 y1 x2 y2
    return [expr {$x1 < $x2 && $y1 < $y2 ? $box : {}}]
}

# Gap between two boxes, 0 when they overlap or touch
proc spacing::separation {p q} {
    lassign $p a1 b1 a2 b2
    lassign $q c1 d1 c2 d2
    set dx [expr {max(0, max($c1 - $a2, $a1 - $c2))}]
    set dy [expr {max(0, max($d1 - $b2, $b1 - $d2))}]
    return [expr {hypot($dx, $dy)}]
}

# OPENING
# The opening is the largest rectangle free of the spiral's met5 that the winding encloses. The
# plan view of all its conductors is flooded from outside, because the met5 alone leaves a gap
# beside every crossing that the met4 underpass covers. Cells reached by the flood are outside;
# the rest of the met5-free cells, the centre-tap exit on met4 among them, may hold the opening.
proc spacing::opening {boxes met5} {
    lassign [bbox $boxes] x1 y1 x2 y2
    set xs [list [expr {$x1 - 1}] [expr {$x2 + 1}]]
    set ys [list [expr {$y1 - 1}] [expr {$y2 + 1}]]
    foreach box $boxes {
        lappend xs [lindex $box 0] [lindex $box 2]
        lappend ys [lindex $box 1] [lindex $box 3]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set i 0
    foreach x $xs {
        set ix($x) $i
        incr i
    }
    set j 0
    foreach y $ys {
        set iy($y) $j
        incr j
    }
    foreach box $boxes kind $met5 {
        lassign $box a1 b1 a2 b2
        for {set i $ix($a1)} {$i < $ix($a2)} {incr i} {
            for {set j $iy($b1)} {$j < $iy($b2)} {incr j} {
                set used($i,$j) 1
                if {$kind} {
                    set metal($i,$j) 1
                }
            }
        }
    }

    # Flood from the corner cell, which lies outside the margin
    set out(0,0) 1
    set stack {{0 0}}
    while {$stack ne {}} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny || [info exists out($a,$b)]
                    || [info exists used($a,$b)]} {
                continue
            }
            set out($a,$b) 1
            lappend stack [list $a $b]
        }
    }

    # Largest rectangle of enclosed met5-free cells, row by row over a histogram of heights
    set best {0 {}}
    for {set i 0} {$i < $nx} {incr i} {
        set height($i) 0
    }
    for {set j 0} {$j < $ny} {incr j} {
        set dy [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        for {set i 0} {$i < $nx} {incr i} {
            if {[info exists out($i,$j)] || [info exists metal($i,$j)]} {
                set height($i) 0
            } else {
                incr height($i) $dy
            }
        }
        set top [lindex $ys [expr {$j + 1}]]
        set stack {}
        for {set i 0} {$i <= $nx} {incr i} {
            set h [expr {$i < $nx ? $height($i) : 0}]
            set start $i
            while {$stack ne {} && [lindex $stack end 1] > $h} {
                lassign [lindex $stack end] s sh
                set stack [lrange $stack 0 end-1]
                set area [expr {$sh * ([lindex $xs $i] - [lindex $xs $s])}]
                if {$area > [lindex $best 0]} {
                    set best [list $area [list [lindex $xs $s] [expr {$top - $sh}] [lindex $xs $i] $top]]
                }
                set start $s
            }
            if {$h > 0 && ($stack eq {} || [lindex $stack end 1] < $h)} {
                lappend stack [list $start $h]
            }
        }
    }
    return [lindex $best 1]
}

# SPIRALS
# A spiral is a connected piece of met5, rm5 and met4 (joined through via4) that carries rm5
# markers and encloses an opening. A lead is a piece beyond a marker that touches no other
# marker; the winding is what lies between the terminal markers, leads and their markers left out.
proc spacing::find_spirals {} {
    variable rects
    variable planes
    variable owners
    set members {}
    foreach rect $rects {
        if {[dict exists $planes [lindex $rect 0]]} {
            lappend members $rect
        }
    }
    set boxes [lmap rect $members {lrange $rect 1 4}]
    set numbers [groups $boxes [lmap rect $members {dict get $planes [lindex $rect 0]}]]
    set parts {}
    foreach rect $members number $numbers {
        dict lappend parts $number $rect
    }

    set spirals {}
    dict for {number part} $parts {
        set markers [lsearch -all -inline -index 0 -exact $part rm5]
        if {[llength $markers] < 2} {
            continue
        }
        set wires [lsearch -all -inline -index 0 -not -exact $part rm5]
        set marker_boxes [lmap rect $markers {lrange $rect 1 4}]
        set marker_numbers [groups $marker_boxes]
        set wire_numbers [groups [lmap rect $wires {lrange $rect 1 4}] \
            [lmap rect $wires {dict get $planes [lindex $rect 0]}]]
        set touched {}
        foreach rect $wires number $wire_numbers {
            if {5 ni [dict get $planes [lindex $rect 0]]} {
                continue
            }
            foreach box $marker_boxes marker $marker_numbers {
                if {[touch [lrange $rect 1 4] $box]} {
                    dict set touched $number $marker 1
                }
            }
        }
        set leads {}
        set terminal_markers {}
        dict for {piece seen} $touched {
            if {[dict size $seen] == 1} {
                lappend leads $piece
                lappend terminal_markers {*}[dict keys $seen]
            }
        }
        set winding {}
        foreach rect $wires number $wire_numbers {
            if {$number ni $leads && 5 in [dict get $planes [lindex $rect 0]]} {
                lappend winding $rect
            }
        }
        foreach rect $markers number $marker_numbers {
            if {$number ni $terminal_markers} {
                lappend winding $rect
            }
        }
        if {$winding eq {}} {
            continue
        }
        set hole [opening [lmap rect $part {lrange $rect 1 4}] \
            [lmap rect $part {expr {5 in [dict get $planes [lindex $rect 0]]}}]]
        if {$hole eq {}} {
            continue
        }

        # The owner is the instance that paints most of the winding
        set area {}
        foreach rect $winding {
            lassign $rect - x1 y1 x2 y2 owner
            dict incr area $owner [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
        set owner [lindex [lsort -stride 2 -index 1 -integer -decreasing $area] 0]
        lassign $hole left bottom right top
        lappend spirals [dict create owner $owner \
            extent [bbox [lmap rect $winding {lrange $rect 1 4}]] opening $hole \
            centre [list [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}]] \
            radius [expr {min($right - $left, $top - $bottom) / 2.0}]]
    }
    return [lsort -command spacing::by_place $spirals]
}

proc spacing::by_place {a b} {
    lassign [dict get $a centre] ax ay
    lassign [dict get $b centre] bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    return [expr {$ay < $by ? -1 : ($ay > $by ? 1 : 0)}]
}

proc spacing::spiral_name {spiral} {
    variable owners
    lassign [lindex $owners [dict get $spiral owner]] path cell
    lassign [dict get $spiral centre] x y
    set name [expr {[file tail $path] eq $cell ? $path : "$path ($cell)"}]
    return "$name at [um $x] [um $y]"
}

# PROPERTY
proc spacing::check_property {spiral gds} {
    variable owners
    variable tolerance_um
    variable base_per_um
    set name [spiral_name $spiral]
    lassign [lindex $owners [dict get $spiral owner]] path cell properties
    set drawn [expr {[dict get $spiral radius] / $base_per_um}]
    if {![dict exists $properties pespiral_inner_um]} {
        finding "property $name: cell $cell has no pespiral_inner_um[expr {$gds ? " (GDS carries no property)" : ""}]"
        return
    }
    set value [dict get $properties pespiral_inner_um]
    set number {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $number $value] || ![string is double -strict $value] || $value <= 0
            || $value == Inf} {
        finding "property $name: pespiral_inner_um of cell $cell is '$value', not a positive number of um"
        return
    }
    if {abs($value - $drawn) > $tolerance_um + 1e-9} {
        finding [format "property %s: pespiral_inner_um of cell %s is %s um, the drawn inner radius %.3f um" \
            $name $cell $value $drawn]
    }
}

# GUARD RING
# Each conductor of the ring is merged into maximal strips first. A ring read from GDS comes as
# thousands of contact squares, and the strips bring it down to a few boxes.
proc spacing::merge {boxes} {
    set ys [lsort -integer -unique [concat {*}[lmap box $boxes {list [lindex $box 1] [lindex $box 3]}]]]
    set order [lsort -integer -index 1 $boxes]
    set count [llength $order]
    set k 0
    set active {}
    set open {}
    set strips {}
    foreach low [lrange $ys 0 end-1] {
        while {$k < $count && [lindex $order $k 1] <= $low} {
            lappend active [lindex $order $k]
            incr k
        }
        set active [lmap box $active {expr {[lindex $box 3] > $low ? $box : [continue]}}]
        set spans {}
        foreach span [lsort -integer -index 0 [lmap box $active {list [lindex $box 0] [lindex $box 2]}]] {
            lassign $span x1 x2
            if {$spans ne {} && $x1 <= [lindex $spans end 1]} {
                lset spans end 1 [expr {max([lindex $spans end 1], $x2)}]
            } else {
                lappend spans $span
            }
        }
        set next {}
        foreach span $spans {
            dict set next $span [expr {[dict exists $open $span] ? [dict get $open $span] : $low}]
        }
        dict for {span start} $open {
            if {![dict exists $next $span]} {
                lappend strips [list [lindex $span 0] $start [lindex $span 1] $low]
            }
        }
        set open $next
    }
    dict for {span start} $open {
        lappend strips [list [lindex $span 0] $start [lindex $span 1] [lindex $ys end]]
    }
    return $strips
}

proc spacing::conductor {name} {
    variable merged
    variable rects
    variable conductors
    if {![info exists merged($name)]} {
        set layers [dict get $conductors $name]
        set boxes {}
        foreach rect $rects {
            if {[lindex $rect 0] in $layers} {
                lappend boxes [lrange $rect 1 4]
            }
        }
        set merged($name) [merge $boxes]
    }
    return $merged($name)
}

# The ring is looked for round the winding, out to the inner radius or halfway to the next
# spiral, whichever is nearer. Each conductor is clipped to that frame and split into pieces.
# A piece that spans the full circle round the centre is a closed turn; otherwise every piece
# ends at a cut, so the pieces count the cuts.
proc spacing::check_ring {spiral others} {
    variable conductors
    set name [spiral_name $spiral]
    lassign [dict get $spiral extent] x1 y1 x2 y2
    set reach [dict get $spiral radius]
    foreach other $others {
        set reach [expr {min($reach, [separation [dict get $spiral extent] [dict get $other extent]] / 2.0)}]
    }
    set margin [expr {int(floor($reach))}]
    set bands [dict create \
        top [list [expr {$x1 - $margin}] $y2 [expr {$x2 + $margin}] [expr {$y2 + $margin}]] \
        bottom [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] $y1] \
        left [list [expr {$x1 - $margin}] $y1 $x1 $y2] \
        right [list $x2 $y1 [expr {$x2 + $margin}] $y2]]
    set sides [dict create top [list $x1 $y2 $x2 [expr {$y2 + $margin}]] \
        bottom [list $x1 [expr {$y1 - $margin}] $x2 $y1] left [dict get $bands left] right [dict get $bands right]]
    set centre [dict get $spiral centre]

    set found {}
    set problems {}
    set met1 {}
    foreach kind [dict keys $conductors] {
        set boxes {}
        foreach box [conductor $kind] {
            dict for {band window} $bands {
                set piece [clip $box $window]
                if {$piece ne {}} {
                    lappend boxes $piece
                }
            }
        }
        if {$boxes eq {}} {
            continue
        }
        lappend found $kind
        if {$kind eq "met1"} {
            set met1 $boxes
        }
        set missing {}
        dict for {side window} $sides {
            set present 0
            foreach box $boxes {
                if {[clip $box $window] ne {}} {
                    set present 1
                    break
                }
            }
            if {!$present} {
                lappend missing $side
            }
        }
        if {$missing ne {}} {
            lappend problems "$kind is missing on the [join $missing { and }]\
                side[expr {[llength $missing] > 1 ? "s" : ""}]"
            continue
        }
        set pieces {}
        foreach box $boxes number [groups $boxes] {
            dict lappend pieces $number $box
        }
        set closed 0
        dict for {number piece} $pieces {
            if {[full_circle $piece $centre]} {
                set closed 1
            }
        }
        set cuts [dict size $pieces]
        if {$closed} {
            lappend problems "$kind is closed, a shorted turn round the spiral"
        } elseif {$cuts != 1} {
            lappend problems "$kind is cut $cuts times"
        }
    }
    if {$found eq {}} {
        finding "ring $name: no guard ring (no tap, li or met1 within [um $margin] um of the winding)"
        return
    }
    foreach kind [dict keys $conductors] {
        if {$kind ni $found} {
            lappend problems "no $kind"
        }
    }
    foreach problem $problems {
        finding "ring $name: $problem"
    }
    if {$met1 eq {}} {
        return
    }
    set nets [ring_nets $met1]
    if {$nets eq {VSS}} {
        if {$problems eq {}} {
            say "ring $name: tap, li and met1 cut once each, met1 on VSS"
        }
    } elseif {$nets eq {}} {
        finding "ring $name: met1 carries no label, so it is not on VSS"
    } else {
        finding "ring $name: met1 is on [join $nets {, }], not VSS"
    }
}

# The net of the ring's met1 is all met1 joined to it, with the labels on it
proc spacing::ring_nets {pieces} {
    variable labels
    variable conductors
    variable met1_numbers
    set boxes [conductor met1]
    if {![info exists met1_numbers]} {
        set met1_numbers [groups $boxes]
    }
    set chosen {}
    foreach box $boxes number $met1_numbers {
        foreach piece $pieces {
            if {[clip $box $piece] ne {}} {
                dict set chosen $number 1
                break
            }
        }
    }
    set layers [dict get $conductors met1]
    set nets {}
    foreach label $labels {
        lassign $label layer x1 y1 x2 y2 text
        if {$layer ni $layers} {
            continue
        }
        foreach box $boxes number $met1_numbers {
            lassign $box a1 b1 a2 b2
            if {[dict exists $chosen $number] && $x1 <= $a2 && $x2 >= $a1 && $y1 <= $b2 && $y2 >= $b1} {
                lappend nets $text
                break
            }
        }
    }
    return [lsort -unique $nets]
}

# Whether the boxes, seen from the centre, cover every direction. No box holds the centre, so
# each one spans less than half a turn about its own middle.
proc spacing::full_circle {boxes centre} {
    set pi [expr {acos(-1)}]
    lassign $centre cx cy
    set arcs {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set middle [expr {atan2(($y1 + $y2) / 2.0 - $cy, ($x1 + $x2) / 2.0 - $cx)}]
        set low $pi
        set high -$pi
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set d [expr {atan2($y - $cy, $x - $cx) - $middle}]
            if {$d > $pi} {
                set d [expr {$d - 2 * $pi}]
            } elseif {$d <= -$pi} {
                set d [expr {$d + 2 * $pi}]
            }
            set low [expr {min($low, $d)}]
            set high [expr {max($high, $d)}]
        }
        set start [expr {fmod($middle + $low + 4 * $pi, 2 * $pi)}]
        set end [expr {$start + $high - $low}]
        if {$end > 2 * $pi} {
            lappend arcs [list $start [expr {2 * $pi}]] [list 0.0 [expr {$end - 2 * $pi}]]
        } else {
            lappend arcs [list $start $end]
        }
    }
    set reach 0.0
    foreach arc [lsort -real -index 0 $arcs] {
        lassign $arc start end
        if {$start > $reach + 1e-12} {
            return 0
        }
        set reach [expr {max($reach, $end)}]
    }
    return [expr {$reach >= 2 * $pi - 1e-12}]
}

# SPACING
# Windings closer than the larger of the two inner radii fail. The gap is taken between the
# outer extents of the windings, leads left out.
proc spacing::check_pairs {spirals} {
    set count [llength $spirals]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $spirals $i]
            set b [lindex $spirals $j]
            set gap [separation [dict get $a extent] [dict get $b extent]]
            set limit [expr {max([dict get $a radius], [dict get $b radius])}]
            set text "[spiral_name $a] and [spiral_name $b] are [um $gap] um apart"
            if {$gap < $limit - 1e-6} {
                finding "pair $text, under the larger inner radius [um $limit] um"
            } else {
                say "pair $text, the larger inner radius is [um $limit] um"
            }
        }
    }
}

proc spacing::spiral_count {count} {
    return [expr {$count == 1 ? "1 spiral" : "$count spirals"}]
}

proc spacing::check {path scratch} {
    variable rects
    variable labels
    variable owners
    variable merged
    variable met1_numbers
    set tops [read_layout $path $scratch]
    set lambda [lambda_per_um]
    set denominator [load_cells $scratch $lambda]
    set gds [expr {[string tolower [file extension $path]] eq ".gds"}]
    set total 0
    foreach top $tops {
        set rects {}
        set labels {}
        set owners {}
        array unset merged
        unset -nocomplain met1_numbers
        flatten $top $top {1 0 0 1 0 0} $denominator 0
        set spirals [find_spirals]
        if {$spirals eq {}} {
            finding "layout $top: no spiral found"
            continue
        }
        foreach spiral $spirals {
            lassign [lindex $owners [dict get $spiral owner]] - - properties
            set value missing
            if {[dict exists $properties pespiral_inner_um]} {
                set value '[dict get $properties pespiral_inner_um]'
            }
            say "spiral [spiral_name $spiral]: inner radius [um [dict get $spiral radius]] um,\
                pespiral_inner_um $value, winding [join [lmap v [dict get $spiral extent] {um $v}]] um"
        }
        foreach spiral $spirals {
            check_property $spiral $gds
        }
        check_pairs $spirals
        foreach spiral $spirals {
            check_ring $spiral [lsearch -all -inline -not -exact $spirals $spiral]
        }
        incr total [llength $spirals]
    }
    return [list $total $tops]
}

# MAIN
# Magic exits 0 after a script error, so every error is caught here and ends in exit 2. The
# caller must still look for the summary line, because Magic itself can quit early with 0.
if {[catch {
    if {![info exists env(PESPIRAL_LAYOUT)] || $env(PESPIRAL_LAYOUT) eq ""} {
        spacing::refuse "PESPIRAL_LAYOUT is not set"
    }
    set layout $env(PESPIRAL_LAYOUT)
    set folder [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
    close [file tempfile scratch [file join $folder spacing]]
    file delete $scratch
    file mkdir $scratch
    try {
        lassign [spacing::check $layout $scratch] count tops
    } finally {
        file delete -force $scratch
    }
} message options]} {
    if {[lindex [dict get $options -errorcode] 0] eq "SPACING"} {
        spacing::say "FAIL cannot check: $message"
    } else {
        spacing::say "FAIL cannot check: internal error: $message"
        puts [dict get $options -errorinfo]
    }
    spacing::say "FAIL the check did not run to its end"
    exit 2
}
if {$spacing::findings > 0} {
    spacing::say "FAIL $spacing::findings [expr {$spacing::findings == 1 ? "finding" : "findings"}],\
        [spacing::spiral_count $count] in [join $tops {, }]"
    exit 1
}
spacing::say "PASS [spacing::spiral_count $count] in [join $tops {, }], no finding"
exit 0
