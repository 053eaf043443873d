namespace eval pespiral::tech {
    # Names of our layers in the Magic technology file
    variable magic_names {met4 allm4 met5 allm5 via4 v4 well nwell,pwell}

    # The PDK gives no substrate data. These are the usual figures for a lightly doped p-type
    # wafer of about 10 ohm cm and the permittivity of silicon. The substrate under a spiral is
    # taken as a slab of depth_um, about a quarter of a 200 um spiral's width, which is as far as
    # its field reaches into the wafer. The depth enters only as rho times depth and eps over
    # depth, so the reports' sweeps of rho and eps_r by a factor of 3 each way cover it too.
    variable substrate {rho_ohm_cm 10.0 eps_r 11.9 depth_um 50.0}
}

proc pespiral::tech::pdk_dir {} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "tech: $name is not set, so the PDK cannot be found"
        }
    }
    return [file join $::env(PDK_ROOT) $::env(PDK) libs.tech]
}

proc pespiral::tech::read_file {path what} {
    if {![file exists $path]} {
        error "tech: $what not found: $path"
    }
    if {[catch {open $path r} chan]} {
        error "tech: $what not readable: $path"
    }
    set text [read $chan]
    close $chan
    return $text
}

# The kit's file has rule messages with unmatched quotes, so lines are split on white space and
# never read as Tcl lists
proc pespiral::tech::words {line} {
    return [regexp -all -inline {\S+} $line]
}

# Lines of one section of a Magic technology file as lists of words, continuation lines joined
# and comments dropped
proc pespiral::tech::section {text name} {
    set lines {}
    set inside 0
    set pending ""
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line end] eq "\\"} {
            append pending [string range $line 0 end-1] " "
            continue
        }
        set line [string trim "$pending$line"]
        set pending ""
        if {!$inside} {
            if {$line eq $name} {
                set inside 1
            }
            continue
        }
        if {$line eq "end"} {
            return $lines
        }
        if {$line ne ""} {
            lappend lines [words $line]
        }
    }
    error "tech: section '$name' missing from the Magic technology file"
}

# Lines of one style in a section, kept only where the variant list takes the default variant
proc pespiral::tech::style_lines {lines style} {
    set out {}
    set inside 0
    set active 1
    foreach line $lines {
        if {[lindex $line 0] eq "style"} {
            set inside [expr {[lindex $line 1] eq $style}]
            set active 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $line 0] eq "variants"} {
            set list [join [lrange $line 1 end] ""]
            set active [expr {$list eq "*" || "()" in [split $list ,]}]
            continue
        }
        if {$active} {
            lappend out $line
        }
    }
    if {$out eq {}} {
        error "tech: style '$style' missing from the Magic technology file"
    }
    return $out
}

proc pespiral::tech::number {value what} {
    if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}} {
        error "tech: $what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

proc pespiral::tech::read_magic {path} {
    variable magic_names
    set text [read_file $path "Magic technology file"]

    # HEIGHTS AND CAPACITANCES
    set extract [style_lines [section $text extract] ngspice]
    set found {}
    foreach {layer name} $magic_names {
        foreach line $extract {
            set key [lindex $line 0]
            if {[lindex $line 1] ne $name} {
                continue
            }
            if {$key eq "height"} {
                dict set found $layer height_um [number [lindex $line 2] "height of $layer"]
                dict set found $layer thickness_um [number [lindex $line 3] "thickness of $layer"]
            } elseif {$key eq "defaultareacap" && [llength $line] == 4} {
                dict set found $layer area_aF_um2 [number [lindex $line 3] "area capacitance of $layer"]
            } elseif {$key eq "defaultperimeter" && [llength $line] == 4} {
                dict set found $layer fringe_aF_um [number [lindex $line 3] "fringe capacitance of $layer"]
            }
        }
    }
    set halo {}
    foreach line $extract {
        # Sidewall coupling between two edges of a layer: sidewall_aF / (separation + offset) per um
        foreach {layer name} {met5 allm5 met4 allm4} {
            if {[lindex $line 0] eq "defaultsidewall" && [lindex $line 1] eq $name && [llength $line] == 5} {
                dict set found $layer sidewall_aF [number [lindex $line 3] "$layer sidewall capacitance"]
                dict set found $layer sidewall_offset_um [number [lindex $line 4] "$layer sidewall offset"]
            }
        }
        # Fringe of an edge of one layer to the other's conductor beyond it (sideoverlap), per um
        foreach {layer name other key what} {
            met5 allm5 allm4 fringe_over_met4_aF_um "met5 fringe capacitance over met4"
            met4 allm4 allm5 fringe_under_met5_aF_um "met4 fringe capacitance under met5"
        } {
            if {[lindex $line 0] eq "defaultsideoverlap" && [lindex $line 1] eq $name
                    && [lindex $line 3] eq $other && [llength $line] == 6} {
                dict set found $layer $key [number [lindex $line 5] $what]
            }
        }
        # How far Magic looks from an edge for a neighbour to couple to, in um
        if {[lindex $line 0] eq "sidehalo" && [llength $line] == 2} {
            set halo [dict create sidehalo_um [number [lindex $line 1] "side halo"]]
        }
        if {[lindex $line 0] eq "defaultoverlap" && [lindex $line 1] eq "allm5"
                && [lindex $line 3] eq "allm4"} {
            dict set found met5 over_met4_aF_um2 [number [lindex $line 5] "met5 to met4 overlap capacitance"]
        }
        # Area and fringe capacitance of each winding layer to an li1 shield under it
        foreach {layer name} {met5 allm5 met4 allm4} {
            if {[lindex $line 1] eq $name && [lindex $line 3] eq "allli" && [llength $line] == 6} {
                switch [lindex $line 0] {
                    defaultoverlap {
                        dict set found $layer over_li_aF_um2 [number [lindex $line 5] "$layer to li1 overlap capacitance"]
                    }
                    defaultsideoverlap {
                        dict set found $layer over_li_fringe_aF_um [number [lindex $line 5] "$layer to li1 fringe capacitance"]
                    }
                }
            }
        }
        # li1 sheet resistance for the shield, given in mohm a square
        if {[lindex $line 0] eq "resist" && [lindex $line 1] eq "(allli)/locali" && [llength $line] == 3} {
            dict set found li1 sheet_ohm [expr {[number [lindex $line 2] "li1 sheet resistance"] / 1000.0}]
        }
    }
    foreach {layer keys} {
        met4 {height_um thickness_um area_aF_um2 fringe_aF_um over_li_aF_um2 over_li_fringe_aF_um}
        met5 {height_um thickness_um area_aF_um2 fringe_aF_um over_met4_aF_um2 sidewall_aF sidewall_offset_um
            over_li_aF_um2 over_li_fringe_aF_um}
        li1 {sheet_ohm}
        via4 {height_um thickness_um}
        well {height_um thickness_um}
    } {
        foreach key $keys {
            if {![dict exists $found $layer $key]} {
                error "tech: layer $layer has no $key in extract style ngspice of $path"
            }
        }
    }

    # RULES
    set drc [section $text drc]
    set scale 0
    foreach line $drc {
        if {[lindex $line 0] eq "scalefactor"} {
            set scale [number [lindex $line 1] "DRC scale factor"]
            break
        }
    }
    if {$scale <= 0} {
        error "tech: the drc section of $path has no scale factor"
    }

    # DRC distances are in grid units of 10 nm divided by the section's scale factor
    set rules {}
    foreach {rule kind} {met5.1 width met5.2 spacing met4.1 width met4.2 spacing li.1 width li.3 spacing} {
        foreach line $drc {
            if {[lindex $line 0] eq $kind && [string match "*($rule)*" [join $line]]} {
                set value [lindex $line [expr {$kind eq "width" ? 2 : 3}]]
                dict set rules $rule [expr {[number $value "rule $rule"] * 10.0 / $scale / 1000.0}]
                break
            }
        }
        if {![dict exists $rules $rule]} {
            error "tech: rule $rule missing from the drc section of $path"
        }
    }
    # The figures of the coupling within the winding (met4's sidewall, the two fringes across the
    # crossings and the side halo) are read where present and asked for by parasitics::coupling
    return [dict create layers $found rules $rules extract $halo]
}

# A kit parameter written as {nominal+corner_factor*delta}; the kit's corner_factor is 1
proc pespiral::tech::corner_param {text name path} {
    set pattern "\\.param\\s+$name\\s*=\\s*\\{\\s*(\\S+?)\\s*\\+\\s*corner_factor\\s*\\*\\s*(\\S+?)\\s*\\}"
    if {![regexp $pattern $text -> base delta]} {
        error "tech: parameter $name missing or garbled in $path"
    }
    return [expr {[number $base $name] + [number $delta $name]}]
}

proc pespiral::tech::read_resistor {dir {layer m5}} {
    set device sky130_fd_pr__res_generic_$layer
    set models [file join $dir models_resistors.spice]
    set text [read_file $models "kit resistor models"]
    set out {}
    foreach key {tc1 tc2} {
        if {![regexp "\\.param\\s+${key}$device\\s*=\\s*(\\S+)" $text -> value]} {
            error "tech: $key of $device missing from $models"
        }
        dict set out $key [number $value "$key of $device"]
    }
    if {![regexp "\\.model\\s+$device\\s+r\\s\[^\\n\]*tref\\s*=\\s*(\\S+)" $text -> tref]} {
        error "tech: model $device with its tref missing from $models"
    }
    dict set out tref [number $tref "tref of $device"]
    foreach corner {nom high low} {
        set path [file join $dir parameters_res_$corner.spice]
        set text [read_file $path "kit resistor parameters ($corner)"]
        dict set out rsh_$corner [corner_param $text sw_${device}_rs $path]
    }
    dict set out param sw_${device}_rs
    dict set out tc1_param tc1$device
    dict set out tc2_param tc2$device
    return $out
}

# Returns a dict: layers (per layer heights, thicknesses, capacitances), rules (um), met5 (sheet
# resistance by corner and its temperature terms), substrate (stated, not from the PDK)
proc pespiral::tech::load {args} {
    variable substrate
    set base ""
    if {![dict exists $args -magic] || ![dict exists $args -models]} {
        set base [pdk_dir]
    }
    set magic [expr {[dict exists $args -magic] ? [dict get $args -magic]
                     : [file join $base magic $::env(PDK).tech]}]
    set models [expr {[dict exists $args -models] ? [dict get $args -models]
                      : [file join $base combined continuous]}]
    set tech [read_magic $magic]
    dict set tech met5 [read_resistor $models m5]
    dict set tech met4 [read_resistor $models m4]
    dict set tech substrate $substrate
    dict set tech source [list magic $magic models $models]
    return $tech
}

proc pespiral::tech::layer {tech layer key} {
    if {![dict exists $tech layers $layer $key]} {
        error "tech: unknown layer or figure: $layer $key"
    }
    return [dict get $tech layers $layer $key]
}

proc pespiral::tech::rule {tech name} {
    return [dict get $tech rules $name]
}

# Least and greatest side of a MIM, from the defaults of the kit's Magic device generator. The
# generator raises a side under wmin or lmin with only a note, so the sizing must never write one.
proc pespiral::tech::mim_sides {{path ""} {device sky130_fd_pr__cap_mim_m3_1}} {
    if {$path eq ""} {
        set path [file join [pdk_dir] magic $::env(PDK).tcl]
    }
    set text [read_file $path "Magic device generator script"]
    # The body's braces are written as \u007b and \u007d to keep this procedure's own braces balanced
    set pattern [string map [list DEVICE $device] \
        {proc\s+\S*::DEVICE_defaults\s*\u007b\s*\u007d\s*\u007b\s*return\s*\u007b([^\u007d]*)\u007d}]
    if {![regexp $pattern $text -> body]} {
        error "tech: no defaults of $device in $path"
    }
    set words [regexp -all -inline {\S+} [string map {\\ " "} $body]]
    if {[llength $words] % 2} {
        error "tech: defaults of $device in $path do not pair names with values"
    }
    set out {}
    foreach key {wmin lmin wmax lmax} {
        set at [lsearch -exact $words $key]
        if {$at < 0 || $at % 2} {
            error "tech: defaults of $device in $path have no $key"
        }
        set value [number [lindex $words $at+1] "$key of $device"]
        if {$value <= 0} {
            error "tech: $key of $device in $path is not positive: $value"
        }
        dict set out $key $value
    }
    return [dict create least [expr {max([dict get $out wmin], [dict get $out lmin])}] \
        most [expr {min([dict get $out wmax], [dict get $out lmax])}]]
}
