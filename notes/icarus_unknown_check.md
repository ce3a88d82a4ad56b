# Reset test that could not see an unknown output

## Symptom

The first reset test counted every sample as unknown although every output printed as 0 or 1.
After that was mended, a copy of gulvo_seq with TDO left out of the reset branch still reported
`unknown_outputs = 0`.

## Cause

Icarus 13 returns 1 from `$isunknown` on a concatenation of known signals (`$isunknown({a, b})` with
a = 3'b000, b = 0). The second fault was in the test: TRST_N and TEST_EN were initialised to 0 in
their declarations, so the asynchronous reset never saw a falling edge. The flip-flops stayed
unknown until the first TCK edge, where `if (!reset_n)` with reset_n unknown takes the else branch
and loads known values, which hid the missing reset.

## Fix

The test checks `^{outputs} === 1'bx`, which is unknown when any bit is x or z. The pins start
unknown and fall at 1 ns, as at power-up, and outputs are watched from 2 ns. The copy without the
TDO reset now gives `unknown_outputs = 10`, and the design gives 0.
