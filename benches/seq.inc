* gulvo_seq in d_cosim, built by make into build/cosim
.subckt gulvo_seq_spice TCK TRST_N TEST_EN FLAG_HI FLAG_LO SINK_EN0 SINK_EN1 SINK_EN2 WIN_EN CHECK
+ MUX_SEL TDO DONE VIN params: vhigh=1.2

* input thresholds at half the rail
Asense [TCK TRST_N TEST_EN FLAG_HI FLAG_LO] [tck_logic trst_n_logic test_en_logic flag_hi_logic flag_lo_logic] sense
.model sense adc_bridge in_low={vhigh/2} in_high={vhigh/2} rise_delay=5n fall_delay=5n

* $ROOT is replaced by the project's root when the deck is run through signoff
Asequencer [tck_logic trst_n_logic test_en_logic flag_hi_logic flag_lo_logic]
+ [sink_en0_logic sink_en1_logic sink_en2_logic win_en_logic check_logic mux_sel_logic tdo_logic done_logic] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/gulvo_seq_cosim.so" delay=5n

Adrive [sink_en0_logic sink_en1_logic sink_en2_logic win_en_logic check_logic mux_sel_logic tdo_logic done_logic]
+ [sink_en0_a sink_en1_a sink_en2_a win_en_a check_a mux_sel_a tdo_a done_a] drive
.model drive dac_bridge out_low=0 out_high={vhigh} t_rise=5n t_fall=5n

* output buffers on VIN
Xbuffer0 sink_en0_a SINK_EN0 VIN bench_logic_buffer
Xbuffer1 sink_en1_a SINK_EN1 VIN bench_logic_buffer
Xbuffer2 sink_en2_a SINK_EN2 VIN bench_logic_buffer
Xbuffer3 win_en_a WIN_EN VIN bench_logic_buffer
Xbuffer4 check_a CHECK VIN bench_logic_buffer
Xbuffer5 mux_sel_a MUX_SEL VIN bench_logic_buffer
Xbuffer6 tdo_a TDO VIN bench_logic_buffer
Xbuffer7 done_a DONE VIN bench_logic_buffer
.ends gulvo_seq_spice
