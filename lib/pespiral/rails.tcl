namespace eval pespiral::rails {
    # Budget of each rail until the core's layout gives its own: met4 from the spiral's pin to the
    # far end of the banks, the two rails side by side
    variable budget {length 100.0 width 20.0 gap 2.0}
}

# Rail figures from a sizes file's rails group, each a positive number of um
proc pespiral::rails::figures {group} {
    set out {}
    foreach key {length width gap} {
        if {![dict exists $group $key]} {
            error "rails: no $key in the rails figures"
        }
        set value [dict get $group $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "rails: $key must be a positive number of um, got '$value'"
        }
        dict set out $key [expr {double($value)}]
    }
    return $out
}

# Resistance of one rail at a resistor corner and temperature, with met4's skin factor at f
proc pespiral::rails::resistance {tech figures corner temp f} {
    set rsh [pespiral::loss::sheet $tech met4 $corner $temp]
    set t [pespiral::tech::layer $tech met4 thickness_um]
    set skin [pespiral::loss::skin $t [expr {$rsh * $t * 1e-6}] $f]
    return [expr {double([dict get $figures length]) / [dict get $figures width] * $rsh * $skin}]
}

# Self-inductance of one rail and the mutual between the two, in nH. The differential current runs
# out on one rail and back on the other, so each rail adds L - M to the tank.
proc pespiral::rails::inductance {tech figures} {
    dict with figures {}
    set t [pespiral::tech::layer $tech met4 thickness_um]
    set self [pespiral::inductance::bar $length $width $t]
    set d [pespiral::inductance::gmd 0.0 0.0 $width $t [expr {$width + $gap}] 0.0 $width $t]
    set mutual [pespiral::inductance::filaments 0.0 $length 0.0 $length $d]
    return [list $self $mutual]
}

# The two rails between the spiral's P and N and the core's OUTP and OUTN. R follows the kit's met4
# sheet with its corner and temperature terms at the bench, as the spiral model's own lines do.
proc pespiral::rails::subckt {tech figures name f0 source} {
    set squares [expr {double([dict get $figures length]) / [dict get $figures width]}]
    lassign [inductance $tech $figures] self mutual
    set lines [list \
        "* $name: the two tank rails, [pespiral::pimodel::number [dict get $figures length]] um of\
            [pespiral::pimodel::number [dict get $figures width]] um met4 each,\
            [pespiral::pimodel::number [dict get $figures gap]] um apart, written by pespiral rails from $source" \
        ".subckt $name P N OUTP OUTN" {*}[pespiral::pimodel::functions $f0]]
    foreach side {P N} {
        lappend lines "R$side $side A$side \{[pespiral::pimodel::line $tech met4 $squares]\}" \
            "L$side A$side OUT$side [pespiral::pimodel::number [expr {$self * 1e-9}]]"
    }
    lappend lines "KPN LP LN [format %.6f [expr {$mutual / $self}]]" ".ends $name"
    return [join $lines \n]\n
}
