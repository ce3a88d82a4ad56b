* gulvo_trim in d_cosim, built by make into build/cosim_trim
* TRIM0 is the code's least significant bit; TSEL0 is code -8, TSEL8 code 0 and TSEL15 code +7
.subckt gulvo_trim_spice TRIM0 TRIM1 TRIM2 TRIM3
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7
+ TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15
+ VIN params: vhigh=1.2

* input thresholds at half the rail
Asense [TRIM3 TRIM2 TRIM1 TRIM0] [trim3_logic trim2_logic trim1_logic trim0_logic] trim_sense
.model trim_sense adc_bridge in_low={vhigh/2} in_high={vhigh/2} rise_delay=5n fall_delay=5n

* element 0 of each list is the most significant bit of the wrapper's vectors; irreversible=2 because
* every d_cosim instance of a deck needs its own value (gulvo_seq_spice keeps the default 1), and two
* instances with one value stopped ngspice with a segmentation fault
* $ROOT is replaced by the project's root when the deck is run through signoff
Adecoder [trim3_logic trim2_logic trim1_logic trim0_logic]
+ [tsel15_logic tsel14_logic tsel13_logic tsel12_logic tsel11_logic tsel10_logic tsel9_logic tsel8_logic
+ tsel7_logic tsel6_logic tsel5_logic tsel4_logic tsel3_logic tsel2_logic tsel1_logic tsel0_logic] trim_decoder
.model trim_decoder d_cosim simulation="$ROOT/build/cosim_trim/gulvo_trim_cosim.so" delay=5n irreversible=2

Adrive [tsel0_logic tsel1_logic tsel2_logic tsel3_logic tsel4_logic tsel5_logic tsel6_logic tsel7_logic
+ tsel8_logic tsel9_logic tsel10_logic tsel11_logic tsel12_logic tsel13_logic tsel14_logic tsel15_logic]
+ [tsel0_a tsel1_a tsel2_a tsel3_a tsel4_a tsel5_a tsel6_a tsel7_a
+ tsel8_a tsel9_a tsel10_a tsel11_a tsel12_a tsel13_a tsel14_a tsel15_a] trim_drive
.model trim_drive dac_bridge out_low=0 out_high={vhigh} t_rise=5n t_fall=5n

* select buffers on VIN (bench_logic_buffer in benches/common.inc)
Xbuffer0 tsel0_a TSEL0 VIN bench_logic_buffer
Xbuffer1 tsel1_a TSEL1 VIN bench_logic_buffer
Xbuffer2 tsel2_a TSEL2 VIN bench_logic_buffer
Xbuffer3 tsel3_a TSEL3 VIN bench_logic_buffer
Xbuffer4 tsel4_a TSEL4 VIN bench_logic_buffer
Xbuffer5 tsel5_a TSEL5 VIN bench_logic_buffer
Xbuffer6 tsel6_a TSEL6 VIN bench_logic_buffer
Xbuffer7 tsel7_a TSEL7 VIN bench_logic_buffer
Xbuffer8 tsel8_a TSEL8 VIN bench_logic_buffer
Xbuffer9 tsel9_a TSEL9 VIN bench_logic_buffer
Xbuffer10 tsel10_a TSEL10 VIN bench_logic_buffer
Xbuffer11 tsel11_a TSEL11 VIN bench_logic_buffer
Xbuffer12 tsel12_a TSEL12 VIN bench_logic_buffer
Xbuffer13 tsel13_a TSEL13 VIN bench_logic_buffer
Xbuffer14 tsel14_a TSEL14 VIN bench_logic_buffer
Xbuffer15 tsel15_a TSEL15 VIN bench_logic_buffer
.ends gulvo_trim_spice
