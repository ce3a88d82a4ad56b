# Core benches and the tenth port

## Symptom

With gulvo_boost drawn into the core, `signoff run signoff/gulvo_core.toml` cannot measure core_phase_margin:
every core_stability run stops with "Too few parameters for subcircuit type "gulvo_core"". The schematic
(`signoff sim ... --schematic`) stops the same way, so the layout is not the cause.

## Cause

gulvo_core gained BOOST_EN as its tenth port, but benches/core_stability.sp, stability.sp, dropout.sp and
regulation.sp, and cells/gulvo_analog.spice, still instantiate it with nine nodes.

## Fix

Not made with the layout: the benches and the analog cell need a BOOST_EN node, and by the second release
notes the boost path's own loop needs a probe at its input and a bench that holds it engaged. A scratch copy
of signoff's core_stability runs on the extracted core, with the tenth node tied to VSS or to VIN, gave a
worst phase margin of 69.7 deg (fast_hot, 0.1 mA, 100 pF; 70.3 deg on the schematic). With BOOST_EN on
VIN the loop gain at low frequency falls from 66 dB to 30 dB at fast_hot and 0.1 mA, and at fast_hot and
5 mA on the schematic it is below 0 dB at the lowest frequency: the boost path conducts at rest there.
