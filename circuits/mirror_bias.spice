* Mirror bias for Q1
.subckt mirror_bias iref base en_b gnd

* REFERENCE DEVICE
* Two single-emitter units against Q1's forty, ratio 20 at equal density
xqra iref bref eref gnd npn13G2 Nx=1
xqrb iref bref eref gnd npn13G2 Nx=1

* BASE-CURRENT COMPENSATION
* Qref's base current is Q1's over 20, so 20 Rfeed here matches the feed's drop
xrcomp iref bref gnd rhigh w=1u l=41.2u     ; 61 kohm
xrbal eref gnd gnd rppd w=10u l=0.5u        ; 20 ohm, 20 times Le's DC resistance

* MIRROR NODE
* Qref drives its own base through xrcomp, so this node closes a loop. The series rppd puts
* a zero near 270 MHz, which adds about 8 degrees of phase margin at fast_cold.
xcma iref cmz cap_cmim w=57.7u l=57.7u      ; 5 pF
xcmb iref cmz cap_cmim w=57.7u l=57.7u      ; 5 pF
xrcm cmz gnd gnd rppd w=10u l=2u            ; 59 ohm

* FEED
xrfeed iref base gnd rhigh w=2u l=4.2u       ; 3.05 kohm, low at the tone spacing for IIP3, high enough at 5.2 GHz for NF

* STANDBY PULL-DOWN
* Sinks the reference in standby, so Q1 and Qref see under 0.2 V of Vbe at 250 uA
xnoff iref en_b gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 ; 180 to 530 ohm
.ends mirror_bias
