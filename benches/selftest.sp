gulvo self-test of the whole circuit driven from the tester pins
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/whole.inc"
XWHOLE vin vout 0 test_en trst_n tck tdo done mux_sel sink_en0 sink_en1 sink_en2 win_en check atb bench_whole
.param cpar=100p
XISLAND vout bench_island iload=0.1m cpar={cpar}

* tester pins through 1 kOhm with 5 ns edges, TCK at 1 MHz
Vclock tck_source 0 PULSE(0 {vdd} 30u 5n 5n 495n 1u)
Rclock tck_source tck 1k
Vtest test_source 0 PWL(0 0 30u 0 30.005u {vdd})
Rtest test_source test_en 1k
Vreset reset_source 0 PWL(0 0 32.3u 0 32.305u {vdd})
Rreset reset_source trst_n 1k

.save v(vin) v(vout) v(tck) v(tdo) v(mux_sel) v(done) v(sink_en0) v(sink_en1) v(sink_en2) v(win_en) i(v.xwhole.vsink_meter)
+ v(xwhole.flag_hi) v(xwhole.flag_lo)
+ @n.xwhole.xanalog.xbias.xmota.nsg13_lv_nmos[ids]
.control
tran 20n 135u
set wr_singlescale
set wr_vecnames
wrdata seq_tdo.txt v(tck) v(tdo) v(mux_sel) v(done)
* for the datasheet's self-test plot
wrdata selftest_wave.txt v(vout) i(v.xwhole.vsink_meter) v(xwhole.flag_hi) v(xwhole.flag_lo) v(tdo) v(win_en)

* sink current over the last 4 us of each code
let threshold = 0.5 * v(vin)[length(v(vin)) - 1]
meas tran code0_end when v(sink_en0)=$&threshold fall=1
meas tran code1_end when v(sink_en1)=$&threshold fall=1
meas tran code2_end when v(sink_en2)=$&threshold fall=1
let code0_start = code0_end - 4u
let code1_start = code1_end - 4u
let code2_start = code2_end - 4u
meas tran sink0 avg i(v.xwhole.vsink_meter) from=$&code0_start to=$&code0_end
meas tran sink1 avg i(v.xwhole.vsink_meter) from=$&code1_start to=$&code1_end
meas tran sink2 avg i(v.xwhole.vsink_meter) from=$&code2_start to=$&code2_end
let error0 = abs(sink0 / 0.1m - 1) * 100
let error1 = abs(sink1 / 1m - 1) * 100
let error2 = abs(sink2 / 5m - 1) * 100
echo "sink_err_pct = $&error0"
echo "sink_err_pct = $&error1"
echo "sink_err_pct = $&error2"

* VOUT over the whole test, from test entry to the end
meas tran vout_test_max_v max v(vout) from=30u to=135u
meas tran vout_test_min_v min v(vout) from=30u to=135u

* ota bias: the current that the bias copy draws from the core's IBN, which the amplifier's tail mirrors
* four times; the tail itself is inside the drawn core, extracted flat with its devices renumbered
let tail = @n.xwhole.xanalog.xbias.xmota.nsg13_lv_nmos[ids]
meas tran tail_mission avg tail from=25u to=30u
meas tran tail_code0 avg tail from=$&code0_start to=$&code0_end
meas tran tail_code2 avg tail from=$&code2_start to=$&code2_end
let tail_shift0 = abs(tail_code0 / tail_mission - 1) * 100
let tail_shift2 = abs(tail_code2 / tail_mission - 1) * 100
echo "ota_tail_shift_pct = $&tail_shift0"
echo "ota_tail_shift_pct = $&tail_shift2"
.endc
.end
