# Boost path: a capacitive level detector held the start-up

Second cut: the release side's sense node was held by a long-channel pseudo-resistor (time constant near 8 us)
instead of its bias diode, so that it followed VOUT's level through a whole 1 us release. The release into 20 pF
fell to 59 mV at tt, but the start-up stalled: VOUT was 0.863 V after 100 us (core schematic, tt).

Cause: the 10 us start-up ramp coupled the sense node far above its rest, the pull-up then held the pass device off,
and the pseudo-resistor let the node back down at about a nanoampere. A slope threshold cannot separate the two
either: the release's early rise (0.05 to 0.1 V/us) is no faster than the start-up ramp (0.09 to 0.13 V/us).

Fix: the release side compares FB with VREF directly (a PMOS pair skewed by about 17 mV at FB), which is off while
VOUT is below its target, so start-up is untouched. With the step side's slope detector the start-up peak stayed
at 0.926 V or less at the three corners on the core's schematic.
