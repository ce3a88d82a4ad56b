* gulvo_boost: fast-transient path on the pass gate, on while EN is high
.subckt gulvo_boost VIN VSS VOUT FB VREF GATE IBN EN

* enable
XPen enb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XNen enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* release comparator: FB above VREF by 15 to 18 mV (30 to 36 mV at VOUT)
* unit copies of the amplifier's 1 uA bias diode, about 60 nA each; the tail is two units, and the output
* load two units against a copy of twice the diode, so the trip point rests on the unit ratio and not on
* the bias level; the output stage runs at twice the unit to slew its drawn wiring in time
XPt1 tail_s IBN VIN VIN sg13_lv_pmos w=0.5u l=10u
XPt2 tail_s IBN VIN VIN sg13_lv_pmos w=0.5u l=10u
XPts tail enb tail_s VIN sg13_lv_pmos w=0.5u l=0.13u
* the wider FB half skews the trip by n V_T ln(5.6/3)
XPfb dfb FB tail VIN sg13_lv_pmos w=5.6u l=4u
XPrf dref VREF tail VIN sg13_lv_pmos w=3u l=4u
* long channels keep the weak-inversion diodes above 4 V_T at ff, 100 C
XNdfb dfb dfb VSS VSS sg13_lv_nmos w=0.5u l=10u
XNdrf dref dref VSS VSS sg13_lv_nmos w=0.5u l=10u
XNo o_u dref VSS VSS sg13_lv_nmos w=1u l=10u
XPl ol_s IBN VIN VIN sg13_lv_pmos w=1u l=10u
XPls o_u enb ol_s VIN sg13_lv_pmos w=0.5u l=0.13u
XPoffu o_u EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u
* At ff, 100 C the copy XNo runs 24 % above its diode (barrier lowering at 1.2 V of drain), so o_u idles
* about 130 mV below VIN and the release switch leaks into GATE, which lowers the loop's DC gain there;
* a cascode or a rail-to-rail buffer cost the release or the operating point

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
