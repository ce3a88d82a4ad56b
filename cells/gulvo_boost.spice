* gulvo_boost: fast-transient path on the pass gate, on while EN is high
.subckt gulvo_boost VIN VSS VOUT FB VREF GATE IBN EN

* enable
XPen enb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XNen enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* release comparator: FB above VREF by about 11 to 18 mV at rest (twice that at VOUT)
* unit copies of the amplifier's 1 uA bias diode, about 60 nA each; the tail and the output load are one finger
* of two units' width each, and the output copy is two fingers of the diode's width, so that the trip point rests
* on ratios of equal fingers and not on the bias level; the output stage runs at twice the unit to slew its drawn
* wiring in time
XPt tail_s IBN VIN VIN sg13_lv_pmos w=1u l=10u
XPts tail enb tail_s VIN sg13_lv_pmos w=0.5u l=0.13u
* the wider FB half skews the trip by n V_T ln(5.6/3)
XPfb dfb FB tail VIN sg13_lv_pmos w=5.6u l=4u
XPrf dref VREF tail VIN sg13_lv_pmos w=3u l=4u
* long channels keep the weak-inversion diodes above 4 V_T at ff, 100 C
XNdfb dfb dfb VSS VSS sg13_lv_nmos w=0.5u l=10u
XNdrf dref dref VSS VSS sg13_lv_nmos w=0.5u l=10u
* A single 1 um copy of the diode, its drain near VIN, ran 8 to 33 % above twice the diode's current (the narrow
* width effect and barrier lowering, most at ss, 0 C, 1.32 V): the comparator idled at its trip point and closed
* a second loop on GATE. The copy is two diode-width fingers under a cascode whose gate is VOUT, which holds their
* drains near 0.6 V instead of VIN. With VOUT low the cascode is off and so is the pull-up.
XNo1 o_c dref VSS VSS sg13_lv_nmos w=0.5u l=10u
XNo2 o_c dref VSS VSS sg13_lv_nmos w=0.5u l=10u
XNoc o_u VOUT o_c VSS sg13_lv_nmos w=1u l=1u
XPl ol_s IBN VIN VIN sg13_lv_pmos w=1u l=10u
XPls o_u enb ol_s VIN sg13_lv_pmos w=0.5u l=0.13u
XPoffu o_u EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u

* release pull-up, a 3 uA copy of the bias
* It stays below the amplifier's 4 uA tail: a pull-up that can overpower the amplifier, as two
* diode-connected fingers of the pass row could at high load, left the operating-point search stuck with
* the pass device off in the whole analog part.
XPk sk IBN VIN VIN sg13_lv_pmos w=6u l=2u
XPswk GATE o_u sk VIN sg13_lv_pmos w=1u l=0.5u

* step detector: VOUT falling faster than about 0.2 V/us
* the sense node is its own bias diode; the detector copies a third of its density, so
* only a coupled current of twice the bias pulls b_d up
* The diode hangs from VIN, so a supply ramp trips it as well; the pull-down is therefore limited to
* about the amplifier's own 4 uA, which the start-up ramp at 5 mA showed it must not exceed.
XPb3 pu3 IBN VIN VIN sg13_lv_pmos w=0.5u l=10u
XPs3 bn enb pu3 VIN sg13_lv_pmos w=0.5u l=0.13u
XNbn bn bn VSS VSS sg13_lv_nmos w=0.5u l=10u
XCd VOUT a_d cap_cmim w=24u l=24u
XPsense a_d a_d VIN VIN sg13_lv_pmos w=3u l=2u
XNsense a_d bn VSS VSS sg13_lv_nmos w=0.5u l=10u
XPdet b_d a_d VIN VIN sg13_lv_pmos w=1u l=2u
XNdet b_d bn VSS VSS sg13_lv_nmos w=0.5u l=10u
XNoffd b_d enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* step pull-down, limited by 32 bias units: 4.2 uA at tt, 3.3 to 5.0 uA over the corners
XNswd GATE b_d sd VSS sg13_lv_nmos w=1u l=0.13u
XNlim sd bn VSS VSS sg13_lv_nmos w=16u l=10u

.ends gulvo_boost
