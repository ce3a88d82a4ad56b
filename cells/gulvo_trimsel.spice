* gulvo_trimsel: the trim selector, one fine tap of the divider joined to FB at a time, and FB's filter
* Ports: VSS VOUT FINE0..FINE15 TSEL0..TSEL15 FB.
* Switches: only NMOS halves. The taps sit near 0.45 V, where an NMOS with its gate at VIN carries (about 7 kOhm
* at 1 um, slow_cold, 1.14 V) and a PMOS with its gate at VSS is nearly off (68 kOhm at 4 um), so the cell has no
* VIN. No DC current flows through a switch: FB drives only the amplifier's and the boost path's gates. Off, a
* switch has its gate 0.45 V below its source and a few millivolts across it (benches/trimsel.sp: 7.5 pA into FB
* from all sixteen at ff, 100 C).
* Filter: a code change moves the selected tap by up to 30 mV at once (-8 to +7); on FB directly, the boost path's
* release comparator takes that for a load release and pulls GATE up, and VOUT fell to 0.841 V after +7 -> -8 at
* 0.1 mA. 0.5 MOhm from the switches to FB with 1.4 pF on FB makes FB move over about 1 us, which the loop follows.
* Most of FB's capacitance goes to VOUT, so VOUT drives FB through a capacitive divider of about one half, as the
* resistive one does: the loop sees no new pole, and the boost path still sees VOUT's fast edges.
.subckt gulvo_trimsel VSS VOUT FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 FB
XN0 tap TSEL0 FINE0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN1 tap TSEL1 FINE1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN2 tap TSEL2 FINE2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN3 tap TSEL3 FINE3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN4 tap TSEL4 FINE4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN5 tap TSEL5 FINE5 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN6 tap TSEL6 FINE6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN7 tap TSEL7 FINE7 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN8 tap TSEL8 FINE8 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN9 tap TSEL9 FINE9 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN10 tap TSEL10 FINE10 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN11 tap TSEL11 FINE11 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN12 tap TSEL12 FINE12 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN13 tap TSEL13 FINE13 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN14 tap TSEL14 FINE14 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XN15 tap TSEL15 FINE15 VSS sg13_lv_nmos w=1u l=0.13u ng=1
* 0.5 MOhm: four rhigh units of 0.5 um by 40 um, about 130 kOhm each
XRS1 tap rs1 VSS rhigh w=0.5u l=40u b=0
XRS2 rs1 rs2 VSS rhigh w=0.5u l=40u b=0
XRS3 rs2 rs3 VSS rhigh w=0.5u l=40u b=0
XRS4 rs3 FB VSS rhigh w=0.5u l=40u b=0
* 0.8 pF from VOUT to FB and 0.4 pF to VSS: with the amplifier's and the boost path's gates (about 0.2 pF) on FB,
* VOUT reaches FB through a ratio near one half at high frequency; top plates on FB. With 0.5 MOhm and the tap's own
* 0.15 MOhm, FB moves over about 0.9 us; 0.5 MOhm with 0.2 pF each way (0.4 us) still let the release trip.
XCtop FB VOUT cap_cmim w=23.1u l=23.1u
XCbot FB VSS cap_cmim w=16.3u l=16.3u
.ends gulvo_trimsel
