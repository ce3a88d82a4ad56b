# VOUT below the accuracy band when the window detector turns on

With the comparator bias already ramped over microseconds, the selftest bench still showed VOUT falling about
7 us after WIN_EN rose, to 0.8613 V at slow_cold and 0.8595 V at ss, 1.32 V, 0 C, below the accuracy band's
0.864 V (schematic).

## Cause

The input pairs of both comparators had their wells tied to TAIL. When the bias turned on, TAIL rose from about
0.45 V to 0.8 V and took the wells with it, and the gate-to-bulk capacitance of the large pairs (27.5 to 31 um by
4 um) carried that step into THI and TLO, next to FB. The loop answered by pulling VOUT down. In the selftest
bench at slow_cold, moving the wells alone to VIN raised the lowest VOUT after WIN_EN from 0.8613 to 0.8957 V,
while parking the comparator inputs alone on VREF left it at 0.8612 V.

## Fix

The input-pair wells sit on VIN. Tied there, the gates load whatever net they sit on, and in mission mode that
was the taps beside FB: phase margin at 0.1 mA and 100 pF fell from 65.6 to 64.0 deg at tt. The window therefore
enables its tap switches only while WIN_EN is high and parks both comparator inputs on VREF while it is low.
The worst phase margin at tt (0.1 mA, 100 pF) is now 70.8 deg. The comparator thresholds moved by less than 0.5 mV.

Lowest VOUT from test entry to the end of the frame, selftest bench, schematic:

| corner | wells on TAIL | wells on VIN, inputs parked |
|---|---|---|
| tt | 0.8755 V (at WIN_EN) | 0.8796 V (5 mA code) |
| slow_cold | 0.8613 V (at WIN_EN) | 0.8772 V (5 mA code) |
| fast_hot | | 0.8788 V (5 mA code) |
| ss, 1.32 V, 0 C | 0.8595 V (at WIN_EN) | 0.8824 V (5 mA code) |

The dip at WIN_EN is now about 4 mV at slow_cold, and the lowest VOUT comes from the 5 mA code. The lower
limit of the project's row selftest_vout_low was then raised from 0.85 to 0.864 V.

## Mismatch run

One run of 30 mismatch samples at the corner with the deepest dip:

    signoff sim signoff/gulvo.toml selftest --corner slow_cold --at vdd=1.32 --at temp=0 --samples 30 --seed 1 -j 8

It ran with the core extracted from its drawn layout with wire resistance and capacitance, and the other blocks as
schematics. Over the 30 samples the self-test read PASS in every one, the lowest VOUT from test entry to the end of
the frame lay between 0.8729 and 0.8853 V (sigma 2.9 mV, nominal sample 0.8803 V), and the highest between 0.9174
and 0.9279 V. The sink codes read on SGND stayed within 5.4 % of 0.1, 1 and 5 mA. Every sample stays inside the
accuracy band's 0.864 V, by 8.9 mV at the worst. An earlier run with the same seed and the core extracted without
wire resistance gave 0.8744 V at the lowest.
