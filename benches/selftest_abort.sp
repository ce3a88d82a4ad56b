gulvo self-test aborted at the 5 mA code, first by TEST_EN and then by TRST_N
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/whole.inc"
XWHOLE vin vout 0 test_en trst_n tck tdo done mux_sel sink_en0 sink_en1 sink_en2 win_en check atb bench_whole
XISLAND vout bench_island iload=0.1m cpar=100p

* TEST_EN drops 15 us into the 5 mA code and returns; TRST_N drops in the second pass
Vclock tck_source 0 PULSE(0 {vdd} 30u 5n 5n 495n 1u)
Rclock tck_source tck 1k
Vtest test_source 0 PWL(0 0 30u 0 30.005u {vdd} 104u {vdd} 104.005u 0 115u 0 115.005u {vdd})
Rtest test_source test_en 1k
Vreset reset_source 0 PWL(0 0 32.3u 0 32.305u {vdd} 187u {vdd} 187.005u 0)
Rreset reset_source trst_n 1k

.save v(vin) v(vout) v(sink_en2) i(v.xwhole.vsink_meter)
.control
tran 20n 210u
let threshold = 0.5 * v(vin)[length(v(vin)) - 1]
meas tran first_code2 when v(sink_en2)=$&threshold rise=1
meas tran second_code2 when v(sink_en2)=$&threshold rise=2
meas tran sink_before_first avg i(v.xwhole.vsink_meter) from=102u to=104u
meas tran sink_before_second avg i(v.xwhole.vsink_meter) from=185u to=187u
let abort_first_ma = sink_before_first * 1000
let abort_second_ma = sink_before_second * 1000
echo "abort_sink_ma = $&abort_first_ma"
echo "abort_sink_ma = $&abort_second_ma"
meas tran vout_abort_max_v max v(vout) from=104u to=115u
meas tran vout_abort_max_v max v(vout) from=187u to=210u
meas tran vout_abort_min_v min v(vout) from=104u to=115u
meas tran vout_abort_min_v min v(vout) from=187u to=210u
.endc
.end
