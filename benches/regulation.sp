gulvo regulation over load, the drawn core alone with its neighbours in mission mode
* The core alone has no latches or slow ramps, so its operating point converges from a cold start; the whole
* analog part is powered up by a transient instead (regulation_whole bench)
.include "$ROOT/benches/common.inc"
XSOURCES vin vref ibn bench_core_sources level={vdd}
.param boost=1
* TSEL8 on VIN: trim code 0, the selects that the decoder drives with TRIM unprogrammed
XCORE vin 0 vref ibn fb fb vout tlo thi boost_en
+ 0 0 0 0 0 0 0 0 vin 0 0 0 0 0 0 0 gulvo_core
Vboost boost_en 0 {boost*vdd}
XNEXT vin vref vout thi tlo ibn bench_core_next
Iisland vout 0 0.1m
Cpar vout 0 100p

.save v(vout)
.control
dc Iisland 0.1m 5m 0.1m
set wr_singlescale
wrdata regulation.txt v(vout)
meas dc vout_v find v(vout) at=0.1m
meas dc vout_v find v(vout) at=0.5m
meas dc vout_v find v(vout) at=1m
meas dc vout_v find v(vout) at=2m
meas dc vout_v find v(vout) at=3m
meas dc vout_v find v(vout) at=4m
meas dc vout_v find v(vout) at=5m
.endc
.end
