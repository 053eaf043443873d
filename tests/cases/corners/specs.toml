[[corner]]
name = "typical"
process = "tt"
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.pn"
max = -105
stretch = true
corners = ["typical", "slow"]
reason = "a reason, with a comma"
