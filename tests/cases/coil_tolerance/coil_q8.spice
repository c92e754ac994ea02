* Test input: a copy of circuits/coil_q8.spice
* Lumped coil with a Q of 8 at 5.2 GHz
.subckt coil_q8 a b l=1n
l1 a c {l}
r1 c b {2*3.14159265*5.2e9*l/8}    ; series loss, also its DC resistance
.ends coil_q8
