gulvo dropout at 5 mA, the drawn core alone with its neighbours in mission mode
.include "$ROOT/benches/common.inc"
.param iload=5m boost=1
XSOURCES vin vref ibn bench_core_sources level={vdd}
* TSEL8 on VIN: trim code 0, the selects that the decoder drives with TRIM unprogrammed
XCORE vin 0 vref ibn fb fb vout tlo thi boost_en
+ 0 0 0 0 0 0 0 0 vin 0 0 0 0 0 0 0 gulvo_core
Vboost boost_en 0 {boost*vdd}
XNEXT vin vref vout thi tlo ibn bench_core_next
* the island model, resistive towards 0 V: an ideal current source also balances with the pass device off
* and VOUT far below ground, which the operating point found at ff, 100 C, 5 mA with the boost path on
XISLAND vout bench_island iload={iload} cpar=100p
.control
op
echo "vout_v = $&v(vout)"
echo "gate_v = $&v(xcore.gate)"
echo "vin_v = $&v(vin)"
.endc
.end
