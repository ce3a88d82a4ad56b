# Trim: the boost path's release comparator idles near its trip point in some samples

## Symptom

The trim bench, trimming each sample at its corner's own supply (1.14 V at slow_cold), missed trim_vout at
slow_cold: five values of sample 6 at 1.32 V, the lowest 0.89375 V against 0.894 V (core's schematic, 30 samples).
Over 1.14 to 1.32 V VOUT fell by up to 4.45 mV in half of the 30 samples and by less than 0.3 mV in the other half;
with BOOST_EN low the same sample moved by 1.3 mV and sat 2.4 mV higher.

## Cause

In those samples the release comparator's output o_u idles well below VIN (0.75 V at 1.14 V, 0.90 V at 1.32 V in
sample 6, against about VIN less 0.13 V in the design), so its release switch conducts below threshold and the 3 uA
pull-up leaks into GATE. The comparator's idle margin is the ratio of its load (two bias units) to twice the
reference half's current (about 1.4 units with the input skew), about 30 %; the mismatch of its weak-inversion
diodes, output copy and load (0.5 to 1 um by 10 um) and of its input pair adds to roughly 12 % sigma, which leaves
about 2.5 sigma. The leak grows with VIN, which reads as line regulation.

## Fix taken here

The tester trims at the nominal 1.2 V and 1 mA (at the corner's process and temperature), the middle of the supply
range, so that what is left falls on both sides: trim_vout then reads 0.8951 to 0.9031 V over the three corners on the
schematic. The comparator itself is unchanged.

## Open

A larger idle margin for the release comparator (larger matched devices, or a load ratio with more room and the
skew moved to keep the trip point) needs the boost path redrawn, and is left to the next redraw of the core; the
load_release row bounds what such a change may cost.

## Later

The idle margin was widened when the core was redrawn (notes/boost_comparator_rest_loop.md); the tester still trims
at 1.2 V.
