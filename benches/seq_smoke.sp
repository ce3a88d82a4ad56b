gulvo_seq in d_cosim: one self-test sequence from the tester pins

.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/seq.inc"

* 0 good part, 1 dead detector, 2 to 4 VOUT out of window at that code
.param fail_step=0

Xsupply VIN bench_supply level={vdd} ramp=1u delay=10n

* tester pins through 1 kOhm with 5 ns edges
Vclock tck_source 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclock tck_source TCK 1k
Cclock TCK 0 1p
Vtest test_source 0 PWL(0 0 2u 0 2.005u {vdd})
Rtest test_source TEST_EN 1k
Ctest TEST_EN 0 1p
Vreset reset_source 0 PWL(0 0 3.3u 0 3.305u {vdd})
Rreset reset_source TRST_N 1k
Creset TRST_N 0 1p

* window flags follow the test outputs as a working detector would
* ngspice 45 misreads brace expressions inside a B-source product, so the selections are params.
.param detector_alive={fail_step == 1 ? 0 : 1}
.param low_code_fails={fail_step == 2 ? 1 : 0}
.param mid_code_fails={fail_step == 3 ? 1 : 0}
.param high_code_fails={fail_step == 4 ? 1 : 0}
Bflag_high high_source 0 V = detector_alive * v(CHECK)
Bflag_low low_source 0 V = detector_alive * max(v(CHECK), max(low_code_fails * v(SINK_EN0),
+ max(mid_code_fails * v(SINK_EN1), high_code_fails * v(SINK_EN2))))
Rflag_high high_source FLAG_HI 1k
Rflag_low low_source FLAG_LO 1k

Xsequencer TCK TRST_N TEST_EN FLAG_HI FLAG_LO SINK_EN0 SINK_EN1 SINK_EN2 WIN_EN CHECK MUX_SEL TDO DONE
+ VIN gulvo_seq_spice vhigh={vdd}

.save v(TCK) v(TDO) v(MUX_SEL) v(DONE)

.control
set wr_singlescale
set wr_vecnames
tran 5n 100u
wrdata seq_tdo.txt v(tck) v(tdo) v(mux_sel) v(done)
.endc

.end
