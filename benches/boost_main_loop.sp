gulvo main loop by a tian probe between FB and FBIN with the boost path engaged, the core's schematic
.param iload=0.1m cpar=100p side=3 state=1
.include "$ROOT/benches/boost_loops.inc"
.end
