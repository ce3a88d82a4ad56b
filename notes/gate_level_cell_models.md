# Gate-level benches that did not compile

## Symptom

The first gate-level run of the logic benches on the routed netlist stopped in Icarus 13 before simulating:
`sorry: ifnone with an edge-sensitive path is not supported` at every flip-flop and many gates of the kit's
sg13g2_stdcell.v, and `parameter SETTLE not found` at the benches' instance of gulvo_seq.

## Cause

The kit's cell models give some paths as `ifnone (posedge A => (X : A)) = (0.0,0.0);`, which Icarus parses
but cannot build. The routed netlist is flat and has no parameters, while both benches set SETTLE on their
instance.

## Fix

`make logic-gates` compiles a copy of the models in build/logic without the ifnone paths. All 505 path delays in
the file are zero and Icarus ignores specify delays unless asked, so the copy behaves as the original. The
timing checks, whose delayed clock and data nets drive the flip-flops, stay. The netlist's module is renamed to
gulvo_seq_gates, and tests/logic/gates_wrapper.sv gives it the name and the parameter back, stopping with $fatal
unless SETTLE is 16, the RTL's default that the flow builds.
