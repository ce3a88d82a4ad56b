# stability_whole: no operating point at slow_cold, 5 mA

## Symptom

In a whole `signoff run` of signoff/gulvo.toml on a clean clone, with the boost path drawn in the core,
stability_whole gave no figure at slow_cold, 5 mA, into 20 and into 100 pF: dynamic and true gmin stepping,
source stepping and ngspice's transient fallback all failed ("Transient op failed, timestep too small"), and the
last node voltages were NaN. The same circuit at the same corner and load converged in dropout_whole, whose deck
differs only by the Tian probe's source and the capacitance.

## Cause

The search's path, not the circuit: the whole analog part with the extracted core has nodes that run on about
60 nA (the boost path's comparator and detector), and from its all-zero start the search at 5 mA went to a state
with the pass device off and the 5 mA island source pulling VOUT below ground, from which no stepping recovered.

## Fix

First a `.nodeset` at VOUT = 0.9 V and FB = FBIN = 0.45 V, which converged with 81.0 deg (the same 81.0 deg and
49.6 dB as `rshunt=1e12` with no nodeset, on copies of the failing run's netlist). It is replaced by the fix that the
core-alone stability bench already had for the same stall: the island as the resistive-towards-0 V model
(bench_island, I = I_LOAD tanh(VOUT / 50 mV)), which cannot balance with VOUT below ground. With it
`signoff sim signoff/gulvo.toml stability_whole` converges at all 18 points of the three corners and gives the
whole run's figures (68.77 to 81.01 deg, 81.01 deg at slow_cold, 5 mA, 20 pF).

## The same stall in the test-mode bench

After the trim selector gained its filter (1 MOhm to FB), stability_test_mode had no operating point at slow_cold
in the detector-check step ("Transient op failed, timestep too small", core's schematic). Its island was still an
ideal current source; with bench_island in its place all twelve points of the three corners converged (70.1 to
83.7 deg, core's schematic).
