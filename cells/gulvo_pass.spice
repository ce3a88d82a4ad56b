* gulvo_pass: linear-region pmos pass device and miller capacitor
.subckt gulvo_pass VIN GATE VOUT

* W/L 1385: 5 mA at 0.26 V dropout with the gate at 0.25 V, ss 0 and 100 C
XMP VOUT GATE VIN VIN sg13_lv_pmos w=180u l=0.13u ng=90

* miller capacitor, top plate on GATE: 4 x 918 um2 is 5.5 pF, 4.9 pF at bcs
XC1 GATE VOUT cap_cmim w=30.3u l=30.3u
XC2 GATE VOUT cap_cmim w=30.3u l=30.3u
XC3 GATE VOUT cap_cmim w=30.3u l=30.3u
XC4 GATE VOUT cap_cmim w=30.3u l=30.3u
.ends gulvo_pass
