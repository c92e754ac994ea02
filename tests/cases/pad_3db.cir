* Matched 3 dB T pad (L = 2) between nin and nout, 50 ohm
r1 nin m 8.578643762690
r2 m 0 141.4213562373
r3 m nout 8.578643762690
* noiseless load, so that only the pad is counted
rload nout 0 50 noisy=0
