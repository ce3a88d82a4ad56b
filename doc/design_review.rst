Design review
=============

The plan was reviewed twice before the circuit was designed, by reading the
requirements and the plan only. The first round found R1 to R12, the second S1
to S4. Every finding held, and the plan was changed for each. A review of the
first cut, with single bench runs on the schematic, added C1 to C5. This record
also holds the review of the drawn core, D1 to D4, made with single bench runs
on the extracted core and by reading, the review of the second-release plan,
P1 to P4, and the review of its current-limit addition, L1 to L4, both made by
reading and hand estimates with no simulation, the review of the built output
trim, T1 to T4, made with single bench runs on the core's schematic, the review of
the landed boost path and trim, B1 to B5, made with single bench runs on the
extracted core and by reading, and the review of the boost path's second-cut plan,
BS1 to BS4 (S1 to S4 in that review), made by reading. The figures in
the failing cases of D1 to D4 come from those single runs on the extracted core,
and those of P1 to P4 and L1 to L4 are hand estimates, each redone before the plan was
changed. The status column gives what each test or run showed in the last whole
``signoff run`` of both configurations, made by .ci/run on a clean clone: the
core (error amplifier, pass device, Miller capacitor, divider, boost path)
extracted from its drawn layout with wire resistance and capacitance, the
other blocks as schematics, and the benches of the boost path's own loops on
the core's schematic. A finding whose fix belongs to a later part of the second release
names that part in its status. Figures are the worst over tt, slow_cold and
fast_hot unless a corner is named.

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
     - met: 72.38 deg at worst (fast_hot, 0.1 mA, 100 pF), core extracted;
       crossover 0.49 to 0.67 MHz; C_C asked 2.18 pF (fast_hot, schematic)
       against 4.95 pF
   * - R2
     - One 1 uA bench current is shared by four bias inputs, so the OTA bias
       moves when a test block switches.
     - high
     - ``gulvo_bias`` has one diode and separate copies; the OTA copy is
       filtered and always on.
     - row ``ota_tail_shift``
     - met: 0.023 % at most
   * - R3
     - The quiescent bench counts the island's load, or runs with no load and
       a ringing loop.
     - medium
     - Supply and bias current less the island's, island at 0.1 mA and
       100 pF, averaged at the end of a transient.
     - row ``quiescent``
     - met: 14.4 uA at tt, 0.37 uA of it the boost path's
   * - R4
     - The OTA's output stage leaves no gain at dropout.
     - high
     - Output pair in weak inversion with NMOS cascodes; the pass device is
       widened until its gate stays at 0.25 V or more.
     - rows ``dropout``, ``ota_gain_low_output``, ``pass_width``
     - met: dropout 0.8980 V (slow_cold, 100 C, core extracted), gate 0.297 V
       or more; gain 42.5 dB (fast_hot); W/L 976 asked against 1385 drawn
   * - R5
     - VREF switched to the test pad is kicked by the pad's charge, and the
       loop follows it.
     - high
     - VREF stays in the core; ATB carries VOUT or VSS, break-before-make,
       2 to 5 kOhm.
     - rows ``selftest_vout_low``, ``selftest_vout_high``, ``testmux_ron``,
       ``testmux_leak``, ``testmux_bbm``
     - met: VOUT 0.877 to 0.929 V through the self-test; on resistance 2.62 to
       3.87 kOhm; leakage at most 3.8 nA; break-before-make gap 4.4 ns or more
   * - R6
     - Tester pins float in mission mode.
     - medium
     - Weak pull-downs on TEST_EN, TRST_N and TCK.
     - rows ``function``, ``mission_outputs``, ``quiescent``
     - met: VOUT 0.8983 to 0.9005 V, outputs at most 9.2 uV
   * - R7
     - A 5 mA leg turning off in nanoseconds lifts VOUT towards VIN.
     - high
     - Every leg's switch gate is ramped by a small current both ways, on
       the reset path too.
     - rows ``selftest_vout_high``, ``abort_peak``, ``abort_low``
     - met: VOUT 0.893 to 0.929 V after either abort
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
     - met: 0.8925 to 0.9054 V; offset sigma 1.29 mV and 9.0 mV of VOUT at
       3 sigma at tt (model bench, schematics)
   * - R10
     - The window thresholds do not fit the 14 mV guard band.
     - high
     - Taps at 17, 18 and 19 of 36 units, with a designed input offset in each
       comparator.
     - rows ``window_low``, ``window_high``
     - met: 0.854 to 0.862 V and 0.938 to 0.947 V (with the trim string, T1)
   * - R11
     - Sink legs leak, and a 1:5000 mirror loads the bias line.
     - medium
     - The sink's own 50 uA reference; legs of 2, 20 and 100 units with series
       switches.
     - rows ``sink_off``, ``sink_codes``, ``selftest_sink``
     - met: 0.0012 uA at tt, 0.13 uA at fast_hot (printed, not bounded there)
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
     - met: DRC clean, LVS match, core_phase_margin 72.39 deg at worst,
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
     - met: VOUT 0.893 to 0.929 V after either abort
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
     - met: final VOUT 0.8983 to 0.9005 V; the 0.80 V case fails in the tests
   * - C2
     - A 0.1 to 5 to 0.1 mA step in 1 us lifts VOUT to 1.06 V for about
       1 us at fast_hot with 20 pF, because the error amplifier's few
       microamps slew GATE through C_C.
     - medium
     - The boost path (``gulvo_boost``, BOOST_EN high): a comparator on FB
       connects a 3 uA pull-up to GATE when VOUT rises 30 to 36 mV above its
       level. The load step bench runs the steps at 20 and 100 pF with the
       boost on and off.
     - row ``load_release`` (100 mV, binding); row
       ``load_undershoot_light`` (100 mV); fault
       ``boost_comparator_inputs_swapped``
     - met: overshoot 71 to 89 mV (fast_hot, 20 pF, worst), 137 to 162 mV
       with BOOST_EN low; the fault is caught. The undershoot from 0.1 mA is
       93 to 111 mV, met at tt and slow_cold and unmet at fast_hot, in
       signoff/pending after three recorded attempts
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
     - met: lowest VOUT 0.877 V (slow_cold); 30 samples at ss, 1.32 V, 0 C
       (first release, not rerun): 0.873 V at the lowest, PASS in each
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
   * - D1
     - No row holds the loop in test mode. With the window detector on the
       taps, ATB driving the pad model, the tester pins driven and 0.1 mA in
       the island, the margin is 58.2 deg at slow_cold, 100 pF, and 60.4 deg
       at fast_hot, against 70 deg in mission mode. The pad behind the mux
       adds a pole and a zero near the crossover, and the comparators' gates
       load the taps next to FB.
     - medium
     - A stability bench in test mode, at the detector step and at the
       0.1 mA code, with a row of the project's own at every corner.
     - row ``stability_test_mode``
     - met: 69.7 deg at fast_hot, 100 pF, the detector check; 69.7 to
       83.6 deg over the 12 points (whole run, core extracted, other
       blocks as schematics)
   * - D2
     - The README names neither PDK_ROOT nor FLOW_HOME, so a fresh machine
       cannot be set up from it, and .ci/run stops when FLOW_HOME is unset.
     - low
     - The README names both settings, with the folder that each must hold,
       where it lists the tools.
     - reading; .ci/run on a clean clone
     - done in the README, section Building and checking; clean clone:
       .ci/run with an empty HOME exited 0 in 26.9 minutes on 8 cores
       (commit 844ffdf): SIGNOFF OPEN on gulvo.toml, its one open row
       load_undershoot_light in signoff/pending, and SIGNOFF PASS on
       gulvo_core.toml
   * - D3
     - The README quotes 1.7 mA/um, the density in the pass device's 3 um
       straps, while the Metal4 VIN strap beside the error amplifier's supply
       pin carries the pass device's 5 mA alone on 2.7 um.
     - low
     - README and datasheet quote the narrowest strap, named by the current
       that it carries, with the coordinates that its width is read from.
     - reading the drawn core's coordinates
     - done: 1.67 mA/um against the kit's 2 mA/um, 5 mA on the 3 um Metal4
       column (x = 40.0 to 43.0 um in the core), read from the layout script
       of the drawn core
   * - D4
     - The tester procedure leaves the island's load unstated, and the
       selftest bench runs with the island at 0.1 mA and 100 pF only.
     - low
     - The procedure states the load that the self-test is specified at.
       The selftest bench takes its island capacitance from a parameter,
       ``cpar``, so that it also runs at 20 pF.
     - selftest bench at 20 pF (``--at cpar=20p``), slow_cold and fast_hot
     - done in the tester procedure; self-test at 20 pF (``signoff sim``
       of the selftest bench, ``--at cpar=20p``, core extracted, after the
       whole run): PASS at slow_cold and fast_hot, sink codes within 3.2 %,
       VOUT 0.875 to 0.927 V
   * - P1
     - The trim string misses its own step budget, which was also
       inconsistent. Sixteen taps across the two units between THI and TLO
       step 6.25 mV at VOUT, a shunt of 16 units steps 5.6 mV, and at 2.5 mV
       a code the seven upward codes reach +17.5 mV, short of +24 mV.
     - high
     - About 26 shunt units of the same rhigh device across THI to TLO, of
       which the middle 16 are used, giving 3.4 to 3.8 mV a code and +25.8
       to -27.8 mV; a step budget of 3.5 to 4.5 mV; the comparators' skew
       re-centred for the window taps that the shunt moves.
     - trim bench (step, range and trimmed VOUT over 30 mismatch samples at
       every corner); rows ``window_low``, ``window_high``
     - met, with 24 fine units of 1.5 um by 9 um whose end ones are doubled
       (T1): rows ``trim_step`` 3.58 to 4.41 mV, ``trim_range_up`` 28.5 mV
       and ``trim_range_down`` 30.4 mV at least, ``trim_vout`` 0.8968 to
       0.9031 V over 30 samples at every corner (core extracted); the
       window's raw thresholds 0.949 and 0.856 V, its skews re-centred:
       ``window_low`` 0.8540 to 0.8620 V, ``window_high`` 0.9382 to
       0.9473 V
   * - P2
     - A stability row for the boost path taken at rest cannot fail. At its
       peak the boost adds 100 to 370 uS to the loop, while the Miller rule
       with it admits 27 uS at fast_hot, 0.1 mA, 100 pF. The crossover moves
       near 12 MHz, past an output pole near 3 MHz, which leaves about 2 deg
       after the release's peak, and no row bounds the ringing.
     - high
     - The boost path's own loop is judged engaged as well as at rest, held
       at its peak current by a DC offset at its input. The main loop is
       judged with the boost engaged at 0.1 mA, and a ring-down row follows
       every load step with the boost on.
     - row ``boost_stability`` (the boost path's own loop, Tian probe at its
       input, at rest and engaged, every corner); row ``boost_main_loop``
       (the main loop with the boost engaged, 0.1 mA); row
       ``load_ringdown`` (back within 0.9 V +-2 % within 5 us of every
       boost-on step)
     - met: boost_stability 180 deg at all 48 points, the loop gain below
       0 dB at rest and engaged (core's schematic); boost_main_loop
       73.4 deg at fast_hot, 100 pF (core's schematic); load_ringdown 1.27
       to 1.68 us (core extracted). Held at its trip point instead, where
       its gain peaks, the release comparator's loop has -58.4 to 73.5 deg;
       the stretch row ``boost_trip_margin`` prints it and gates
       nothing
   * - P3
     - In test mode the higher-resistance divider leaves FB slow. At 800 kOhm
       (slow_cold) FB sees 199 kOhm, and with the window's inputs, about
       0.4 pF each on THI and TLO, the node holds about 0.9 pF, a pole near
       0.87 MHz against a 0.5 MHz crossover, about 44 to 47 deg. A
       feedforward capacitor sized on the mission-mode node (0.14 pF) gives
       only about 50 deg.
     - high
     - The FB-node budget holds in test mode too. A feedforward capacitor
       across the upper half is sized for the test-mode node (about 0.9 pF),
       and the mission-mode margin is judged with it in place.
     - rows ``stability_test_mode`` and ``phase_margin``, every corner
     - built by later work, the leaner core; until then row
       ``stability_test_mode`` guards the loop in test mode: 69.7 deg at
       fast_hot, 100 pF (whole run, the 300 kOhm divider with the trim
       selector's 0.8 pF from VOUT to FB, T2)
   * - P4
     - The 18,000 um2 budget of the whole analog part cannot hold the
       capacitors already in the cells. With its enclosure cap_cmim takes
       3,969 um2 in the core, 3,786 um2 in the bias, 2,334 um2 in the sink
       and 1,547 um2 in the test mux, and at the first release's drawn
       density the blocks come to about 21,000 um2 before nets.
     - medium
     - The bias's and the test mux's capacitors are drawn as cells of their
       own and placed over the window comparators and the sink, which use no
       Metal5 or TopMetal1.
     - area goal of ``gulvo_analog``; DRC
     - built by later work, the drawn analog part
   * - L1
     - A recovery "never above 0.95 V" cannot hold when a short is removed
       over 1 us: VOUT passes 0.9 V with 7 to 15 mA in the pass device and
       GATE can move about 60 mV in the time left, so VOUT overshoots to
       about 1.13 V (slow_cold) and 1.24 to 1.28 V (fast_hot).
     - high
     - The bounded recovery row is the short opening in one step (1 ns or
       less from 1 Ohm); the ramped removal's peak is printed without a
       bound.
     - recovery rows of the limit bench, every corner
     - built by later work, the output current limit
   * - L2
     - With VOUT shorted and BOOST_EN high, the boost path and the
       amplifier pull GATE down against the limit; a 1/1000 replica at
       unity gain balances only at 31 mA, so an 8 to 15 mA row fails at
       every corner.
     - high
     - The limit's LIMIT signal holds the boost path's pull-down off; the
       limit's gain meets M/N >= (I_amp + I_boost) / (15 mA - onset); the
       short rows run with the boost on at its peak.
     - short rows with BOOST_EN high
     - built by later work, the output current limit
   * - L3
     - "Same finger" and "a thousandth" contradict each other, and a
       replica a thousandth wide has about 12 % current sigma at dropout,
       so a threshold that keeps a +3 sigma part above 7 mA lets a -3 sigma
       part reach 15 mA; in the short the replica reads 5 to 24 % low.
     - medium
     - A replica of whole pass-row fingers, its ratio budgeted at the
       reader's floor; the short row holds over the mismatch run.
     - short row with 30 mismatch samples at every corner
     - built by later work, the output current limit
   * - L4
     - The 12 uA budget of the leaner core has no line for the limit: a
       1/90 replica and a drain-hold bias from IBN bring it to 12.35 to
       13.1 uA.
     - medium
     - The limit takes at most 0.2 uA at 0.1 mA, its sense biased from the
       replica's own current; the amplifier's line is 8.2 uA.
     - quiescent row of the project's own at 12 uA
     - built by later work, the output current limit
   * - T1
     - The step budget of P1 still fails with its own fix, and the first
       fine unit mismatched too much for it. The step rises from the lowest
       code to the highest, since VOUT goes as the inverse of the tap's
       position: 26 units step 3.40 mV at the lowest code, 24 plain units
       3.63 mV, leaving 4 % of room; and a step is one fine unit's share,
       2.3 % sigma for 1 um by 6 um. The trim bench read 3.43 mV in one of
       30 samples at tt.
     - high
     - Fine units of 1.5 um by 9 um (the same 6 squares, 1.4 % sigma), and
       the end unit at each side doubled by a twin in parallel, so the shunt
       reads 23 units, stays symmetric about code 0 and steps 3.77 to
       4.27 mV; notes/trim_fine_unit_mismatch.md.
     - row ``trim_step``, 30 samples at every corner; the model's
       ``model_trim_step_mv`` beside it
     - met: 3.58 to 4.41 mV (core extracted); the model predicts 3.77 to
       4.27 mV from the divider's parameters
   * - T2
     - A large trim code change looks like a load release to the boost path.
       With the switches straight on FB, a change from +7 to -8 moved FB by
       about 30 mV at once; the release comparator pulled GATE up and VOUT
       fell to 0.841 V at 0.1 mA, 100 pF, against the new level of 0.869 V.
     - high
     - A filter between the switches and FB: 0.5 MOhm from the switches,
       0.8 pF from FB to VOUT and 0.4 pF from FB to VSS, so that FB moves
       over about a microsecond while VOUT still reaches it at once through
       a ratio near one half; notes/trim_code_change_release.md.
     - rows ``trim_change_low`` and ``trim_change_high`` (0 to +7 to -8 to +7
       to 0, with a gap and with an overlap between selects, 0.1 and 5 mA,
       20 and 100 pF)
     - met: 0.8673 to 0.9296 V, the intended levels 0.867 to 0.930 V (core
       extracted); the excursion beyond them is under 0.1 mV. The filter also
       raised the locked phase margin from 66.8 to 73.0 deg at worst, and the
       test-mode margin (P3) from 55.6 to about 70 deg
   * - T3
     - The boost path's release comparator idles near its trip point in some
       mismatch samples. Its output then sits well below VIN (0.39 V below
       at 1.14 V and 0.42 V at 1.32 V in the worst sample at slow_cold), its
       switch leaks the 3 uA pull-up into GATE, and VOUT falls by up to
       4.45 mV from 1.14 to 1.32 V at slow_cold (half of 30 samples; under
       0.3 mV in the other half). Trimmed at 1.14 V, one sample read 0.8937 V
       at 1.32 V against 0.894 V.
     - medium
     - The tester trims at the nominal 1.2 V, the middle of the supply range,
       so that the line error falls on both sides; the comparator's idle
       margin (about 30 % of its load current against about 12 % sigma) is
       to be widened when the core is next redrawn;
       notes/boost_comparator_idle_line.md.
     - row ``trim_vout`` over 1.14 to 1.32 V
     - met after the comparator's redraw (B1): trimmed, VOUT moves by at
       most 0.34 mV from 1.14 to 1.32 V in every sample; the trimming point
       stays at 1.2 V
   * - T4
     - The trim decoder in d_cosim beside the sequencer crashed ngspice: two
       d_cosim instances with the same ``irreversible`` value, and two
       libraries built by ``ngspice vlnggen`` with the same model class,
       which d_cosim opens with RTLD_GLOBAL, so the second ran the first's
       model.
     - medium
     - ``irreversible=2`` on the decoder, and both libraries relinked with
       ``-Bsymbolic`` and checked by the Makefile; notes/cosim_two_libraries.md.
     - every whole-circuit bench (start-up, function, self-test) with both
       libraries in one deck
     - met: the sequencer runs to DONE in step with its run alone, and the
       decoder drives TSEL8 at code 0
   * - B1
     - At 0 C the release comparator rested linear, closing a second loop:
       -0.54 deg, ringing.
     - high
     - Copy fingers of diode width under a VOUT cascode; input on FBIN.
     - rows ``phase_margin_mismatch``, ``ring_rest``; ``make boost-rest``
     - met: 75.26 deg, 0.1 uV
   * - B2
     - The boost path's stability rows cannot fail: at rest and engaged by a
       60 mV offset the loops stay below 0 dB, and boost_stability reads
       180 deg at all 48 points.
     - high
     - Every loop through the boost path judged where its gain peaks, over
       mismatch (amended by BS1 and BS4).
     - row ``phase_margin_mismatch`` (the main loop with every reader of FB
       behind the probe); the step side's peak loop gain
     - partly met: the main loop at rest over mismatch (B1); the step side's
       loop is open, signoff/pending ``boost_step_loop``
   * - B3
     - After a boost-on release VOUT dips far below its level: 0.809 V at
       fast_hot, 100 pF, 5 to 0.1 mA in 1 us, against 0.898 V with BOOST_EN
       low.
     - high
     - The release side stops pulling before VOUT is back at its level; a row
       on the lowest VOUT after every boost-on release, at least 0.864 V.
     - load_step, every corner, 20 and 100 pF
     - open: 0.804 V at fast_hot, 100 pF (core extracted), signoff/pending
       ``boost_release_dip``
   * - B4
     - The leaner amplifier leaves about 2.2 uA of GATE swing, below the boost
       path's fixed 3 uA pull-up and 3.3 to 5.0 uA pull-down.
     - medium
     - The boost path's currents taken from the amplifier's bias at fixed
       fractions, at most 0.6 of its full-scale GATE current.
     - start-up and accuracy rows with the leaner amplifier
     - open, with the leaner core: signoff/pending ``boost_current_fraction``
   * - B5
     - The trim rows pick the code at the temperature that they judge, while a
       tester trims once: trimmed at 27 C and run at 0 C, 2 of 100 samples
       read 0.8937 V.
     - medium
     - The trim bench picks the code at 27 C, 1.2 V and 1 mA at the corner's
       process and judges it at the corner's temperature.
     - row ``trim_vout``, 30 samples at every corner
     - open: the code is picked at the corner's own temperature,
       signoff/pending ``trim_code_27c``
   * - BS1
     - Judged in small signal at its trip point inside the main loop, the
       release side may add only about 60 uS, which leaves the release near
       110 to 115 mV.
     - high
     - The comparator is judged in small signal where it rests and in large
       signal where it acts; the loop held at its trip point is printed.
     - rows ``phase_margin_mismatch``, ``ring_rest`` and ``load_release``;
       stretch row ``boost_trip_margin``
     - met at rest (B1); the ring and dip rows after each release are open,
       signoff/pending ``boost_ring_release``, ``boost_release_dip``
   * - BS2
     - No port offsets the release side alone on the extracted core, whose
       netlist names no GATE net, so its trip rows ran on the schematic.
     - medium
     - The release side reads a core port of its own, joined to FBIN at the
       top level.
     - trip offset through that port on the extracted core, 30 samples
     - partly met: the comparator reads FBIN inside the core, so one probe
       breaks both paths; the port and its row are open,
       signoff/pending ``boost_trip_offset``
   * - BS3
     - The planned rows would take CI to 35 to 40 minutes.
     - medium
     - Mismatch only at slow_cold, at both supplies; one short transient a
       sample.
     - CI time
     - done for the rows built: 30 samples of phase_margin_mismatch and two of
       ring_rest a supply in CI, 100 in ``make boost-rest``; .ci/run took
       26.9 minutes on 8 cores (commit 844ffdf, notes/ci_time.md) against
       24.2 before these rows
   * - BS4
     - A local loop designed to stay below 0 dB could never pass a rule that
       refuses 180 deg.
     - medium
     - Such a loop passes with its peak gain at most -6 dB where it is judged.
     - the step side's loop, 30 samples at slow_cold
     - open: signoff/pending ``boost_step_loop``
