[[corner]]
name = "tt"
process = "tt"
temp = 27
res = "typical"
