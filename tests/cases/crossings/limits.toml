# INCLUDED CORNER, NOT A CASE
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
name = "vce_peak"
figure = "ramp.vce_peak_v"
max = 1.3
unit = "V"

[[spec]]
name = "power"
figure = "ramp.power_mw"
max = 12
corners = ["tt"]

[[spec]]
name = "power_mismatch"
figure = "ramp.power_mw"
max = 12
samples = 16

[[spec]]
name = "function"
figure = "tone.gain_db"
min = 11
