# SPIRAL
# First cut of the plan; the sizing replaces these numbers.
dict set spiral shape symmetric
dict set spiral turns 3
dict set spiral outer 220           ;# um, outer edge to outer edge
dict set spiral width 12
dict set spiral spacing 2
dict set spiral marker_length 2     ;# res_generic_m5 marker along the winding
dict set spiral tap_width 6         ;# centre-tap exit on met4, carries the DC supply only
dict set spiral guard_gap 12        ;# spiral outer edge to the guard ring
dict set spiral guard_width 2.4
dict set spiral guard_cut 4
