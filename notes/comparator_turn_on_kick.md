# VOUT pulled down when the window comparators turn on

Once the sink legs ramped slowly, the lowest VOUT of the self-test at tt (0.843 V) came 0.5 us after WIN_EN
rose, not at a sink code. A bench that raised WIN_EN alone, with no sink code, gave 0.833 V, and lifted FB
by 60 mV.

## Cause

The comparator bias copies were switched in their drains directly by WIN_EN, so each comparator's tail
rose in a few hundred nanoseconds. The tails charge the large PMOS input pairs and their wells, which couple
into the THI and TLO taps of the divider next to FB, and the loop answered by pulling VOUT down.

## Fix

The drain switches of the comparator copies are driven from a gate that rises at about 0.08 V/us on a
test-only current from the sink reference, so the tails charge over microseconds. The dip at WIN_EN is now
about 17 mV at tt. The comparator bias reaches 90 % about 10 us after WIN_EN at slow_cold when SINK_ON rises
at the same time (sink bench, ib_cmp_delay_us), and earlier in the self-test, where SINK_ON leads by 5 us,
inside the 16 us before the detector check is sampled. The comparators still stop at once when WIN_EN falls,
because their own enable pulls their bias to VIN, and that lifts VOUT by about 30 mV.
