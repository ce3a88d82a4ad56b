* gulvo_core: error amplifier, pass device and divider, the drawn block
.subckt gulvo_core VIN VSS VREF IBN FB FBIN VOUT TLO THI
XOTA VIN VSS VREF FBIN IBN GATE gulvo_ota
XPASS VIN GATE VOUT gulvo_pass
XDIV VOUT TLO FB THI VSS gulvo_divider
.ends gulvo_core
