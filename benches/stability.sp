gulvo loop gain by a tian probe between FB and FBIN, the drawn core alone with its neighbours in mission mode
.include "$ROOT/benches/common.inc"
.param iload=0.1m cpar=100p vac=1 iac=0 boost=1
XSOURCES vin vref ibn bench_core_sources level={vdd}
* TSEL8 on VIN: trim code 0, the selects that the decoder drives with TRIM unprogrammed
XCORE vin 0 vref ibn fb fbin vout tlo thi boost_en
+ 0 0 0 0 0 0 0 0 vin 0 0 0 0 0 0 0 gulvo_core
Vboost boost_en 0 {boost*vdd}
XNEXT vin vref vout thi tlo ibn bench_core_next
* the island model, resistive towards 0 V: an ideal current source also balances with the pass device off
* and VOUT far below ground, which the operating point found at ff, 100 C, 5 mA with the boost path on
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
