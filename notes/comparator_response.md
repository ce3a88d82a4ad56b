# Comparator response of 3.1 us

The first gulvo_comp took 3.1 us to raise FLAG_LO for 10 mV of overdrive at tt, against a limit of 2 us.
The falling edge took 0.8 us.

## Cause

The gain-stage NMOS was drawn like the mirror loads (W 6 um, L 15 um), so its gate put about 1 pF on the
first-stage output X. Before a rising step the comparator sits with X near the tail, about 0.85 V, and the
pair steers only about 150 nA into X for 10 mV of overdrive. Slewing X down by 0.45 V took about 3 us.

## Fix

The gain device was made short (W 0.6 um, L 3 um), keeping twice the W/L of a mirror load so that the
stage still balances at the load's gate voltage. Its Vth differs from that of the 30 um loads, but the
first-stage gain divides that difference to well under 0.1 mV at the input. The response is now 0.28 to
0.43 us at every corner in every direction.
