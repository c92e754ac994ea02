* lna_core_va parameters at tt, written by benches/model.py from runs of the core's blocks (signoff sim signoff/lna.toml model --corner tt --schematic), kept as a test input
.param va_cdc=4.00188983e-12
.param va_cex=4.67456432e-13
.param va_rb=2.61594673
.param va_re=0.713
.param va_cpi=1.65327066e-13
.param va_cmu=7.66648137e-14
.param va_tau1=4.76598905e-13
.param va_ic0=0.00492299568
.param va_vbe0=0.792897623
.param va_gm=0.177128059
.param va_g2=3.0832411
.param va_g3=32.5823301
.param va_beta=798.628024
.param va_rfeed=3055.00226
.param va_rcomp=61064.2274
.param va_rbal=19.9846917
.param va_icr0=0.00024689873
.param va_vbr0=0.79648668
.param va_nvtr=0.0312907805
.param va_betar=799.145564
.param va_cpir=7.33446e-15
.param va_cm=1.00055204e-11
.param va_rcm=58.9379384
.param va_ie20=0.00495532685
.param va_vbe20=0.79666133
.param va_nvt2=0.0326890524
.param va_alpha2=0.99858707
.param va_cpi2=6.45330445e-14
.param va_re2=4.99617293
.param va_re2lg=4.99617293
.param va_area2lg=0.925
.param va_cmid=3.112252e-14
.param va_rbl=19968.6891
.param va_rcb=1004.18544
.param va_ccb=6.0007841e-12
.param va_cout=1.99479841e-14
.param va_cjc2=5.10258591e-14
.param va_pc2=0.54867184
.param va_mc2=0.12
.param va_fc2=0.8
.param va_cjs2=3.80316971e-14
.param va_ps2=0.458466534
.param va_ms2=0.23
.param va_gout=0.0001993084
.param va_vcoll0=1.43305
.param va_c1=4.88881136e-13
.param va_c2=5.16335363e-13
.param va_rq=1495.2399
.param va_rf=4.34714566
.param va_cf=9.52060279e-11
.param va_rn=7.73167579
.param va_gu=0.000614662903
.param va_gcor=0.00133255366
.param va_ccor=5.85383395e-13
.param va_vtail=-0.024
.param va_sharelg=0.261616869
.param va_cmidhg=6.0966474e-14
.param va_cmidlg=6.75622834e-14
.param va_coutlg=1.59004666e-14
.param va_goutlg=0.0001967534
.param va_vcolllg=1.46271
.param va_rpullen=3048950.91
.param va_rpullgain=4238377.66
.param va_vthen=0.560380248
.param va_spanen=0.026759925
.param va_vthgain=0.548970002
.param va_spangain=0.0125937577
.param va_roff=318.043876
.param va_rhold=2470841.34
.param va_cwbe=0
.param va_cwrb=0
.param va_cwco=0
.param va_cwrfin=0
.param va_cwbase=0
.param va_cwemit=0
.param va_cwcoll=0
.param va_cwrfout=0
.param va_cwvtank=0
.param va_cwiref=0
.param va_cwmid=0
.param va_cwcb=0
