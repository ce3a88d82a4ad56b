# Gulvo

Gulvo is a capless 0.9 V low-dropout regulator for the always-on islands of an accelerator chip on IHP SG13G2.
It delivers up to 5 mA from a 1.14 to 1.32 V rail into 20 to 100 pF of routing capacitance, with no external
capacitor, on about 14 uA of quiescent current. A production self-test, driven by a tester over a few pins,
loads the regulator with an on-chip sink at 0.1, 1 and 5 mA and judges VOUT with a window detector, and a 4-bit
output trim (TRIM[3:0]) sets each part to 0.9 V within 6 mV after the tester reads VOUT once.
doc/datasheet.md gives its pins, electrical characteristics, curves, sizing, tester procedure and known limitations.

The pass device is an sg13_lv PMOS sized to sit in its linear region at dropout, so its gate capacitance stays
small, a 10 uA error amplifier still slews, and the output pole stays high. A cap_cmim Miller capacitor from the
gate to VOUT splits the poles. A boost path (gulvo_boost, on while BOOST_EN is high) drives the gate during large
load steps: a comparator on FBIN pulls it up when VOUT rises 23 to 42 mV above its level, and a detector coupled to
VOUT pulls it down when VOUT falls fast. At rest its switches are off and the loop is the amplifier's alone; it costs 0.37 uA at tt (quiescent bench,
BOOST_EN high less low).

```
            VIN (1.14..1.32 V)
             |
   +---------+----------------- gulvo_core ---------------------------------+
   |  VREF --INN--+-----------+   GATE   +-------------+                    |
   |  IB_OTA -IBN-| gulvo_ota |----+-----| gulvo_pass  |---+--------------- VOUT --> island
   |     +--INP---| CM-OTA    |    |     | PMOS + C_C  |   |                |  (0.1 to 5 mA, C_PAR)
   |     |        +-----------+  +-+-----------+       |   |                |
   |     |          BOOST_EN --->| gulvo_boost |<------+---+ VOUT           |
   |     |            VREF ----->| comparator, |<------------+ FB           |
   |     |                       | step detect |             |              |
   |   FBIN                      +-------------+  +----------+----------+   |
   |     :                                        | gulvo_trimsel       |   |
   |    FB <--------------------------------------| 16 switches, 1 MOhm |<- TSEL[15:0]
   |                                              | and 0.6 pF on FB    |   |
   |                                              +----------+----------+   |
   |                                                         | FINE[15:0]   |
   |                                              +----------+---------+    |
   |                                              | gulvo_divider      |    |
   |                                              | 36 rhigh units,    |    |
   |                                              | 24 fine units      |    |
   |                                              | across THI - TLO   |    |
   |                                              +--+--------------+--+    |
   +-------------------------------------------------|--------------|-------+
   IBIAS --> gulvo_bias --IB_OTA (always)            v THI          v TLO
                 |  |---IB_CMP (WIN_EN) --> gulvo_window (2 x gulvo_comp) --FLAG_HI, FLAG_LO---------------+
                 |  +---IB_SNK (TEST_EN) --> gulvo_sink (VOUT -> SGND)                                     |
   TCK, TRST_N, TEST_EN (pulled down) --> gulvo_logic: gulvo_seq --SINK_EN[2:0], WIN_EN, CHECK, MUX_SEL <--+
                                    TDO <--'           gulvo_trim  TRIM[3:0] --> TSEL[15:0]
                                                       gulvo_testmux --> ATB pad (VOUT or VSS)
```

FB and FBIN are separate ports of gulvo_core and gulvo_analog. They are joined at the island's top level, and the
stability bench breaks the loop there with a Tian probe. The error amplifier and the boost path's release comparator
both read FBIN, so the probe breaks every path from FB at once.

## Results

In the column "extracted", figures from the whole `signoff run` of both configurations in signoff/, made by
`.ci/run` on a clean clone of commit 844ffdf (the run that the datasheet quotes). There the core (error amplifier,
pass device, Miller capacitor, divider with its trim string, trim selector and boost path) is simulated from its
drawn layout, extracted with wire resistance and capacitance; where a row's bench holds other blocks too (bias,
window, sink, test mux, the logic through d_cosim), those are schematics, as signoff's status "met on the
schematic" says. The benches of the boost path's own loops (boost_stability, boost_trip, boost_main_loop) probe
nodes inside the core and build it from the schematics of its blocks; their figures are schematic figures. The
column "schematic" is `signoff sim signoff/gulvo.toml BENCH --schematic` of the same benches and samples, every
block a schematic, from the first release, before the boost path and the trim: it was not run again, and rows added
since read "not run". Worst over the corners tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, resistors and capacitors wcs) and
fast_hot (ff, 1.32 V, 100 C, bcs); notes/extracted_core_figures.md gives the cause of each first-release figure that
moved by more than 1 mV between the two columns. The behavioural model (doc/model.md) takes its parameters from
block benches on the schematics and is compared with the extracted core.

| row | limit | schematic (first release) | extracted | where |
|---|---|---|---|---|
| quiescent current, test mode off, pins open | at most 30 uA | 14.1 uA | 14.4 uA | tt (the only corner specified) |
| VOUT at 5 mA, VIN 1.14 V, 0 and 100 C (dropout), core alone | at least 0.88 V | 0.8983 V | 0.8980 V | slow_cold, 100 C |
| VOUT over line and 0.1 to 5 mA (accuracy), core alone, trim code 0 | 0.864 to 0.936 V | 0.8985 to 0.9007 V | 0.8980 to 0.9005 V | all |
| the same, 30 mismatch samples at every corner | 0.864 to 0.936 V | 0.8908 to 0.9064 V | 0.8925 to 0.9054 V | all |
| phase margin, 0.1 to 5 mA, 20 to 100 pF, Tian probe, core alone | at least 45 deg | 70.4 deg | 72.4 deg | fast_hot, 0.1 mA, 100 pF |
| the core alone, its own configuration (core_phase_margin) | at least 45 deg | 70.7 deg | 72.4 deg | fast_hot, 0.1 mA, 100 pF |
| start-up, settled within 2 % from the ramp's start | at most 50 us | 9.8 us | 12.4 us | slow_cold, 5 mA, 20 pF |
| start-up, highest VOUT | at most 0.95 V | 0.916 V | 0.9005 V | fast_hot, 0.1 mA, 20 pF |
| self-test of the whole circuit reports PASS | PASS | PASS | PASS | all |
| each sink code, measured on SGND during the self-test | within 15 % | 3.2 % | 3.2 % | slow_cold |
| whole circuit in mission mode, VOUT at 0.1 and 5 mA | 0.864 to 0.936 V | 0.8986 to 0.9007 V | 0.8983 to 0.9005 V | all |
| undershoot, 0.5 to 5 mA in 1 us into 100 pF (stretch), boost on | at most 150 mV | 68 mV | 68 mV | fast_hot |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | Icarus |
| sequencer and trim decoder through the stock flow: worst setup, hold slack | at least 0 ns | | 49.72 ns, 0.117 ns | slow (setup), fast (hold); routed, OpenRCX |
| the same: detailed-route violations | 0 | | 0 | routed layout |
| model agreement, largest VOUT difference over 0.1 to 5 mA | at most 5 mV | | 0.20 mV (model against the extracted core) | tt |

Rows of the project's own, same runs:

| row | limit | schematic (first release) | extracted | where |
|---|---|---|---|---|
| dropout, phase margin, lowest accuracy figure, in the whole analog part | as above | 0.8983 V, 69.7 deg, 0.8979 V | 0.8980 V, 71.7 deg, 0.8975 V | slow_cold 100 C; fast_hot; slow_cold (schematic), fast_hot (extracted) |
| phase margin with BOOST_EN low, the locked points (phase_margin_boost_off) | at least 45 deg | not run | 73.1 deg | fast_hot, 0.1 mA, 100 pF |
| phase margin over 30 mismatch samples at 1.14 and 1.32 V, 0.1 mA, 100 pF, BOOST_EN high (phase_margin_mismatch) | at least 45 deg | not run | 75.26 deg | slow_cold, 1.32 V |
| VOUT peak to peak 150 to 200 us after a 0.1 mA kick, the same conditions, 2 samples at each supply (ring_rest) | at most 1 mV | not run | 0.0001 mV | slow_cold, 1.14 V |
| phase margin in test mode, detector check and 0.1 mA code (stability_test_mode) | at least 45 deg | not run | 69.7 deg | fast_hot, 100 pF, detector check |
| VOUT through the self-test | 0.864 to 0.95 V | 0.877 to 0.931 V | 0.877 to 0.929 V | slow_cold, fast_hot |
| VOUT after the tester aborts at the 5 mA code | 0.85 to 0.95 V | 0.893 to 0.931 V | 0.893 to 0.929 V | fast_hot |
| start-up, final VOUT | 0.864 to 0.936 V | 0.8986 to 0.9007 V | 0.8983 to 0.9005 V | all |
| 5 to 0.1 mA in 1 us into 20 and 100 pF, boost on: overshoot (load_release) | at most 100 mV | not run | 71 to 89 mV | fast_hot, 20 pF |
| 0.1 to 5 mA in 1 us into 20 and 100 pF, boost on: undershoot (load_undershoot_light) | at most 100 mV | not run | 93 to 111 mV, met at tt and slow_cold, unmet at fast_hot (signoff/pending) | fast_hot, 100 pF |
| the same two steps with BOOST_EN low, printed | | not run | overshoot 137 to 162 mV, undershoot 93 to 114 mV | fast_hot, 20 pF; fast_hot, 100 pF |
| the specification's step, 0.5 to 5 mA into 100 pF, with BOOST_EN low (load_step_boost_off, stretch) | at most 150 mV | not run | 67.5 mV | fast_hot |
| back within 0.9 V +-2 % after every boost-on step (load_ringdown) | at most 5 us | not run | 1.3 to 1.7 us | fast_hot |
| boost path's static current (boost_static) | at most 0.5 uA | not run | 0.37 uA | tt |
| VOUT while BOOST_EN toggles, 0.1 and 5 mA | 0.864 to 0.936 V | not run | 0.8959 to 0.9031 V | slow_cold, fast_hot |
| boost path's own loops, at rest and engaged (boost_stability) | at least 45 deg | not run | 180 deg at every point: loop gain below 0 dB (core's schematic) | all |
| main loop with the boost engaged, 0.1 mA (boost_main_loop) | at least 45 deg | not run | 73.4 deg (core's schematic) | fast_hot, 100 pF |
| release comparator's loop held at its trip point (boost_trip_margin, stretch) | at least 45 deg | not run | -58.4 to 73.5 deg, missed at 8 of 12 points (core's schematic) | slow_cold, 0.1 mA, 100 pF |
| window thresholds referred to VOUT, 30 samples at every corner | 0.85 to 0.864, 0.936 to 0.95 V | 0.853 to 0.861, 0.939 to 0.949 V | 0.854 to 0.862, 0.938 to 0.947 V (schematic; the divider with its trim string, no core in the bench) | all |
| trimmed VOUT over 1.14 to 1.32 V and 0.1 to 5 mA, code picked at 1.2 V and 1 mA, 30 samples at every corner (trim_vout) | 0.894 to 0.906 V | not run | 0.8968 to 0.9031 V | fast_hot |
| VOUT step between adjacent trim codes, 30 samples at every corner (trim_step) | 3.5 to 4.5 mV | not run | 3.58 to 4.41 mV; the model predicts 3.77 to 4.27 mV | all |
| trim range from code 0 to +7 and to -8 (trim_range_up, trim_range_down) | at least 24 mV each | not run | 28.5 mV up, 30.4 mV down at least | all |
| VOUT through trim code changes 0, +7, -8, +7, 0 at 0.1 and 5 mA (trim_change_low, trim_change_high) | 0.864 to 0.936 V | not run | 0.8673 to 0.9296 V, the new levels themselves | fast_hot |
| trim selector's off leakage into FB at 100 C (trimsel_leak) | at most 1 nA | not run | 0.0075 nA (schematic) | fast_hot |
| trim decoder bench: codes with a wrong or second select (trim_decoder) | 0 | | 0 | Icarus |
| error amplifier gain with its output at 0.25 V | at least 40 dB | 42.5 dB | (block bench, schematic) | fast_hot |
| LU.b: farthest N+ area from a substrate tie | at most 20 um | | 5.6 um (built GDS) | |
| wide-metal spacing violations | 0 | | 0 (built GDS) | |

The boost path (section Boost path of doc/datasheet.md) brings the release from 5 mA to the 0.1 mA minimum within
its 100 mV row: 71 to 89 mV against 137 to 162 mV with BOOST_EN low. Its step side does little on the drawn core:
the 0.1 to 5 mA undershoot is 93 to 111 mV with the boost on and 93 to 114 mV with it off; the trim selector's
capacitors from VOUT to FB brought it under the 100 mV row at tt and slow_cold, but not at fast_hot (105 and
111 mV), and the row stands in signoff/pending after three recorded attempts (notes/boost_slope_detector_relaxation.md,
notes/boost_step_detector_startup.md, notes/boost_extracted_weaker.md). At rest the release comparator's switch is
off and the loop is the amplifier's alone: with both readers of FB behind the probe, 30 mismatch samples at
slow_cold read 75.26 to 76.31 deg at 1.14 and 1.32 V, and VOUT is still 150 us after a load kick
(phase_margin_mismatch and ring_rest; doc/boost_rest.md records 100 samples and the other corners;
notes/boost_comparator_rest_loop.md the comparator's redraw). Its trip point lies 23 to 42 mV above VOUT's level, at
least 5.5 mV in every one of 30 samples at every process corner at 0 and 100 C (core's schematic, doc/boost_rest.md). Probed at its trip point, where
its gain peaks, the comparator's loop has gain above 0 dB and a margin as low as -58.4 deg; every boost-on step is
back within 0.9 V +-2 % within 1.7 us, and the stretch row boost_trip_margin prints the margin and gates nothing.

The output trim (section Output trim of doc/datasheet.md) puts every one of 30 mismatch samples at each corner
within 0.8968 to 0.9031 V over line and load once the tester has picked its code from one reading at 1.2 V, against
0.8936 to 0.9045 V at code 0 (trim bench, extracted core). Its sixteen steps are 3.58 to 4.41 mV, the model
predicting 3.77 to 4.27 mV from the divider's parameters, and a code change across the whole range while the
island draws 0.1 or 5 mA leaves VOUT at its new level with under 0.1 mV of excursion (trim_change bench).

Rows that are not met, and parts not built yet, are listed in signoff/pending, which CI prints; it holds one unmet
row, load_undershoot_light, after three recorded attempts, and, under keys of the project's own, the parts of the
second release not built yet (the rest of the boost path's second cut, the current limit, the supply-rejection
curves, the leaner and smaller core, the drawn analog part). The stretch row boost_trip_margin is unmet too;
signoff prints it as a missed stretch row in its report and refuses a pending row for it, since nothing fails
under it. The curves below are drawn by `make plots` from `signoff sim` runs at tt, with the
core extracted.

![start-up](doc/startup.png)
![load step](doc/load_step.png)
![loop gain](doc/loop_gain.png)

## Pass device and Miller capacitor

The pass device is sized by W/L = I_LOAD_MAX / (mu Cox V_DO (V_IN_MIN - V_OEA_MIN - |V_TH| - V_DO/2)) from
Man, Mok and Chan, "Design of Area-Efficient, Low-Quiescent-Current LDOs for Chip-Level Power Management",
section II. The kit figures at slow_cold come from the pass_sizing bench in the same signoff run, on the schematic (a W = 100 um, L = 0.13 um sg13_lv_pmos in its
linear region at V_SD = 0.26 V), are mu Cox = 84 uA/V2 and |V_TH| = 0.53 V. With I_LOAD_MAX = 5 mA, V_IN_MIN = 1.14 V,
V_DO = 0.26 V (VOUT at its 0.88 V limit) and V_OEA_MIN = 0.25 V from the ota bench at slow_cold, the equation gives
W/L = 976 (W = 127 um at L = 0.13 um). A device sized for saturation at the same dropout, W/L = 2 I / (mu Cox V_DO^2),
would need W/L = 1753 (W = 228 um). The schematic's width is 180 um (W/L = 1385), widened from the equation's
127 um until the gate sits at 0.25 V or more at 1.14 V, 5 mA, ss, at 0 and 100 C; the dropout bench gives 0.297 and
0.322 V there with the core extracted (0.31 and 0.34 V on the schematic of the first release), the straps' resistance taking the rest.

C_C >= 2 beta g_ma C_PAR / g_mp at 0.1 mA and 100 pF, with beta = 0.5 and g_ma and g_mp from the regulator's
operating point at 0.1 mA (miller bench, same run, on the core's schematic, since g_ma and g_mp are single devices'
gm): g_ma = 49.4 uS and g_mp = 2.29 mS at tt give C_C >= 2.16 pF, and the largest over the corners is 2.18 pF at
fast_hot (42.0 uS, 1.93 mS). C_C is 5.5 pF (4 cap_cmim units of 30.3 um by 30.3 um, 4.95 pF at bcs), because the
other phase terms (the OTA's mirror pole, 5.2 to 6.2 MHz in the model bench from the amplifier's schematic, and the FB node) need a lower crossover: 0.49 to 0.67 MHz in the
stability bench with the core extracted. The miller bench takes beta at the divider's DC ratio, 0.5; the trim
selector's capacitors raise FB's ratio near the crossover to about 0.59 (the model bench's fb_beta_hf), which scales
the rule's figure by the same factor, to about 2.6 pF at fast_hot, still under 4.95 pF (arithmetic on the two
benches' figures).

Minimum load. The same rule read the other way gives the least g_mp that keeps the pole split:
g_mp >= 2 beta g_ma C_PAR / C_C = 49.4 uS x 100 pF / 4.95 pF = 1.0 mS at tt (1.06 mS with 52.6 uS at slow_cold),
which the pass device reaches near 1.0 mS / (22 /V) = 45 uA, with g_mp / I_D = 2.29 mS / 0.1 mA from the same miller bench. The minimum load is set at 0.1 mA,
twice that.

## The drawn core

gulvo_core (error amplifier, pass device, Miller capacitor, divider with its trim string, trim selector and boost
path) is drawn by one Magic Tcl script,
layout/gulvo_core.tcl, with the kit's device generators; `make layout` runs it in batch and writes
build/layout/gulvo_core.gds. Devices are placed by coordinates and every wire is drawn by the script.

- Error amplifier: the input pair common-centroid (A B B A over B A A B) with dummies at each row end; the diode
  loads, output pair, cascodes and the mirror at the output interdigitated with dummies.
- Pass device: 90 fingers of 2 um by 0.13 um in one row, centred under the capacitor array, its gate fed from
  both ends. Its source and drain straps are 3 um of Metal2 and Metal3, 1.7 mA/um at 5 mA.
- VIN enters at the core's left edge on Metal4, runs over the error amplifier's Metal3 supply pin on a 5.7 um strap
  (3 um below the pin to its top), passes the amplifier on 4.6 um (kept 0.24 um under the boost path's a_d track)
  and turns down a 3 um Metal4 column (x = 40.0 to 43.0 um in the core's coordinates) into the pass device's source
  strap. That column is the narrowest strap that carries the pass device's 5 mA: 1.67 mA/um against the kit's
  2 mA/um (SG13G2 Process Specification, section 2.15, Maximum Current Densities). The figures are read from the
  coordinates in layout/gulvo_core.tcl, and the built GDS holds the same shapes.
- C_C: a 2 by 2 array of 30.3 um cap_cmim units, top plates on GATE, bottom plates on VOUT.
- Boost path: a cell of its own, gulvo_boost, its device rows under the capacitor array above the pass device
  and its 0.86 pF detector capacitor above the error amplifier, beside the array; IBN, its FB input (joined to the
  FBIN line at the core's left edge), VREF and BOOST_EN cross the error amplifier on Metal4, and GATE, VIN and VSS
  come from the core's routes. The release comparator's output cascode takes VOUT through Via4 from the Miller
  array's bottom plate over its row.
- Divider: 38 rhigh units in one row, the two dummies at its ends; the halves above and below the middle are
  interleaved (groups L U U L) so that both have their centroid in the row's middle.
- Trim string: its 28 fine units (24, the two doubled end ones' twins and two dummies) stand in two rows of 14
  columns around main units 18 and 19, the pair it shunts, split six, unit 19, two, unit 18, six, with the string's
  centre on the pair's centre, each twin beside its twin and the dummies at the string's ends.
- Trim selector: the sixteen switches on top of the fine string, each above its tap, feeding a Metal2 rail; the
  filter's four 0.5 um by 40 um rhigh units beside the string, and its two capacitors over the divider row, so
  that they add no area (the kit's deck has no rule against devices or lower metals under a cap_cmim). TSEL0 to
  TSEL15 are Metal4 ports on the bottom edge. The error amplifier moved up 3.05 um to clear the switches, and the
  core grew from 107.6 um to 123.9 um in width at the same 95.4 um height; the drawing's other devices are as in the
  first release.
- Substrate ties within 20 um of every N+ area (the layout_rules bench measures 5.6 um at the farthest), a tie in
  every NWell, and every port labelled on metal in the top cell, in the schematic's order.

signoff/gulvo_core.toml (kind analog, the locked limits of the core) holds it to zero DRC errors in the kit's deck,
an LVS match with netgen, and the row core_phase_margin on its extracted netlist alone, with wire resistance and
capacitance. The core's area, printed by signoff, is 11,820 um2 against the architecture's budget of 12,000 um2 (a
goal in that configuration). The drawn core below is drawn from the built GDS by scripts/plot_layout.py.

![drawn core](doc/gulvo_core_layout.png)

Area against a saturation-sized pass device. From the coordinates in layout/gulvo_core.tcl, the pass device row takes 45.9 um by 9.5 um (436 um2) and the
capacitor array 63.6 um by 63.6 um (4,045 um2). A device sized for saturation at the same dropout, W/L 1753
(114 fingers, W = 228 um), would make the row 58.1 um long (552 um2), still under the capacitor array, so the
core's bounding box would stay at 11,820 um2. Its C_C would not shrink: with that device the rule asks
2.09 pF at tt and 2.12 pF at fast_hot (miller bench on a scratch copy of the schematic with W = 228 um, at the
three corners), against 2.16 and 2.18 pF with the drawn device, since g_mp at 0.1 mA is set by the device's
weak-inversion gm/I_D rather than its width; the 5.5 pF drawn is set by the other phase terms in both cases. In
this core the saturation-sized device would add 27 % to the pass device's gate capacitance and 116 um2 of device
area, and nothing to the bounding box.

layout/rules.py measures two of the kit's rules on the built GDS with KLayout's module ("SG13G2 Layout Rules",
section 7.2.2 for LU.b, sections 5.16, 5.17 and 5.25 for the metal spacings): LU.b, the distance from any part of an N+ area outside a well to a
substrate tie, and the wide-metal spacing rules on Metal1 to Metal5 and TopMetal2. The layout_rules bench prints
the farthest LU.b distance and each rule's violation count, held by rows of the project's own to 20 um and 0.
The planted layout fault core_inputs_swapped (tests/faults/) draws the amplifier's inputs to the wrong ports and
must fail LVS.

## Production test

Before the self-test the tester trims the part (doc/datasheet.md, section Output trim): with TRIM at 0 and VIN at
1.2 V it raises TEST_EN, reads VOUT on ATB, computes the code (`python3 scripts/trim_code.py VOUT`) and programs it
into the fuses that drive TRIM[3:0].

The tester raises TEST_EN, releases TRST_N and runs TCK at 1 MHz. The sequencer checks the window detector
(CHECK swaps the taps, so both flags must read 1), then steps the sink through 0.1, 1 and 5 mA, samples both flags
after SETTLE cycles at each code, and stops at the first failing step. It then shifts a frame out on TDO, most
significant bit first, TDO changing on the rising edge of TCK.

| bit | meaning |
|---|---|
| 1 | start bit, always 1 |
| 2 | PASS |
| 3 to 5 | failing step: 0 none, 1 detector check, 2 to 4 the 0.1, 1 and 5 mA codes |

The window detector proves only that VOUT stayed in its window, not that a load was applied. The tester must also
read the current on SGND at each code while the sequencer settles, and accept PASS only when each code lies
within 15 % of 0.1, 1 and 5 mA. SGND carries the legs' current and nothing else: the sink's 50 uA reference
returns to VSS. ATB carries VOUT while the sequencer steps and VSS once it is done. The self-test is specified with
the island drawing 0.1 mA into 100 pF through the whole test, the load of the selftest bench.

| pin | direction | function |
|---|---|---|
| TEST_EN | in, pulled down | test mode; low resets the sequencer and turns every test block off |
| TRST_N | in, pulled down | reset, asserted asynchronously, released through a synchroniser |
| TCK | in, pulled down | test clock, 1 MHz |
| TDO | out | result frame |
| ATB | analog out | VOUT, then VSS, through 2 to 5 kOhm |
| SGND | ground | return of the sink's legs, for the tester's current reading |

## Building and checking

The project needs the `signoff` command, the project's sign-off tool, besides ngspice 45, Magic, Netgen, KLayout,
Verilator 5, Icarus Verilog 13, OpenROAD and Yosys on PATH. Two environment settings must be made before anything is
built or checked.

| setting | what it names |
|---|---|
| PDK_ROOT | the folder that holds ihp-sg13g2, the IHP SG13G2 kit (for example /opt/pdk) |
| FLOW_HOME | the flow folder of the OpenROAD flow scripts (ORFS), which holds platforms/ihp-sg13g2 (for example /opt/orfs/flow) |

.ci/run stops when PDK_ROOT holds no ihp-sg13g2 or FLOW_HOME holds no platforms/ihp-sg13g2, and when a tool above is
missing from PATH. It installs make, patch and rsync where they are missing, and the Python packages numpy, pytest
and klayout.

signoff's last line is its verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the Verilator libraries of the sequencer and the trim decoder and runs the whole circuit at typical: the function bench (VOUT at 0.1 and 5 mA) and the selftest bench (decoded frame, sink codes, VOUT over the test) |
| `make layout` | draws the core with Magic in batch (build/layout/gulvo_core.gds) |
| `make test` | what CI runs: builds everything, runs the project's own tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending (26.9 minutes on 8 cores in the last clean-clone run, with an empty HOME) |
| `make flow` | the logic (sequencer and trim decoder) through the stock OpenROAD flow on ihp-sg13g2 (doc/flow.md), about 70 s on 2 cores; the flow bench runs the same script |
| `make logic-gates` | the logic benches on the flow's routed netlist with the kit's cell models, outside CI |
| `make model-maps` | the model's phase margin and crossover over 0.05 to 5 mA and 10 to 150 pF at each corner (doc/model_maps.md), outside CI |
| `make crossings` | runs each block's short bench at the corner crossings, outside CI (doc/crossings.md) |
| `make plots` | redraws the curves in doc/ from typical-corner runs (scripts/plot_datasheet.py generates every PNG there) |

signoff/gulvo.toml includes signoff/gulvo.limits.toml, an equal copy of the locked limits. Its own rows guard the
review findings. doc/design_review.rst lists the findings with their failing cases, fixes, tests and what each test
shows in the last whole run. Planted faults are patches under tests/faults/ that signoff applies to a copy.
Design failures met on the way are kept in notes/.

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; gulvo_divider.spice is generated by gulvo_divider.py |
| benches/ | ngspice decks; common.inc holds the bench sources and loads, analog.inc the parent cells, whole.inc the whole circuit with its logic; trim.py is the trim's command bench |
| rtl/ | the logic top (gulvo_logic), the sequencer, the trim decoder and their d_cosim wrappers |
| model/ | the behavioural model and its command bench |
| flow/ | the stock flow's configuration, constraints and report reader for the logic top |
| scripts/ | measurements: loop gain from the Tian probe, settling time, TDO decoding, ring-down; the tester's trim computation; the command benches' ngspice runner |
| sweeps/ | configurations for runs outside CI: the corner crossings |
| layout/ | the drawn core's Magic Tcl script, the project's layout-rule measurement |
| doc/ | the datasheet, the design review with each finding's status, the crossing record, curves and the drawn core |
| notes/ | design failures met on the way, each with its cause and fix |
| tests/ | pytest tests of the measurements, the logic's Icarus tests, cases and planted faults |
