# High window threshold above its guard band

With a comparator that trips at INP = INN, the taps at 17 and 19 of 36 place the thresholds at 0.953 V
(high) and 0.853 V (low). The guard bands are 0.936 to 0.950 V and 0.850 to 0.864 V, so the high
threshold is outside its band by 3 mV before any mismatch.

## First fix and its failure

Both comparators were skewed to trip 3.8 mV early by one common finger ratio (12 INN fingers against
11 INP). At tt this gave 0.9450 and 0.8598 V, but the 30-sample mismatch run at tt gave high thresholds
of 0.9408 to 0.9506 V (sigma 2.3 mV), one sample above 0.950 V, and low thresholds up to 0.8636 V.
The comparator's own trip point spreads by only 0.35 to 0.45 mV sigma, so most of the spread is the
divider's tap ratio (about 2.2 mV sigma at the high threshold). One common skew moves the two thresholds
in opposite directions, and both upper bounds were binding at once.

## Fix

gulvo_comp has its INN width as a parameter (inn_width, default equal to INP, no skew). gulvo_window
gives each comparator its own skew: 31.05 um (trips 4.6 mV early, high threshold 0.943 V) and
29.01 um (2.3 mV early, low threshold 0.857 V), the centres of both bands. The 30-sample run at tt then
gave 0.9390 to 0.9481 V and 0.8538 to 0.8604 V.

The cleaner cure is in the divider, with taps that land on the band centres; that would let both
comparators run unskewed.
