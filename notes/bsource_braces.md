# Failing-step selection ignored in seq_smoke

## Symptom

With `--at fail_step=2`, 3 or 4, seq_smoke still decoded PASS. Only the dead-detector case
(fail_step 1) failed as intended.

## Cause

On a B-source line, ngspice 45 gives wrong values for a brace expression that is multiplied by more
than one other factor. With fail_step at 4 and v(a) at 1 V, a small deck gave:

| expression | expected | result |
|---|---|---|
| `{fail_step == 4} * v(a)` | 1 V | 1 V |
| `{fail_step == 4 ? 1 : 0} * 2 * v(a)` | 2 V | 1 V |
| `2 * {fail_step == 4 ? 1 : 0} * v(a)` | 2 V | 0 V |
| `{fail_step == 4} * 2 * v(a)` | 2 V | 0 V |
| `sel * 2 * v(a)`, with `.param sel={fail_step == 4 ? 1 : 0}` | 2 V | 2 V |

The flag sources nested such products inside max().

## Fix

Each selection is a `.param`, and the B-source names it without braces. Every failing step now
decodes as itself at tt, and step 4 at slow_cold and fast_hot.

The same decks showed that a later `.param` overrides an earlier one for the whole deck, so the
deck's default `.param fail_step=0` gives way to the value that signoff appends.
