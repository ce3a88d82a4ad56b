# Boost path: the drawn core's parasitics slowed both detectors

## Symptom

The first whole run with the drawn boost path (`.ci/run` on a clean clone) missed both of its load-step rows on
the extracted core: the release from 5 to 0.1 mA overshot by 113 to 140 mV (71 to 91 mV on the schematic) and
the undershoot from 0.1 mA was 104 to 117 mV (72 to 86 mV on the schematic), against the 100 mV bounds. The same
run could not find the operating point of stability_whole at tt, 1 mA, nor of the model bench's regulator at
fast_hot ("Dynamic gmin stepping failed", "Transient op failed, timestep too small").

## Cause

Both detectors run on about 60 nA. The comparator's output node gained about 16 fF of wiring and junctions in the
drawn core, so it fell 2 to 3 times slower and turned the pull-up on after the overshoot had peaked. The step
detector's output rose only to 0.4 V in the 100 ns that the undershoot lasts at 20 pF, so its pull-down hardly
conducted. The operating-point failures came from the replica fingers: their pull-up grows with the pass
current and could overpower the amplifier, so the search stalled with the pass device off; with their gates tied
off in the extracted netlist both runs converged.

## Fix

Found by editing device widths in the extracted netlists of the failing runs and simulating them directly, then
redrawn: the comparator's output stage at twice the unit (its copy and its load 1 um wide), and a 3 uA copy of the
bias as the only release pull-up, below the amplifier's 4 uA. On the extracted netlists the release then came to
57 and 53 mV at tt, 52 and 53 mV at slow_cold and 95 and 82 mV at fast_hot (20 and 100 pF), and both operating
points converged.

## Not fixed

The step detector. Doubling its detector and sense devices left the undershoot at 102 to 116 mV on the extracted
core: the undershoot at 20 pF is over within about 150 ns, before a 60 nA node can swing. Its row stands in
signoff/pending with this analysis.
