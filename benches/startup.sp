gulvo start-up, supply reference and bias ramped together over 10 us
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
.param iload=0.1m cpar=100p
XSUPPLY vin bench_supply level={vdd} ramp=10u
XREF vref bench_reference ramp=10u
XBIAS ibias bench_bias ramp=10u
XREG vin vref ibias vout fb fb vin bench_mission
XISLAND vout bench_island iload={iload} cpar={cpar}
.option method=gear reltol=1e-4
.save v(vout)
.control
tran 20n 100u
wrdata wave.txt v(vout)
.endc
.end
