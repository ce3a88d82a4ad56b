.subckt gulvo_bias VIN VSS IBIAS WIN_EN SINK_ON IB_OTA IB_CMP1 IB_CMP2 IB_SNK

* reference diode
* long channel for the copies' output resistance
XMD IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=8u

* ota copy, always on
* its gate is filtered from the shared line, which the switched copies kick by
* tens of millivolts for a few hundred nanoseconds when their drains swing
XRF IBIAS ota_gate VSS rhigh w=0.5u l=42u b=7
XCF ota_gate VSS cap_cmim w=26u l=26u
XMOTA IB_OTA ota_gate VSS VSS sg13_lv_nmos w=1u l=8u

* comparator copies, drain switched
XMCMP1 cmp1 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XSCMP1 IB_CMP1 cmp_gate cmp1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMCMP2 cmp2 IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XSCMP2 IB_CMP2 cmp_gate cmp2 VSS sg13_lv_nmos w=0.5u l=0.13u

* comparator switch ramp
* The switches' gate rises at about 0.08 V/us on a test-only current from the sink reference, so
* the comparators' tails charge over microseconds. Switched at once, the tails kicked the window
* taps through the large input pairs and pulled VOUT down by 60 mV.
XWINP win_b WIN_EN VIN VIN sg13_lv_pmos w=1u l=0.13u
XWINN win_b WIN_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRAMP ramp_up pgate VIN VIN sg13_lv_pmos w=0.5u l=20u
XRUP cmp_gate win_b ramp_up VIN sg13_lv_pmos w=0.5u l=0.13u
XRDN cmp_gate win_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCR cmp_gate VSS cap_cmim w=29u l=29u

* sink reference, x1 then x48
* one unit on the shared line keeps its switching kick small
XMSNK snk IBIAS VSS VSS sg13_lv_nmos w=1u l=8u
XSSNK pgate sink_hold snk VSS sg13_lv_nmos w=1u l=0.13u
XPD pgate pgate VIN VIN sg13_lv_pmos w=1u l=4u
* 48 rather than 50 fingers: the copies here and in the sink legs run at higher drain
* voltage than their diodes and gain 1 to 7 %, so the nominal ratio is centred
XPOUT IB_SNK pgate VIN VIN sg13_lv_pmos w=48u l=4u ng=48
XPOFF pgate sink_hold VIN VIN sg13_lv_pmos w=0.5u l=0.13u

* sink off delay
* SINK_ON falls together with the sink's leg enables. The 50 uA is held for about 18 us
* after SINK_ON falls, so the legs' gates ramp down before their mirror loses its bias.
XIONP sink_on_b SINK_ON VIN VIN sg13_lv_pmos w=1u l=0.13u
XIONN sink_on_b SINK_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XHP hold sink_on_b VIN VIN sg13_lv_pmos w=1u l=0.13u
XHN hold sink_on_b starve VSS sg13_lv_nmos w=0.5u l=0.13u
* about 100 nA, a tenth of the reference
XHS starve IBIAS VSS VSS sg13_lv_nmos w=0.5u l=40u
XCH hold VSS cap_cmim w=45u l=45u
* long channel to limit crowbar current while hold ramps
XIH1P hold_b hold VIN VIN sg13_lv_pmos w=0.5u l=1u
XIH1N hold_b hold VSS VSS sg13_lv_nmos w=0.5u l=1u
XIH2P sink_hold hold_b VIN VIN sg13_lv_pmos w=1u l=0.13u
XIH2N sink_hold hold_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends gulvo_bias
