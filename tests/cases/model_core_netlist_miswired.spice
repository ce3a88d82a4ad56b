* the Miller units' bottom plates on FB instead of VOUT
.subckt gulvo_core VIN VSS VREF IBN FB FBIN VOUT TLO THI
X1 gate__a_1t0 FB cap_cmim l=30.3u w=30.3u
X2 gate__a_1t1 VOUT cap_cmim l=30.3u w=30.3u
.ends gulvo_core
