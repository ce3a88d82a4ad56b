gulvo regulation over load, from a powered-up transient, whole analog part in mission mode
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
XSUPPLY vin bench_supply level={vdd} ramp=10u
XREF vref bench_reference ramp=10u
XBIAS ibias bench_bias ramp=10u
XREG vin vref ibias vout fb fb vin bench_mission

* 0.1 mA while powering up, then 0.1 to 5 mA over 98 us, slow against the loop
Iisland vout 0 PWL(0 0 10u 0.1m 40u 0.1m 138u 5m)
Cpar vout 0 100p

.save v(vout)
.control
tran 50n 140u
meas tran vout_v find v(vout) at=40u
meas tran vout_v find v(vout) at=48u
meas tran vout_v find v(vout) at=58u
meas tran vout_v find v(vout) at=78u
meas tran vout_v find v(vout) at=98u
meas tran vout_v find v(vout) at=118u
meas tran vout_v find v(vout) at=138u
.endc
.end
