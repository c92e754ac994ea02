#!/usr/bin/env bash
set -euo pipefail

freq="${1:-5.2e9}"

# TWO-PORT NETLIST
# The load stands for the next stage, so it is noiseless, as in the noise bench.
netlist="$SIGNOFF_DIR/lna_two_port.cir"
cat > "$netlist" <<EOF_NETLIST
* ovafront-lna as a two-port for its noise parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PWD/circuits/coils.spice
.include $PWD/circuits/lna.spice

vemf emf 0 dc {vdd}
rsup emf supply 1
lsup supply vdd 1n
iref vdd irefn dc 250u
rref vdd irefn 200k
cref vdd irefn 0.2p
vlogic logic 0 dc 1.2
ren logic en 1k
rgain logic gain 1k

xdut ncore emit coll vtank nout vdd irefn 0 en gain lna_core
xcoils nin npad emit coll vtank 0 lna_coils
xpad npad ncore vdd 0 lna_pad
rload nout 0 50 noisy=0
EOF_NETLIST

# FIT AT THE PIN
python3 -m ovafront noiseparams --netlist "$netlist" --freq "$freq" \
    --workdir "$SIGNOFF_DIR/points" --json "$SIGNOFF_DIR/noiseparams.json"
