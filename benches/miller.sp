gulvo miller capacitor rule at the minimum load, on the core's schematic
* g_ma and g_mp are the gm of single devices, which only the schematic names: the drawn core is
* extracted flat with its fingers renumbered, so this block bench builds the core's loop from the
* amplifier, pass device and divider schematics, with the sources of the core's own bench
.include "$ROOT/benches/common.inc"
.include "$ROOT/cells/gulvo_ota.spice"
.include "$ROOT/cells/gulvo_pass.spice"
.include "$ROOT/cells/gulvo_divider.spice"
XSOURCES vin vref ibn bench_core_sources level={vdd}
XOTA vin 0 vref fb ibn gate gulvo_ota
XPASS vin gate vout gulvo_pass
* the divider's FINE8 tap, trim code 0's, as FB
XDIV vout tlo thi 0
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fb fine9 fine10 fine11 fine12 fine13 fine14 fine15 gulvo_divider
Iisland vout 0 0.1m
Cpar vout 0 100p
.nodeset v(vout)=0.9 v(fb)=0.45 v(gate)=0.6
.control
op
* g_ma is the input device's gm, the output mirrors being 1:1
let g_ma = @n.xota.xm2.nsg13_lv_pmos[gm]
let g_mp = @n.xpass.xmp.nsg13_lv_pmos[gm]
let g_ma_us = g_ma * 1e6
let g_mp_ms = g_mp * 1e3
let cc_min = 2 * 0.5 * g_ma * 100p / g_mp * 1e12
echo "g_ma_us = $&g_ma_us"
echo "g_mp_ms = $&g_mp_ms"
echo "cc_min_pf = $&cc_min"
.endc
.end
