# Design review

The plan was reviewed twice before design work, by reading the requirements and the plan only. The first round
found R1 to R12, the second S1 to S4 (its cases are written out in doc/design_review.rst). Each finding has a test or run in the project. The status column gives what
the last whole `signoff run signoff/gulvo.toml` showed, on the schematic (no part of the design is drawn yet).
Figures are the worst over tt, slow_cold and fast_hot unless a corner is named.

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | Phase margin near 36 to 40 deg at 0.1 mA, 100 pF, fast_hot with a 3 to 4 pF C_C and g_ma up to 100 uS | high | C_C 5.5 pF (4 cap_cmim units), g_ma near 50 uS, the four phase terms budgeted | row phase_margin (stability bench, Tian probe, 0.1/1/5 mA by 20/100 pF at every corner), which also prints ugf_hz; the ota bench prints both mirror poles | met: 65.6 deg (tt, 0.1 mA, 100 pF); crossover 0.5 to 0.75 MHz; mirror poles 5.4 MHz and above |
| R2 | One 1 uA bench current split among four bias inputs, so the OTA bias moves when test blocks switch | high | gulvo_bias: one diode, separate mirrored outputs, the OTA copy filtered and always on, the sink fed from a switched 1 uA copy multiplied by 48 | row ota_tail_shift (selftest bench, OTA tail current at the 0.1 and 5 mA codes against mission mode, at most 5 %); the sink bench prints the transient swing of the OTA copy | met: 0.02 % |
| R3 | A quiescent bench with the island's load counted, or with no load and a ringing loop | medium | iq = I(VIN) + I(IBIAS) - I(island), island at 0.1 mA and 100 pF, averaged over the end of a transient | row quiescent (quiescent bench, tester pins open) | met: 14.1 uA at tt |
| R4 | Output stage of the OTA mis-sized, no gain left at dropout | high | output pair in weak inversion with NMOS cascodes; pass device widened until its gate sits at 0.25 V or more at 1.14 V, 5 mA, ss, 0 and 100 C | row dropout (prints gate_v), row ota_gain_low_output (ota bench, gain with the output at 0.25 V, at least 40 dB), the ota bench prints v_oea_min_v | met: 0.898 V (slow_cold, 100 C), gate 0.31 V or more; gain 42.5 dB (fast_hot) |
| R5 | VREF switched to the test pad is kicked by the pad's charge | high | VREF never leaves the core: ATB carries VOUT or VSS, break-before-make, 2 to 5 kOhm | selftest bench with the pad model (2 pF, 1 kOhm, 50 pF), rows selftest_vout_low and selftest_vout_high; rows testmux_ron and testmux_leak | met: VOUT within 0.861 to 0.932 V through the self-test |
| R6 | Tester pins float in mission mode | medium | weak pull-downs on TEST_EN, TRST_N and TCK in gulvo_analog | function bench with the pins open through 1 GOhm: rows function_typical, function and mission_outputs; quiescent row with the pins open | met: VOUT 0.8987 to 0.9008 V, outputs at most 9.2 uV |
| R7 | A 5 mA leg that turns off in nanoseconds lifts VOUT towards VIN | high | each leg's switch gate ramps through rhigh and cap_cmim, both ways and on the reset path; the 50 uA reference is held about 8 us after SINK_ON falls | selftest bench (VOUT over the whole test); selftest_abort bench drops TEST_EN, then TRST_N, at the 5 mA code: rows abort_peak and abort_low | met: VOUT within 0.897 to 0.932 V after either abort |
| R8 | A dead window detector reports PASS | high | a detector check step first: CHECK swaps THI and TLO, both flags must read 1; a comparator with no bias or disabled holds its output low | window bench: rows window_check and window_starved (starved and disabled cases read 0); the logic bench's dead-comparator case gives FAIL at step 1 | met |
| R9 | Divider mismatch missing from the accuracy budget | high | rhigh units W 2 um, L 12 um (36 units, 300 kOhm); OTA input pair 24 um x 1 um | row accuracy_mismatch (30 fixed-seed samples at every corner, 1.14 and 1.32 V) | met: 0.8896 to 0.9081 V |
| R10 | Window thresholds do not fit the 14 mV guard band | high | taps at 17, 18 and 19 of 36 units; each comparator carries a designed input offset (INN half widened) that centres its VOUT-referred threshold at 0.943 and 0.857 V | rows window_low and window_high (window bench with the real divider, 30 samples at every corner) | met: 0.854 to 0.861 V, 0.938 to 0.948 V |
| R11 | Sink legs leak and a 1:5000 mirror loads the bias line | medium | the sink's own 50 uA reference, legs of 2, 20 and 100 units, series short-channel switches | row quiescent (sink off), row sink_off (function bench at tt), sink bench prints sink_off_ua at every corner; rows selftest_sink and sink_codes | met: 0.0012 uA at tt, 0.12 uA at fast_hot (not bounded there) |
| R12 | Reset released asynchronously | medium | reset asserted asynchronously by TRST_N or TEST_EN, released through a two-flop synchroniser | rows logic_reset (Icarus, release at ten phases of TCK, no unknown output) and logic_bench | met: 0 unknown outputs, 0 failures |

## Second review

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| S1 | The drawn core has no configuration of kind analog, so its layout rows could pass on schematics | high | the core will get signoff/gulvo_core.toml of kind analog with DRC, LVS and the extracted dropout and phase_margin rows | listed in signoff/pending (core_layout, core_analog_configuration) | open: the core is not drawn yet |
| S2 | SINK_ON cuts the sink's bias at once and defeats the 1 us current ramp when the tester drops TEST_EN at the 5 mA code | high | SINK_ON is TEST_EN; gulvo_bias holds the 50 uA reference after it falls (17.8 us at tt, ib_snk_hold_us of the sink bench), longer than the legs' turn-off | selftest_abort bench: rows abort_peak and abort_low | met: VOUT within 0.897 to 0.932 V after either abort |
| S3 | The self-test reports PASS when a sink leg is open, because nothing proves that the load was applied | high | the production test reads the SGND current at each code while the sequencer settles (datasheet, production test) | planted fault sink_leg_unbiased (5 mA leg's gate on VSS): the self-test still reads PASS and row selftest_sink fails, as the tester's current check would | caught |
| S4 | The SGND current includes the sink's 50 uA reference | medium | the sink's reference diode returns to VSS; only the legs return to SGND | row selftest_sink (sink current through SGND at each code), row sink_codes (block bench) | met: 3.2 % through SGND, 3.4 % in the block bench |
