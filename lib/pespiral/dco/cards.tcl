# A kit transistor with the drain and source areas of nf fingers of w / nf that share diffusion
proc pespiral::dco::fet {name d g s b model w l nf} {
    set finger [expr {double($w) / $nf}]
    set ad [expr {int(($nf + 1) / 2) * $finger * 0.29}]
    set as [expr {int(($nf + 2) / 2) * $finger * 0.29}]
    set pd [expr {2 * int(($nf + 1) / 2) * ($finger + 0.29)}]
    set ps [expr {2 * int(($nf + 2) / 2) * ($finger + 0.29)}]
    return [format "%s %s %s %s %s sky130_fd_pr__%s l=%s w=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        $name $d $g $s $b $model [number $l] [number $w] $nf $ad $as $pd $ps]
}

# Fingers of at most finger um for a width
proc pespiral::dco::fingers {w finger} {
    return [expr {max(1, int(ceil($w / $finger - 1e-9)))}]
}

# Width of the enable switch's replica in the unit diode's source: 1 / copies of the switch, on
# the 0.01 um grid and no narrower than the pull devices
proc pespiral::dco::replica_width {en_w copies} {
    variable design
    return [expr {max([dict get $design pull_w], round(double($en_w) / $copies / 0.01) * 0.01)}]
}

# SIZES FILE GROUPS
# The groups of design/dco_sizes.tcl that the core's cells take, from the sizing's figures and the
# design's own. Sizes holds pair_w, en {w nf}, coarse {s w}, fine {s w} and fixed, as the core's
# swing runs take them, and any of them can be left out.
proc pespiral::dco::groups {sizes {copies 1}} {
    variable design
    dict with design {}
    set out {}
    if {[dict exists $sizes pair_w]} {
        set w [dict get $sizes pair_w]
        dict set out pair [dict create w $w l $pair_l nf [fingers $w $pair_finger]]
    }
    if {[dict exists $sizes en]} {
        lassign [dict get $sizes en] en_w en_nf
        dict set out tail [dict create ibias $ibias diode_w $diode_w diode_l $diode_l stage_fingers $stage_fingers \
            pmirror_w $pmirror_w pmirror_l $pmirror_l unit_w $unit_w unit_l $unit_l copies $copies \
            enable_w $en_w enable_l $en_l enable_nf $en_nf replica_w [replica_width $en_w $copies] \
            filter_l $filter_l bypass_w $bypass_w bypass_l $bypass_l bypass_nf $bypass_nf \
            delay_l $delay_l delay_mim $delay_mim clear_w $clear_w clear_l $clear_l \
            inverter_n_w $inverter_n_w inverter_p_w $inverter_p_w inverter_l $inverter_l]
    }
    foreach kind {coarse fine} {
        if {[dict exists $sizes $kind]} {
            dict set out $kind [unit_group {*}[dict get $sizes $kind]]
        }
    }
    if {[dict exists $sizes fixed]} {
        dict set out fixed [dict create mim [dict get $sizes fixed] pull_w $pull_w pull_l $pull_l]
    }
    return $out
}

# One bank unit's group: MIMs of side s and a switch of width w
proc pespiral::dco::unit_group {s w} {
    variable design
    dict with design {}
    return [dict create mim $s switch_w $w switch_l $switch_l switch_nf [fingers $w $switch_finger] \
        pull_w $pull_w pull_l $pull_l]
}

# CORE
# The core's cells as xschem netlists dco_core and its subcells, from the sizes file's groups. Each
# cell holds its ports and its devices as {name model nets sizes}, where sizes holds W, L and nf
# of a transistor and W and L of a MIM, and an instance's model is its cell. A group that groups
# lacks leaves its devices out, so that a run can take part of the core.
proc pespiral::dco::core {groups} {
    set core {}
    if {[dict exists $groups tail]} {
        set tail [dict get $groups tail]
        dict with tail {}
        foreach {name model nets w l nf} [list \
                XMD nfet_01v8_lvt {IBIAS IBIAS VSS VSS} $diode_w $diode_l 1 \
                XMC nfet_01v8_lvt {PB IBIAS VSS VSS} [expr {$diode_w * $stage_fingers}] $diode_l $stage_fingers \
                XMPD pfet_01v8_lvt {PB PB VDD VDD} $pmirror_w $pmirror_l 1 \
                XMPC pfet_01v8_lvt {NB PB VDD VDD} $pmirror_w $pmirror_l 1 \
                XMN nfet_01v8_lvt {NB NB REPLICA VSS} $unit_w $unit_l 1 \
                XMR nfet_01v8_lvt {REPLICA VDD VSS VSS} $replica_w $enable_l 1 \
                XMT nfet_01v8_lvt {TAIL NG ENABLED VSS} [expr {$unit_w * $copies}] $unit_l $copies \
                XME nfet_01v8_lvt {ENABLED EN VSS VSS} $enable_w $enable_l $enable_nf \
                XMF pfet_01v8_lvt {NG END NB NB} $bypass_w $bypass_l $bypass_nf \
                XMIN nfet_01v8 {ENB EN VSS VSS} $inverter_n_w $inverter_l 1 \
                XMIP pfet_01v8 {ENB EN VDD VDD} $inverter_p_w $inverter_l 1 \
                XMK nfet_01v8 {END ENB VSS VSS} $clear_w $clear_l 1] {
            lappend core [list $name $model $nets [dict create W $w L $l nf $nf]]
        }
        lappend core [list XRF res_xhigh_po_0p35 {NG NB VSS} [dict create L $filter_l]] \
            [list XRD res_xhigh_po_0p35 {EN END VSS} [dict create L $delay_l]] \
            [list XCD cap_mim_m3_1 {END VSS} [dict create W $delay_mim L $delay_mim]]
    }
    if {[dict exists $groups pair]} {
        set pair [dict get $groups pair]
        set sizes [dict create W [dict get $pair w] L [dict get $pair l] nf [dict get $pair nf]]
        lappend core [list XMA nfet_01v8_lvt {OUTP OUTN TAIL VSS} $sizes] \
            [list XMB nfet_01v8_lvt {OUTN OUTP TAIL VSS} $sizes]
    }
    set codes [list {*}[lmap bit [bus 5] {string cat C\[ $bit \]}] {*}[lmap i [bus 32] {string cat F\[ $i \]}]]
    set cells [dict create dco_core [dict create ports [list VDD VSS IBIAS EN {*}$codes OUTP OUTN] devices $core]]

    # Bit k drives 2^k coarse units and F[i] drives fine unit i
    set bank {}
    foreach kind {coarse fine} {
        if {![dict exists $groups $kind]} {
            continue
        }
        set unit [dict get $groups $kind]
        set s [dict get $unit mim]
        set switch [dict create W [dict get $unit switch_w] L [dict get $unit switch_l] nf [dict get $unit switch_nf]]
        set pull [dict create W [dict get $unit pull_w] L [dict get $unit pull_l] nf 1]
        dict set cells dco_unit_$kind [dict create ports {P N D VDD VSS} devices [list \
            [list XCP cap_mim_m3_1 {P BP} [dict create W $s L $s]] [list XCN cap_mim_m3_1 {N BN} [dict create W $s L $s]] \
            [list XMS nfet_01v8_lvt {BP D BN VSS} $switch] \
            [list XMUP pfet_01v8 {BP D VDD VDD} $pull] [list XMUN pfet_01v8 {BN D VDD VDD} $pull] \
            [list XMDP nfet_01v8 {BP D VSS VSS} $pull] [list XMDN nfet_01v8 {BN D VSS VSS} $pull]]]
        if {$kind eq "coarse"} {
            set index 0
            for {set bit 0} {$bit < 5} {incr bit} {
                for {set copy 0} {$copy < (1 << $bit)} {incr copy} {
                    lappend bank [list XC$index dco_unit_coarse [list P N C\[$bit\] VDD VSS] {}]
                    incr index
                }
            }
        } else {
            for {set i 0} {$i < 32} {incr i} {
                lappend bank [list XF$i dco_unit_fine [list P N F\[$i\] VDD VSS] {}]
            }
        }
    }
    if {[dict exists $groups fixed] && [dict get $groups fixed mim] > 0} {
        set s [dict get $groups fixed mim]
        set pull [dict create W [dict get $groups fixed pull_w] L [dict get $groups fixed pull_l] nf 1]
        dict set cells dco_fixed [dict create ports {P N VDD VSS} devices [list \
            [list XCP cap_mim_m3_1 {P M} [dict create W $s L $s]] [list XCN cap_mim_m3_1 {N M} [dict create W $s L $s]] \
            [list XMDM nfet_01v8 {M VDD VSS VSS} $pull]]]
        lappend bank [list XK dco_fixed {P N VDD VSS} {}]
    }
    if {$bank ne {}} {
        dict set cells dco_banks [dict create ports [list P N {*}$codes VDD VSS] devices $bank]
        dict set cells dco_core devices [list {*}$core [list XBANK dco_banks [list OUTP OUTN {*}$codes VDD VSS] {}]]
    }
    return $cells
}

# Bit indices of a bus of width n, most significant first, as xschem expands it
proc pespiral::dco::bus {n} {
    set out {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        lappend out $i
    }
    return $out
}

# DECK CARDS
# Cards of kit devices of the core for a deck. Nets are renamed by nodes, where a key DEVICE.NET
# names one device's terminal on its own, and any other net keeps its name in lower case. Each name
# loses the M that xschem's X prefix leaves and gains the suffix.
proc pespiral::dco::cards {devices nodes {suffix ""}} {
    set lines {}
    foreach device $devices {
        lassign $device name model nets sizes
        set deck [regsub {^XM} $name X]$suffix
        set nets [lmap net $nets {
            if {[dict exists $nodes $name.$net]} {
                dict get $nodes $name.$net
            } elseif {[dict exists $nodes $net]} {
                dict get $nodes $net
            } else {
                string tolower $net
            }
        }]
        if {[string match cap_mim_* $model]} {
            lappend lines "$deck [join $nets] sky130_fd_pr__$model w=[number [dict get $sizes W]] l=[number [dict get $sizes L]]"
        } elseif {[string match res_* $model]} {
            lappend lines "$deck [join $nets] sky130_fd_pr__$model l=[number [dict get $sizes L]] mult=1"
        } elseif {[string match *fet_* $model]} {
            lappend lines [fet $deck {*}$nets $model [dict get $sizes W] [dict get $sizes L] [dict get $sizes nf]]
        } else {
            error "dco: $name is an instance of $model, whose ports a deck wires on its own"
        }
    }
    return $lines
}

# A cell of the core as a subcircuit of a run, with the run's own ports and VSS at ground
proc pespiral::dco::subckt {cells cell name ports} {
    return [list ".subckt $name $ports" {*}[cards [dict get $cells $cell devices] {VSS 0}] ".ends $name"]
}

# The bank unit and the fixed capacitor as subcircuits of the runs. The unit's port db repeats its
# gate and is left open inside.
proc pespiral::dco::unit_lines {name s w} {
    return [subckt [core [groups [dict create coarse [list $s $w]]]] dco_unit_coarse $name "p n d db vdd"]
}

proc pespiral::dco::fixed_lines {name s} {
    return [subckt [core [groups [dict create fixed $s]]] dco_fixed $name "p n vdd"]
}

# AGAINST THE SCHEMATIC
# Every cell of the core against the subcircuit of the same name in an xschem netlist
# (build/netlist/dco_core.spice): its ports, and each device's model, nets in order, W, L and nf.
# Sizes agree when they print alike to the six figures that the decks write.
proc pespiral::dco::check_netlist {cells text who} {
    set netlist [subcircuits $text $who]
    set differences {}
    dict for {cell described} $cells {
        if {![dict exists $netlist $cell]} {
            error "dco: $who has no subcircuit $cell"
        }
        set drawn [dict get $netlist $cell devices]
        if {[dict get $netlist $cell ports] ne [dict get $described ports]} {
            lappend differences "$cell: ports [dict get $netlist $cell ports] in $who, [dict get $described ports] in the core"
        }
        foreach device [dict get $described devices] {
            lassign $device name model nets sizes
            if {![dict exists $drawn $name]} {
                lappend differences "$cell: no $name in $who"
                continue
            }
            lassign [dict get $drawn $name] drawn_model drawn_nets drawn_sizes
            dict unset drawn $name
            if {$drawn_model ne $model} {
                lappend differences "$cell: $name is $drawn_model in $who, $model in the core"
            }
            if {$drawn_nets ne $nets} {
                lappend differences "$cell: $name is on $drawn_nets in $who, $nets in the core"
            }
            dict for {key value} $sizes {
                if {![dict exists $drawn_sizes $key]} {
                    lappend differences "$cell: $name has no $key in $who"
                } elseif {[number [dict get $drawn_sizes $key]] ne [number $value]} {
                    lappend differences "$cell: $name $key [dict get $drawn_sizes $key] in $who, [number $value] in the core"
                }
            }
        }
        foreach name [dict keys $drawn] {
            lappend differences "$cell: $name of $who is not in the core"
        }
    }
    if {$differences ne {}} {
        error "dco: the core differs from $who:\n[join $differences \n]"
    }
}

# The subcircuits of a netlist as {ports devices}, each device by name as {model nets sizes}. A
# device's words up to its first NAME=VALUE are its name, nets and model, the kit's prefix taken off
# the model.
proc pespiral::dco::subcircuits {text who} {
    set cells {}
    set cell ""
    foreach {number line} [pespiral::fingers::joined [split $text \n]] {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell [dict create ports [lrange $words 2 end] devices {}]
            continue
        }
        if {$card eq ".ends"} {
            set cell ""
        }
        if {$cell eq "" || ![string match x* $card]} {
            continue
        }
        set name [lindex $words 0]
        set end [lsearch -regexp $words =]
        set positional [lrange $words 0 [expr {$end < 0 ? "end" : $end - 1}]]
        if {[llength $positional] < 3} {
            error "$who:$number: $name has no nets and model"
        }
        if {[dict exists $cells $cell devices $name]} {
            error "$who:$number: $name is in $cell twice"
        }
        set sizes {}
        foreach key {W L nf} {
            if {[regexp -nocase "(?:^|\\s)$key=(\\S+)" $line -> value]} {
                if {![string is double -strict $value]} {
                    error "$who:$number: $name has $key=$value, which is not a number"
                }
                dict set sizes $key $value
            }
        }
        dict set cells $cell devices $name [list [regsub {^sky130_fd_pr__} [lindex $positional end] ""] \
            [lrange $positional 1 end-1] $sizes]
    }
    return $cells
}
