* lna_core_va parameters at tt, written by benches/model.py from runs of the core's blocks (signoff sim signoff/lna.toml model --corner tt --schematic), kept as a test input
.param va_cdc=4.00188983e-12
.param va_cex=4.67456432e-13
.param va_rb=2.6160468
.param va_re=0.713
.param va_cpi=1.65267273e-13
.param va_cmu=7.63881289e-14
.param va_tau1=4.7416795e-13
.param va_ic0=0.00492552208
.param va_vbe0=0.792880229
.param va_gm=0.177207534
.param va_g2=3.08432609
.param va_g3=32.5770121
.param va_beta=798.571411
.param va_rfeed=3055.00226
.param va_rcomp=61064.2274
.param va_rbal=19.9846917
.param va_icr0=0.000246895146
.param va_vbr0=0.79648576
.param va_nvtr=0.0312906417
.param va_betar=799.176323
.param va_cpir=7.33442e-15
.param va_cm=1.00055204e-11
.param va_rcm=58.9379384
.param va_ie20=0.00495872937
.param va_vbe20=0.797074
.param va_nvt2=0.0327060434
.param va_alpha2=0.99171373
.param va_cpi2=6.45160271e-14
.param va_cmid=3.100944e-14
.param va_rbl=19968.6891
.param va_rcb=1004.18544
.param va_ccb=6.0007841e-12
.param va_cout=1.99479817e-14
.param va_cjc2=5.10259514e-14
.param va_pc2=0.548666676
.param va_mc2=0.12
.param va_fc2=0.8
.param va_cjs2=3.80323158e-14
.param va_ps2=0.458435494
.param va_ms2=0.23
.param va_gout=0.00019928
.param va_vcoll0=1.43307
.param va_c1=4.88881136e-13
.param va_c2=5.16335363e-13
.param va_rq=1495.2399
.param va_rf=4.34714566
.param va_cf=9.52060279e-11
.param va_rn=7.68672034
.param va_gu=0.000563508023
.param va_gcor=0.00118575081
.param va_ccor=5.87759792e-13
.param va_vtail=-0.024
.param va_sharelg=0.263204376
.param va_cmidhg=6.75622834e-14
.param va_cmidlg=6.75622834e-14
.param va_coutlg=1.60180265e-14
.param va_goutlg=0.000196755
.param va_vcolllg=1.46295
.param va_rpullen=3049005.14
.param va_rpullgain=4238377.66
.param va_vthen=0.560380607
.param va_spanen=0.02674471
.param va_vthgain=0.548970737
.param va_spangain=0.0125929189
.param va_roff=318.043487
.param va_rhold=2345697.42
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
