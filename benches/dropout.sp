gulvo dropout at 5 mA
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
.param iload=5m
Vsupply vin_src 0 {vdd}
Rsupply vin_src vin 0.2
Vreference vref_src 0 0.45
Rreference vref_src vref 10k
Ibias 0 ibias 1u
Rbias ibias 0 100meg
XREG vin vref ibias vout fb fb bench_mission
Iisland vout 0 {iload}
Cpar vout 0 100p
.control
op
echo "vout_v = $&v(vout)"
echo "gate_v = $&v(xreg.xanalog.xcore.gate)"
echo "vin_v = $&v(vin)"
.endc
.end
