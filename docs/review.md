# Design review

The plan was reviewed twice before design work, by reading the requirements and the plan only. The first round
found R1 to R12, the second S1 to S4. Their failing cases, severities and fixes are kept in doc/design_review.rst.
This table names the test or run of each finding and what it showed in the last whole `signoff run
signoff/gulvo.toml`, made by `.ci/run` on a clean clone. Every figure is from the schematic, since no part of the
design is drawn yet, and is the worst over tt, slow_cold and fast_hot unless a corner is named.

| id | finding | test or run | status |
|---|---|---|---|
| R1 | Phase margin near 36 to 40 deg at 0.1 mA, 100 pF, fast_hot with a 3 to 4 pF C_C and g_ma up to 100 uS | row phase_margin (stability bench, Tian probe, 0.1/1/5 mA by 20/100 pF at every corner), which also prints ugf_hz; the ota bench prints both mirror poles; row miller_rule (C_C that the rule asks at 0.1 mA and 100 pF) | met: 65.6 deg (tt, 0.1 mA, 100 pF); crossover 0.5 to 0.75 MHz; mirror poles 5.4 MHz and above; C_C asked 2.27 pF (fast_hot) against 4.95 pF |
| R2 | One 1 uA bench current split among four bias inputs, so the OTA bias moves when test blocks switch | row ota_tail_shift (selftest bench, OTA tail current at the 0.1 and 5 mA codes against mission mode, at most 5 %); the sink bench prints the transient swing of the OTA copy | met: 0.02 % |
| R3 | A quiescent bench with the island's load counted, or with no load and a ringing loop | row quiescent (quiescent bench, tester pins open) | met: 14.1 uA at tt |
| R4 | Output stage of the OTA mis-sized, no gain left at dropout | row dropout (prints gate_v), row ota_gain_low_output (ota bench, gain with the output at 0.25 V, at least 40 dB), the ota bench prints v_oea_min_v; row pass_width (W/L that the linear-region equation asks at slow_cold) | met: 0.898 V (slow_cold, 100 C), gate 0.31 V or more; gain 42.5 dB (fast_hot); W/L 976 asked against 1385 drawn |
| R5 | VREF switched to the test pad is kicked by the pad's charge | selftest bench with the pad model (2 pF, 1 kOhm, 50 pF), rows selftest_vout_low and selftest_vout_high; rows testmux_ron, testmux_leak and testmux_bbm (test mux bench) | met: VOUT within 0.861 to 0.932 V through the self-test; on resistance 2.62 to 3.87 kOhm; leakage at most 3.8 nA; break-before-make gap 4.4 ns or more |
| R6 | Tester pins float in mission mode | function bench with the pins open through 1 GOhm: rows function_typical, function and mission_outputs; quiescent row with the pins open | met: VOUT 0.8987 to 0.9008 V, outputs at most 9.2 uV |
| R7 | A 5 mA leg that turns off in nanoseconds lifts VOUT towards VIN | selftest bench (VOUT over the whole test); selftest_abort bench drops TEST_EN, then TRST_N, at the 5 mA code: rows abort_peak and abort_low | met: VOUT within 0.897 to 0.932 V after either abort |
| R8 | A dead window detector reports PASS | window bench: rows window_check and window_starved (starved and disabled cases read 0); the logic bench's dead-comparator case gives FAIL at step 1 | met |
| R9 | Divider mismatch missing from the accuracy budget | row accuracy_mismatch (30 fixed-seed samples at every corner, 1.14 and 1.32 V) | met: 0.8896 to 0.9081 V |
| R10 | Window thresholds do not fit the 14 mV guard band | rows window_low and window_high (window bench with the real divider, 30 samples at every corner) | met: 0.854 to 0.861 V, 0.938 to 0.948 V |
| R11 | Sink legs leak and a 1:5000 mirror loads the bias line | row quiescent (sink off), row sink_off (function bench at tt), sink bench prints sink_off_ua at every corner; rows selftest_sink and sink_codes | met: 0.0012 uA at tt, 0.12 uA at fast_hot (not bounded there) |
| R12 | Reset released asynchronously | rows logic_reset (Icarus, release at ten phases of TCK, no unknown output) and logic_bench | met: 0 unknown outputs, 0 failures |

## Second review

| id | finding | test or run | status |
|---|---|---|---|
| S1 | The drawn core has no configuration of kind analog, so its layout rows could pass on schematics | listed in signoff/pending (core_layout, core_analog_configuration) | open: the core is not drawn yet |
| S2 | SINK_ON cuts the sink's bias at once and defeats the 1 us current ramp when the tester drops TEST_EN at the 5 mA code | selftest_abort bench: rows abort_peak and abort_low | met: VOUT within 0.897 to 0.932 V after either abort |
| S3 | The self-test reports PASS when a sink leg is open, because nothing proves that the load was applied | planted fault sink_leg_unbiased (5 mA leg's gate on VSS): the self-test still reads PASS and row selftest_sink fails, as the tester's current check would | caught |
| S4 | The SGND current includes the sink's 50 uA reference | row selftest_sink (sink current through SGND at each code), row sink_codes (block bench) | met: 3.2 % through SGND, 3.4 % in the block bench |
