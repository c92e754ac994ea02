* Mode decoding from the 1.2 V pins to vdd-level switch gates
.subckt mode_control en gain en_b en_v hg lg vdd gnd

* PIN PULLS
* A floating en gives standby and a floating gain high gain. Each pull draws under 1 uA
* from the logic that drives its pin the other way. The gain pull-up is off in standby,
* so a gain pin held low there costs no supply current.
xnpd1 en vdd pull1 gnd sg13_hv_nmos w=0.3u l=10u ; 0.2 to 0.7 uA at 1.32 V
xnpd2 pull1 vdd pull2 gnd sg13_hv_nmos w=0.3u l=10u
xnpd3 pull2 vdd gnd gnd sg13_hv_nmos w=0.3u l=10u
xppu gain en_b vdd vdd sg13_hv_pmos w=0.3u l=10u   ; 0.2 to 0.7 uA at 0 V

* EN INPUT
* Ratioed, so that a 1.08 V input switches it against vdd at slow_cold and fast_hot.
* Threshold 0.50 to 0.59 V over the corners.
xni1 en_b en gnd gnd sg13_hv_nmos w=2u l=0.45u
xpi1 en_b en vdd vdd sg13_hv_pmos w=0.3u l=2u
xni2 en_v en_b gnd gnd sg13_hv_nmos w=1u l=0.45u
xpi2 en_v en_b vdd vdd sg13_hv_pmos w=2u l=0.4u

* HIGH GAIN
* hg_b is low only with en and gain both high, ratioed as the en input. In standby the
* series device is off, so a gain pin at 1.2 V draws nothing.
xnh1 hg_b en hgn gnd sg13_hv_nmos w=4u l=0.45u
xnh2 hgn gain gnd gnd sg13_hv_nmos w=4u l=0.45u
xph1 hg_b en vdd vdd sg13_hv_pmos w=0.3u l=2u
xph2 hg_b gain vdd vdd sg13_hv_pmos w=0.3u l=2u

* LOW GAIN
* lg_b is low with en high and hg_b high, that is en high and gain low
xnl1 lg_b en_v lgn gnd sg13_hv_nmos w=2u l=0.45u
xnl2 lgn hg_b gnd gnd sg13_hv_nmos w=2u l=0.45u
xpl1 lg_b en_v vdd vdd sg13_hv_pmos w=2u l=0.4u
xpl2 lg_b hg_b vdd vdd sg13_hv_pmos w=2u l=0.4u

* SWITCH DRIVERS
* Each drives a 120 um PMOS and a tie, about 0.3 pF, in a few ns
xnhd hg hg_b gnd gnd sg13_hv_nmos w=2u l=0.45u
xphd hg hg_b vdd vdd sg13_hv_pmos w=4u l=0.4u
xnld lg lg_b gnd gnd sg13_hv_nmos w=2u l=0.45u
xpld lg lg_b vdd vdd sg13_hv_pmos w=4u l=0.4u
.ends mode_control
