gulvo BOOST_EN low to high and back at 0.1 and 5 mA, the drawn core alone with its neighbours in mission mode
.include "$ROOT/benches/common.inc"
.param iload=0.1m
XSOURCES vin vref ibn bench_core_sources level={vdd}
* TSEL8 on VIN: trim code 0, the selects that the decoder drives with TRIM unprogrammed
XCORE vin 0 vref ibn fb fb vout tlo thi boost_en
+ 0 0 0 0 0 0 0 0 vin 0 0 0 0 0 0 0 gulvo_core
XNEXT vin vref vout thi tlo ibn bench_core_next
Iisland vout 0 {iload}
Cpar vout 0 100p

* BOOST_EN from the chip's logic through 1 kOhm, 5 ns edges
Vboost boost_source 0 PWL(0 0 5u 0 5.005u {vdd} 20u {vdd} 20.005u 0)
Rboost boost_source boost_en 1k

.option method=gear reltol=1e-4
.save v(vout)
.control
foreach load 0.1m 5m
  alterparam iload=$load
  reset
  tran 10n 35u
  meas tran vout_low min v(vout) from=1u to=35u
  meas tran vout_high max v(vout) from=1u to=35u
  echo "toggle_vout_min_v = $&vout_low"
  echo "toggle_vout_max_v = $&vout_high"
end
.endc
.end
