# Gulvo datasheet

Gulvo is a capless 0.9 V low-dropout regulator for the always-on islands of an accelerator chip on IHP SG13G2. It
delivers up to 5 mA from a 1.14 to 1.32 V rail into 20 to 100 pF of routing capacitance, with no external capacitor,
on 14 uA of quiescent current. A production self-test, driven by a tester over four pins, loads the regulator with an
on-chip sink at 0.1, 1 and 5 mA, judges VOUT with a window detector and shifts the verdict out on TDO.

Its pass device is an sg13_lv PMOS sized to sit in its linear region at dropout, which keeps its gate capacitance
small, and a cap_cmim Miller capacitor from its gate to VOUT splits the poles. A boost path, on while BOOST_EN is
high, drives the gate during large load steps, and a 4-bit trim (TRIM[3:0]) moves the divider's tap in steps of
about 4 mV. The error amplifier, pass device, Miller capacitor, divider with its trim string, trim selector and
boost path (gulvo_core) are drawn in Magic and checked with the kit's DRC deck and netgen; every figure of the core below
comes from its extracted layout unless it says otherwise.

Sources of the figures. Each figure names its run and its source:

- **extracted**: the drawn core, extracted with wire resistance and capacitance, in `signoff run
  signoff/gulvo.toml` and `signoff run signoff/gulvo_core.toml` as run by `.ci/run` on a clean clone of commit
  844ffdf (26.9 minutes on 8 cores, with an empty HOME; its netlists, layout and benches are those of b64682f). Where the bench holds other blocks too (bias,
  window, sink, test mux, the sequencer through d_cosim), those are schematics.
- **core's schematic**: the same run's benches of the boost path's own loops (boost_stability, boost_trip,
  boost_main_loop), which probe nodes inside the core and so build it from the schematics of its blocks.
- **schematic**: `signoff sim ... --schematic`, or a block bench that includes a schematic itself.
- **model**: model/gulvo.py, with its parameters from block benches at the same corner (model bench; doc/model.md).

Corners: tt (tt devices, 1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, resistors and capacitors wcs), fast_hot (ff,
1.32 V, 100 C, bcs). The mismatch runs draw 30 fixed-seed samples at each corner.

## Block diagram

```
            VIN (1.14..1.32 V)
             |
   +---------+----------------- gulvo_core (drawn) -------------------------+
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

FB and FBIN are joined at the island's top level. The error amplifier and the boost path's release comparator both
read FBIN, so the stability benches' Tian probe between FB and FBIN breaks every path from FB at once.

## Pins and modes

| pin | direction | function |
|---|---|---|
| VIN | supply | 1.14 to 1.32 V |
| VSS | ground | |
| VOUT | out | 0.9 V to the island, 0.1 to 5 mA, 20 to 100 pF of C_PAR, no external capacitor |
| VREF | in | 0.45 V reference (the benches feed it through 10 kOhm) |
| IBIAS | in | 1 uA bias current |
| TEST_EN | in, pulled down | test mode; low resets the sequencer and turns every test block off |
| TRST_N | in, pulled down | reset, asserted asynchronously, released through a two-flop synchroniser |
| TCK | in, pulled down | test clock, 1 MHz |
| TDO | out | result frame |
| ATB | analog out | VOUT, then VSS, through 2 to 5 kOhm |
| SGND | ground | return of the sink's legs only, for the tester's current reading |
| BOOST_EN | in | boost path on when high; the chip ties it high for normal use; low leaves the first release's loop alone |
| TRIM[3:0] | in (logic) | output trim code, two's complement, -8 to +7; 0 (unprogrammed fuses) is the untrimmed output; the logic (gulvo_trim) decodes it into TSEL[15:0], one select high, which gulvo_analog takes |

Mission mode (TEST_EN low, or the pins left open): the regulator runs alone; the sink, window detector and test mux
are off and draw no current. Test mode (TEST_EN high): the sequencer runs the self-test below.

## Electrical characteristics

Minimum, typical (tt) and maximum over tt, slow_cold and fast_hot, and over the mismatch run where named.
"Limit" is the specification's unless the row is marked (own), a row that the project added.

| parameter | conditions | min | typ | max | limit | source, run |
|---|---|---|---|---|---|---|
| quiescent current | tt only, test mode off, pins open, divider and the 1 uA bias included, BOOST_EN high | | 14.4 uA | | at most 30 uA | extracted (whole analog part), quiescent bench |
| the boost path's share (own) | the same, BOOST_EN high less low | | 0.37 uA | | at most 0.5 uA | extracted (whole analog part), quiescent bench |
| VOUT at 5 mA (dropout) | VIN 1.14 V, 0 and 100 C, trim code 0 | 0.8980 V | 0.8981 to 0.8985 V | 0.8986 V | at least 0.88 V | extracted, dropout bench (core alone) |
| VOUT over line and load | VIN 1.14 to 1.32 V, 0.1 to 5 mA, trim code 0 | 0.8980 V | 0.8984 to 0.9001 V | 0.9005 V | 0.864 to 0.936 V | extracted, regulation bench (core alone) |
| the same, mismatch | 30 samples at each corner, 1.14 and 1.32 V, trim code 0 | 0.8925 V | | 0.9054 V | 0.864 to 0.936 V | extracted, regulation bench |
| the same, 3 sigma predicted from the block sigmas | every corner | 8.9 mV | 9.0 mV | 9.0 mV | | model (0.8905 to 0.9085 V at tt) |
| model against transistors, largest VOUT difference | tt, 0.1 to 5 mA | | | 0.20 mV | at most 5 mV | model against the extracted core, model bench |
| phase margin | 0.1, 1, 5 mA by 20, 100 pF, BOOST_EN high | 72.4 deg | 74.2 to 85.7 deg | 86.9 deg | at least 45 deg | extracted, stability bench (core alone, Tian probe before both readers of FB) |
| the same, BOOST_EN low (own) | the same points | 73.1 deg | 74.3 to 86.0 deg | 87.1 deg | at least 45 deg | extracted, stability bench |
| the same over mismatch (own) | 0.1 mA, 100 pF, 1.14 and 1.32 V, 30 samples at slow_cold | 75.26 deg | | 76.31 deg | at least 45 deg | extracted, stability bench (doc/boost_rest.md: 100 samples, other corners) |
| VOUT peak to peak 150 to 200 us after a 0.1 mA, 0.3 us kick (own) | 0.1 mA, 100 pF, BOOST_EN high, 1.14 and 1.32 V, 2 samples at slow_cold | 0 mV | | 0.0001 mV | at most 1 mV | extracted, ring bench (doc/boost_rest.md: 100 samples) |
| crossover | the same points, BOOST_EN high | 0.49 MHz | 0.58 to 0.67 MHz | 0.67 MHz | | extracted, stability bench |
| loop gain at 100 Hz | the same points, BOOST_EN high | 56.3 dB | 61.4 to 70.0 dB | 70.3 dB | | extracted, stability bench (slow_cold, 5 mA lowest) |
| phase margin, core alone in its own configuration | 0.1, 5 mA by 20, 100 pF | 72.39 deg | | 86.92 deg | at least 45 deg | extracted, gulvo_core.toml |
| phase margin, whole analog part (own) | as phase margin | 71.7 deg | 73.8 to 85.6 deg | 86.9 deg | at least 45 deg | extracted, stability_whole bench |
| phase margin in test mode (own) | 0.1 mA, 20 and 100 pF, at the detector check and the 0.1 mA code; window on the taps, ATB into the pad model | 69.7 deg | 72.9 to 82.3 deg | 83.6 deg | at least 45 deg | extracted, stability_test_mode bench |
| phase margin with the boost engaged (own) | 0.1 mA, 20 and 100 pF, both sides of the boost path held on | 73.4 deg | 74.2 to 82.3 deg | 82.9 deg | at least 45 deg | core's schematic, boost_main_loop bench |
| the boost path's own loops (own) | release and step sides, at rest and engaged, 0.1 and 5 mA, 20 and 100 pF | 180 deg | 180 deg | 180 deg | at least 45 deg | core's schematic, boost_stability bench; loop gain below 0 dB at every point |
| the release comparator's loop at its trip point (own) | 0.1 and 5 mA, 20 and 100 pF | -58.4 deg | -42.1 to -11.7 deg | 73.5 deg | at least 45 deg (stretch, missed at 8 of 12 points) | core's schematic, boost_trip bench |
| start-up settling, within 2 % | 10 us ramp of VIN, VREF and IBIAS, BOOST_EN high | 9.86 us | 10.77 to 10.92 us | 12.38 us | at most 50 us | extracted, startup bench |
| start-up, highest VOUT | the same | | 0.8986 to 0.9001 V | 0.9005 V | at most 0.95 V | extracted, startup bench (VOUT rises to its level without overshoot) |
| start-up, final VOUT (own) | the same, last 5 us | 0.8983 V | | 0.9005 V | 0.864 to 0.936 V | extracted, startup bench |
| VOUT while BOOST_EN toggles (own) | low to high and back, 0.1 and 5 mA, 100 pF | 0.8959 V | 0.8961 to 0.9024 V | 0.9031 V | 0.864 to 0.936 V | extracted, boost_toggle bench |
| undershoot, 0.5 to 5 mA in 1 us | 100 pF, BOOST_EN high | 62.1 mV | 62.1 mV | 67.6 mV | at most 150 mV (stretch) | extracted, load_step bench |
| the same, BOOST_EN low (own) | 100 pF | 61.5 mV | 61.5 mV | 67.5 mV | at most 150 mV (stretch) | extracted, load_step bench |
| release overshoot, 5 to 0.5 mA in 1 us, printed | 100 pF, BOOST_EN high; low | 50.3 mV; 87.1 mV | 55.9 mV; 87.1 mV | 64.3 mV; 93.8 mV | | extracted, load_step bench |
| release overshoot, 5 to 0.1 mA in 1 us (own) | 20 and 100 pF, BOOST_EN high | 70.9 mV | 70.9 to 79.9 mV | 89.0 mV | at most 100 mV | extracted, load_step bench |
| the same, BOOST_EN low | 20 and 100 pF | 136.6 mV | 136.6 to 145.4 mV | 161.9 mV | | extracted, load_step bench |
| undershoot, 0.1 to 5 mA in 1 us (own) | 20 and 100 pF, BOOST_EN high | 93.4 mV | 95.3 to 99.0 mV | 111.1 mV | at most 100 mV (unmet at fast_hot, signoff/pending) | extracted, load_step bench |
| the same, BOOST_EN low | 20 and 100 pF | 92.8 mV | 95.2 to 99.0 mV | 114.2 mV | | extracted, load_step bench |
| ring-down after each boost-on step (own) | back within 0.882 to 0.918 V for good, from the edge | 1.27 us | 1.29 to 1.60 us | 1.68 us | at most 5 us | extracted, load_step bench |
| output noise, 10 Hz to 10 MHz | 0.1 mA, 100 pF, estimate | 132 uV rms | 144 uV rms | 166 uV rms | none (estimate) | .noise of the extracted core, model bench; FB's filter resistors give 32 to 35 %, the divider 8 % |
| trimmed VOUT (own) | code picked at 1.2 V, 1 mA; then 1.14 to 1.32 V, 0.1 to 5 mA; 30 samples at each corner | 0.8968 V | 0.8970 to 0.9025 V | 0.9031 V | 0.894 to 0.906 V | extracted, trim bench |
| trim step (own) | between adjacent codes, 30 samples at each corner | 3.58 mV | 3.58 to 4.41 mV | 4.41 mV | 3.5 to 4.5 mV | extracted, trim bench; model 3.77 to 4.27 mV |
| trim range (own) | code 0 to +7; code 0 to -8 | 28.5 mV; 30.4 mV | | | at least 24 mV each | extracted, trim bench |
| VOUT through trim code changes (own) | 0, +7, -8, +7, 0 at 0.1 and 5 mA, 20 and 100 pF | 0.8673 V | 0.8675 to 0.9292 V | 0.9296 V | 0.864 to 0.936 V | extracted, trim_change bench |
| trim selector's off leakage into FB (own) | every select low, 100 C | | 0.0027 nA | 0.0075 nA | at most 1 nA | schematic, trimsel bench |
| self-test verdict | every corner, island 0.1 mA and 100 pF | PASS | PASS | PASS | PASS | extracted (whole circuit), selftest bench |
| sink codes on SGND during the self-test | against 0.1, 1, 5 mA | | 0.10 to 0.17 % | 3.2 % | within 15 % | extracted (whole circuit), selftest bench |
| VOUT through the self-test (own) | island 0.1 mA and 100 pF, ATB pad loaded | 0.877 V | 0.879 to 0.927 V | 0.929 V | 0.864 to 0.95 V | extracted (whole circuit), selftest bench |
| the same, mismatch (own) | ss, 1.32 V, 0 C, 30 samples | 0.873 V | | 0.928 V | 0.864 V | extracted, one selftest run of the first release, before the boost path and the trim (notes) |
| VOUT after a tester abort at 5 mA (own) | TEST_EN, then TRST_N dropped | 0.893 V | | 0.929 V | 0.85 to 0.95 V | extracted (whole circuit), selftest_abort bench |
| window thresholds referred to VOUT (own) | 30 samples at each corner | 0.854 V | | 0.862 V | 0.85 to 0.864 V | schematic, window bench (divider with its trim string) |
| | | 0.938 V | | 0.947 V | 0.936 to 0.95 V | schematic, window bench |
| window response to 10 mV overdrive (own) | | 0.33 us | | 0.45 us | at most 2 us | schematic, window bench |
| ATB on resistance (own) | VOUT and VSS paths | 2.62 kOhm | 2.87 to 3.11 kOhm | 3.87 kOhm | 2 to 5 kOhm | schematic, testmux bench |
| sink leakage through SGND in mission mode (own) | tt | | 0.0012 uA | | at most 0.1 uA | extracted (whole circuit), function bench |
| error amplifier gain at 0.25 V output (own) | | 42.5 dB | 51.6 dB | 53.9 dB | at least 40 dB | schematic, ota bench |
| logic: sequencer bench failures, trim decoder bench failures, unknown outputs after reset | Icarus | | 0, 0, 0 | | 0 | logic_bench, logic_trim, logic_reset |
| logic (sequencer and trim decoder): worst setup slack, worst hold slack, route violations | stock flow, slow and fast Liberty, 5 % derate | 49.72 ns (slow), 0.117 ns (fast), 0 | | | at least 0 ns, at least 0 ns, 0 | routed layout, OpenRCX; flow bench (doc/flow.md) |

Every row above that has a limit is met, except two: the 0.1 to 5 mA undershoot with the boost on at fast_hot, a
row of the project's own that stands in signoff/pending after three recorded attempts, and the release comparator's loop at
its trip point, a stretch row that gates nothing (see Known limitations).

## Curves

![VOUT against load](regulation.png)
![loop gain](loop_gain.png)
![start-up](startup.png)
![load steps](load_step.png)
![self-test](selftest.png)
![model phase margin map](model_pm_map.png)
![drawn core](gulvo_core_layout.png)

Each curve's title names its corner and its source. `make plots` draws all but the phase-margin map from `signoff
sim` runs (scripts/plot_datasheet.py, scripts/plot_layout.py); `make model-maps` draws the map.

## Boost path

gulvo_boost sits inside the drawn core and drives GATE only during large load changes. It has two sides.

- **Release.** A PMOS pair compares FBIN with VREF, its FB half 5.6 um wide against 3 um, which skews the trip
  point to 11.6 to 20.8 mV above rest at FB, twice that at VOUT (boost_trip bench, core's schematic, nominal at each
  process corner at 0 and 100 C and at tt, GATE held, where the comparator's output crosses VIN / 2; doc/boost_rest.md). Tail and output load are one-finger copies of the amplifier's 1 uA bias diode,
  two units of about 60 nA each. The output copy is two fingers of its diode's width under a cascode whose gate is
  VOUT, which holds their drains near 0.6 V, so that the trip point rests on ratios of equal fingers at nearly
  equal drain voltages. When VOUT passes the trip point the comparator's output falls and connects a 3 uA copy of
  the bias to GATE, which nearly doubles the current that turns the pass device off. The pull-up stays below the
  amplifier's 4 uA tail, so it cannot hold the pass device off against the amplifier, and while VOUT is low the
  cascode is off, so the pull-up is too.
- **Step.** A 0.86 pF cap_cmim couples VOUT into a PMOS diode biased at one unit. A detector device of a third of
  its density draws less than its unit load at rest; only a coupled current of twice the bias, VOUT falling faster
  than about 0.2 V/us, pulls its output up and connects an NMOS pull-down limited by 32 units (4.2 uA at tt, 3.3 to
  5.0 uA over the corners) to GATE. On the drawn core it does little (see Known limitations).

The release side is a level detector referred to VREF, not to VOUT's recent past, because the release's early rise
(0.05 to 0.1 V/us) is no faster than the start-up ramp, which a capacitive detector would fight. The step side is a
slope detector because an undershoot is always fast and the start-up ramp only moves it the other way. At rest
the release comparator sits at least 2.76 mV at FB below its trip point in every one of 30 mismatch samples at each
process corner at 0 and 100 C and at tt, at both supplies (boost_trip bench, core's schematic, `make boost-rest`;
doc/boost_rest.md), and the loop is the amplifier's alone (section Known limitations). At 100 C its switch leaks
into GATE: at fast_hot the loop gain at 100 Hz is 4.3 to 5.4 dB lower with BOOST_EN high than low (stability
bench, extracted). The path costs about 0.4 uA and about 30
devices with the coupling capacitor in the core. With BOOST_EN low both sides' bias is cut, the comparator's output
is held at VIN and the detector's at VSS. Earlier cuts of the path, with the causes of their failures, are in
notes/ (slope detectors that rang at 100 pF, a capacitive level detector that held the start-up, comparator trip
points that moved with the corner, a pull-down that lifted the start-up peak, pull-ups that stalled the
operating-point search, detectors slowed by the drawn wiring, a release comparator that idled at its trip point at
0 C and closed a second loop on GATE).

## Output trim

TRIM[3:0] sets VOUT in 16 steps. The logic (rtl/gulvo_trim.sv, through the stock flow with the sequencer) decodes
the two's-complement code c, -8 to +7, into one select, TSEL[c + 8]; TRIM = 0, as unprogrammed fuses read, gives the
untrimmed output, the first release's FB position. In the core, a shunt string of 24 fine rhigh units (1.5 um by
9 um, the same 6 squares as the divider's 2 um by 12 um units, so the ratio holds over process and temperature) lies
across the two divider units between THI and TLO, its end unit at each side doubled by a twin in parallel; sixteen
of its nodes are the trim taps, code 0 on its middle. One NMOS switch a tap (gulvo_trimsel) joins the selected tap to
FB through 0.5 MOhm, and FB carries 0.8 pF to VOUT and 0.4 pF to VSS: VOUT reaches FB at once through a ratio near
one half, while a code change moves FB over about a microsecond, slowly enough that the boost path's release
comparator does not take it for a load release (notes/trim_code_change_release.md). Each code moves VOUT by the
ratio of the taps' positions, VOUT(c) / VOUT(0) = p(0) / p(c), whatever the amplifier's offset:

| code | select | VOUT(c) / VOUT(0) | at 0.9 V |
|---|---|---|---|
| -8 | TSEL0 | 0.96547 | -31.1 mV |
| -7 | TSEL1 | 0.96966 | -27.3 mV |
| -6 | TSEL2 | 0.97388 | -23.5 mV |
| -5 | TSEL3 | 0.97814 | -19.7 mV |
| -4 | TSEL4 | 0.98243 | -15.8 mV |
| -3 | TSEL5 | 0.98677 | -11.9 mV |
| -2 | TSEL6 | 0.99114 | -8.0 mV |
| -1 | TSEL7 | 0.99555 | -4.0 mV |
| +0 | TSEL8 | 1.00000 | +0.0 mV |
| +1 | TSEL9 | 1.00449 | +4.0 mV |
| +2 | TSEL10 | 1.00902 | +8.1 mV |
| +3 | TSEL11 | 1.01359 | +12.2 mV |
| +4 | TSEL12 | 1.01821 | +16.4 mV |
| +5 | TSEL13 | 1.02286 | +20.6 mV |
| +6 | TSEL14 | 1.02756 | +24.8 mV |
| +7 | TSEL15 | 1.03230 | +29.1 mV |

The table is the string's design at the kit's typical ratio of a fine unit to a main unit (1.017; scripts/trim_code.py
holds it and prints it). The model bench predicts 3.77 to 4.27 mV a step and +29.1 / -31.1 mV of range from the
divider's parameters at each corner (model; doc/model.md).

Trim procedure for the tester:

1. Power the part at VIN = 1.2 V with TRIM at 0 (fuses unprogrammed) and the island at its test load; the trim rows
   are judged with the code picked at 1 mA, and VOUT moves by under 2 mV from 0.1 to 5 mA.
2. Raise TEST_EN with TRST_N low, or high with no TCK edge: the sequencer holds its outputs low, so the test mux
   puts VOUT on ATB through 2 to 5 kOhm and the sink and window detector stay off. Read VOUT on ATB with a
   high-impedance meter (V0).
3. Compute the code: the c whose VOUT(c) = V0 x p(0) / p(c) lies nearest 0.9 V, from the table above
   (`python3 scripts/trim_code.py V0` prints it).
4. Program the code into the fuses that drive TRIM[3:0], drop TEST_EN, and optionally read VOUT again.

Trimmed spread (extracted core; trim bench, 30 fixed-seed mismatch samples at each corner, each sample's code picked
as above at 1.2 V and 1 mA at the corner's process and temperature, then held over 1.14 to 1.32 V and 0.1 to 5 mA):

| | tt | slow_cold | fast_hot | limit (own) |
|---|---|---|---|---|
| VOUT at code 0, 1.2 V, 1 mA (untrimmed) | 0.8937 to 0.9045 V | 0.8936 to 0.9044 V | 0.8938 to 0.9042 V | |
| codes picked | -1 to +2 | -1 to +2 | -1 to +2 | |
| trimmed VOUT over line and load | 0.8970 to 0.9025 V | 0.8971 to 0.9026 V | 0.8968 to 0.9031 V | 0.894 to 0.906 V |
| step between adjacent codes | 3.58 to 4.41 mV | 3.58 to 4.41 mV | 3.58 to 4.40 mV | 3.5 to 4.5 mV |
| range up (code +7) and down (code -8) | +28.5 to +29.7, -30.4 to -31.5 mV | the same | +28.5 to +29.6, -30.4 to -31.5 mV | at least 24 mV each way |

What is left after the trim is half a step of quantisation (up to about 2.2 mV) and the line and load regulation
about the trimming point; VOUT moves by at most 0.34 mV from 1.14 to 1.32 V at any load in every sample. A code
change while regulating, the largest steps of the range (0 to +7 to -8 to +7 to 0, 0.1 and 5 mA, 20 and 100 pF, with
a 20 ns gap and a 20 ns overlap between selects), keeps VOUT within 0.8673 to 0.9296 V, the new levels themselves,
with less than 0.1 mV beyond them (extracted, trim_change bench).
The selector's off leakage into FB is at most 7.5 pA at 100 C (trimsel bench, schematic), against 1 nA (own).

## Pass device and Miller capacitor

The pass device's W/L comes from I_LOAD_MAX / (mu Cox V_DO (V_IN_MIN - V_OEA_MIN - |V_TH| - V_DO/2)) (Man, Mok and
Chan, "Design of Area-Efficient, Low-Quiescent-Current LDOs for Chip-Level Power Management", section II). At
slow_cold the pass_sizing bench (schematic) gives mu Cox = 84 uA/V2 and |V_TH| = 0.53 V; with I_LOAD_MAX = 5 mA,
V_IN_MIN = 1.14 V, V_DO = 0.26 V and V_OEA_MIN = 0.25 V the equation asks W/L = 976. The drawn device is 90 fingers of
2 um by 0.13 um, W/L = 1385, widened until its gate sits at 0.25 V or more at dropout: the dropout bench reads 0.297 V
at 0 C and 0.322 V at 100 C (slow_cold, extracted). A saturation-sized device would need W/L = 1753 and 27 % more gate
capacitance.

**Current density.** The pass device's source and drain straps are 3 um of Metal2 and Metal3, 1.7 mA/um at 5 mA. The
Metal4 VIN strap runs from the core's VIN port over the error amplifier's supply pin on 5.7 um, passes the amplifier
on 4.6 um and turns down a 3 um column (x = 40.0 to 43.0 um in the core) into the pass device's source strap; that
column is its narrowest part, 1.67 mA/um against the kit's 2 mA/um (SG13G2 Process Specification, section 2.15,
Maximum Current Densities). The widths are read from the drawn core's coordinates in its layout script, and the
built GDS holds the same shapes.

C_C is 5.5 pF (a 2 by 2 array of 30.3 um cap_cmim units, 4.95 pF at bcs). The rule C_C >= 2 beta g_ma C_PAR / g_mp,
with beta = 0.5 and C_PAR = 100 pF at the minimum load of 0.1 mA, asks 2.16 pF at tt (g_ma = 49.4 uS, g_mp =
2.29 mS) and 2.18 pF at fast_hot (42.0 uS, 1.93 mS), from the miller bench on the core's schematic (g_ma and g_mp
are single devices' gm, which the flat extracted netlist does not name). With FB's ratio near the crossover, about
0.59 with the trim selector's capacitors (model bench), the rule asks about 2.6 pF at fast_hot (arithmetic on the two
benches' figures). The rest of C_C lowers the crossover to 0.49 to 0.67 MHz, below the error amplifier's mirror
pole, 5.2 to 6.2 MHz (model bench, from the amplifier's schematic).

**Minimum load.** Read the other way, the rule asks g_mp >= 2 beta g_ma C_PAR / C_C. With C_C = 4.95 pF (bcs) and
C_PAR = 100 pF that is 1.0 mS at tt and 1.06 mS at slow_cold (g_ma = 52.6 uS). With g_mp / I_D = 2.29 mS / 0.1 mA = 22 /V
(miller bench, schematic), the pass device reaches it near 1.0 mS / (22 /V) = 45 uA. The model, with g_mp against I_LOAD from the pass device's fit, g_ma
as the amplifier's short-circuit transconductance (45.2 uS at tt) and C_C as extracted, and beta as the divider's ratio at the
crossover (between 0.50 at DC and 0.59, FB's capacitive ratio from the trim selector's capacitors), finds the rule holding down to
35.2 uA at tt, 29.2 uA at slow_cold and 40.4 uA at fast_hot (model bench, doc/model.md). The minimum load is set at
0.1 mA, about twice the hand estimate and two and a half times the model's worst, and every phase-margin row
includes 0.1 mA.

## Production test

The tester raises TEST_EN, releases TRST_N and runs TCK at 1 MHz. The sequencer first checks the window detector
(CHECK swaps its taps, so both flags must read 1), then steps the sink through 0.1, 1 and 5 mA, samples both flags
after a settling count at each code, and stops at the first failing step. It then shifts a frame out on TDO, most
significant bit first, TDO changing on the rising edge of TCK.

| bit | meaning |
|---|---|
| 1 | start bit, always 1 |
| 2 | PASS |
| 3 to 5 | failing step: 0 none, 1 detector check, 2 to 4 the 0.1, 1 and 5 mA codes |

Tester procedure:

1. Power VIN, VREF and IBIAS; hold TEST_EN and TRST_N low; wait 50 us. The self-test is specified with the island
   drawing 0.1 mA into 100 pF of routing capacitance through the whole test, the load of the selftest bench. The
   sink's current adds to the island's.
2. Raise TEST_EN, then release TRST_N (the selftest bench releases it 2.3 us later); run TCK at 1 MHz.
3. While the sequencer holds each sink code, read the current into SGND, averaged over the last 4 us of the code.
   Accept only if each code lies within 15 % of 0.1, 1 and 5 mA. The window detector proves that VOUT stayed in its
   window, not that a load was applied: a part with an open sink leg and a weak pass device would read PASS without
   this check.
4. Read the frame on TDO after the last code; accept PASS with failing step 0.
5. Optionally read VOUT on ATB while the sequencer steps (2 to 5 kOhm in series); ATB carries VSS once it is done.
6. Drop TEST_EN. The sink's legs ramp off in about a microsecond, whichever pin drops first.

In the selftest bench (extracted, tt), the last sink code ends 77 us after TEST_EN rises, and VOUT stays within
0.879 to 0.921 V from test entry to the end of the frame.

## Known limitations and open items

- **Undershoot from the minimum load.** A load that rises from 0.1 mA to 5 mA in 1 us pulls VOUT down by 93.5 to
  111.1 mV with the boost on (92.8 to 114.3 mV with it off), against the project's 100 mV row, which it meets at tt
  and slow_cold and misses at fast_hot (105.4 mV at 20 pF, 111.1 mV at 100 pF); the trim selector's capacitors from
  VOUT to FB took 5 to 13 mV off it. The step side's
  detector runs on about 60 nA, and its pull-down is limited to about the amplifier's 4 uA so that the supply ramp
  cannot hold GATE low; at 20 pF the undershoot is over within about 150 ns, before its node swings on the drawn
  core. The row stands in signoff/pending after three recorded attempts (notes/boost_slope_detector_relaxation.md,
  notes/boost_step_detector_startup.md, notes/boost_extracted_weaker.md). The specification's step, 0.5 to 5 mA
  into 100 pF, is 62.2 to 67.6 mV, within its 150 mV stretch row.
- **The release comparator at its trip point.** Held at its trip point, where its gain peaks, the release
  comparator's loop (VOUT, comparator, GATE, pass device) crosses 0 dB with a margin of -58.4 to 73.5 deg (boost_trip
  bench, core's schematic), under 45 deg at 8 of 12 points. The trip point lies 23 to 42 mV above VOUT's level
  nominal and at least 5.5 mV above it in every one of 30 mismatch samples at every process corner at 0 and 100 C
  and both supplies (fast_cold, 1.32 V the lowest; core's schematic, doc/boost_rest.md); at FB that is 2.76 mV, short
  of the 10 mV that signoff/pending holds for it (boost_trip_offset). A
  release crosses it, and VOUT is back within 0.9 V +-2 % within 1.68 us of every boost-on step (load_ringdown); a
  load that parked VOUT that far above its level would find the loop there. The stretch row boost_trip_margin
  prints the figure and gates nothing.
- **The loop at rest with the boost on.** The stability benches judge the loop with the release comparator behind
  the probe, since it reads FBIN as the amplifier does. With BOOST_EN high the phase margin over 30 mismatch samples
  at slow_cold at 1.14 and 1.32 V, 0.1 mA and 100 pF, is 75.26 to 76.31 deg (phase_margin_mismatch), and 150 to
  200 us after a 0.1 mA kick VOUT swings by at most 0.1 uV (ring_rest, two samples a supply in CI; both extracted);
  doc/boost_rest.md records 100 samples there (75.16 to 76.49 deg, none under 45 deg) and 30 at each process
  corner at 0 and 100 C (71.25 deg the lowest). The loop gain at
  100 Hz with BOOST_EN high is 61.2 to 62.6 dB at fast_hot, 56.3 to 70.3 dB at slow_cold and 61.4 to 70.0 dB at tt,
  within 0.1 dB of BOOST_EN low at slow_cold and tt and 4.3 to 5.4 dB under it at fast_hot, where the release
  switch leaks (stability bench, extracted).
- **Strap drop.** The divider senses VOUT on the pass device's drain strap, not at the port, so VOUT at the port sits
  1.7 mV lower at 5 mA than at the sense point. Every row that it touches is met with 11 mV or more to spare.
- **Noise from FB's filter.** The trim selector's 0.5 MOhm and FB's 1.2 pF set about 54 uV rms of kT/C on FB, which
  the loop passes to VOUT at about twice that inside its bandwidth; the filter's units make about half of the
  output noise estimate (model bench).
- **Only the core is drawn.** The bias, sink, window detector, test mux and the logic (sequencer and trim decoder)
  are schematics (or RTL) in every figure; the logic has been through the kit's stock flow (doc/flow.md) but is not
  placed beside the core. The flow's zero route violations come from its detailed router, which skips the LEF58
  enclosure rules that it does not support; the flow's own KLayout DRC and LVS of the logic were not run.
- **Noise** is an estimate from .noise, which ngspice computes at the operating point; the regulator is not clocked
  in mission mode.
- **Open items.** signoff/pending holds one unmet row, load_undershoot_light above, after three recorded
  attempts, and the parts of the second release not built yet (the rest of the boost path's second cut: its trip
  offset through a port of its own, the dip and ring after each release, the fixed current fractions and the step
  side's loop; the trim code picked at 27 C; the current limit, supply-rejection and output-impedance curves, the
  leaner and smaller core, the drawn analog part). The stretch row boost_trip_margin above is unmet as well; signoff
  prints it in its report as a missed stretch row and refuses a pending row for it, since nothing fails under it.
  Every other row of the
  project that has a bench is met. The self-test at 20 pF of island capacitance (selftest bench,
  `--at cpar=20p`, slow_cold and fast_hot, core extracted, run on its own after the whole run) reads PASS at both
  corners, with the sink codes within 3.2 % and VOUT within 0.875 to 0.927 V; tt was not run at 20 pF, and that run
  was made on the core before the trim and was not repeated.
