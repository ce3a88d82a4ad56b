* the Miller units' bottom plates on FB instead of VOUT
.subckt gulvo_core VIN VSS VREF IBN FB FBIN VOUT TLO THI BOOST_EN
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15
X1 gate__a_1t0 FB cap_cmim l=30.3u w=30.3u
X2 gate__a_1t1 VOUT cap_cmim l=30.3u w=30.3u
.ends gulvo_core
