gulvo ring after a 0.1 mA load kick at the 0.1 mA minimum load into 100 pF, BOOST_EN high, the drawn core alone with its neighbours in mission mode
.include "$ROOT/benches/common.inc"
.param iload=0.1m cpar=100p
XSOURCES vin vref ibn bench_core_sources level={vdd}
* TSEL8 on VIN: trim code 0; BOOST_EN on VIN, as the chip ties it
XCORE vin 0 vref ibn fb fb vout tlo thi vin
+ 0 0 0 0 0 0 0 0 vin 0 0 0 0 0 0 0 gulvo_core
XNEXT vin vref vout thi tlo ibn bench_core_next
XISLAND vout bench_island iload={iload} cpar={cpar}

* kick: 0.1 mA more for 0.3 us, 0.1 us edges, from 1 us
Ikick vout 0 PWL(0 0 1u 0 1.1u 0.1m 1.4u 0.1m 1.5u 0)

.save v(vout)
.control
* Steps of 10 ns at most: gear's own damping took a sustained 11 mV ring at about 1 MHz down to nothing in
* 100 ns steps (core's schematic, ss, 0 C, 1.32 V).
tran 10n 201u 0 10n
wrdata wave_ring v(vout)
meas tran ring_high max v(vout) from=151u to=201u
meas tran ring_low min v(vout) from=151u to=201u
meas tran ring_level avg v(vout) from=151u to=201u
if ring_level < 0.864 | ring_level > 0.936
  echo "ring: VOUT averages $&ring_level V from 150 to 200 us after the kick, so the loop is not regulating"
  quit 1
end
let ring = (ring_high - ring_low) * 1000
echo "ring_pp_mv = $&ring"
echo "ring_vout_v = $&ring_level"
.endc
.end
