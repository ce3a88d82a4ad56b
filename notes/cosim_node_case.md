# Sequencer pins shorted to their own bridges

## Symptom

The first seq_smoke run showed TCK stuck near 23 mV and TDO, MUX_SEL and DONE at 0.9 V within
10 ps of the start. The sequencer never left reset.

## Cause

SPICE node names are not case sensitive. In benches/seq.inc the analog port TCK and the digital
node tck at the output of its adc_bridge were one node, and the same held for every other pin, so
each pin was tied to the bridge that was meant to sense it.

## Fix

The digital nodes carry a `_logic` suffix (tck_logic, tdo_logic and so on). After the fix the
sequence runs to DONE at tt, slow_cold and fast_hot.
