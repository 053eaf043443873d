kind = "analog"   # a comment after a value

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "gain"
min = 1.5

[[corner]]
name = "typical"   # res and cap left at nom
process = "tt"
temp = 27
