* gulvo_core: error amplifier, pass device, divider with its trim string, trim selector and boost path, the drawn block
* TSEL0 to TSEL15 from the trim decoder, one high at a time: TSEL8 (trim code 0) is the first release's FB position;
* FB is the trim selector's filtered output; the amplifier and the boost path's release comparator both read FBIN,
* which the level above joins to FB, so that a probe between FB and FBIN breaks both paths
.subckt gulvo_core VIN VSS VREF IBN FB FBIN VOUT TLO THI BOOST_EN
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15
XOTA VIN VSS VREF FBIN IBN GATE gulvo_ota
XPASS VIN GATE VOUT gulvo_pass
XDIV VOUT TLO THI VSS
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 gulvo_divider
XTRIM VSS VOUT
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 FB gulvo_trimsel
XBOOST VIN VSS VOUT FBIN VREF GATE IBN BOOST_EN gulvo_boost
.ends gulvo_core
