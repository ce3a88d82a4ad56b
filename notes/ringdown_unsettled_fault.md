# Planted comparator fault not caught: the ring-down script stopped instead of measuring

## Symptom

In a whole `signoff run` of signoff/gulvo.toml on a clean clone, the fault boost_comparator_inputs_swapped did not
count as caught: "no item of spec:load_release went from pass to fail", because every load_step run gave no value.
With the fault, the release pull-up turns on during the 0.5 to 5 mA step and holds VOUT near 0.72 V at 5 mA, so
VOUT never comes back into 0.882 to 0.918 V; scripts/ringdown.py stopped with "still outside ... at the end of the
window", and signoff took the bench's figures, the release overshoot among them, as missing.

## Cause

The measurement treated a step that never settles as an input it could not read. It is a reading: the ring-down
is at least as long as the window.

## Fix

With --min-window T, a window that ends outside the band prints its own length, a lower bound, if the window is at
least T long; shorter windows still stop the script. The load_step bench passes --min-window 5u, load_ringdown's
bound, and every window of the bench is 8 us or more, so an unsettled step fails load_ringdown. Tests cover the
lower bound's known answer, a window shorter than T, both orders of two windows and a garbled T. In the next whole
run the fault was caught by load_release; the faulted bench had already printed minimum-load overshoots of 166 to
190 mV, against 100 mV, in the run where it was missed.
