include = "signoff/demo.limits.toml"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 8
unit = "mV"
samples = 30
statistic = "sigma"
about = "input offset"

[[spec]]
name = "model_gain"
figure = "model.gain_db"
min = 50
unit = "dB"
about = "gain of the model"
