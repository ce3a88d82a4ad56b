# VOUT dip when the test mux connects the pad

The lowest VOUT of the self-test came right at test entry, 0.850 V at fast_hot and 0.874 V at slow_cold, with
the island at 0.1 mA and 100 pF. With the mux held off, VOUT stayed at 0.90 V there.

## Cause

TEST_EN turned the VOUT path on within nanoseconds. The pad (2 pF on chip, then 1 kOhm and 50 pF of tester,
all near 0 V) then drew about 0.26 mA from VOUT through the 2.4 to 3.9 kOhm path, far faster than the
regulator's loop (unity gain near 0.7 MHz) can answer.

## Fix

Both gates of the VOUT path now swing through 2 MOhm of rhigh onto 1 pF of cap_cmim, and each is released by
a direct device, so the path turns off as quickly as before. The NMOS gate rises first and the NMOS charges
the pad as a source follower, so the pad tracks the gate's ramp and draws tens of microamps. Both gates are
within 10 % of their rails 3.2 us after the enable at fast_hot, 5.4 us at tt and 7.9 us at slow_cold (testmux
bench, out_turn_on_us). The dip at test entry is now 3 mV at fast_hot and under 1 mV at tt and slow_cold.

Leakage of the release devices through the 2 MOhm leaves the PMOS gate 17 mV above VSS at fast_hot, which
raises that corner's VOUT-path resistance from 2.52 to 2.62 kOhm.
