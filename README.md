# Gulvo

Gulvo is a capless 0.9 V low-dropout regulator for the always-on islands of an accelerator chip on IHP SG13G2.
It delivers up to 5 mA from a 1.14 to 1.32 V rail into 20 to 100 pF of routing capacitance, with no external
capacitor, on about 14 uA of quiescent current. A production self-test, driven by a tester over a few pins,
loads the regulator with an on-chip sink at 0.1, 1 and 5 mA and judges VOUT with a window detector.

The pass device is an sg13_lv PMOS sized to sit in its linear region at dropout, so its gate capacitance stays
small, a 10 uA error amplifier still slews, and the output pole stays high. A cap_cmim Miller capacitor from the
gate to VOUT splits the poles.

```
            VIN (1.14..1.32 V)
             |
   +---------+----------------- gulvo_core ---------------------------------+
   |  VREF --INN--+-----------+   GATE   +-------------+                    |
   |  IB_OTA -IBN-| gulvo_ota |----------| gulvo_pass  |---+--------------- VOUT --> island
   |     +--INP---| CM-OTA    |          | PMOS + C_C  |   |                |  (0.1 to 5 mA, C_PAR)
   |     |        +-----------+          +-------------+   |                |
   |   FBIN                                   +------------+--+             |
   |     :                                    | gulvo_divider |  rhigh,     |
   |    FB <----------------------------------| TLO  FB  THI  |  36 units   |
   |                                          +--+-------+----+             |
   +---------------------------------------------|-------|------------------+
   IBIAS --> gulvo_bias --IB_OTA (always)        v       v
                 |  |---IB_CMP (WIN_EN) --> gulvo_window (2 x gulvo_comp) --FLAG_HI, FLAG_LO--+
                 |  +---IB_SNK (TEST_EN) --> gulvo_sink (VOUT -> SGND)                       |
   TCK, TRST_N, TEST_EN (pulled down) --> gulvo_seq --SINK_EN[2:0], WIN_EN, CHECK, MUX_SEL <---+
                                    TDO <--'                     gulvo_testmux --> ATB pad (VOUT or VSS)
```

FB and FBIN are separate ports of gulvo_core and gulvo_analog. They are joined at the island's top level, and the
stability bench breaks the loop there with a Tian probe.

## Results

Every figure below comes from the schematic (transistor netlists of the kit's devices, junction areas computed by
the kit's device models, estimated wire loads), made by `signoff run signoff/gulvo.toml` in `.ci/run` on a
clean clone. No block is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet. Worst over the corners tt (1.2 V, 27 C),
slow_cold (ss, 1.14 V, 0 C, resistors and capacitors wcs) and fast_hot (ff, 1.32 V, 100 C, bcs).

| row | limit | worst figure | where |
|---|---|---|---|
| quiescent current, test mode off, pins open | at most 30 uA | 14.1 uA | tt (the only corner specified) |
| VOUT at 5 mA, VIN 1.14 V, 0 and 100 C (dropout) | at least 0.88 V | 0.898 V | slow_cold, 100 C |
| VOUT over line and 0.1 to 5 mA (accuracy) | 0.864 to 0.936 V | 0.8979 to 0.9008 V | all |
| the same, 30 mismatch samples at every corner | 0.864 to 0.936 V | 0.8896 to 0.9081 V | slow_cold, 1.14 V |
| phase margin, 0.1 to 5 mA, 20 to 100 pF, Tian probe | at least 45 deg | 65.6 deg | tt, 0.1 mA, 100 pF |
| start-up, settled within 2 % from the ramp's start | at most 50 us | 9.8 us | slow_cold, 5 mA, 20 pF |
| start-up, highest VOUT | at most 0.95 V | 0.915 V | fast_hot, 0.1 mA, 100 pF |
| self-test of the whole circuit reports PASS | PASS | PASS | all |
| each sink code, measured on SGND during the self-test | within 15 % | 3.2 % | slow_cold |
| whole circuit in mission mode, VOUT at 0.1 and 5 mA | 0.864 to 0.936 V | 0.8987 to 0.9008 V | all |
| undershoot, 0.5 to 5 mA in 1 us into 100 pF (stretch) | at most 150 mV | 72 mV | fast_hot |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus |
| model agreement, flow slack and routing | | not built yet | |

In the same run, the project's own rows guard the review findings: VOUT stays within 0.861 to 0.932 V through the self-test and
within 0.897 to 0.932 V when the tester aborts it at the 5 mA code; the window thresholds referred to VOUT lie
within 0.854 to 0.861 V (low) and 0.938 to 0.948 V (high) over 30 mismatch samples at every corner; the error amplifier keeps
42.5 dB of gain with its output at 0.25 V.

Rows that are not met, and parts not built yet, are listed in signoff/pending, which CI prints. The curves below
are drawn by `make plots` from `signoff sim` runs at tt, on the schematic.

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
127 um until the gate sits at 0.25 V or more at 1.14 V, 5 mA, ss, at 0 and 100 C; the dropout bench gives 0.31 and
0.34 V there.

C_C >= 2 beta g_ma C_PAR / g_mp at 0.1 mA and 100 pF, with beta = 0.5 and g_ma and g_mp from the regulator's
operating point at 0.1 mA (miller bench, same run, schematic): g_ma = 50.6 uS and g_mp = 2.29 mS at tt give C_C >= 2.21 pF, and the
largest over the corners is 2.27 pF at fast_hot (43.7 uS, 1.93 mS). C_C is 5.5 pF (4 cap_cmim units of 30.3 um by 30.3 um, 4.95 pF at bcs), because the other phase
terms (the OTA's mirror poles near 6 MHz, the FB node) need a lower crossover, 0.5 to 0.75 MHz.

Minimum load. The same rule read the other way gives the least g_mp that keeps the pole split:
g_mp >= 2 beta g_ma C_PAR / C_C = 50.6 uS x 100 pF / 4.95 pF = 1.0 mS, which the pass device reaches near 45 uA
(g_mp / I_D about 22 /V at 0.1 mA). The minimum load is set at 0.1 mA, twice that.

## Production test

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
returns to VSS. ATB carries VOUT while the sequencer steps and VSS once it is done.

| pin | direction | function |
|---|---|---|
| TEST_EN | in, pulled down | test mode; low resets the sequencer and turns every test block off |
| TRST_N | in, pulled down | reset, asserted asynchronously, released through a synchroniser |
| TCK | in, pulled down | test clock, 1 MHz |
| TDO | out | result frame |
| ATB | analog out | VOUT, then VSS, through 2 to 5 kOhm |
| SGND | ground | return of the sink's legs, for the tester's current reading |

## Building and checking

The project needs the `signoff` command, the project's sign-off tool, besides ngspice 45, Verilator, Icarus
Verilog and the IHP SG13G2 kit under PDK_ROOT. signoff's last line is its verdict, and only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the sequencer's Verilator library and runs the whole circuit at typical: the function bench (VOUT at 0.1 and 5 mA) and the selftest bench (decoded frame, sink codes, VOUT over the test) |
| `make test` | what CI runs: builds everything, runs the project's own tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending (about 7 minutes on 8 cores) |
| `make crossings` | runs each block's short bench at the corner crossings, outside CI (doc/crossings.md) |
| `make plots` | redraws the curves in doc/ from typical-corner runs (scripts/plot_datasheet.py generates every PNG there) |

signoff/gulvo.toml includes signoff/gulvo.limits.toml, an equal copy of the locked limits. Its own rows guard the
review findings. doc/design_review.rst lists the findings with their fixes, and docs/review.md gives each one's
test and what it shows. Planted faults are patches under tests/faults/ that signoff applies to a copy.
Design failures met on the way are kept in notes/.

| folder | contents |
|---|---|
| cells/ | one subcircuit a file; gulvo_divider.spice is generated by gulvo_divider.py |
| benches/ | ngspice decks; common.inc holds the bench sources and loads, analog.inc the parent cells, whole.inc the whole circuit with its logic |
| rtl/ | the sequencer and its d_cosim wrapper |
| scripts/ | measurements: loop gain from the Tian probe, settling time, TDO decoding |
| sweeps/ | configurations for runs outside CI: the corner crossings |
| doc/ | the design review's findings |
| docs/ | the review table with each finding's status, the crossing record, datasheet curves |
| tests/ | pytest tests of the measurements, the logic's Icarus tests, cases and planted faults |
