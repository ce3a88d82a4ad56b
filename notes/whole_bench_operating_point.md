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

A `.nodeset` in benches/stability_whole.sp starts the search at VOUT = 0.9 V and FB = FBIN = 0.45 V. The run
then converges at slow_cold, 5 mA, 20 pF, with 81.0 deg; the same deck with the nodeset also on GATE, or with
`rshunt=1e12` and no nodeset, gives the same 81.0 deg and 49.6 dB, so the nodeset leads to the circuit's own
operating point (ngspice on copies of the failing run's netlist).
