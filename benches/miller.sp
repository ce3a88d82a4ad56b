gulvo miller capacitor rule at the minimum load
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
XSOURCES vin vref ibias bench_steady level={vdd}
XREG vin vref ibias vout fb fb bench_mission
Iisland vout 0 0.1m
Cpar vout 0 100p
.nodeset v(vout)=0.9 v(fb)=0.45 v(xreg.xanalog.xcore.gate)=0.6
.control
op
* g_ma is the input device's gm, the output mirrors being 1:1
let g_ma = @n.xreg.xanalog.xcore.xota.xm2.nsg13_lv_pmos[gm]
let g_mp = @n.xreg.xanalog.xcore.xpass.xmp.nsg13_lv_pmos[gm]
let g_ma_us = g_ma * 1e6
let g_mp_ms = g_mp * 1e3
let cc_min = 2 * 0.5 * g_ma * 100p / g_mp * 1e12
echo "g_ma_us = $&g_ma_us"
echo "g_mp_ms = $&g_mp_ms"
echo "cc_min_pf = $&cc_min"
.endc
.end
