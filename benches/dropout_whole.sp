gulvo dropout at 5 mA, whole analog part in mission mode
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
.param iload=5m
XSOURCES vin vref ibias bench_steady level={vdd}
XREG vin vref ibias vout fb fb vin bench_mission
Iisland vout 0 {iload}
Cpar vout 0 100p
.control
op
echo "vout_v = $&v(vout)"
echo "gate_v = $&v(xreg.xanalog.xcore.gate)"
echo "vin_v = $&v(vin)"
.endc
.end
