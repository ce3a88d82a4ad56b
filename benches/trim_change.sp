gulvo trim code changes while regulating, the drawn core alone with its neighbours in mission mode
* codes 0 -> +7 at 10 us, +7 -> -8 at 35 us (each select off 20 ns before the next one on), -8 -> +7 at 60 us and
* +7 -> 0 at 85 us (the next select on 20 ns before the last one off): the largest steps of the range, with FB left
* open for a moment and with two taps joined for a moment, as a decoder's glitch could leave them; 1 ns edges
.include "$ROOT/benches/common.inc"
.param iload=0.1m cpar=100p
XSOURCES vin vref ibn bench_core_sources level={vdd}
XCORE vin 0 vref ibn fb fb vout tlo thi vin
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 gulvo_core
XNEXT vin vref vout thi tlo ibn bench_core_next
XISLAND vout bench_island iload={iload} cpar={cpar}

* code -8 on TSEL0, 0 on TSEL8, +7 on TSEL15; the other selects stay low
Vsel0 tsel0 0 PWL(0 0 35.02u 0 35.021u {vdd} 60.02u {vdd} 60.021u 0)
Vsel8 tsel8 0 PWL(0 {vdd} 10u {vdd} 10.001u 0 85u 0 85.001u {vdd})
Vsel15 tsel15 0 PWL(0 0 10.02u 0 10.021u {vdd} 35u {vdd} 35.001u 0 60u 0 60.001u {vdd} 85.02u {vdd} 85.021u 0)
Vsel1 tsel1 0 0
Vsel2 tsel2 0 0
Vsel3 tsel3 0 0
Vsel4 tsel4 0 0
Vsel5 tsel5 0 0
Vsel6 tsel6 0 0
Vsel7 tsel7 0 0
Vsel9 tsel9 0 0
Vsel10 tsel10 0 0
Vsel11 tsel11 0 0
Vsel12 tsel12 0 0
Vsel13 tsel13 0 0
Vsel14 tsel14 0 0

.option method=gear reltol=1e-4
.save v(vout)
.control
tran 10n 110u
* settled levels: the last microsecond before each change and before the end
meas tran code0_v avg v(vout) from=9u to=10u
meas tran up_v avg v(vout) from=34u to=35u
meas tran down_v avg v(vout) from=59u to=60u
meas tran up2_v avg v(vout) from=84u to=85u
meas tran end_v avg v(vout) from=109u to=110u
meas tran vout_low min v(vout) from=5u to=110u
meas tran vout_high max v(vout) from=5u to=110u
echo "change_vout_min_v = $&vout_low"
echo "change_vout_max_v = $&vout_high"
* excursion beyond the span between the settled levels on either side of each change, in mV
let worst = 0
meas tran hi1 max v(vout) from=10u to=35u
meas tran lo1 min v(vout) from=10u to=35u
let worst = max(worst, max(hi1 - max(code0_v, up_v), min(code0_v, up_v) - lo1))
meas tran hi2 max v(vout) from=35u to=60u
meas tran lo2 min v(vout) from=35u to=60u
let worst = max(worst, max(hi2 - max(up_v, down_v), min(up_v, down_v) - lo2))
meas tran hi3 max v(vout) from=60u to=85u
meas tran lo3 min v(vout) from=60u to=85u
let worst = max(worst, max(hi3 - max(down_v, up2_v), min(down_v, up2_v) - lo3))
meas tran hi4 max v(vout) from=85u to=110u
meas tran lo4 min v(vout) from=85u to=110u
let worst = max(worst, max(hi4 - max(up2_v, end_v), min(up2_v, end_v) - lo4))
let excursion_mv = 1000 * worst
echo "change_excursion_mv = $&excursion_mv"
let step_up_mv = 1000 * (up_v - code0_v)
let step_down_mv = 1000 * (up_v - down_v)
echo "change_step_up_mv = $&step_up_mv"
echo "change_step_down_mv = $&step_down_mv"
.endc
.end
