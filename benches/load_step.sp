gulvo load steps to 5 mA and back in 1 us, from 0.5 mA into 100 pF and from the 0.1 mA minimum load into 20 and 100 pF; BOOST_EN from the parameter boost
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
.param light=0.5m cload=100p boost=1
XSOURCES vin vref ibias bench_steady level={vdd}
XREG vin vref ibias vout fb fb boost_en bench_mission
Vboost boost_en 0 {boost*vdd}
* edges at 3 and 11 us: each window is 8 us or more, past load_ringdown's 5 us
Iisland vout 0 PWL(0 {light} 3u {light} 4u 5m 11u 5m 12u {light})
Cpar vout 0 {cload}
.option method=gear reltol=1e-4
.save v(vout)
.control
* the specification's step: 0.5 mA into 100 pF
tran 10n 20u
wrdata wave_step v(vout)
meas tran before avg v(vout) from=1u to=3u
meas tran lowest min v(vout) from=3u to=11u
meas tran before_release avg v(vout) from=8u to=11u
meas tran highest max v(vout) from=11u to=20u
let undershoot = (before - lowest) * 1000
let overshoot = (highest - before_release) * 1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"

* the minimum load, where the release is slowest
alterparam light=0.1m
foreach capacitance 20p 100p
  alterparam cload=$capacitance
  reset
  tran 10n 20u
  wrdata wave_light_$capacitance v(vout)
  meas tran before avg v(vout) from=1u to=3u
  meas tran lowest min v(vout) from=3u to=11u
  meas tran before_release avg v(vout) from=8u to=11u
  meas tran highest max v(vout) from=11u to=20u
  let undershoot = (before - lowest) * 1000
  let overshoot = (highest - before_release) * 1000
  echo "min_load_undershoot_mv = $&undershoot"
  echo "min_load_overshoot_mv = $&overshoot"
  echo "min_load_peak_v = $&highest"
end
.endc
.end
