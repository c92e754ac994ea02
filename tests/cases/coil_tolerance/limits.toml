# Corners and rows of the coil-tolerance collector tests; test input, written by hand
[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.35
temp = 85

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
name = "nf_typical"
figure = "noise.nf_max_db"
max = 3.0
unit = "dB"
stretch = true
corners = ["tt"]

[[spec]]
name = "s21_mismatch"
figure = "sp.s21_min_db"
min = 11
unit = "dB"
samples = 16

[[spec]]
name = "vce_peak"
figure = "ramp.vce_peak_v"
max = 1.3
unit = "V"
