gulvo loop gain by a tian probe between FB and FBIN, whole analog part in mission mode
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
.param iload=0.1m cpar=100p vac=1 iac=0
XSOURCES vin vref ibias bench_steady level={vdd}
XREG vin vref ibias vout fb fbin vin bench_mission
* the island model of the core-alone stability bench, resistive towards 0 V: an ideal current source also balances
* with the pass device off and VOUT below ground, where the operating point stalled at slow_cold, 5 mA
* (notes/whole_bench_operating_point.md)
XISLAND vout bench_island iload={iload} cpar={cpar}

* probe: voltage in series, current into the amplifier side
Vprobe fb fbin DC 0 AC {vac}
Iprobe 0 fbin DC 0 AC {iac}

.control
ac dec 20 100 1g
let voltage_run_v = v(fbin)
let voltage_run_i = i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100 1g
set wr_singlescale
wrdata tian.txt ac1.voltage_run_v ac1.voltage_run_i v(fbin) i(vprobe)
.endc
.end
