# The logic through the stock flow

The logic top gulvo_logic (rtl/gulvo_logic.sv) holds the test sequencer (rtl/gulvo_seq.sv) and the output trim
decoder (rtl/gulvo_trim.sv), which share no signal. The decoder turns the fuse code TRIM[3:0], two's complement
from -8 to +7, into one of sixteen selects, TSEL[code + 8]; unprogrammed fuses (code 0) select TSEL[8]. The top is
placed and routed by the stock OpenROAD flow (ORFS) on the ihp-sg13g2 platform as one block. `make flow`, or
`bash flow/run.sh`, runs ORFS from its installed folder with the project's flow/config.mk and
flow/gulvo_logic.sdc, out of tree under build/flow, so nothing is written in the ORFS folder or elsewhere in the
project. Every run starts from an empty build/flow. The flow bench in signoff/gulvo.toml runs the same script, and
the rows flow_setup, flow_hold and flow_routed of the specification judge what it prints.

![routed layout](flow_layout.png)

`make flow-plot` draws the picture from the routed GDS (build/flow/results/ihp-sg13g2/gulvo_logic/base/6_final.gds)
with scripts/plot_layout.py.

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

TCK is the only clock of the sequencer, 1000 ns (1 MHz). Setup uncertainty is 1 ns for the tester's edge placement
and jitter, and hold uncertainty 0.05 ns. The decoder is combinational from the TRIM pins to the TSEL pins with no
clock of its own, so a virtual clock, fuse, of the same period and with the same uncertainties launches TRIM and
captures TSEL, and those paths are timed rather than left unconstrained. Inputs are driven by sg13g2_buf_4 and every
output carries 10 fF.

| pin | constraint | reason |
|---|---|---|
| TRST_N, TEST_EN | input delay 0 to 100 ns after the TCK rise; false path from the pins | asynchronous reset, released through the two-flop synchroniser |
| FLAG_HI, FLAG_LO | input delay 0; max delay 50 ns, no hold check | asynchronous comparator flags into two-flop synchronisers |
| TDO, DONE | output delay 0 to 50 ns before the TCK fall | the tester strobes them on the falling edge |
| SINK_EN[2:0], WIN_EN, CHECK, MUX_SEL | output delay 0 to 100 ns before the next TCK rise | the analog blocks settle over microseconds and are sampled SETTLE cycles later |
| TRIM[3:0] | input delay 0 to 100 ns after the fuse clock's edge | a tenth of the period allowed for the fuse readout |
| TSEL[15:0] | output delay 0 to 100 ns before the next fuse edge | a tenth of the period allowed for the wires to the trim switches; the decoder keeps the remaining 800 ns less the uncertainty, and with both minimum delays at 0 hold is checked on the decoder alone |

The false path covers only the paths that start at TRST_N and TEST_EN: their clear of the reset synchroniser, and
the assertion that runs on through it into every other flop and the outputs. The synchroniser's own flops are timed
as setup and hold, and the release from its last flop into every other flop's clear is timed as recovery and
removal against TCK (path group "asynchronous").

## Results

Figures from `signoff sim signoff/gulvo.toml flow --out build/signoff/flow -j 2`, on the routed layout, extracted by
OpenRCX in the flow's finish stage. flow/report.py reads them from the finish stage's per-corner report
(6_finish_corners.rpt), checks the worse corner against the flow's own metrics (6_report.json), and counts the
detailed router's DRC report (5_route_drc.rpt) against the last count in its log. Two runs of `bash flow/run.sh`,
before and after it, printed the same slack and violations.

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack | 49.720 ns | 49.887 ns | flow_setup, at least 0: met |
| worst hold slack | 0.368 ns | 0.117 ns | flow_hold, at least 0: met |
| detailed-route violations | 0 | | flow_routed, at most 0: met |

Worst slack of each path group, from 6_finish_corners.rpt of that run:

| path group | setup slow | setup fast | hold slow | hold fast |
|---|---|---|---|---|
| path delay (the flags' 50 ns bound) | 49.720 ns | 49.887 ns | | |
| tck | 448.206 ns | 448.672 ns | 0.370 ns | 0.124 ns |
| fuse (TRIM to TSEL) | 798.163 ns | 798.670 ns | 0.368 ns | 0.117 ns |
| asynchronous (recovery, removal) | 997.591 ns | 998.453 ns | 0.529 ns | 0.174 ns |

The worst setup path is the 50 ns bound on the flags. Among clocked paths the worst is DONE, 448.2 ns at the slow
corner against the tester's falling-edge strobe. The decoder's slowest path, TRIM[1] to TSEL[9], arrives 0.84 ns
after its 100 ns input delay at the slow corner. The worst hold path of the block is the decoder's TRIM[1] to TSEL[0]
at the fast corner; the sequencer's worst is 0.124 ns. ORFS warns once in each stage from global routing on
that the virtual clock fuse can not be propagated (STA-0450), as it has no source pin; its paths are timed all the
same.

| figure | value |
|---|---|
| standard cells (fill excluded) | 200, of which 27 flip-flops and 45 buffers inserted by timing repair (24 on outputs, 8 on inputs, 3 for hold, 10 in placement) |
| cell area | 2,883 um2 (2,564 um2 in synthesis) |
| core area, utilisation | 7,065 um2, 41 % |
| die | 120.59 um by 120.59 um (14,541 um2), the power ring included |
| time of the whole flow, 2 cores | 68 s in the run above; 75 and 64 s in the two runs of `bash flow/run.sh` |

Detailed routing takes about 20 s of that, clock tree synthesis 3 to 4 s and global routing 4 s (the ORFS stage
table of each run). The flow's own KLayout DRC and LVS steps were not run.

## Gate-level simulation

`make logic-gates` (outside CI) runs the project's three logic benches on the routed netlist (6_final.v) with the
kit's cell models (sg13g2_stdcell.v and sg13g2_udp.v) in Icarus. Every delay in the kit's cell models is zero, so
the run checks function and reset, not timing. Icarus cannot compile the models' ifnone edge-sensitive paths, so a
copy without them is built in build/logic. The netlist's module is renamed gulvo_logic_gates, and
tests/logic/gates_wrapper.sv stands in for the three modules the benches instantiate: gulvo_logic whole,
gulvo_seq with TRIM at 0 and the selects open, and gulvo_trim with the sequencer's inputs held low. The first two
take the benches' SETTLE parameter and stop unless it equals 16, the value the netlist was built with; each bench is
compiled as its only root. Results on the netlist of the last flow run above:

| bench | result |
|---|---|
| seq_bench | pass, failures = 0 (five self-tests, three with a regulator fault, and the abort) |
| reset_test | pass, unknown_outputs = 0, unfinished_runs = 0 over 3,478 samples, on the logic top with TRIM at 0 from time 0 |
| trim_bench | pass, codes = 16, failures = 0 |

## Planted faults

Both planted faults patch the RTL, and the benches that catch them run the RTL in Icarus; the flow changes nothing
that they cover. reset_ignores_test_en (tests/faults/reset_ignores_test_en.patch) makes the sequencer's reset follow
TRST_N alone: on a patched copy of the project, `make -s logic-bench` reported failures = 7. trim_selects_exchanged
(tests/faults/trim_selects_exchanged.patch) exchanges the decoder's selects of codes -1 and 0: on a patched copy,
`make -s logic-trim` reported failures = 2 (codes -1 and 0), and failures = 0 without the patch.
