# The sequencer through the stock flow

The sequencer (rtl/gulvo_seq.sv) is placed and routed by the stock OpenROAD flow (ORFS) on the ihp-sg13g2
platform. `make flow`, or `bash flow/run.sh`, runs ORFS from its installed folder with the project's
flow/config.mk and flow/gulvo_seq.sdc, out of tree under build/flow, so nothing is written in the ORFS folder or
elsewhere in the project. Every run starts from an empty build/flow. The flow bench in signoff/gulvo.toml runs the
same script, and the rows flow_setup, flow_hold and flow_routed of the specification judge what it prints.

![routed sequencer](flow_layout.png)

The picture is drawn from the routed GDS (build/flow/results/ihp-sg13g2/gulvo_seq/base/6_final.gds) by
`make flow-plot`, with scripts/plot_layout.py.

## Flow settings

| setting | value | reason |
|---|---|---|
| synthesis front end | read_slang in Yosys | the RTL is SystemVerilog |
| CORNERS | slow fast | the flow repairs setup and hold at both library corners |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | platform's lib folder |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | platform's lib folder |
| derate | 0.95 early, 1.05 late (in the SDC) | specification's 5 % |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with both corners loaded at once |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.6 | a small core that routes in one pass |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| POST_FINAL_REPORT_TCL | flow/corner_report.tcl | each path group's worst slack, one corner at a time |
| NUM_CORES | 2 | |

## Constraints

TCK is the only clock, 1000 ns (1 MHz). Setup uncertainty is 1 ns for the tester's edge placement and jitter, and
hold uncertainty 0.05 ns. Inputs are driven by sg13g2_buf_4 and every output carries 10 fF.

| pin | constraint | reason |
|---|---|---|
| TRST_N, TEST_EN | input delay 0 to 100 ns after the TCK rise; false path from the pins | asynchronous reset, released through the two-flop synchroniser |
| FLAG_HI, FLAG_LO | input delay 0; max delay 50 ns, no hold check | asynchronous comparator flags into two-flop synchronisers |
| TDO, DONE | output delay 0 to 50 ns before the TCK fall | the tester strobes them on the falling edge |
| SINK_EN[2:0], WIN_EN, CHECK, MUX_SEL | output delay 0 to 100 ns before the next TCK rise | the analog blocks settle over microseconds and are sampled SETTLE cycles later |

The false path covers only the paths that start at TRST_N and TEST_EN: their clear of the reset synchroniser, and
the assertion that runs on through it into every other flop and the outputs. The synchroniser's own flops are timed
as setup and hold, and the release from its last flop into every other flop's clear is timed as recovery and
removal against TCK (path group "asynchronous").

## Results

Figures from `signoff sim signoff/gulvo.toml flow --out build/signoff/flow -j 2`, on the routed layout, extracted by
OpenRCX in the flow's finish stage. flow/report.py reads them from the finish stage's per-corner report
(6_finish_corners.rpt), checks the worse corner against the flow's own metrics (6_report.json), and counts the
detailed router's DRC report (5_route_drc.rpt) against the last count in its log.

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack | 49.717 ns | 49.886 ns | flow_setup, at least 0: met |
| worst hold slack | 0.380 ns | 0.128 ns | flow_hold, at least 0: met |
| detailed-route violations | 0 | | flow_routed, at most 0: met |

The worst setup path is the 50 ns bound on the flags. Among clocked paths the worst is TDO, 448.2 ns at the slow
corner against the tester's falling-edge strobe. The worst hold path is TDO's own register at the fast corner.

| figure | value |
|---|---|
| standard cells (fill excluded) | 150, of which 27 flip-flops |
| cell area | 2,493 um2 |
| core area, utilisation | 6,401 um2, 39 % |
| die | 115.98 um by 115.98 um (13,451 um2), the power ring included |
| time of the whole flow, 2 cores | 66 s in the run above, 63 to 77 s over five runs |

Detailed routing takes about 20 s of that, clock tree synthesis 5 s and global routing 6 s. The flow's own KLayout
DRC and LVS steps were not run.

## Gate-level simulation

`make logic-gates` (outside CI) runs the project's two logic benches on the routed netlist (6_final.v) with the
kit's cell models (sg13g2_stdcell.v and sg13g2_udp.v) in Icarus. Every delay in the kit's cell models is zero, so
the run checks function and reset, not timing. Icarus cannot compile the models' ifnone edge-sensitive paths, so a
copy without them is built in build/logic. tests/logic/gates_wrapper.sv takes the benches' SETTLE parameter and
stops unless it equals 16, the value the netlist was built with.

| bench | result |
|---|---|
| seq_bench | pass, failures = 0 (five self-tests, three with a regulator fault, and the abort) |
| reset_test | pass, unknown_outputs = 0, unfinished_runs = 0 over 3,478 samples |

## Planted fault

The planted fault reset_ignores_test_en patches the RTL, and the row logic_bench that catches it runs the RTL in
Icarus. The flow changes nothing that it covers. On a patched copy of the RTL, seq_bench reported 7 failures.
