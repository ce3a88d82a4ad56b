# Test mux leakage rising with channel length

To cut the off leakage of the VOUT path, its NMOS was lengthened from 0.13 to 0.25 um and then to 0.35 um.
The leakage from VOUT with EN low and the pad at 0 V rose instead, from 5.6 to 8.3 nA at fast_hot,
close to the 10 nA limit.

## Cause

The kit's lv NMOS has a strong reverse short-channel effect: its threshold falls from about 0.50 V at
0.13 um towards 0.20 V at long channels. A longer switch has a lower threshold and leaks more below it.

## Fix

The VOUT-path NMOS is back at the minimum length (W 0.5 um, L 0.13 um). Off leakage is 1.1 nA with the pad
at 0 V and 3.8 nA with the pad at VIN at fast_hot. The same holds for the sink's leg switches, which stay at
0.13 um.
