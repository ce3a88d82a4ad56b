# Sink ramps too fast at fast_hot, VOUT out of the window on an abort

With the switch gates ramped by 2.4 MOhm of rhigh and 1 pF of cap_cmim, dropping TEST_EN during the 5 mA
code lifted VOUT to 0.955 V at fast_hot (0.941 V at tt), and turning the 5 mA code on pulled it down to
0.834 V at tt.

## Cause

An RC ramp is steepest where the switch starts to conduct, and its time constant follows the res and cap
corners. At fast_hot (rhigh and cap_cmim bcs) the 5 mA leg turned off in 1.4 us from 90 to 10 %, against a
regulator loop with its unity gain near 0.7 MHz on 100 pF. The first part of each turn-on, where the switch
is in weak inversion, also came when the regulator was lightly loaded and slowest.

## Fix

Each switch gate is now charged and discharged by about 0.1 uA taken from the sink's own 50 uA reference
(four reference units in series, then a 1:16 PMOS copy), into about 1.2 pF. The gate slews at a fixed
0.11 to 0.14 V/us, so the leg current grows or decays by a fixed ratio per microsecond in weak inversion and
the loop keeps up at light load. The 5 mA leg now turns on in 3.3 to 4.5 us and off in 2.9 to 4.1 us over
the three corners, and settles within 1 % in 12.6 us at slow_cold. The 50 uA hold after SINK_ON falls was
lengthened from 8 to 18 us so that the legs are off before their mirror loses its bias.
