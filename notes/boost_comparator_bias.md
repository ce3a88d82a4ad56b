# Boost path: comparator trip points moved with the corner

Third cut, the release comparator with a 10 uA pull-up from a copy of the amplifier's bias: at tt the release into
20 pF fell to 35 mV, but into 100 pF it rang (159 mV), at slow_cold the operating point had the pull-up on at rest
(VOUT 0.954 V), and at fast_hot the step detector's pull-down conducted 0.18 uA at rest (VOUT 0.866 V).

Cause: the comparator's tail and load were copies of different lengths (10 and 20 um), whose ratio moves with the
corner, and its NMOS mirror and the step side's current sinks were 1 um / 4 um devices whose diodes sat at 61 to
95 mV at ff, 100 C, below 4 V_T, so the copies at higher drain voltage carried up to 60 % more. The fixed pull-up
overdrove the pass device at 100 pF.

Fix: every bias copy is one unit device (0.5 um / 10 um PMOS, 0.5 um / 10 um NMOS), ratios are counts of units, the
sense diode of the step side is the node itself, and the pull-up is two diode-connected fingers of the pass row
(about 1/45 of the pass current) with a 2 uA copy of the bias beside it. The switches are 0.5 um long, so that
their leakage at fast_hot moves VOUT by less than 0.2 mV.
The fingers were later taken out again, because they stalled the operating-point search on the drawn core
(notes/boost_extracted_weaker.md); the pull-up is now a 3 uA copy of the bias alone.
