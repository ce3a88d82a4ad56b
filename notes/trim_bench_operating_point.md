# Trim bench: operating points from a cold start, and steps read through the solver's tolerance

## Symptom

The first trim bench ran one operating point for each code, supply and load point. Over 30 samples a run or two at
each corner failed: gmin stepping gave up before source stepping found the point, and once, at fast_hot, source
stepping gave up too and ngspice fell back to a transient operating point. With each point a DC sweep from the one
before, the steps read 3.63 mV where separate points gave 3.66 mV, and the second run's code 0 differed from the
first's by 15 to 24 uV.

## Cause

Every `op` starts from all zero, and the core's 60 nA nodes in the boost path, behind the trim selector's 0.5 MOhm,
make that start hard. The header's tolerance, reltol 1e-4, is 90 uV at 0.9 V, the size of the differences between
a swept point and a separate one, and a few percent of a 4 mV step. A nodeset at VOUT = 0.9 V and FB = 0.45 V sent
one slow_cold sample into source stepping that gave up, where the same sample without it converged.

## Fix

The selects come from the supply through a code source, so the 16 codes are one DC sweep and the load and line
points one nested DC sweep, each from a single operating point; the code sweep runs at reltol 1e-6, and the second
run repeats it and must read the same to 1 nV, which shows it is the same sample. Gmin stepping that gives up on the
way to source stepping is a step on the way (scripts/spice_run.py, FAILURE_AFTER_GMIN); source stepping that gives
up fails the run. No nodeset. Without mismatch at tt on the schematic the steps then read 3.763 to 4.263 mV against
the model's 3.766 to 4.267 mV, and all 90 runs converged on the extracted core.
