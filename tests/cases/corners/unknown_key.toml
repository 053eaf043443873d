[[corner]]
name = "tt"
process = "tt"
temp = 27
humidity = 40
