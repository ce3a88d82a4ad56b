# Corner crossings

The specification's three corners put slow devices with a low supply and cold, and fast devices with a high supply
and hot. The crossings below pair them the other way, and pair each device corner with the opposite corner of the
rhigh resistors and cap_cmim capacitors. `make crossings` runs the short bench of each block once at these corners
(sweeps/crossings.toml adds them to signoff/gulvo.toml); CI does not run them.

| corner | devices | VIN | temperature | resistors, capacitors |
|---|---|---|---|---|
| slow_cold_high | ss | 1.32 V | 0 C | wcs |
| fast_hot_low | ff | 1.14 V | 100 C | bcs |
| slow_passives_fast | ss | 1.14 V | 0 C | bcs |
| fast_passives_slow | ff | 1.32 V | 100 C | wcs |

Every row judged there was met. The figures below are from the last `make crossings`, with no mismatch samples
(`--samples 0`), run on the first release's core, before the boost path and the trim were drawn into it; they were not run
again with either. The error amplifier, pass device, Miller capacitor and divider are simulated from the drawn core,
extracted with wire resistance and capacitance, in the dropout, accuracy and phase_margin rows, whose benches hold
the core alone with its neighbours in mission mode; the window, test mux and sink benches and the
error amplifier's gain bench are schematics. The dropout row holds VIN at 1.14 V (at 0 and 100 C) and the accuracy
row sweeps 1.14 and 1.32 V by themselves, so at the supply crossings they repeat the supplies of the specification's
corners.

| row | limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| dropout (V) | at least 0.88 | 0.8965 | 0.8968 | 0.8965 | 0.8968 |
| accuracy (V) | 0.864 to 0.936 | 0.8969 to 0.8999 | 0.8968 to 0.9006 | 0.8969 to 0.8999 | 0.8968 to 0.9006 |
| phase_margin (deg) | at least 45 | 71.7 | 70.2 | 70.5 | 71.9 |
| ota_gain_low_output (dB) | at least 40 | 54.5 | 42.3 | 53.9 | 42.5 |
| window_check, window_starved | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| window_response (us) | at most 2 | 0.44 | 0.43 | 0.39 | 0.47 |
| window thresholds, no mismatch (V) | 0.85 to 0.864, 0.936 to 0.95 | 0.857, 0.944 | 0.857, 0.942 | 0.857, 0.943 | 0.857, 0.942 |
| testmux_ron (kOhm) | 2 to 5 | 2.49 to 4.26 | 2.45 to 3.81 | 2.93 to 3.81 | 2.69 to 3.39 |
| testmux_leak (nA) | at most 10 | 0.0002 | 3.29 | 0.0002 | 3.81 |
| testmux_bbm (ns) | at least 0 | 5.05 | 5.30 | 6.13 | 4.94 |
| sink_codes (%) | at most 8 | 1.12 | 0.78 | 3.41 | 3.34 |

The earlier record, with every block a schematic, gave a phase margin of 65.4 to 66.4 deg at these corners, before
the window's inputs were parked on VREF in mission mode, and a dropout of 0.8983 to 0.8985 V, before the core's
straps were extracted; the other rows moved by less than 0.05 us, 0.01 kOhm or 0.1 % of their figures.

The whole-circuit benches (function, selftest, selftest_abort, startup) and the mismatch runs were not run at the
crossings.
