gulvo whole circuit in mission mode, tester pins open
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/whole.inc"
XWHOLE vin vout 0 test_en trst_n tck tdo done mux_sel sink_en0 sink_en1 sink_en2 win_en check atb bench_whole

* tester pins open
Rtest_en test_en 0 1g
Rtrst_n trst_n 0 1g
Rtck tck 0 1g

* island at 0.1 mA, then 5 mA
Iisland vout 0 PWL(0 0.1m 60u 0.1m 61u 5m)
Cpar vout 0 100p

.save v(vout) v(sink_en0) v(sink_en1) v(sink_en2) v(win_en) v(check) v(mux_sel) v(tdo) v(done) v(atb) i(v.xwhole.vsink_meter)
.control
tran 20n 100u
meas tran vout_light avg v(vout) from=50u to=60u
meas tran vout_heavy avg v(vout) from=90u to=100u
echo "vout_v = $&vout_light"
echo "vout_v = $&vout_heavy"
let outputs = max(max(max(v(sink_en0), v(sink_en1)), max(v(sink_en2), v(win_en))), max(max(v(check), v(mux_sel)), max(v(tdo), v(done))))
meas tran test_outputs_max_v max outputs from=20u to=100u
meas tran sink_off_a avg i(v.xwhole.vsink_meter) from=50u to=60u
let sink_off = sink_off_a * 1e6
echo "sink_off_ua = $&sink_off"
.endc
.end
