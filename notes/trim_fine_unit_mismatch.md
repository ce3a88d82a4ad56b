# Trim: the first fine units mismatched too much for the step row

## Symptom

With 24 fine units of 1 um by 6 um across the two units between THI and TLO, the trim bench (signoff sim trim,
tt, 30 samples, core's schematic) read steps of 3.43 to 4.31 mV: one sample's lowest step missed 3.5 mV.

## Cause

Two things add. The step rises from the lowest code to the highest, since VOUT goes as the inverse of the tap's
position: 3.64 to 4.10 mV with 24 plain units, which leaves only 4 % of room at the bottom of 3.5 to 4.5 mV (the 26
units of the plan step 3.40 mV at the lowest code, below the budget they were chosen for). And a step is one fine
unit's share: a 1 um by 6 um rhigh unit mismatches by 2.3 % sigma (100 copies, typical, kit's mismatch section),
against 1.4 % at 1.5 um by 9 um and 0.9 % at 2 um by 12 um.

## Fix

Fine units of 1.5 um by 9 um (the same 6 squares, so the same rhigh device tracks the main string), and the end
unit at each side of the shunt doubled by a twin in parallel, so the string reads 23 units and stays symmetric about
code 0: the steps become 3.77 to 4.27 mV, more than 3.9 sigma from both bounds. The trim bench then read 3.66 to
4.39 mV over 30 samples at tt on the schematic.
