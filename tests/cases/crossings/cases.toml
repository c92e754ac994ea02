include = "limits.toml"

[[corner]]
name = "cold"
process = "ss"
res = "bcs"
cap = "bcs"
hbt = "wcs"
vdd = 1.65
temp = -40

[[corner]]
name = "hot"
process = "ff"
res = "wcs"
cap = "wcs"
hbt = "bcs"
vdd = 1.35
temp = 85
