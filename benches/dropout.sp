gulvo dropout at 5 mA, the drawn core alone with its neighbours in mission mode
.include "$ROOT/benches/common.inc"
.param iload=5m
XSOURCES vin vref ibn bench_core_sources level={vdd}
XCORE vin 0 vref ibn fb fb vout tlo thi gulvo_core
XNEXT vin vref vout thi tlo ibn bench_core_next
Iisland vout 0 {iload}
Cpar vout 0 100p
.control
op
echo "vout_v = $&v(vout)"
echo "gate_v = $&v(xcore.gate)"
echo "vin_v = $&v(vin)"
.endc
.end
