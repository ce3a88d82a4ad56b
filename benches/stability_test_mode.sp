gulvo loop gain by a tian probe between FB and FBIN, whole analog part in test mode
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
.include "$ROOT/benches/seq.inc"
* step as the sequencer numbers it: 1 the detector check, 2 the 0.1 mA code
.param iload=0.1m cpar=100p vac=1 iac=0 step=1
.param check_level={step == 1 ? vdd : 0}
.param sink0_level={step == 2 ? vdd : 0}

XSOURCES vin vref ibias bench_steady level={vdd}
* TSEL8 on VIN: trim code 0, the selects that the decoder drives with TRIM unprogrammed
XANALOG vin 0 0 vout vref ibias atb test_en trst_n tck sink_en0 sink_en1 sink_en2 win_en check mux_sel flag_hi flag_lo fb fbin vin
+ 0 0 0 0 0 0 0 0 vin 0 0 0 0 0 0 0 gulvo_analog
XPAD atb bench_pad
* the island model of the core-alone benches, resistive towards 0 V, so that the operating-point search cannot
* settle with the pass device off and VOUT below ground (notes/whole_bench_operating_point.md)
XISLAND vout bench_island iload={iload} cpar={cpar}

* tester pins through 1 kOhm, TCK held low
Vtest test_source 0 {vdd}
Rtest test_source test_en 1k
Vreset reset_source 0 {vdd}
Rreset reset_source trst_n 1k
Vclock tck_source 0 0
Rclock tck_source tck 1k

* sequencer outputs through its output buffers on VIN, MUX_SEL low so that ATB carries VOUT
Vwin_en win_en_logic 0 {vdd}
Vcheck check_logic 0 {check_level}
Vsink0 sink_en0_logic 0 {sink0_level}
Xbuffer0 sink_en0_logic sink_en0 vin bench_logic_buffer
Xbuffer1 0 sink_en1 vin bench_logic_buffer
Xbuffer2 0 sink_en2 vin bench_logic_buffer
Xbuffer3 win_en_logic win_en vin bench_logic_buffer
Xbuffer4 check_logic check vin bench_logic_buffer
Xbuffer5 0 mux_sel vin bench_logic_buffer

* probe: voltage in series, current into the amplifier side
Vprobe fb fbin DC 0 AC {vac}
Iprobe 0 fbin DC 0 AC {iac}

.control
ac dec 20 100 1g
let voltage_run_v = v(fbin)
let voltage_run_i = i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 1g
set wr_singlescale
wrdata tian.txt ac1.voltage_run_v ac1.voltage_run_i v(fbin) i(vprobe)
.endc
.end
