.include "$ROOT/benches/analog.inc"
.include "$ROOT/benches/seq.inc"
.include "$ROOT/benches/trim.inc"

* whole circuit powered by a 10 us ramp: analog top, sequencer in d_cosim, sink return metered, ATB pad
.subckt bench_whole VIN VOUT SGND_CURRENT TEST_EN TRST_N TCK TDO DONE MUX_SEL SINK_EN0 SINK_EN1 SINK_EN2
+ WIN_EN CHECK ATB
XSUPPLY VIN bench_supply level={vdd} ramp=10u
XREF vref bench_reference ramp=10u
XBIAS ibias bench_bias ramp=10u
XANALOG VIN 0 sgnd VOUT vref ibias ATB TEST_EN TRST_N TCK SINK_EN0 SINK_EN1 SINK_EN2 WIN_EN CHECK MUX_SEL
+ flag_hi flag_lo fb fb VIN
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 gulvo_analog
XSEQUENCER TCK TRST_N TEST_EN flag_hi flag_lo SINK_EN0 SINK_EN1 SINK_EN2 WIN_EN CHECK MUX_SEL TDO DONE
+ VIN gulvo_seq_spice vhigh={vdd}
* the trim decoder in d_cosim, TRIM[3:0] at 0 as unprogrammed fuses read
XTRIMLOGIC 0 0 0 0 tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 VIN gulvo_trim_spice vhigh={vdd}
Vsink_meter sgnd SGND_CURRENT 0
XPAD ATB bench_pad
.ends bench_whole
