# The spiral of the plan's first cut, whose figures the hand calculations of the tests use
dict set spiral shape symmetric
dict set spiral turns 3
dict set spiral outer 220
dict set spiral width 12
dict set spiral spacing 2
dict set spiral marker_length 2
dict set spiral tap_width 6
dict set spiral guard_gap 12
dict set spiral guard_width 2.4
dict set spiral guard_cut 4
