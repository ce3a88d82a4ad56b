# Operating point lost with a bent rhigh under mismatch

The regulation bench's mismatch run at slow_cold and 1.32 V failed in 11 of 30 samples: the operating point
went to NaN on every node, gmin and source stepping failed, and so did the transient start. Each failing
sample converged with the OTA copy's filter resistor in gulvo_bias (1 MOhm of rhigh, W 0.5 um, drawn as
8 segments of 42 um, b = 7) replaced, and the nominal runs never failed.

Cause: the kit's rhigh model with bends (b > 0) under its mismatch section gave NaN at the operating point for
some draws. The same resistance drawn as one straight body (l = 340 um, b = 0, the same effective length)
converged in every sample tried.

Fix: XRF is a straight rhigh of 340 um. The layout may still fold it; the schematic keeps b = 0.
