[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 50
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "spur"
figure = "amp.spur_db"
min = 70
unit = "dB"
stretch = true
about = "largest spur"
