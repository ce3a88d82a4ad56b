# Test mux break-before-make lost at slow_cold

Once the VOUT path's gates carried 1 pF each, the gap between the VOUT path turning off and the VSS path
turning on fell to -0.12 ns at slow_cold (testmux bench, bbm_gap_ns, gates judged at 10 and 90 % of VIN).

## Cause

The VSS path was released when a long-channel inverter saw the VOUT path's NMOS gate fall past its own
threshold, near mid-rail. Discharging 1 pF through the release device leaves a tail of a few nanoseconds
from there down to 10 % of VIN, longer than the two inverters' delay. The PMOS gate was not sensed at all.

## Fix

The VOUT path now reads as idle through a NOR of its NMOS gate and the inverted PMOS gate, so both gates must
be off, and the NOR's output rises on 74 fF of cap_cmim through its series PMOS devices. The gap is now
6.9 ns at slow_cold, 5.3 ns at tt and 4.4 ns at fast_hot. The bench judges both gates of each path.
