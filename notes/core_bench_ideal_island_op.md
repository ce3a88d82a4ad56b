# Core benches: an ideal island source found a second operating point

With the boost path in the core, the dropout bench at fast_hot, 100 C, 1.14 V printed vout_v = -8.99 V with GATE at
1.08 V, and the stability bench at fast_hot, 5 mA, 20 pF stopped with "the loop gain is below 0 dB at the lowest
frequency" (`signoff sim signoff/gulvo.toml dropout stability --corner fast_hot --schematic`). A `.nodeset` of
VOUT at 0.9 V did not move either run.

Cause: the island was an ideal 5 mA current source, which also balances the circuit with the pass device off and
VOUT far below ground; ngspice's Newton run reached that solution directly (no gmin stepping) once the boost path's
devices changed the start of its iteration. The same benches with BOOST_EN low still found the regulating point.

Fix: the dropout, stability and core_stability benches and the boost loop benches use bench_island, the bench's
island model, which turns resistive towards 0 V as a powered-down island does; at 0.9 V it draws the set current
to within 1e-15. Both runs then gave 0.898 V and 70.7 deg at their worst fast_hot points. The regulation bench keeps
its ideal source, which its DC sweep needs, and found the regulating point at every corner.
