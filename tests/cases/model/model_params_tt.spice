* lna_core_va parameters at tt, written by benches/model.py from runs of the core's blocks (signoff sim signoff/lna.toml model --corner tt), kept as a test input
.param va_cdc=4.00188983e-12
.param va_cex=5.05261852e-13
.param va_rb=2.61613259
.param va_re=0.713
.param va_cpi=1.65224032e-13
.param va_cmu=7.62732925e-14
.param va_tau1=4.73312238e-13
.param va_ic0=0.00492490227
.param va_vbe0=0.792863301
.param va_gm=0.17719517
.param va_g2=3.08426405
.param va_g3=32.5591759
.param va_beta=798.494507
.param va_rfeed=9996.70109
.param va_rcomp=200020.802
.param va_rbal=19.9846917
.param va_icr0=0.000246682527
.param va_vbr0=0.79639703
.param va_nvtr=0.0312925306
.param va_betar=799.003093
.param va_cpir=7.33234e-15
.param va_cm=1.00055204e-11
.param va_rcm=58.9379384
.param va_ie20=0.00495848549
.param va_vbe20=0.796387
.param va_nvt2=0.0326924105
.param va_alpha2=0.998748511
.param va_cpi2=6.45015808e-14
.param va_cmid=3.096156e-14
.param va_rbl=19968.6891
.param va_rcb=1004.18544
.param va_ccb=6.0007841e-12
.param va_cout=1.99476958e-14
.param va_cjc2=5.10259415e-14
.param va_pc2=0.548665963
.param va_mc2=0.12
.param va_fc2=0.8
.param va_cjs2=3.80317443e-14
.param va_ps2=0.458465336
.param va_ms2=0.23
.param va_gout=0.0001993204
.param va_vcoll0=1.43278
.param va_c1=5.16335363e-13
.param va_c2=6.21383747e-13
.param va_rf=4.34714566
.param va_cf=1.01217769e-10
.param va_rn=7.67590753
.param va_gu=0.000369677771
.param va_gcor=0.000935677458
.param va_ccor=6.71313628e-13
.param va_cwbe=9.19082e-15
.param va_cwrb=4.8228e-15
.param va_cwco=1.84798e-15
.param va_cwrfin=6.93269e-15
.param va_cwbase=4.421202e-14
.param va_cwemit=2.555635e-14
.param va_cwcoll=2.366724e-14
.param va_cwrfout=1.053933e-14
.param va_cwvtank=1.9974658e-13
.param va_cwiref=3.389662e-14
.param va_cwmid=3.782315e-14
.param va_cwcb=3.435484e-14
