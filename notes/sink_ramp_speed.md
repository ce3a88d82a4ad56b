# Sink legs slow to settle at slow_cold

The first leg ramps used 3 MOhm of rhigh with 1 pF of cap_cmim on each switch gate. At slow_cold the 5 mA
leg's current took 7.1 us from 10 to 90 % when it turned on, and its value at 15 us after the enable was
still 2 % short, so the code read 4.6 % low.

## Cause

The current turns on only when the gate passes about 0.5 to 0.8 V, which at 1.14 V of supply lies in the
slow tail of the RC step. The time constant also grows by about 40 % at slow_cold (rhigh wcs and cold,
cap_cmim wcs).

## Fix

The resistor was cut to 2.4 MOhm. The 5 mA leg now turns on in 6.6 us (10 to 90 %) and settles within 1 %
in 13.3 us at slow_cold, and turns off in 2.4 us. At fast_hot, where the ramp is fastest, the current still
takes 1.3 us each way, so the regulator loop follows it. A shorter settle would need a wider 5 mA switch,
which leaks more when hot.
