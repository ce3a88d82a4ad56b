* a core drawn before the trim selects: no TSEL ports
.subckt gulvo_core VIN VSS VREF IBN FB FBIN VOUT TLO THI BOOST_EN
X1 gate__a_1t0 VOUT cap_cmim l=30.3u w=30.3u
X4 net_1 VOUT VSS rhigh l=12u w=2u
.ends gulvo_core
