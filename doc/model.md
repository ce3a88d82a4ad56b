# Behavioural model

model/gulvo.py models the regulator from the figures of its blocks. model/bench.py is the command bench `model`.
It simulates the blocks at the corner that signoff gives it, fits the parameters, runs the regulator on
transistors through the same header and prints the model beside the transistors. The transistors are the core
that signoff gives the bench: its extracted layout in the whole run, its schematic under `--schematic`; the bench
stops on a core without the TSEL ports.

## Equations

DC output. The loop holds FB where the error amplifier's input is balanced for the gate level that the pass
device needs:

    VOUT = (VREF + V_OS(V_GATE, VIN)) / beta
    V_GATE = VIN - V_SG(I_LOAD + VOUT / R_DIV, VIN - VOUT)

V_OS is the input voltage (INP - INN) that the amplifier needs to hold its output at V_GATE. It holds the systematic
offset and the finite gain's share, (V_GATE - V_GATE0) / A. Load regulation is dVOUT/dI_LOAD, about
1 / (beta A g_mp), and line regulation is dVOUT/dVIN with both tables read at the new supply. The spread from
mismatch is

    sigma_VOUT^2 = (sigma_OS / beta)^2 + (VOUT sigma_beta / beta)^2

Loop. With the loop broken at FB, the gate node (C1 to ground, C_C' to VOUT) and the output node (C2 to ground)
give

    T(s) = beta(s) g_ma(s) (g_mp - s C_C') / D(s)
    D(s) = (g_oa + s (C1 + C_C')) (g_o + s (C2 + C_C')) + s C_C' (g_mp - s C_C')
    g_ma(s) = g_ma / (1 + s / w_mirror)
    beta(s) = (beta + s tau beta_hf) / (1 + s tau),  tau = R_th C_FB,  beta_hf = C_top / C_FB

beta(s) is FB over VOUT through the divider and the trim selector's filter, a compensated divider. The selected
tap reaches FB through the on switch and four rhigh units (about 0.5 MOhm); FB carries C_top (cap_cmim, 23.1 um
square) to VOUT, C_bot (16.3 um square) to VSS and, through the top level's join to FBIN, the gates of the
amplifier's input and the boost path's release comparator. R_th is the tap's Thevenin resistance, the switch and the filter's units; C_FB is all of FB's
capacitance. Below 1 / (2 pi tau) FB follows the resistive ratio beta, above it the capacitive one beta_hf, and
beta(1 / tau) = (beta + beta_hf) / 2 (known answers in tests/test_model.py). C_top also loads VOUT, 0.8 pF beside
a C_PAR of 20 pF or more, which the model leaves out.

The roots of D(s) are the dominant pole and the output pole that C_C splits apart, g_mp / C_C' is the
right-half-plane zero, and the phase margin and crossover come from T(f) by the same routine as the Tian bench
(scripts/loopgain.py). C1 = C_oa + C_gp + the extracted wiring on GATE, C_C' = C_C + C_gd, C2 = C_PAR + the
extracted wiring on VOUT, g_o = g_ds + 1 / R_DIV (on the schematic there is no wiring).

Minimum load. The crossover beta_u g_ma / C_C must stay below half the output pole g_mp / C_PAR:

    C_C >= 2 beta_u g_ma C_PAR / g_mp,  beta_u = |beta(j beta g_ma / C_C)|

beta_u is the divider's ratio at the crossover, above the filter's corner, so close to beta_hf.

Trim. The divider is a main string of N = 36 equal units r_u from VSS to VOUT, THI at 17 and TLO at 19 units, and
across THI and TLO a shunt of 24 fine units r_f whose end unit at each side is doubled by a twin in parallel, so
the shunt is N_f = 23 units long. No current leaves a tap (FB drives only gates), so the drop across the shunt
divides in proportion to the place along it, and with k(c) the place of code c's tap counted in fine units from THI
(a doubled unit counts 1/2; model/gulvo.py, TrimString):

    R_p = 2 r_u || N_f r_f
    R_total = 34 r_u + R_p
    R_below(c) = 17 r_u + k(c) R_p / N_f,  k(c) = 11.5 - c
    VOUT(c) = V_REF R_total / R_below(c)

FINE0 to FINE15 sit on shunt nodes 20 down to 5 from THI, 19.5 to 4.5 units along it, and the trim selector joins
FINE[c + 8] to FB, so codes -8 to +7 take k from 19.5 to 4.5; code 0 (k = 11.5, the shunt's middle) gives
R_below = R_total / 2 whatever r_f is, VOUT = 2 V_REF. With r_f = r_u, VOUT(c) = V_REF 448 / (224 - c), a step of
4.04 mV from code 0 to 1 (a known answer in tests/test_model.py, beside one for 24 plain units, 466 / (233 - c)).

## Parameters

Every parameter comes from a run of the same bench at the same corner. The block decks include the block
schematics themselves, since the drawn core is extracted flat.

| parameter | source |
|---|---|
| V_OS against output level and supply (3 supplies, VIN and VIN +- 30 mV) | error amplifier schematic, DC servo on INP |
| g_ma, g_oa against output level; C_oa; mirror pole | error amplifier schematic, AC with the output at AC ground, and with the inputs at AC ground |
| I_D against V_SG and V_SD; g_mp, g_ds as its slopes | pass device schematic (gulvo_pass), DC sweeps |
| C_gp (gate to VIN), C_gd (gate to drain) against V_SG | gulvo_pass schematic, AC at 100 kHz; C_gd is the gate-to-VOUT capacitance less the schematic's cap_cmim units valued at the corner |
| beta, R_DIV | divider schematic, operating point, FB behind the trim selector's schematic at code 0 (FINE8 joined to the filter, TSEL8 on the supply, the selector's VOUT port on VOUT) |
| R_th, C_FB, tau = R_th C_FB | the same deck, 1 A ac into FB with VOUT at ac ground: R_th = 1 / Re Y at 1 kHz, C_FB = Im Y / w, the median over 0.2 to 2 MHz; FB loaded by the amplifier's input and by the boost path (gulvo_boost, enabled, its GATE on the amplifier's output) as in gulvo_core |
| beta_hf | the same deck, VOUT ac 1: least squares of beta(f) (1 + s tau) - beta = s tau beta_hf over 0.2 to 2 MHz; the bench prints the fit's largest error against beta(f) from 1 kHz to 10 MHz (fb_fit_error_pct) |
| N, THI, TLO, N_f, k of each FINE port | the divider's schematic, cells/gulvo_divider.spice, read as two strings of equal units by size (dummies left out, n units in parallel counting 1/n); the bench fails on a broken string, a third unit size or a missing FINE port |
| r_f / r_u | one main unit and one fine unit, their sizes read from the divider's schematic (2 um by 12 um and 1.5 um by 9 um), of the kit's rhigh at the corner, 20 mV across each about 0.45 V, DC |
| divider taps against the model | FINE0 to FINE15 over VOUT in the divider run, V_REF / tap beside the model's VOUT(c) |
| sigma_OS, sigma_beta | 100 copies each of the amplifier and divider schematics in one operating point, the kit's mismatch sections on, fixed seed |
| C_C | the cap_cmim units read from the core's netlist ($SIGNOFF_NETLIST), valued by the kit's model at the corner, plus the extracted wiring between GATE and VOUT; the boost path's sensing capacitor (top plate on VOUT) and the filter's two (top plates on FB) are left out, and every other unit must sit between GATE and VOUT |
| C1, C2 wiring | the extracted netlist's capacitors on GATE and on VOUT (none on the schematic) |

The mirror pole is a single pole fitted to the phase of g_ma(f) from 0.2 to 2 MHz, around the crossover, so it
stands for the amplifier's pole-zero doublet there. beta(s) follows the divider deck's beta(f) to 0.16 % up to
2 MHz at tt; above about 3 MHz the measured ratio climbs on to 0.598 (at 100 MHz, tt) against the fit's 0.589, a
second, smaller step that the single tau leaves out, so the fit's error from 1 kHz to 10 MHz is 0.71 to 0.89 %.

The transistor side is the core that signoff gives (its schematic in the figures below), with the sources and
neighbours of benches/regulation.sp and benches/stability.sp: a DC load sweep at 14 points from 0.1 to 5 mA, VIN stepped by +-30 mV at 1 mA, the Tian
probe at the six points of the locked phase_margin row, and one .noise run at 0.1 mA and 100 pF. Its XCORE has
TSEL8 on VIN and the other selects on 0, trim code 0; the bench stops when the core's netlist lacks the TSEL ports.
The regulator deck sets VOUT, FB, FBIN and the filter's inner nets (the switches' node and the nets between the
filter's units, found in the core's netlist, carrying no DC current) near their levels by .nodeset: without the
filter's nets, the operating points at 5 mA at tt gave up gmin stepping before source stepping found them, which
the bench counts as a failed run.

## Figures

The model bench in the whole `signoff run` of signoff/gulvo.toml made by `.ci/run` on a clean clone of commit
844ffdf (the netlists of b64682f): the model against the drawn core extracted (with the divider's trim string, the trim selector with its FB
filter, and the boost path with BOOST_EN high; the boost path is in the transistors, not in the model, and idle in
steady state), trim code 0. Block parameters are from the block schematics at the same corner.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| dc_error_mv, largest model - transistors, 0.1 to 5 mA | 0.20 | 0.24 | 0.40 |
| model VOUT at 1 mA (V) | 0.89950 | 0.89939 | 0.89962 |
| R_OUT at 0.1 mA, model / transistors (Ohm) | 2.46 / 1.68 | 1.88 / 1.35 | 5.93 / 3.32 |
| R_OUT at 1 mA, model / transistors (Ohm) | 0.35 / 0.39 | 0.32 / 0.36 | 0.47 / 0.53 |
| R_OUT at 5 mA, model / transistors (Ohm) | 0.13 / 0.17 | 0.14 / 0.19 | 0.14 / 0.17 |
| line regulation at 1 mA, model / transistors (mV/V) | 0.53 / 0.57 | 0.70 / 0.78 | 0.44 / 0.58 |
| lowest phase margin, model / Tian (deg), 0.1 mA, 100 pF | 74.35 / 74.18 | 75.95 / 75.94 | 73.64 / 72.38 |
| PM difference, model - Tian, over the six points (deg) | +0.18 to +0.58 | +0.01 to +0.39 | +1.27 to +1.49 |
| crossover at 0.1 mA, 100 pF, model / Tian (MHz) | 0.689 / 0.658 | 0.659 / 0.629 | 0.650 / 0.634 |
| offset sigma (mV) | 1.29 | 1.29 | 1.28 |
| divider ratio sigma (ppm) | 1678 | 1681 | 1673 |
| VOUT 3 sigma from the block sigmas (mV) | 8.97 | 8.96 | 8.89 |
| least load for the Miller rule at 100 pF (uA) | 35.2 | 29.3 | 40.4 |
| C_C extracted (pF) | 5.57 | 6.12 | 5.02 |
| g_ma (uS) / g_mp at 0.1 mA (mS) | 45.2 / 2.29 | 46.7 / 2.52 | 39.7 / 1.93 |
| mirror pole (MHz) | 5.92 | 6.25 | 5.16 |
| beta / beta_hf | 0.50001 / 0.5887 | 0.50000 / 0.5950 | 0.50001 / 0.5820 |
| R_th (MOhm) / C_FB (pF) | 0.645 / 1.350 | 0.860 / 1.471 | 0.408 / 1.228 |
| tau (us) / filter corner 1 / (2 pi tau) (kHz) | 0.871 / 183 | 1.265 / 126 | 0.501 / 317 |
| fb_fit_error_pct, beta(s) against the divider deck, 1 kHz to 10 MHz | 0.84 | 0.89 | 0.71 |
| dominant pole (kHz) / output pole (MHz) / RHP zero (MHz), 0.1 mA, 100 pF | 0.161 / 3.69 / 64.6 | 0.137 / 4.10 / 64.8 | 0.445 / 3.09 / 60.3 |
| output noise, 10 Hz to 10 MHz, 0.1 mA, 100 pF (uV rms, estimate) | 144 | 132 | 166 |
| its shares: divider's units / FB filter's units / bench's source resistors (%) | 8.2 / 34.1 / 2.8 | 8.3 / 34.7 / 2.7 | 7.7 / 32.2 / 2.7 |
| bench run time (s, in the whole run of commit f84ed68 beside other benches) | 111 | 59 | 67 |

The model's phase margin is above the Tian probe's at every point and corner, by at most 0.58 deg at tt, 0.39 deg
at slow_cold and 1.49 deg at fast_hot, and the crossover at 0.1 mA and 100 pF is within 5 %. The filter leads:
FB's ratio rises from beta to beta_hf (by 18 % at tt, 19 % at slow_cold, 16 % at fast_hot) mostly below the
crossover. Before the filter, with one FB pole fitted to the divider behind the selector's switch, the model's
lowest margin was 69.9 / 70.7 / 69.7 deg on the core's schematic and its largest difference from the Tian probe
+3.07 / +3.91 / +1.32 deg. The model leaves out the amplifier's cascode nodes and the boost path; no run has
separated their shares of the remaining difference.

beta_hf = C_top / C_FB: C_top, 23.1 um square at 1.5 fF/um2, is about 0.80 pF, and 0.80 / 1.350 = 0.59 at tt
against the fitted 0.589. R_th holds the four filter units (80 squares each of rhigh) and the tap's Thevenin
resistance, about 9 r_u (77 kOhm at tt), so it follows rhigh's corner and temperature: 0.41 to 0.86 MOhm.

DC: on the extracted core the model is within 0.20 mV of the transistors at tt, 0.24 mV at slow_cold and 0.40 mV
at fast_hot. The transistors' line regulation is above the model's at every corner: 0.57 against 0.53 mV/V at tt,
0.78 against 0.70 mV/V at slow_cold and 0.58 against 0.44 mV/V at fast_hot. The boost path is in the transistors
and not in the model, and at fast_hot its idle release switches still load GATE a little
(notes/core_bench_boost_en.md); no run has separated its share of these differences.

Noise. The FB filter's units make a third of the output noise power, 84 of the 144 uV rms at tt. Their noise at FB
is low-passed at the filter's corner, 126 to 317 kHz, below the loop's crossover, and the loop copies FB's noise to
VOUT as 1 / beta up to its crossover: all of FB's kT / C noise copied so would be sqrt(kT / C_FB) / beta = 110 uV
rms at tt. The divider's units, behind the same filter, fell from 29 % of 140 uV rms (before the trim) to 8 %.

The 3 sigma spread that the model predicts, 8.9 to 9.0 mV about 0.8995 V, is 0.8905 to 0.9085 V at trim code 0.
The accuracy band is 0.864 to 0.936 V, and the trim brings each part to 0.9 V within 6 mV (datasheet, Output trim).

Minimum load. The Miller rule C_C >= 2 beta g_ma C_PAR / g_mp at 100 pF, with beta the divider's ratio at the
crossover and g_mp against I_LOAD from the pass device's fit, holds down to 29 to 40 uA. The stated minimum load,
0.1 mA, is about two and a half times the worst of these, and the row model_minimum_load holds the figure to
100 uA.

Noise is an estimate from .noise. ngspice gives each rhigh unit of the divider and of the FB filter its thermal
and 1/f noise (the bench fails when either group is silent), and their shares are printed as noise_divider_pct
and noise_fb_filter_pct. The bench finds the units through the subcircuits of the core's netlist (xdiv.xr1,
xdiv.xf1 and xtrim.xrs1 in its schematic, x4 in a flat extracted core), tells the filter's units by their size
(read from cells/gulvo_trimsel.spice, 0.5 um by 40 um; the bench fails on a broken filter string, a second size
or capacitors whose top plates are not on FB), and leaves out the dummies, whose ends share one net.

## Earlier figures: the drawn core before the trim string

The model bench of the whole `signoff run signoff/gulvo.toml` that the datasheet quotes, the model against the
drawn core extracted with BOOST_EN high, before the trim string, the trim selector and its filter: FB on its own
divider tap, and beta(s) one pole (the FB pole below). The bench no longer runs on that core, whose ports lack
TSEL0 to TSEL15.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| dc_error_mv, largest model - transistors, 0.1 to 5 mA | 1.69 | 1.72 | 2.02 |
| model VOUT at 1 mA (V) | 0.89952 | 0.89940 | 0.89964 |
| R_OUT at 1 mA, model / transistors (Ohm) | 0.35 / 0.68 | 0.32 / 0.66 | 0.47 / 0.82 |
| R_OUT at 5 mA, model / transistors (Ohm) | 0.13 / 0.46 | 0.14 / 0.48 | 0.14 / 0.47 |
| line regulation at 1 mA, model / transistors (mV/V) | 0.53 / 0.55 | 0.70 / 0.65 | 0.44 / 0.07 |
| lowest phase margin, model / Tian (deg), 0.1 mA, 100 pF | 72.5 / 69.5 | 73.9 / 70.3 | 71.2 / 69.5 |
| largest PM difference, model - Tian (deg) | +2.95 | +3.68 | +1.76 |
| crossover at 0.1 mA, 100 pF, model / Tian (MHz) | 0.594 / 0.591 | 0.559 / 0.555 | 0.577 / 0.591 |
| offset sigma (mV) | 1.23 | 1.23 | 1.20 |
| divider ratio sigma (ppm) | 1700 | 1704 | 1695 |
| VOUT 3 sigma from the block sigmas (mV) | 8.7 | 8.7 | 8.5 |
| least load for the Miller rule at 100 pF (uA) | 29.5 | 24.1 | 34.9 |
| C_C extracted (pF) | 5.57 | 6.12 | 5.02 |
| g_ma (uS) / g_mp at 0.1 mA (mS) | 45.2 / 2.29 | 46.7 / 2.52 | 39.7 / 1.93 |
| mirror pole / FB pole (MHz) | 5.9 / 15.8 | 6.2 / 11.9 | 5.2 / 25.1 |
| output pole / RHP zero at 0.1 mA, 100 pF (MHz) | 3.69 / 64.6 | 4.10 / 64.8 | 3.09 / 60.3 |
| output noise, 10 Hz to 10 MHz, 0.1 mA (uV rms, estimate) | 140 | 135 | 152 |
| its share from the divider's rhigh units / the bench's source resistors (%) | 29 / 3.8 | 35 / 3.5 | 19 / 3.9 |
| bench run time (s, in the whole run beside other benches) | 178 | 114 | 100 |

The model is 0.1 mV high at 0.1 mA and 1.7 mV high at 5 mA at tt and slow_cold, 2.0 mV at fast_hot, the
difference growing by about 0.33 mV per mA. That is the drain strap between the divider's tap and the VOUT port,
which the model leaves out: about 0.33 Ohm, the same as the gap between the model's and the transistors' R_OUT at
1 and 5 mA (notes/extracted_core_figures.md gives the strap's 0.35 Ohm). The transistors' R_OUT is the slope of
the load sweep (at 0.1 mA, the chord from 0.1 to 0.2 mA, so it differs more from the model's slope there: 2.46
against 1.98 Ohm at tt, 5.94 against 3.58 Ohm at fast_hot, where the amplifier's gain falls with its output near
1.06 V). At fast_hot the transistors' line regulation, 0.07 mV/V against the model's 0.44 mV/V, and the larger
DC difference part from the model; there the boost path's idle switches load GATE (notes/core_bench_boost_en.md),
which the model leaves out, and no run has separated that share.

The model's phase margin is 1.2 to 3.7 deg above the Tian probe at every point, with the crossover within 5 %.
The model leaves out the amplifier's cascode nodes, the distributed resistance of the drawn gate bars and the
boost path; no run has separated their shares of the difference.

The 3 sigma spread that the model predicts, 8.5 to 8.7 mV about 0.8995 V, is 0.8908 to 0.9082 V. The accuracy
band is 0.864 to 0.936 V. The mismatch run of the accuracy_mismatch row (30 samples at every corner, the core
extracted) spans 0.8902 to 0.9059 V in the project's results table.

Minimum load. The Miller rule C_C >= 2 beta g_ma C_PAR / g_mp at 100 pF, with g_mp against I_LOAD from the pass
device's fit and C_C as extracted, holds down to 24 to 35 uA. The stated minimum load, 0.1 mA, is about three
times the worst of these, and the row model_minimum_load holds the figure to 100 uA.

Noise is an estimate from .noise. ngspice gives each rhigh unit of the divider its thermal and 1/f noise (the
bench fails when the divider's units are silent), and their share is printed as noise_divider_pct. The bench finds
the units through the subcircuits of the core's netlist (x4 in the flat extracted core, xdiv.xr1 and xdiv.xf1 in
its schematic), the shunt's fine units among them, and leaves out the dummies, whose ends share one net.

## Trim prediction

The same runs as the Figures above (the whole run of commit 844ffdf): the string is read from the divider's
schematic (fine units 1.5 um by 9 um, the end ones doubled) and r_f / r_u from the kit's rhigh at the corner. The bench prints model_trim_step_mv for each of
the 15 steps from code -8 up, the VOUT step, positive as the code rises.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| r_u (kOhm) / r_f / r_u | 8.580 / 1.0171 | 11.386 / 1.0165 | 5.443 / 1.0180 |
| step, code -8 to -7 (mV) | 3.766 | 3.766 | 3.766 |
| step, code 0 to +1 (mV) | 4.041 | 4.041 | 4.041 |
| step, code +6 to +7 (mV) | 4.267 | 4.267 | 4.268 |
| model_trim_range_up_mv, VOUT(+7) - VOUT(0) | 29.07 | 29.07 | 29.07 |
| model_trim_range_down_mv, VOUT(0) - VOUT(-8) | 31.07 | 31.07 | 31.07 |
| model_trim_divider_error_mv, largest \|VOUT(c)\| difference against the divider schematic's taps | 0.0018 | 0.0014 | 0.0057 |

The step grows from 3.77 to 4.27 mV as the tap nears THI, since VOUT goes as 1 / R_below. The corners move it by
less than 1 uV: only r_f / r_u enters, 1.0165 to 1.0180, and only through R_p. The model agrees with the divider
schematic's own taps to 6 uV, which checks the places of the taps, the doubled end units among them. It leaves out
the amplifier's offset, which scales every step by (V_REF + V_OS) / V_REF, about 0.3 % at 1.3 mV, and mismatch.
Before the fine units were widened, the same bench gave 3.64 to 4.10 mV and +27.98 / -29.98 mV with 24 plain
units of 1 um by 6 um (r_f / r_u 1.0524 at tt).

No row holds the model's trim figures; they are printed beside its other figures.

The trim figures are the same as in the runs before the trim selector's FB filter, but for the divider error
(0.0018 / 0.0009 / 0.0045 mV then). Other figures of those earlier runs, on the schematic with the selector's
switch driving FB directly: model_vout_1ma_v 0.89951 / 0.89940 / 0.89964 V, lowest model phase margin 69.9 / 70.7
/ 69.7 deg, largest PM difference model - Tian +3.07 / +3.91 / +1.32 deg, noise 157 / 155 / 164 uV rms with the
divider's units (the shunt's among them) at 39 / 45 / 28 %, bench time 27 / 32 / 25 s, and an FB pole of 7.2 /
5.3 / 11.5 MHz, against 15.8 / 11.9 / 25.1 MHz in the earlier table, from the divider before the trim string. The
extracted core's dc_error_mv of 1.7 to 2.0 mV comes from the drain strap, which the schematic does not have.
Without the .nodeset on VOUT, FB and FBIN, an operating point of the regulator deck at slow_cold and at fast_hot
(at slow_cold, the first Tian point's) gave up gmin stepping before source stepping found it.

## Rows

| row | figure | bound | corners |
|---|---|---|---|
| model_agreement (locked) | dc_error_mv | at most 5 mV | tt |
| model_vout_1ma | model_vout_1ma_v | 0.864 to 0.936 V | all |
| model_phase_margin | model_pm_deg, the lowest of the six points | at least 45 deg | all |
| model_minimum_load | min_load_ua | at most 100 uA | all |
| model_trim_read | model_trim_read, 1 when the divider's schematic reads as a main string with its shunt of fine units | at least 1 | all |

The planted fault divider_taps_swapped (tests/faults/) makes THI and the code-0 trim tap FINE8 trade places in the
divider's generator, its output and the layout, so the loop regulates FB on the main string's node 17. With the
patch applied to a scratch copy, `make layout` and the model bench at tt gave model_vout_1ma_v = 0.9482 V, outside
the band, and model_trim_read = 0, since the divider no longer reads as a shunt between THI and TLO; the bench's
other figures still came out. The fault entry divider_taps_swapped_model holds model_vout_1ma to failing.

The phase margin over a dense grid of load and C_PAR is in doc/model_maps.md.
