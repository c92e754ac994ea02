* Supply filter against the neighbouring logic
.subckt supply_filter vdd vtank gnd
xrf vdd vtank gnd rppd w=46u l=0.5u          ; 4.35 ohm, under 30 mV at the slow corner; l at the SalBlock minimum

* RESERVOIR
* Fifteen units of 6.35 pF (95 pF) in a 5 by 3 rectangle, since a cmim PCell stops at 8 pF
xcf01 vtank gnd cap_cmim w=65u l=65u
xcf02 vtank gnd cap_cmim w=65u l=65u
xcf03 vtank gnd cap_cmim w=65u l=65u
xcf04 vtank gnd cap_cmim w=65u l=65u
xcf05 vtank gnd cap_cmim w=65u l=65u
xcf06 vtank gnd cap_cmim w=65u l=65u
xcf07 vtank gnd cap_cmim w=65u l=65u
xcf08 vtank gnd cap_cmim w=65u l=65u
xcf09 vtank gnd cap_cmim w=65u l=65u
xcf10 vtank gnd cap_cmim w=65u l=65u
xcf11 vtank gnd cap_cmim w=65u l=65u
xcf12 vtank gnd cap_cmim w=65u l=65u
xcf13 vtank gnd cap_cmim w=65u l=65u
xcf14 vtank gnd cap_cmim w=65u l=65u
xcf15 vtank gnd cap_cmim w=65u l=65u
.ends supply_filter
