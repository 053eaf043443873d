[[spec]]
name = "gain"
figure = "ac.gain_db"
unit = "dB"
