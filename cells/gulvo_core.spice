* gulvo_core: error amplifier, pass device, divider and boost path, the drawn block
.subckt gulvo_core VIN VSS VREF IBN FB FBIN VOUT TLO THI BOOST_EN
XOTA VIN VSS VREF FBIN IBN GATE gulvo_ota
XPASS VIN GATE VOUT gulvo_pass
XDIV VOUT TLO FB THI VSS gulvo_divider
XBOOST VIN VSS VOUT FB VREF GATE IBN BOOST_EN gulvo_boost
.ends gulvo_core
