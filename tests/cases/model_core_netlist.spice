* a small extracted core: two Miller units, two main and one fine rhigh unit and a dummy, wiring around GATE and VOUT
.subckt gulvo_core VIN VSS VREF IBN FB FBIN VOUT TLO THI BOOST_EN
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15
X1 gate__a_1t0 VOUT__label3xt1 cap_cmim l=30.3u w=30.3u
X2 gate__a_1t1 VOUT cap_cmim l=30.3u w=30.3u
X3 VOUT__label3xt2 gate__a_1t2 VIN VIN sg13_lv_pmos w=2u l=0.13u
X4 net_1 VOUT__label3xt4 VSS rhigh l=12u w=2u
X5 VSS net_1 VSS rhigh l=12u w=2u
X7 net_1 net_2 VSS rhigh
+ l=6u w=1u
X8 VSS VSS VSS rhigh l=6u w=1u
Cw0 gate__a_1t0 VOUT__label3xt1 1e-15
Cw1 VOUT gate__a_1t1 2e-15
Cw2 gate__a_1t0 VIN__label6xt3 4e-15
Cw3 gate__a_1t2 VSS 8e-15
Cw4 VOUT__label3xt2 VSS 16e-15
Cw5 FB VSS 32e-15
Rw0 gate__a_1t0 gate__a_1t1 1.5
.ends gulvo_core
