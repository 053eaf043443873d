# Written by `make size` (bin/pespiral size) from signoff/dco.limits.toml, the gm/ID tables and
# the spiral model. design/sizing.md gives the reasons; run the sizing again rather than edit.

# SPIRAL
dict set spiral shape          symmetric
dict set spiral turns          3
dict set spiral outer          240      ;# um, outer edge to outer edge
dict set spiral width          14
dict set spiral spacing        2
dict set spiral marker_length  2        ;# res_generic_m5 marker along the winding
dict set spiral tap_width      6        ;# centre-tap exit on met4, carries the DC supply only
dict set spiral guard_gap      12       ;# spiral outer edge to the guard ring
dict set spiral guard_width    2.4
dict set spiral guard_cut      4
dict set spiral strap          met4     ;# met4 under the turns, via4 all along, none for none
dict set spiral shield         li1      ;# patterned li1 shield under the spiral, none for none

# PAIR, each of the two nfet_01v8_lvt
dict set pair w 140
dict set pair l 0.15
dict set pair nf 28

# TAIL: the IBIAS diode and its copy (nfet_01v8_lvt), a 1:1 pfet_01v8_lvt mirror, the unit
# diode (nfet_01v8_lvt), the tail copy of copies units, the enable switch and the filter on the
# tail copy's gate with its bypass, and the clear of the bypass's gate
dict set tail current 0.00286917        ;# A at ss_hot
dict set tail ibias 2.5e-05
dict set tail diode_w 8.0
dict set tail diode_l 2.0
dict set tail stage_fingers 2           ;# fingers of the diode's size
dict set tail pmirror_w 32.0
dict set tail pmirror_l 2.0
dict set tail unit_w 8.0
dict set tail unit_l 1.0
dict set tail copies 62                 ;# fingers of the unit's size
dict set tail enable_w 240
dict set tail enable_l 0.15
dict set tail enable_nf 40
dict set tail replica_w 3.87            ;# in the unit diode's source, always on
dict set tail filter_turns 32           ;# xhigh_po snake from NB to the tail copy's gate
dict set tail filter_segment 18         ;# um, each turn
dict set tail filter_l 581.23           ;# um, the length that Magic extracts from the snake
dict set tail bypass_w 20               ;# pfet_01v8_lvt across the filter while END is low
dict set tail bypass_l 0.35
dict set tail bypass_nf 4
dict set tail delay_turns 8             ;# xhigh_po snake from EN to END
dict set tail delay_segment 18          ;# um, each turn
dict set tail delay_l 146.11            ;# um, the length that Magic extracts from the snake
dict set tail delay_mim 16              ;# side of the MIM from END to VSS, um
dict set tail clear_w 1.0               ;# nfet_01v8 from END to VSS while EN is low
dict set tail clear_l 0.15
dict set tail inverter_n_w 0.42         ;# EN's inverter onto the clear's gate, nfet_01v8
dict set tail inverter_p_w 0.84         ;# and pfet_01v8
dict set tail inverter_l 0.15

# COARSE BANK, 31 units, 2^k of them for bit k
dict set coarse units 31
dict set coarse mim 6.05                ;# side of each MIM, um
dict set coarse switch_w 52.15
dict set coarse switch_l 0.15
dict set coarse switch_nf 9
dict set coarse pull_w 0.42
dict set coarse pull_l 1.0

# FINE BANK, 32 units, thermometer
dict set fine units 32
dict set fine mim 2                     ;# side of each MIM, um
dict set fine switch_w 8.67
dict set fine switch_l 0.15
dict set fine switch_nf 2
dict set fine pull_w 0.42
dict set fine pull_l 1.0

# FIXED CAPACITOR, two MIMs in series across P and N, the joint held at VSS
dict set fixed mim 18.385               ;# side of each MIM, um, 0 for none
dict set fixed pull_w 0.42
dict set fixed pull_l 1.0

# TANK RAILS, met4 from the spiral's P and N to the far end of the banks
dict set rails length 100               ;# um, each
dict set rails width 20
dict set rails gap 2                    ;# between the two rails
