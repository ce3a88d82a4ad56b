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

Every row judged there was met. The figures below are from the last `make crossings`, on the schematic, with no
mismatch samples (`--samples 0`). The dropout row holds VIN at 1.14 V (at 0 and 100 C) and the accuracy row
sweeps 1.14 and 1.32 V by themselves, so at the supply crossings they repeat the supplies of the specification's
corners.

| row | limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| dropout (V) | at least 0.88 | 0.8983 | 0.8985 | 0.8983 | 0.8985 |
| accuracy (V) | 0.864 to 0.936 | 0.8979 to 0.9000 | 0.8980 to 0.9008 | 0.8982 to 0.9000 | 0.8976 to 0.9008 |
| phase_margin (deg) | at least 45 | 65.4 | 66.2 | 66.1 | 66.4 |
| ota_gain_low_output (dB) | at least 40 | 54.5 | 42.3 | 53.9 | 42.5 |
| window_check, window_starved | 1, 0 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| window_response (us) | at most 2 | 0.42 | 0.42 | 0.38 | 0.46 |
| window thresholds, no mismatch (V) | 0.85 to 0.864, 0.936 to 0.95 | 0.857, 0.943 | 0.857, 0.942 | 0.857, 0.943 | 0.857, 0.942 |
| testmux_ron (kOhm) | 2 to 5 | 2.49 to 4.26 | 2.45 to 3.81 | 2.93 to 3.81 | 2.69 to 3.39 |
| testmux_leak (nA) | at most 10 | 0.0002 | 3.29 | 0.0002 | 3.81 |
| testmux_bbm (ns) | at least 0 | 5.05 | 5.30 | 6.13 | 4.94 |
| sink_codes (%) | at most 8 | 1.12 | 0.78 | 3.41 | 3.34 |

The whole-circuit benches (function, selftest, selftest_abort, startup) and the mismatch runs were not run at the
crossings.
