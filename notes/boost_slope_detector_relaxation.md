# Boost path: slope detectors with railed switches ring at 100 pF

First cut of gulvo_boost: VOUT coupled by a 0.38 pF cap_cmim into the gate of a common-source stage on each
side, each stage's gate held by its own bias diode, its output railed onto a switch on GATE (pull-up PMOS 1 um /
0.5 um, pull-down NMOS 0.5 um / 0.5 um). On the core's schematic at tt the 5 to 0.1 mA release into 20 pF fell
from 148 to 125 mV, but into 100 pF VOUT went into a relaxation oscillation (297 mV peak, ringing past 5 us).

Cause: the pull-up drove GATE to VIN and cut the pass device off, VOUT then fell at I_LOAD / C_PAR (1 V/us at
0.1 mA, 100 pF), the pull-down detector took that fall for an undershoot and drove GATE low, and so on. A
detector that answers VOUT's slope also answers its return, and a railed switch overdrives the pass device.

Fix: the release side became a level detector referred to VREF (FB against VREF, so it also stays off during
start-up), and its pull-up was bounded (first a copy of the pass device's own current, which fades as the pass turns off,
later a 3 uA copy of the bias), so that it cannot cut the pass device off. Only the step side kept a slope detector, with its pull-down limited to about 4 uA.
