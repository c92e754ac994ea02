* lna_core_va parameters at tt, written by benches/model.py from runs of the core's blocks (signoff sim signoff/lna.toml model --corner tt --schematic), kept as a test input
.param va_cdc=4.00188983e-12
.param va_cex=3.67534674e-13
.param va_rb=2.61760645
.param va_re=0.713
.param va_cpi=1.64391546e-13
.param va_cmu=7.66435114e-14
.param va_tau1=4.84112939e-13
.param va_ic0=0.00483735338
.param va_vbe0=0.792428555
.param va_gm=0.17418389
.param va_g2=3.03664773
.param va_g3=32.1780982
.param va_beta=798.688078
.param va_rfeed=3055.00226
.param va_rcomp=61064.2274
.param va_rbal=19.9846917
.param va_icr0=0.00024700698
.param va_vbr0=0.79649953
.param va_nvtr=0.0312926521
.param va_betar=798.35338
.param va_cpir=7.33526e-15
.param va_cm=1.00055204e-11
.param va_rcm=58.9379384
.param va_ie20=0.00486976071
.param va_vbe20=0.796127833
.param va_nvt2=0.0325849081
.param va_alpha2=0.998582365
.param va_cpi2=6.53697098e-14
.param va_re2=4.99617293
.param va_re2lg=4.99617293
.param va_area2lg=0.925
.param va_cmid=3.111744e-14
.param va_rbl=19968.6891
.param va_rcb=1004.18544
.param va_ccb=6.0007841e-12
.param va_cout=1.99491837e-14
.param va_cjc2=5.10236354e-14
.param va_pc2=0.548835856
.param va_mc2=0.12
.param va_fc2=0.8
.param va_cjs2=3.80304408e-14
.param va_ps2=0.458497771
.param va_ms2=0.23
.param va_gout=0.0001992516
.param va_vcoll0=1.43421
.param va_c1=4.88881136e-13
.param va_c2=5.16335363e-13
.param va_rq=1495.2399
.param va_rf=4.34714566
.param va_cf=9.52060279e-11
.param va_rn=7.75519002
.param va_gu=0.000597023277
.param va_gcor=0.00118167192
.param va_ccor=4.88873945e-13
.param va_vtail=-0.024
.param va_sharelg=0.261695937
.param va_cmidhg=6.0966474e-14
.param va_cmidlg=6.75622834e-14
.param va_coutlg=1.59064734e-14
.param va_goutlg=0.0001967273
.param va_vcolllg=1.46335
.param va_rpullen=3048950.91
.param va_rpullgain=4238377.66
.param va_vthen=0.560380248
.param va_spanen=0.026759925
.param va_vthgain=0.548970002
.param va_spangain=0.0125937577
.param va_roff=318.044654
.param va_rhold=2457469.38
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
