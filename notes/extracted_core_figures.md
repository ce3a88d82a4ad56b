# Figures that moved when the core was put back extracted

Runs compared: `signoff run signoff/gulvo.toml` with the core extracted from build/layout/gulvo_core.gds with wire
resistance and capacitance (parasitics = "rc"), and `signoff sim signoff/gulvo.toml BENCHES --schematic` of the
same benches, both at tt, slow_cold and fast_hot with the rows' own mismatch samples. Rows whose benches hold no
part of the core (window, test mux, sink, the error amplifier's and the pass device's block benches, miller) did
not move. Of the others, the phase margin moved by 0.54 deg at most, the quiescent current by 0.06 uA (14.08 to
14.01 uA), the start-up settling time by 0.04 us; the rows below moved by more than 1 mV.

## VOUT 1.7 mV lower at 5 mA

| row | schematic | extracted |
|---|---|---|
| dropout (core alone, worst) | 0.89826 V | 0.89650 V |
| accuracy (core alone, lowest) | 0.89847 V | 0.89678 V |
| function (whole circuit, lowest) | 0.89864 V | 0.89694 V |
| startup_final (lowest) | 0.89864 V | 0.89692 V |
| selftest_vout_low (lowest, 5 mA code) | 0.87725 V | 0.87500 V |
| abort_low (lowest) | 0.89254 V | 0.89086 V |

Cause: the drain strap and the fingers' Metal1 and Metal2 between the pass device and the VOUT port. The divider's
top end taps the drain strap, and the port where the island draws its current is at the strap's end, so the loop
holds the tap and the port sits lower by the strap's resistance times the load current: about 0.35 Ohm, 1.7 mV at
5 mA, nothing at 0.1 mA. An extraction of capacitance only had moved these rows by less than 0.1 mV. dropout keeps
16.5 mV to its 0.88 V limit. Sensing VOUT at the port would take this drop inside the loop; it is left as it is,
since every row that it touches is met with at least 11 mV to spare.

## Load steps, 4 to 10 mV more

| row | corner | schematic | extracted |
|---|---|---|---|
| load_step, 0.5 to 5 mA undershoot at 100 pF | fast_hot (worst) | 68.5 mV | 73.0 mV |
| load_release, 5 to 0.1 mA overshoot | fast_hot (worst) | 161.3 mV | 169.3 mV |

Cause: with capacitance only, the two rows grew by 1.4 and 2.5 mV, in line with the 96 fF of wiring that the
extraction adds on GATE (1.7 % over the 5.5 pF of C_C that the error amplifier slews). The rest came with the
wire resistance. The drain strap's 1.7 mV at 5 mA accounts for part of it; the gate bars' resistance, which delays
the fingers far from the gate feeds, is the likely remainder, but no run has separated the two. load_step stays met with 77 mV to spare; load_release is a stretch row, missed
before and after (its cure, the fast-transient boost path, is later work).

## Mismatch samples are drawn anew

accuracy_mismatch moved by up to 12.6 mV in single samples of the whole-part bench, while its extremes moved
little. The extracted netlist names and orders its devices differently, so the same seed draws another set of
mismatch values for each device: the samples are different circuits, and only the spread is comparable.

## Dropout, accuracy and phase margin on the core alone

The rows dropout, accuracy and phase_margin read "met on the schematic" as long as their benches held the whole
analog part, since the bias, window, sink and test mux are schematics. Their benches now hold the drawn core
alone, with its neighbours in mission mode built from the kit's devices (benches/common.inc, bench_core_next): the
window's off tap switches on THI and TLO, the parking switches behind them, and the top level's wire estimates.
The whole-part versions stay as rows of the project's own: dropout_whole, accuracy_whole and phase_margin_whole.
Worst figures at the three corners, extracted: dropout 0.89650 V alone and 0.89651 V in the whole part; phase
margin 69.89 deg alone and 69.25 deg in the whole part (fast_hot, 0.1 mA, 100 pF in each).
