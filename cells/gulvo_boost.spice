* gulvo_boost: fast-transient path on the pass gate, on while EN is high
.subckt gulvo_boost VIN VSS VOUT FB VREF GATE IBN EN

* enable
XPen enb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XNen enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* release comparator: FB above VREF by about 17 mV (34 mV at VOUT)
* unit copies of the amplifier's 1 uA bias diode, about 50 nA each; the tail is two units and the
* output load one, so the trip point rests on the unit ratio and not on the bias level
XPt1 tail_s IBN VIN VIN sg13_lv_pmos w=0.5u l=10u
XPt2 tail_s IBN VIN VIN sg13_lv_pmos w=0.5u l=10u
XPts tail enb tail_s VIN sg13_lv_pmos w=0.5u l=0.13u
* the wider FB half skews the trip by n V_T ln(5.6/3)
XPfb dfb FB tail VIN sg13_lv_pmos w=5.6u l=4u
XPrf dref VREF tail VIN sg13_lv_pmos w=3u l=4u
* long channels keep the weak-inversion diodes above 4 V_T at ff, 100 C
XNdfb dfb dfb VSS VSS sg13_lv_nmos w=0.5u l=10u
XNdrf dref dref VSS VSS sg13_lv_nmos w=0.5u l=10u
XNo o_u dref VSS VSS sg13_lv_nmos w=0.5u l=10u
XPl ol_s IBN VIN VIN sg13_lv_pmos w=0.5u l=10u
XPls o_u enb ol_s VIN sg13_lv_pmos w=0.5u l=0.13u
XPoffu o_u EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u

* release pull-up
* Two diode-connected fingers of the pass row copy its V_SG, so the pull-up carries about 1/45 of the
* pass current and fades as the pass turns off; it cannot drive the pass below the island's load.
* The 2 uA copy of the bias finishes the last part, where the pass current is small.
XPrep su su VIN VIN sg13_lv_pmos w=4u l=0.13u ng=2
XPswu GATE o_u su VIN sg13_lv_pmos w=2u l=0.5u
XPk sk IBN VIN VIN sg13_lv_pmos w=4u l=2u
XPswk GATE o_u sk VIN sg13_lv_pmos w=0.5u l=0.5u

* step detector: VOUT falling faster than about 0.2 V/us
* the sense node is its own bias diode; the detector copies a third of its density, so
* only a coupled current of twice the bias pulls b_d up
XPb3 pu3 IBN VIN VIN sg13_lv_pmos w=0.5u l=10u
XPs3 bn enb pu3 VIN sg13_lv_pmos w=0.5u l=0.13u
XNbn bn bn VSS VSS sg13_lv_nmos w=0.5u l=10u
XCd VOUT a_d cap_cmim w=24u l=24u
XPsense a_d a_d VIN VIN sg13_lv_pmos w=3u l=2u
XNsense a_d bn VSS VSS sg13_lv_nmos w=0.5u l=10u
XPdet b_d a_d VIN VIN sg13_lv_pmos w=1u l=2u
XNdet b_d bn VSS VSS sg13_lv_nmos w=0.5u l=10u
XNoffd b_d enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* step pull-down, limited to 80 bias units, about 4 uA
XNswd GATE b_d sd VSS sg13_lv_nmos w=1u l=0.13u
XNlim sd bn VSS VSS sg13_lv_nmos w=40u l=10u

.ends gulvo_boost
