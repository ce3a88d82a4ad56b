* gulvo_analog: regulator with its test blocks, the analog top
* FB and FBIN are joined outside, so that a bench can break the loop there
* TSEL0 to TSEL15: the trim decoder's selects, one high at a time
.subckt gulvo_analog VIN VSS SGND VOUT VREF IBIAS ATB TEST_EN TRST_N TCK
+ SINK_EN0 SINK_EN1 SINK_EN2 WIN_EN CHECK MUX_SEL FLAG_HI FLAG_LO FB FBIN BOOST_EN
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15

XBIAS VIN VSS IBIAS WIN_EN TEST_EN IB_OTA IB_CMP1 IB_CMP2 IB_SNK gulvo_bias
XCORE VIN VSS VREF IB_OTA FB FBIN VOUT TLO THI BOOST_EN
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 gulvo_core
XSINK VIN VSS VOUT SGND IB_SNK SINK_EN0 SINK_EN1 SINK_EN2 gulvo_sink
XWINDOW VIN VSS VREF THI TLO IB_CMP1 IB_CMP2 WIN_EN CHECK FLAG_HI FLAG_LO gulvo_window
XMUX VIN VSS VOUT MUX_SEL TEST_EN ATB gulvo_testmux

* tester pin pull-downs, under 1 uA when driven high
XPDEN TEST_EN VIN VSS VSS sg13_lv_nmos w=0.15u l=10u
XPDRST TRST_N VIN VSS VSS sg13_lv_nmos w=0.15u l=10u
XPDCK TCK VIN VSS VSS sg13_lv_nmos w=0.15u l=10u

* estimated wire loads
XWVOUT VOUT VSS cparasitic c=150f
XWVREF VREF VSS cparasitic c=30f
XWTHI THI VSS cparasitic c=20f
XWTLO TLO VSS cparasitic c=20f
XWIBOTA IB_OTA VSS cparasitic c=15f
XWIBSNK IB_SNK VSS cparasitic c=30f
XWFLAGHI FLAG_HI VSS cparasitic c=15f
XWFLAGLO FLAG_LO VSS cparasitic c=15f
XWEN0 SINK_EN0 VSS cparasitic c=20f
XWEN1 SINK_EN1 VSS cparasitic c=20f
XWEN2 SINK_EN2 VSS cparasitic c=20f
XWTESTEN TEST_EN VSS cparasitic c=30f
.ends gulvo_analog
