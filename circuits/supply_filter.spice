* Supply filter against the neighbouring logic
.subckt supply_filter vdd vtank gnd
xrf vdd vtank gnd rppd w=46u l=0.5u          ; 4.35 ohm, under 30 mV at the slow corner; l at the SalBlock minimum

* RESERVOIR
* Thirteen units of 7.8 pF, since a cmim PCell stops at 8 pF
xcf01 vtank gnd cap_cmim w=72u l=72u
xcf02 vtank gnd cap_cmim w=72u l=72u
xcf03 vtank gnd cap_cmim w=72u l=72u
xcf04 vtank gnd cap_cmim w=72u l=72u
xcf05 vtank gnd cap_cmim w=72u l=72u
xcf06 vtank gnd cap_cmim w=72u l=72u
xcf07 vtank gnd cap_cmim w=72u l=72u
xcf08 vtank gnd cap_cmim w=72u l=72u
xcf09 vtank gnd cap_cmim w=72u l=72u
xcf10 vtank gnd cap_cmim w=72u l=72u
xcf11 vtank gnd cap_cmim w=72u l=72u
xcf12 vtank gnd cap_cmim w=72u l=72u
xcf13 vtank gnd cap_cmim w=72u l=72u
.ends supply_filter
