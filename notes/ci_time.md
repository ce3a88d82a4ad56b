# CI over its 30 minutes after the boost path's benches

## Symptom

`.ci/run` on a clean clone took 30.9, then 34.8 minutes on 8 cores once the boost path's rows had their benches,
against 30 minutes. In the slower run the spec check took 1199 s (8,880 s of simulation over 486 runs) and the
planted faults 841 s.

## Cause

The boost path added benches and points (load steps with the boost on and off, boost_toggle, the boost path's
loops, stability with BOOST_EN low, the test-mode stability), about 2,000 s of simulation. The load-step bench ran
six 30 us transients, and the planted comparator fault ran all six at every corner. The faults run two corners at
a time each, so the sink fault's self-test (first release) ran its three corners in two turns. signoff starts
benches in the order of their first rows, and the longest of the project's own (selftest_abort, the model's other
corners) started late.

## Fix

- Load steps in 20 us with edges at 3 and 11 us (every ring-down window 8 us or more), and the boost-off steps as
  the bench's own boost=0 point, so the comparator fault simulates three transients a corner. The figures at tt
  were the same to the printed digits.
- The rows of the longest benches first among the project's own.
- ngspice's KLU solver for every deck ([spice] options). On the extracted core it gave the same figures as the
  default solver to the printed digits and took 30 s against 71 s for a start-up run and 120 s against 282 s for
  the self-test at tt (`signoff sim` of each on a scratch copy). ngspice's .noise refuses KLU ("Noise simulation
  is not (yet) supported with 'option KLU'"), so the model bench's regulator deck, which holds the noise run,
  selects the default solver again; its figures at tt were unchanged.

## Again with the output trim

`.ci/run` on a clean clone of the trim's first whole commit took 25.9 minutes before it stopped at the first
configuration's verdict, so the core's own configuration had not run. The model bench's regulator deck took about
5 minutes a corner, in the spec check and again in the planted model fault: the extracted core grew by the trim
string, its switches and FB's filter, and the whole deck (load sweep, line points, twelve Tian runs and the noise
run) ran on ngspice's default solver, which only the noise run needs. Split into a deck for the load, line and Tian
runs on the header's KLU solver and one for the noise run alone on the default solver, the bench took 56 s at
slow_cold, 109 s at tt and 74 s at fast_hot (`signoff sim ... model`, core extracted), the noise run 4 s of it.
The new trim benches cost about 620 s (trim_change, 12 transients) and 540 s (trim, 90 samples) of simulation.
With the split, `.ci/run` on a clean clone of commit a31ad05 (with the lock beside it and an empty HOME) exited 0
in 24.2 minutes: the spec check of signoff/gulvo.toml 827 s, its planted faults 477 s, the core's configuration
about 2.3 minutes, the rest the builds, the flow and the project's tests.

## With the loop at rest over mismatch

The rows phase_margin_mismatch (30 samples at 1.14 and 1.32 V, 60 Tian runs) and ring_rest (2 samples at each
supply, a 201 us transient of the extracted core with a 10 ns maximum step) were added to signoff/gulvo.toml; the
100-sample runs stay in `make boost-rest`. `.ci/run` on a clean clone of commit 844ffdf (with the lock beside it and
an empty HOME) exited 0 in 26.9 minutes: the spec check of signoff/gulvo.toml 948 s, its planted faults 510 s, the
core's configuration 127 s for its spec check. A ring run took about 2 minutes at slow_cold with 8 of them at once
(`make boost-rest`, whose two parts took 53 and 9 minutes).
