* a small extracted core with the trim selector's filter: two Miller units, the boost path's sensing capacitor from
* VOUT, the filter's two capacitors with their top plates on FB (one to VOUT, one to VSS), its two rhigh units from
* the switches' node to FB, the divider's units and wiring
.subckt gulvo_core VIN VSS VREF IBN FB FBIN VOUT TLO THI BOOST_EN
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15
X1 gate__a_1t0 VOUT__label3xt1 cap_cmim l=30.3u w=30.3u
X2 gate__a_1t1 VOUT cap_cmim l=30.3u w=30.3u
X3 VOUT__label3xt2 gate__a_1t2 VIN VIN sg13_lv_pmos w=2u l=0.13u
X4 net_1 VOUT__label3xt4 VSS rhigh l=12u w=2u
X5 VSS net_1 VSS rhigh l=12u w=2u
X6 VOUT__label3xt5 xboost_a_d__a_9_9t0 cap_cmim l=24u w=24u
X9 FB__t1 VOUT cap_cmim l=16.3u w=16.3u
X10 FB VSS cap_cmim l=11.5u w=11.5u
X11 net_1 tap VSS rhigh l=40u w=0.5u
X12 tap FB VSS rhigh l=40e-6 w=500n
Cw0 gate__a_1t0 VOUT__label3xt1 1e-15
Cw1 VOUT gate__a_1t1 2e-15
Cw2 gate__a_1t0 VIN__label6xt3 4e-15
Cw3 gate__a_1t2 VSS 8e-15
Cw4 VOUT__label3xt2 VSS 16e-15
Cw5 FB VSS 32e-15
Cw6 FB__t1 VOUT 64e-15
Rw0 gate__a_1t0 gate__a_1t1 1.5
.ends gulvo_core
