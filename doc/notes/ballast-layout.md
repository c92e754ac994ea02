# Ballasts, ties and drivers in the layout: what failed

These are the failures that came up while the drawn core was brought onto the circuits with a ballast at every cascode unit, NMOS ties in the gain-step inverters and the switch drivers. Each was seen in `make gds`, in `signoff run signoff/lna_core.toml` or in a bench on the extracted core, and each fix is in layout/lna_core.py.

## The decoder row took hg_b and lg_b for series nodes

`make gds` stopped with "decoder row: xmode.lg_b is not shared by neighbours". With the drivers inside mode_control, hg_b and lg_b are no longer ports of the block, so they flatten to xmode.hg_b and xmode.lg_b. The row treated every drain named inside xmode as the node between two series devices and looked for it on its neighbour's source.

- Fix: a drain is a series node only when it is not one of the channel's tracks, and the tracks name xmode.hg_b and xmode.lg_b.

## The tie's gnd stub met a driver's drain stub

`make gds` stopped with "decoder stubs of hg and gnd collide at x -14.36". The NMOS half of the row grew by the two drivers, and the Metal2 stub from the row's substrate tie to the gnd track stood where the hg driver's drain now leaves.

- Fix: the gnd stub moved to x -10.0, between the last driver and the standby pull-down.

## A Metal1 notch at the column's ring

The first DRC run gave one M1.b error at (-5.484, 58.325). The ring's ptap1 strip grew by 4.2 um with the column, and the kit's PCell then starts its Metal1 0.06 um further in. That uncovered a 0.05 um gap between the ring's corner strap, which ends at TIE_TOP + 0.15, and the Metal1 link from the decoder's tie, which started at TIE_TOP + 0.2.

- Fix: the link starts at TIE_TOP + 0.15, so the two shapes touch.

## The benches could not find a unit on the extracted core

The standby bench on the extracted core failed in its post with "0 npn13G2 on coll, gq2, e2b, not 1". The three units on gq2 and the three dump units are alike to LVS, each with its own emitter net and ballast, so the match leaves those nets with Magic's names (emitter, emitter_ and so on) and the benches' twins cannot find the unit that they copy. Only xq2a's net, unique by its base on cbase, was named.

- Fix: each emitter net is labelled on its Metal2 stub (xcascode_e2a to xcascode_e3c). The extraction then names every such net and its unit, and the LVS match and the ports are unchanged.
