* gulvo_trimsel: the trim selector, one fine tap of the divider joined to FB at a time
* Ports: VSS FINE0..FINE15 TSEL0..TSEL15 FB. Only NMOS halves: the taps sit near 0.45 V, where an NMOS with
* its gate at VIN carries (about 7 kOhm at 1 um, slow_cold, 1.14 V) and a PMOS with its gate at VSS is nearly off
* (68 kOhm at 4 um), so the cell has no VIN. No DC current flows through a switch: FB drives only the
* amplifier's and the boost path's gates. Off, a switch has its gate 0.45 V below its source and a few
* millivolts across it; its leakage into FB is its drain junction's, about 2 pA at ff, 100 C.
* W 1 um: 7 kOhm against the tap's own 75 kOhm adds a pole above 50 MHz on the amplifier's input.
.subckt gulvo_trimsel VSS FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 FB
XN0 FB TSEL0 FINE0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN1 FB TSEL1 FINE1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2 FB TSEL2 FINE2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN3 FB TSEL3 FINE3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN4 FB TSEL4 FINE4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN5 FB TSEL5 FINE5 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN6 FB TSEL6 FINE6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN7 FB TSEL7 FINE7 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN8 FB TSEL8 FINE8 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN9 FB TSEL9 FINE9 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN10 FB TSEL10 FINE10 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN11 FB TSEL11 FINE11 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN12 FB TSEL12 FINE12 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN13 FB TSEL13 FINE13 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN14 FB TSEL14 FINE14 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN15 FB TSEL15 FINE15 VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends gulvo_trimsel
