gulvo quiescent current, test mode off
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
.param iload=0.1m cpar=100p boost=1
XSUPPLY vin_src bench_supply level={vdd} ramp=10u
Vsupply_meter vin_src vin 0
XREF vref bench_reference ramp=10u
XBIAS ibias_src bench_bias ramp=10u
Vbias_meter ibias_src ibias 0
XREG vin vref ibias vout fb fb boost_en bench_mission
Vboost boost_en 0 {boost*vdd}
Visland_meter vout island 0
XISLAND island bench_island iload={iload} cpar={cpar}
.option method=gear reltol=1e-4
.save v(vout) i(vsupply_meter) i(vbias_meter) i(visland_meter)
.control
tran 50n 150u
meas tran supply_a avg i(vsupply_meter) from=130u to=150u
meas tran bias_a avg i(vbias_meter) from=130u to=150u
meas tran island_a avg i(visland_meter) from=130u to=150u
meas tran vout_end avg v(vout) from=130u to=150u
let iq = (supply_a + bias_a - island_a) * 1e6
echo "iq_ua = $&iq"
echo "vout_v_quiescent = $&vout_end"
set iq_on = $&iq

* the boost path's share: the same run with BOOST_EN low
alterparam boost=0
reset
tran 50n 150u
meas tran supply_off_a avg i(vsupply_meter) from=130u to=150u
meas tran bias_off_a avg i(vbias_meter) from=130u to=150u
meas tran island_off_a avg i(visland_meter) from=130u to=150u
let iq_off = (supply_off_a + bias_off_a - island_off_a) * 1e6
let boost_share = $iq_on - iq_off
echo "iq_boost_off_ua = $&iq_off"
echo "boost_share_ua = $&boost_share"
.endc
.end
