# Phase margin maps of the model

`make model-maps` runs the model bench at tt, slow_cold and fast_hot, then evaluates the model's phase margin and
crossover at 31 loads from 0.05 to 5 mA (log spaced) by 15 values of C_PAR from 10 to 150 pF, with the parameters
of that corner's block runs. It writes build/model/pm_map_CORNER.csv and build/model/pm_points_CORNER.csv, and
scripts/plot_model_maps.py draws doc/model_pm_map.png from them.

![phase margin of the model](model_pm_map.png)

## Result

The margin falls with less load and more C_PAR, as the output pole g_mp / C_PAR comes down. Figures are from
the model, of a `make model-maps` run made before the boost path and the trim; it was not run again since, and the
model now carries the trim selector's FB filter (doc/model.md).

| corner | lowest over the map | lowest within 0.1 to 5 mA, 20 to 100 pF | crossover over the map |
|---|---|---|---|
| tt | 59.6 deg at 0.05 mA, 150 pF | 73.0 deg at 0.108 mA, 100 pF | 0.53 to 0.60 MHz |
| slow_cold | 62.5 deg at 0.05 mA, 150 pF | 74.4 deg at 0.108 mA, 100 pF | 0.45 to 0.57 MHz |
| fast_hot | 58.0 deg at 0.05 mA, 150 pF | 71.8 deg at 0.108 mA, 100 pF | 0.52 to 0.59 MHz |

No point of the map is below 45 deg. The grid's lowest load within the specified range is 0.108 mA, since the
loads are log spaced.

## Checked against the transistors

The map was checked at the six points of the locked phase_margin row, by the Tian probe on the drawn core
extracted, in the same bench run. Every point misses an exact match in the same direction: the model reads
1.3 to 2.0 deg high. That run was made before the core held the boost path, and it was not made again; with the
boost path drawn and on, the model bench of the whole run reads the model 1.2 to 3.7 deg high at the same points
(doc/model.md), while the model's own figures below are unchanged.

| corner | I_LOAD (mA) | C_PAR (pF) | model (deg) | Tian (deg) | model - Tian (deg) |
|---|---|---|---|---|---|
| tt | 0.1 | 20 | 79.60 | 77.89 | +1.71 |
| tt | 0.1 | 100 | 72.48 | 70.79 | +1.69 |
| tt | 1 | 20 | 81.80 | 80.11 | +1.70 |
| tt | 1 | 100 | 80.48 | 78.74 | +1.74 |
| tt | 5 | 20 | 82.81 | 81.38 | +1.43 |
| tt | 5 | 100 | 82.35 | 80.89 | +1.46 |
| slow_cold | 0.1 | 20 | 80.03 | 78.01 | +2.02 |
| slow_cold | 0.1 | 100 | 73.94 | 71.95 | +1.98 |
| slow_cold | 1 | 20 | 82.05 | 80.07 | +1.98 |
| slow_cold | 1 | 100 | 80.88 | 78.86 | +2.02 |
| slow_cold | 5 | 20 | 83.64 | 82.28 | +1.36 |
| slow_cold | 5 | 100 | 83.26 | 81.88 | +1.38 |
| fast_hot | 0.1 | 20 | 79.44 | 78.14 | +1.30 |
| fast_hot | 0.1 | 100 | 71.25 | 69.89 | +1.36 |
| fast_hot | 1 | 20 | 81.79 | 80.52 | +1.27 |
| fast_hot | 1 | 100 | 80.35 | 79.03 | +1.32 |
| fast_hot | 5 | 20 | 82.36 | 81.15 | +1.21 |
| fast_hot | 5 | 100 | 81.86 | 80.61 | +1.26 |

Points outside the specified range (below 0.1 mA, above 100 pF) were not checked against the transistors.
