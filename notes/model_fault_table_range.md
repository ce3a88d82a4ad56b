# The model bench stopped, instead of failing its row, under the divider fault

In the first clean-clone CI run with the model, the fault divider_taps_swapped_model did not pass: with the FB tap
moved, VOUT settles near 0.95 V, and the model bench exited with "pass V_SD 0.227 V is outside the bench's range
0.24 to 0.36 V", so the row model_vout_1ma gave no value instead of a failing one.

Cause: the pass device's table was simulated at drain levels of 0.84 to 0.96 V only, which covers the good
design's VOUT at every supply but not a regulator that has drifted high. The bench rightly refuses to extrapolate.

Fix: the drain levels run from 0.8 to 1.04 V (V_SD of 0.10 to 0.52 V over the three supplies). The good design's
figures did not change (dc_error_mv 1.689 at tt before and after); with the patch applied to a scratch copy the
bench now prints model_vout_1ma_v = 0.9524 V at tt, and the row fails as it should.
