# Model bench: two failures of the first whole run with the trim string

## Symptoms

In the first `.ci/run` on a clean clone with the trim, the model bench gave no figures at slow_cold: its regulator
deck's operating point gave up both gmin steppings before source stepping found it, and the bench counted the
warnings as a failed run. In the next run the planted fault divider_taps_swapped_model was not caught: with THI and
the code-0 tap exchanged, the bench stopped with "THI or TLO is not on the main string" while reading the trim
string, so model_vout_1ma had no value to fail, and signoff counts an error as a miss of the fault.

## Causes

The regulator deck's operating points start from all zero on the extracted core, whose boost path runs on 60 nA
and whose FB now sits behind 0.5 MOhm; nodesets on VOUT, FB and the filter's inner nets helped on the schematic but
not at slow_cold on the extracted core. The trim string's reader was made strict for the good divider and took every
other shape for an unreadable netlist, ending the whole bench.

## Fixes

The regulator deck judges each operating point by the comparison with the model, so gmin stepping that gives up on
the way to source stepping is a step on the way (scripts/spice_run.py, FAILURE_AFTER_GMIN); source stepping that
gives up still fails it. A divider that does not read as a main string with its shunt gives no trim prediction and
the figure model_trim_read = 0, under a row of its own (at least 1), and the bench's other figures still come out:
with the fault, model_vout_1ma reads 0.9482 V and fails, as the fault entry asks (signoff sim model at tt on a
patched copy).
