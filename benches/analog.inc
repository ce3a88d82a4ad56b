* gulvo_core comes from the configuration: its extracted layout, or its schematic under --schematic
.include "$ROOT/cells/gulvo_window.spice"
.include "$ROOT/cells/gulvo_analog.spice"

* regulator in mission mode: tester pins open, sequencer outputs held low as in reset; BOOST_EN as the chip ties it;
* TSEL8 on VIN, the select that the trim decoder drives with TRIM unprogrammed (code 0)
.subckt bench_mission VIN VREF IBIAS VOUT FB FBIN BOOST_EN
XANALOG VIN 0 0 VOUT VREF IBIAS atb test_en trst_n tck 0 0 0 0 0 0 flag_hi flag_lo FB FBIN BOOST_EN
+ 0 0 0 0 0 0 0 0 VIN 0 0 0 0 0 0 0 gulvo_analog
Rtesten test_en 0 1g
Rtrst trst_n 0 1g
Rtck tck 0 1g
XPAD atb bench_pad
.ends bench_mission
