# The loop at rest with BOOST_EN high, over mismatch

With BOOST_EN high the boost path's release comparator reads FBIN beside the error amplifier. Where it rests near its
trip point it has gain into GATE and closes a second loop; the margin of the loop at rest and the stillness of VOUT
after a load kick show whether it does. CI judges this at slow_cold, the corner where the comparator rests nearest
its trip point, with 30 samples for the phase margin and 2 for the ring at each supply (rows phase_margin_mismatch
and ring_rest of signoff/gulvo.toml). `make boost-rest` runs the same rows with more samples and at more corners,
outside CI:

1. `signoff sim signoff/gulvo.toml stability ring --corner slow_cold --samples 100`: the stability and ring benches,
   100 fixed-seed mismatch samples at 1.14 and 1.32 V, 0.1 mA and 100 pF, core extracted.
2. `signoff sim sweeps/boost_rest.toml stability boost_trip --corner tt,slow_cold,fast_hot,slow_hot,typical_cold,typical_hot,fast_cold --samples 30`:
   the stability bench (core extracted) and the release comparator's trip bench (core's schematic) over 30 samples
   at 1.14 and 1.32 V, at each process corner at 0 and 100 C and at tt. sweeps/boost_rest.toml adds the corners
   slow_hot (ss, 100 C, wcs), typical_cold (tt, 0 C), typical_hot (tt, 100 C) and fast_cold (ff, 0 C, bcs) to the
   specification's three, and a stretch row trip_offset_rest that prints the trip offset of every sample.

Each part leaves its table in spec/table.md of its folder under build/boost_rest/. The figures below are from one
run of `make boost-rest` on the netlists, layout and benches of commit b64682f, on 8 cores: 53 minutes for the first
part and 9 for the second.

## Slow devices at 0 C, 100 samples (core extracted)

| figure | 1.14 V | 1.32 V | limit |
|---|---|---|---|
| phase margin, every reader of FB behind the probe (phase_margin_mismatch) | 75.35 to 76.49 deg | 75.16 to 76.30 deg | at least 45 deg |
| samples under 45 deg | 0 of 100 | 0 of 100 | |
| loop gain at 100 Hz | 70.09 to 70.41 dB | 71.36 to 71.64 dB | |
| crossover | 0.60 to 0.66 MHz | 0.62 to 0.68 MHz | |
| VOUT peak to peak 150 to 200 us after a 0.1 mA, 0.3 us kick (ring_rest) | 0 to 0.0001 mV | 0 to 0.0001 mV | at most 1 mV |
| VOUT's level there | 0.8905 to 0.9070 V | 0.8906 to 0.9070 V | |

Read from the 200 waves of the ring bench in this run (VOUT against time): the kick at 1 us moves VOUT by 20.4 mV up
and 25.0 mV down at most, every sample is back within 0.1 mV of its final level at 2.83 us, 1.83 us after the kick's
start (sample 54 at 1.14 V the latest), swings by at most 0.021 mV from 5 to 20 us, and comes back to its level
before the kick within 0.1 uV. Without mismatch the locked points at slow_cold read 75.94 to 86.92 deg with BOOST_EN
high and 76.01 to 87.13 deg with it low.

Before the comparator's redraw, on commit 38e078d (the comparator already on FBIN, its output copy one 1 um finger),
the stability bench over the same 100 samples read 30 under 45 deg at 1.32 V, the lowest -0.54 deg (sample 54), and
the ring bench, run for samples 54 and 81, read 6.07 and 1.24 mV peak to peak 150 to 200 us after the kick, sample
54 at 0.97 MHz with no decay (notes/boost_comparator_rest_loop.md).

## Every process corner at 0 and 100 C, 30 samples

Phase margin (core extracted), trip offset and the count of samples under 10 mV (core's schematic):

| corner | phase margin 1.14 V | phase margin 1.32 V | trip offset 1.14 V | trip offset 1.32 V | under 10 mV |
|---|---|---|---|---|---|
| tt (27 C) | 73.78 to 74.73 deg | 73.58 to 74.50 deg | 6.87 to 18.71 mV | 5.84 to 17.70 mV | 3, 4 |
| typical_cold (tt, 0 C) | 73.53 to 74.49 deg | 73.34 to 74.31 deg | 5.80 to 17.63 mV | 4.98 to 16.85 mV | 4, 5 |
| typical_hot (tt, 100 C) | 74.46 to 75.19 deg | 74.14 to 74.87 deg | 9.83 to 21.56 mV | 8.29 to 19.95 mV | 1, 2 |
| slow_cold (ss, 0 C) | 75.46 to 76.31 deg | 75.26 to 76.13 deg | 7.80 to 19.72 mV | 7.23 to 19.12 mV | 2, 3 |
| slow_hot (ss, 100 C) | 76.19 to 76.94 deg | 75.89 to 76.63 deg | 11.67 to 23.45 mV | 10.35 to 22.11 mV | 0, 0 |
| fast_cold (ff, 0 C) | 71.43 to 72.49 deg | 71.25 to 72.31 deg | 3.89 to 15.69 mV | 2.76 to 14.57 mV | 7, 13 |
| fast_hot (ff, 100 C) | 71.74 to 73.21 deg | 71.25 to 72.91 deg | 8.76 to 20.32 mV | 7.18 to 18.64 mV | 2, 2 |

No sample reads under 45 deg; the lowest margin is 71.25 deg (fast_hot, 1.32 V, sample 5). The trip offset is the
offset between the comparator's input and FBIN at which its output crosses VIN / 2, with GATE held at its
regulating level (boost_trip bench). Without mismatch it is 11.56 mV at fast_cold, the lowest, to 20.80 mV at
slow_hot (at the corner's own supply); over mismatch 48 of 420 values are under 10 mV, the lowest 2.76 mV (fast_cold,
1.32 V, sample 24), so the comparator rests off its trip point in every sample but with less than the 10 mV at FB
that signoff/pending holds for it (boost_trip_offset). The margin of the comparator's loop held at its trip point,
which the stretch row boost_trip_margin prints, reads -63.64 to 70.95 deg over these samples, as low as at the
nominal points (-58.36 deg at slow_cold).

## What this run does not cover

The ring bench runs only at slow_cold here. The release side's operating point at rest (its output's distance from
VIN, the switch's current) is not printed by any of these benches; notes/boost_comparator_rest_loop.md gives it from
DC runs of the core's schematic outside the project's benches, and signoff/pending (boost_rest_shift) its effect on
VOUT. The trip offset is measured on the core's schematic, since the extracted core has no port that offsets the
comparator alone.
