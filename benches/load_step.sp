gulvo load steps to 5 mA and back in 1 us, from 0.5 mA into 100 pF and from the 0.1 mA minimum load into 20 and 100 pF
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
.param light=0.5m cload=100p
XSOURCES vin vref ibias bench_steady level={vdd}
XREG vin vref ibias vout fb fb bench_mission
Iisland vout 0 PWL(0 {light} 20u {light} 21u 5m 40u 5m 41u {light})
Cpar vout 0 {cload}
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

* minimum load, where the release is slowest
alterparam light=0.1m
foreach capacitance 20p 100p
  alterparam cload=$capacitance
  reset
  tran 10n 60u
  wrdata wave_min_load_$capacitance v(vout)
  meas tran before avg v(vout) from=15u to=20u
  meas tran lowest min v(vout) from=20u to=40u
  meas tran before_release avg v(vout) from=35u to=40u
  meas tran highest max v(vout) from=40u to=60u
  let undershoot = (before - lowest) * 1000
  let overshoot = (highest - before_release) * 1000
  echo "min_load_undershoot_mv = $&undershoot"
  echo "min_load_overshoot_mv = $&overshoot"
  echo "min_load_peak_v = $&highest"
end
.endc
.end
