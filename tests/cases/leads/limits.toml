# Corner and rows of the lead-resistance collector tests; test input, written by hand
[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 11
unit = "dB"

[[spec]]
name = "s22"
figure = "sp.s22_max_db"
max = -10
unit = "dB"
stretch = true

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 4.0
unit = "dB"

[[spec]]
name = "power"
figure = "ramp.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "filter_drop"
figure = "ramp.filter_drop_mv"
max = 60
unit = "mV"

[[spec]]
name = "s21_mismatch"
figure = "sp.s21_min_db"
min = 11
unit = "dB"
samples = 16

[[spec]]
name = "function"
figure = "tone.gain_db"
min = 11
unit = "dB"
