* Verilog-A model of lna_core; each run writes the .param values of its corner
.model lna_core_model lna_core_model
+ cdc={va_cdc} cex={va_cex} rb={va_rb} re={va_re} cpi={va_cpi}
+ cmu={va_cmu} ic0={va_ic0} vbe0={va_vbe0} gm={va_gm} g2={va_g2}
+ g3={va_g3} beta={va_beta} tau1={va_tau1} rfeed={va_rfeed} rcomp={va_rcomp}
+ rbal={va_rbal} icr0={va_icr0} vbr0={va_vbr0} nvtr={va_nvtr} betar={va_betar}
+ cpir={va_cpir} cm={va_cm} rcm={va_rcm} ie20={va_ie20} vbe20={va_vbe20}
+ nvt2={va_nvt2} alpha2={va_alpha2} cpi2={va_cpi2} cmid={va_cmid} rbl={va_rbl}
+ rcb={va_rcb} ccb={va_ccb} cout={va_cout} cjc2={va_cjc2} pc2={va_pc2}
+ mc2={va_mc2} fc2={va_fc2} cjs2={va_cjs2} ps2={va_ps2} ms2={va_ms2}
+ gout={va_gout} vcoll0={va_vcoll0} c1={va_c1} c2={va_c2} rf={va_rf}
+ cf={va_cf} cwrfin={va_cwrfin} cwbase={va_cwbase} cwemit={va_cwemit} cwcoll={va_cwcoll}
+ cwrfout={va_cwrfout} cwvtank={va_cwvtank} cwiref={va_cwiref} cwbe={va_cwbe} cwrb={va_cwrb}
+ cwco={va_cwco} cwmid={va_cwmid} cwcb={va_cwcb} rn={va_rn} gu={va_gu}
+ gcor={va_gcor} ccor={va_ccor} vtail={va_vtail} vthen={va_vthen} spanen={va_spanen}
+ vthgain={va_vthgain} spangain={va_spangain} rpullen={va_rpullen} rpullgain={va_rpullgain} roff={va_roff}
+ rhold={va_rhold} sharelg={va_sharelg} cmidhg={va_cmidhg} cmidlg={va_cmidlg} coutlg={va_coutlg}
+ goutlg={va_goutlg} vcolllg={va_vcolllg}
.subckt lna_core_va rfin emit coll vtank rfout vdd iref gnd en gain
n1 rfin emit coll vtank rfout vdd iref gnd en gain lna_core_model
.ends lna_core_va
