current_design gulvo_logic

# tester clock
create_clock -name tck -period 1000 [get_ports TCK]

# The fuses drive TRIM from power-up and the decoder's selects drive the trim switches' gates, so the
# decoder is combinational from pins to pins with no clock of its own. A virtual clock of the tester's
# period launches TRIM and captures TSEL, so that these paths are timed against a bound rather than left
# unconstrained.
create_clock -name fuse -period 1000

# tester edge placement and jitter; hold keeps a little for the tree's residual skew
set_clock_uncertainty -setup 1.0 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# the decoder's paths carry the same margins as the sequencer's
set_clock_uncertainty -setup 1.0 [get_clocks fuse]
set_clock_uncertainty -hold 0.05 [get_clocks fuse]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the pins reach the logic through the island's buffers; outputs drive a few gates each
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set tester_inputs [get_ports {TRST_N TEST_EN}]
set flag_inputs [get_ports {FLAG_HI FLAG_LO}]
set tester_outputs [get_ports {TDO DONE}]
set analog_outputs [get_ports {SINK_EN[*] WIN_EN CHECK MUX_SEL}]
set trim_inputs [get_ports {TRIM[*]}]
set trim_outputs [get_ports {TSEL[*]}]

# the tester's timing generator places TRST_N and TEST_EN up to a tenth of the period after the TCK edge
set_input_delay -clock tck -max 100 $tester_inputs
set_input_delay -clock tck -min 0 $tester_inputs

# the comparators' flags move at any time; zero delay only gives the bound below a start
set_input_delay -clock tck 0 $flag_inputs

# the tester strobes TDO and DONE on the falling edge of TCK; 50 ns covers its pin electronics and strobe setup
set_output_delay -clock tck -clock_fall -max 50 $tester_outputs
set_output_delay -clock tck -clock_fall -min 0 $tester_outputs

# sink legs, window and test mux settle over microseconds and are sampled SETTLE cycles later, so a tenth
# of the period only bounds the buffers to them
set_output_delay -clock tck -max 100 $analog_outputs
set_output_delay -clock tck -min 0 $analog_outputs

# a tenth of the period is allowed on each side, for the fuse readout before TRIM and the wires from TSEL
# to the switches, which leaves the decoder 800 ns less the uncertainty; with both minimum delays at 0,
# hold is checked on the decoder alone
set_input_delay -clock fuse -max 100 $trim_inputs
set_input_delay -clock fuse -min 0 $trim_inputs
set_output_delay -clock fuse -max 100 $trim_outputs
set_output_delay -clock fuse -min 0 $trim_outputs

# TRST_N and TEST_EN clear the reset synchroniser at once at any phase of TCK, and their release reaches its
# clear pins with no relation to the clock, which is the metastability that the synchroniser's two flops
# resolve. Only these direct paths from the pins are excepted; the synchroniser's flops and the release from
# its last flop into every other flop's clear are timed against TCK as setup, recovery and removal.
set_false_path -from $tester_inputs

# the flags are asynchronous into their two-flop synchronisers; the first flop resolves the sample, so
# hold is moot and the bound keeps both flags' wires within a twentieth of the period
set_max_delay 50 -ignore_clock_latency -from $flag_inputs
set_false_path -hold -from $flag_inputs
