gulvo regulation over load
.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/analog.inc"
XSOURCES vin vref ibias bench_steady level={vdd}
XREG vin vref ibias vout fb fb bench_mission
Iisland vout 0 0.1m
Cpar vout 0 100p

* starting point near regulation, for the operating point of every mismatch sample
.nodeset v(vout)=0.9 v(fb)=0.45 v(xreg.xanalog.xcore.gate)=0.6
.control
foreach load 0.1m 0.5m 1m 2m 3m 4m 5m
  alter iisland dc = $load
  op
  echo "vout_v = $&v(vout)"
end
.endc
.end
