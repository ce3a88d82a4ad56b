Design review
=============

The plan was reviewed twice before the circuit was designed, by reading the
requirements and the plan only. The first round found R1 to R12, the second S1
to S4. Every finding held, and the plan was changed for each. A review of the
first cut, with single bench runs on the schematic, added C1 to C5. The status
column gives what each test or run showed in the last whole ``signoff run`` of
both configurations, made by .ci/run on a clean clone: the core (error
amplifier, pass device, Miller capacitor, divider) extracted from its drawn
layout with wire resistance and capacitance, the other blocks as schematics.
Figures are the worst over tt, slow_cold and fast_hot unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 24 18 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - Phase margin of 36 to 40 deg at 0.1 mA, 100 pF, fast_hot, with a 3 to
       4 pF C_C and g_ma up to 100 uS.
     - high
     - C_C of 5.5 pF, g_ma near 50 uS, every phase term budgeted.
     - row ``phase_margin``; row ``miller_rule``
     - met: 69.89 deg at worst (fast_hot, 0.1 mA, 100 pF), core extracted;
       crossover 0.43 to 0.60 MHz; C_C asked 2.18 pF (fast_hot, schematic)
       against 4.95 pF
   * - R2
     - One 1 uA bench current is shared by four bias inputs, so the OTA bias
       moves when a test block switches.
     - high
     - ``gulvo_bias`` has one diode and separate copies; the OTA copy is
       filtered and always on.
     - row ``ota_tail_shift``
     - met: 0.031 % at most
   * - R3
     - The quiescent bench counts the island's load, or runs with no load and
       a ringing loop.
     - medium
     - Supply and bias current less the island's, island at 0.1 mA and
       100 pF, averaged at the end of a transient.
     - row ``quiescent``
     - met: 14.0 uA at tt
   * - R4
     - The OTA's output stage leaves no gain at dropout.
     - high
     - Output pair in weak inversion with NMOS cascodes; the pass device is
       widened until its gate stays at 0.25 V or more.
     - rows ``dropout``, ``ota_gain_low_output``, ``pass_width``
     - met: dropout 0.8965 V (slow_cold, 100 C, core extracted), gate 0.30 V
       or more; gain 42.5 dB (fast_hot); W/L 976 asked against 1385 drawn
   * - R5
     - VREF switched to the test pad is kicked by the pad's charge, and the
       loop follows it.
     - high
     - VREF stays in the core; ATB carries VOUT or VSS, break-before-make,
       2 to 5 kOhm.
     - rows ``selftest_vout_low``, ``selftest_vout_high``, ``testmux_ron``,
       ``testmux_leak``, ``testmux_bbm``
     - met: VOUT 0.875 to 0.933 V through the self-test; on resistance 2.62 to
       3.87 kOhm; leakage at most 3.8 nA; break-before-make gap 4.4 ns or more
   * - R6
     - Tester pins float in mission mode.
     - medium
     - Weak pull-downs on TEST_EN, TRST_N and TCK.
     - rows ``function``, ``mission_outputs``, ``quiescent``
     - met: VOUT 0.8969 to 0.9006 V, outputs at most 9.2 uV
   * - R7
     - A 5 mA leg turning off in nanoseconds lifts VOUT towards VIN.
     - high
     - Every leg's switch gate is ramped by a small current both ways, on
       the reset path too.
     - rows ``selftest_vout_high``, ``abort_peak``, ``abort_low``
     - met: VOUT 0.891 to 0.933 V after either abort
   * - R8
     - A dead window detector reports PASS.
     - high
     - A detector check step first (CHECK swaps the taps, both flags must read
       1); a comparator without bias holds its output low.
     - rows ``window_check``, ``window_starved``, ``logic_bench``
     - met: check 1, starved 0 at every corner; FAIL at step 1 with a dead
       comparator
   * - R9
     - Divider mismatch is missing from the accuracy budget.
     - high
     - Large rhigh units and a large OTA input pair.
     - row ``accuracy_mismatch``; the model bench prints the divider's
       ratio sigma and the offset sigma from 100 mismatch copies
     - met: 0.8904 to 0.9046 V; ratio sigma 1700 ppm, offset sigma 1.23 mV
       at tt (model bench, schematics)
   * - R10
     - The window thresholds do not fit the 14 mV guard band.
     - high
     - Taps at 17, 18 and 19 of 36 units, with a designed input offset in each
       comparator.
     - rows ``window_low``, ``window_high``
     - met: 0.853 to 0.861 V and 0.939 to 0.949 V
   * - R11
     - Sink legs leak, and a 1:5000 mirror loads the bias line.
     - medium
     - The sink's own 50 uA reference; legs of 2, 20 and 100 units with series
       switches.
     - rows ``sink_off``, ``sink_codes``, ``selftest_sink``
     - met: 0.0012 uA at tt, 0.12 uA at fast_hot (printed, not bounded there)
   * - R12
     - The sequencer's reset is released asynchronously.
     - medium
     - Reset asserted asynchronously, released through a two-flop
       synchroniser.
     - rows ``logic_reset``, ``logic_bench``; fault ``reset_ignores_test_en``
     - met: 0 unknown outputs, 0 failures; the fault is caught
   * - S1
     - The drawn core has no configuration of kind analog. An LVS mismatch or
       5 Ohm of strap in VOUT (25 mV at 5 mA) would leave dropout and
       phase_margin passing on the schematic.
     - high
     - The drawn core gets ``signoff/gulvo_core.toml`` of kind analog with
       DRC, LVS and the extracted dropout and phase_margin rows at the locked
       limits.
     - ``signoff/gulvo_core.toml``: drc, lvs, pex and row
       ``core_phase_margin``; rows ``dropout`` and ``phase_margin`` on the
       core alone, extracted
     - met: DRC clean, LVS match, core_phase_margin 70.25 deg at worst,
       extracted; dropout and phase_margin on the extracted core; the
       extracted straps put VOUT 1.7 mV lower at 5 mA
   * - S2
     - SINK_ON falls with the leg enables when the tester drops TEST_EN in the
       5 mA code, so the sink's bias stops before the legs have ramped off and
       VOUT steps towards VIN.
     - high
     - SINK_ON is TEST_EN, and ``gulvo_bias`` holds the sink's 50 uA for
       longer than the legs take to ramp off.
     - rows ``abort_peak``, ``abort_low`` (aborts by TEST_EN and by TRST_N)
     - met: VOUT 0.891 to 0.933 V after either abort
   * - S3
     - A part with an open 5 mA leg and a weak pass device reads PASS, because
       VOUT never leaves the window when no load is applied.
     - high
     - The production test reads the SGND current at each code before it
       accepts PASS.
     - row ``selftest_sink``; fault ``sink_leg_unbiased``
     - caught: the self-test still reads PASS and row selftest_sink fails
   * - S4
     - The SGND current includes the sink's 50 uA reference, +50 % at the
       0.1 mA code.
     - medium
     - The sink's reference returns to VSS, and only the legs return to SGND.
     - rows ``selftest_sink``, ``sink_codes``
     - met: 3.2 % through SGND, 3.4 % in the block bench
   * - C1
     - A start-up that ends at 0.80 V passes both start-up rows, because the
       settling band is taken around the waveform's own final value.
     - medium
     - The start-up measurement also prints the final VOUT, the mean of the
       last 5 us, held to 0.864 to 0.936 V.
     - row ``startup_final``; the 0.80 V start-up case in the measurement
       tests
     - met: final VOUT 0.8969 to 0.9006 V; the 0.80 V case fails in the tests
   * - C2
     - A 0.1 to 5 to 0.1 mA step in 1 us lifts VOUT to 1.06 V for about
       1 us at fast_hot with 20 pF, because the error amplifier's few
       microamps slew GATE through C_C.
     - medium
     - None in the circuit. The cure is the fast-transient boost path, which
       is later work. The load step bench runs the step at 20 and 100 pF.
     - stretch row ``load_release`` (150 mV), printed, gating nothing
     - unmet at every corner: overshoot at 20 pF 155 mV (tt), 158 mV
       (slow_cold), 169 mV (fast_hot), VOUT up to 1.066 V; undershoot 103 to
       122 mV
   * - C3
     - When WIN_EN rises, the comparators' tails and the input-pair wells
       tied to them kick THI and TLO next to FB. VOUT falls to 0.861 V at
       slow_cold and 0.8595 V at ss, 1.32 V, 0 C.
     - high
     - Input-pair wells on VIN. The comparator inputs are parked on VREF
       while WIN_EN is low, so their gates do not load the taps in mission
       mode. Row ``selftest_vout_low`` raised from 0.85 to 0.864 V.
     - row ``selftest_vout_low``; one selftest run of 30 mismatch samples
       at ss, 1.32 V, 0 C, recorded in the notes
     - met: lowest VOUT 0.875 V (slow_cold); 30 samples at ss, 1.32 V, 0 C:
       0.873 V at the lowest, PASS in each
   * - C4
     - The function bench leaves DONE out of the test outputs, and the abort
       bench would pass if the 5 mA code were never reached.
     - low
     - DONE is counted. The abort bench prints the SGND current over the 2 us
       before each abort, held to 4.25 to 5.75 mA.
     - rows ``mission_outputs``, ``abort_code_reached``
     - met: outputs at most 9.2 uV; 4.84 to 5.12 mA before each abort
   * - C5
     - The review is kept in two places, doc/design_review.rst and a status
       table in docs/, and the documents in two folders.
     - low
     - One table with a status column in doc/design_review.rst; docs/ folded
       into doc/.
     - this table
     - done: one table, one doc/ folder
