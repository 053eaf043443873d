kind = "analog"

[[spec]]
name = "gain"
min = 1.5
