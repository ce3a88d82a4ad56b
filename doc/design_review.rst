Second design review of the plan
================================

The plan and the specification were read a second time before the circuit was
drawn; nothing was simulated for the review itself. Each case below held for the
plan. What each now has in the project, with its test or run and its last figure,
stands in the review table, ``docs/review.md``, as S1 to S4.

S1. The drawn core had no analog configuration
----------------------------------------------

The plan's one configuration includes the locked limits and so is of kind
models, which judges the schematic. An LVS mismatch in the drawn core, or a few
ohms of strap in VOUT (5 Ohm costs 25 mV at 5 mA), would leave dropout and
phase_margin passing on ``cells/*.spice`` and CI green, although both rows are
specified on the extracted layout with zero DRC errors and an LVS match.

Rule for the drawn core: it gets ``signoff/gulvo_core.toml`` of kind analog with
its layout, DRC and LVS, and runs dropout and phase_margin on the extracted
netlist at the locked limits. The core is not drawn yet; the case stands in
``signoff/pending`` as ``core_layout`` and ``core_analog_configuration``.

S2. SINK_ON could cut the sink's bias before its legs ramp off
--------------------------------------------------------------

If SINK_ON falls with SINK_EN when the tester drops TEST_EN in the 5 mA code,
the sink's reference stops at once, its diode pulls the mirror gates down in
tens of nanoseconds, and 5 mA leaves a 100 pF island in a few hundred
nanoseconds while the pass device still delivers it: VOUT steps towards VIN.

Fix: SINK_ON is TEST_EN, and ``gulvo_bias`` holds the sink's 50 uA reference after
SINK_ON falls (17.8 us at tt, ``ib_snk_hold_us`` of the sink bench), longer than
the legs take to ramp off.
The ``selftest_abort`` bench aborts from the 5 mA code first by TEST_EN and then
by TRST_N; rows ``abort_peak`` and ``abort_low`` bound VOUT at every corner.

S3. A PASS could be read with a sink that never loaded the regulator
--------------------------------------------------------------------

The detector check needs no load. A part with an open 5 mA leg and a weak pass
device sees both flags at 0 in the 5 mA code, because VOUT never moves, and
sends PASS.

Fix: the production test reads the current at the SGND pin while the sequencer
settles at each code and compares it with the code's current before it accepts
PASS (README, production test). Planted fault ``sink_leg_unbiased`` ties the
5 mA leg's gate low; the frame still reads PASS and row ``selftest_sink``, the
tester's current check, fails.

S4. The SGND current included the sink's reference
--------------------------------------------------

With SGND the sink's only ground, its 50 uA reference returned there with the
leg current: +50 % at the 0.1 mA code, and a leg 19 % short read as 14 %.

Fix: ``gulvo_sink`` has a VSS port; its reference diode returns to VSS and only
the legs return to SGND. Row ``selftest_sink`` prints the magnitude of the
error for each code, measured through SGND in the whole-circuit bench; row
``sink_codes`` does the same in the block bench.
