* gulvo_pass: linear-region pmos pass device and miller capacitor
.subckt gulvo_pass VIN GATE VOUT

* W/L 1385: the linear-region equation asks 976 at slow_cold (pass_sizing bench), a saturation-sized
* device 1753; widened until the gate sits at 0.25 V or more at 1.14 V, 5 mA, ss, 0 and 100 C
XMP VOUT GATE VIN VIN sg13_lv_pmos w=180u l=0.13u ng=90

* miller capacitor, top plate on GATE: 4 x 918 um2 is 5.5 pF, 4.95 pF at bcs
* the rule 2 beta g_ma C_PAR / g_mp at 0.1 mA, 100 pF asks 2.16 pF (49.4 uS, 2.29 mS at tt), 2.18 pF at
* fast_hot; the rest is margin for the mirror poles and the FB node
XC1 GATE VOUT cap_cmim w=30.3u l=30.3u
XC2 GATE VOUT cap_cmim w=30.3u l=30.3u
XC3 GATE VOUT cap_cmim w=30.3u l=30.3u
XC4 GATE VOUT cap_cmim w=30.3u l=30.3u
.ends gulvo_pass
