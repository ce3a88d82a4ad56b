gulvo load steps to 5 mA and back in 1 us, from 0.5 mA into 100 pF and from the 0.1 mA minimum load into 20 and 100 pF, boost path on; the same steps again with it off
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
.param light=0.5m cload=100p boost=1
XSOURCES vin vref ibias bench_steady level={vdd}
XREG vin vref ibias vout fb fb boost_en bench_mission
Vboost boost_en 0 {boost*vdd}
Iisland vout 0 PWL(0 {light} 6u {light} 7u 5m 20u 5m 21u {light})
Cpar vout 0 {cload}
.option method=gear reltol=1e-4
.save v(vout)
.control
* boost path on: 0.5 mA into 100 pF
tran 10n 30u
wrdata wave_step v(vout)
meas tran before avg v(vout) from=3u to=6u
meas tran lowest min v(vout) from=6u to=20u
meas tran before_release avg v(vout) from=17u to=20u
meas tran highest max v(vout) from=20u to=30u
let undershoot = (before - lowest) * 1000
let overshoot = (highest - before_release) * 1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"

* boost path on: the minimum load, where the release is slowest
alterparam light=0.1m
foreach capacitance 20p 100p
  alterparam cload=$capacitance
  reset
  tran 10n 30u
  wrdata wave_light_$capacitance v(vout)
  meas tran before avg v(vout) from=3u to=6u
  meas tran lowest min v(vout) from=6u to=20u
  meas tran before_release avg v(vout) from=17u to=20u
  meas tran highest max v(vout) from=20u to=30u
  let undershoot = (before - lowest) * 1000
  let overshoot = (highest - before_release) * 1000
  echo "min_load_undershoot_mv = $&undershoot"
  echo "min_load_overshoot_mv = $&overshoot"
  echo "min_load_peak_v = $&highest"
end

* the minimum-load steps with the boost path off, printed beside
alterparam boost=0
alterparam light=0.1m
foreach capacitance 20p 100p
  alterparam cload=$capacitance
  reset
  tran 10n 30u
  wrdata wave_light_boost_off_$capacitance v(vout)
  meas tran before avg v(vout) from=3u to=6u
  meas tran lowest min v(vout) from=6u to=20u
  meas tran before_release avg v(vout) from=17u to=20u
  meas tran highest max v(vout) from=20u to=30u
  let undershoot = (before - lowest) * 1000
  let overshoot = (highest - before_release) * 1000
  echo "min_load_undershoot_boost_off_mv = $&undershoot"
  echo "min_load_overshoot_boost_off_mv = $&overshoot"
end

* the specification's step, 0.5 mA into 100 pF, with the boost path off, printed beside
alterparam light=0.5m
alterparam cload=100p
reset
tran 10n 30u
meas tran before avg v(vout) from=3u to=6u
meas tran lowest min v(vout) from=6u to=20u
meas tran before_release avg v(vout) from=17u to=20u
meas tran highest max v(vout) from=20u to=30u
let undershoot = (before - lowest) * 1000
let overshoot = (highest - before_release) * 1000
echo "undershoot_boost_off_mv = $&undershoot"
echo "overshoot_boost_off_mv = $&overshoot"
.endc
.end
