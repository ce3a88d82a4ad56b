# Operating points lost in the mismatch run at slow_cold

The regulation bench first found VOUT by an operating point at each load (later one DC sweep of the island
current). Once the test blocks gained their slow ramps and latches, the mismatch run at slow_cold and 1.32 V lost
the operating point in 9 to 12 of 30 samples: every node went to NaN, and gmin stepping, source stepping and the
transient start all failed. Changing the element behind the first NaN (the OTA copy's filter resistor in
gulvo_bias) to rppd, a straight rhigh or a MOS resistor moved the failures to other samples, and no sample failed
in the nominal runs.

Cause: the whole circuit's DC solution from a cold start is fragile at this corner: the test blocks hold
latches and nodes that only a ramp settles, so Newton's start point decides whether it converges.

Fix: the regulation bench powers the circuit up by a 10 us ramp, as the start-up bench does, and then sweeps the
island from 0.1 to 5 mA over 98 us, slow against the loop, printing VOUT at seven loads. All 30 samples at
slow_cold and 1.32 V now converge.
