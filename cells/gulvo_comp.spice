.subckt gulvo_comp VIN VSS INP INN IBN EN OUT params: inn_width=27.5u

* bias diode, 1 uA from IBN
XPbias IBN IBN VIN VIN sg13_lv_pmos w=2u l=4u ng=1
* off: bias gate to VIN, every mirror stops
XPoff IBN EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1

* tail, 1 uA
XPtail TAIL IBN VIN VIN sg13_lv_pmos w=2u l=4u ng=1

* input pair, wells on VIN, weak inversion
* Wells on TAIL swing with it when the bias turns on, and their gate-to-bulk capacitance kicked the
* window taps beside FB, so VOUT dipped to 0.861 V at slow_cold. On VIN they stay still.
* A wider INN half (inn_width) makes OUT switch before INP reaches INN, by about 39 mV times ln(inn_width/27.5u).
XPinp X INP TAIL VIN sg13_lv_pmos w=27.5u l=4u ng=11
XPinn D INN TAIL VIN sg13_lv_pmos w={inn_width} l=4u ng=11

* mirror load, low W/L and large for matching
XNdiode D D VSS VSS sg13_lv_nmos w=3u l=30u ng=1
XNmirror X D VSS VSS sg13_lv_nmos w=3u l=30u ng=1

* gain stage, 1 uA, twice the load W/L, short to keep X fast
XNgain Y X VSS VSS sg13_lv_nmos w=0.6u l=3u ng=1
XPgain Y IBN VIN VIN sg13_lv_pmos w=2u l=4u ng=1

* bias sense
* Z charges only while IBN carries current; with no bias, or EN low, the leaker and ENB hold it low.
XPsense Z IBN VIN VIN sg13_lv_pmos w=2u l=4u ng=1
XNleak Z VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNclear Z ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* enable inverter
XPen ENB EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNen ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* sense inverter
XPzb ZB Z VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNzb ZB Z VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* hold OUT low without bias
XNhold Y ZB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* output buffer, first stage long to limit crowbar current
XPbuf1 W Y VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1
XNbuf1 W Y VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XPbuf2 OUT W VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
XNbuf2 OUT W VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends gulvo_comp
