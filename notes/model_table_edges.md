# Model: table edges read as measurements at fast_hot

The first fast_hot run of the model bench printed a load regulation of 0.91 Ohm at 0.1 mA against 3.6 Ohm from
the transistors' load sweep, while tt and slow_cold agreed within 0.5 Ohm. Before that, a fast_hot run had
stopped with "pass current 5.46e-05 A is outside the bench's range".

Cause: at 1.32 V, ff and 100 C the pass device carries 0.1 mA with its gate at 1.06 V, above the top of the error
amplifier's DC sweep (1.05 V, set 0.3 V below the supply), and the pass device's V_SG sweep began at 0.25 V, where
it already carries about 55 uA hot. numpy's interpolation returned the tables' edge values, so the amplifier's
input offset stopped moving with its output level and the model's gain there was infinite.

Fix: every table read by the model now fails outside its bench's range instead of clamping. The amplifier's
sweep reaches 0.12 V below its lowest supply, its small-signal runs step 0.1 V up to the same top, the pass
device's V_SG sweep starts at 0.1 V, and the Miller-rule search for the minimum load starts at 15 uA.
