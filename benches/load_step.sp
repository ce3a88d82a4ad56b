gulvo load step 0.5 to 5 mA in 1 us into 100 pF
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
XSOURCES vin vref ibias bench_steady level={vdd}
XREG vin vref ibias vout fb fb bench_mission
Iisland vout 0 PWL(0 0.5m 20u 0.5m 21u 5m 40u 5m 41u 0.5m)
Cpar vout 0 100p
.option method=gear reltol=1e-4
.save v(vout)
.control
tran 10n 60u
wrdata wave.txt v(vout)
meas tran before avg v(vout) from=15u to=20u
meas tran lowest min v(vout) from=20u to=40u
meas tran before_release avg v(vout) from=35u to=40u
meas tran highest max v(vout) from=40u to=60u
let undershoot = (before - lowest) * 1000
let overshoot = (highest - before_release) * 1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
.endc
.end
