* gulvo_ota: current-mirror ota, pmos input pair, low-overdrive cascoded output pair
.subckt gulvo_ota VIN VSS INN INP IBN OUT

* tail mirror, 1 uA in, 4 uA tail
XMB IBN IBN VIN VIN sg13_lv_pmos w=2u l=2u ng=1
XMT tail IBN VIN VIN sg13_lv_pmos w=8u l=2u ng=4

* input pair: 2 uA each in weak inversion, gm about 50 uS; 24 um2 keeps sigma near 1 mV
XM1 d1 INN tail VIN sg13_lv_pmos w=24u l=1u ng=4
XM2 d2 INP tail VIN sg13_lv_pmos w=24u l=1u ng=4

* nmos diode loads, mirrored 1:1 so g_ma equals the pair's gm
XM3 d1 d1 VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XM4 d2 d2 VSS VSS sg13_lv_nmos w=8u l=4u ng=1

* output pair in weak inversion: W/L 2 at 2 uA leaves about 0.1 V across each
XM5 c5 d1 VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XM6 c6 d2 VSS VSS sg13_lv_nmos w=8u l=4u ng=1

* nmos cascodes: weak-inversion lv nmos has an early voltage near 3 V, too low for 40 dB alone
XM5C d5 casc c5 VSS sg13_lv_nmos w=8u l=1u ng=1
XM6C OUT casc c6 VSS sg13_lv_nmos w=8u l=1u ng=1

* pmos mirror to the output
XM7 d5 d5 VIN VIN sg13_lv_pmos w=16u l=4u ng=2
XM8 OUT d5 VIN VIN sg13_lv_pmos w=16u l=4u ng=2

* cascode bias: 1 uA into a narrow diode sits about 0.15 V above the output pair's gates
XMBC casc IBN VIN VIN sg13_lv_pmos w=2u l=2u ng=1
XMCD casc casc VSS VSS sg13_lv_nmos w=1u l=6u ng=1
.ends gulvo_ota
