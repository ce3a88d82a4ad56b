gulvo boost path's own loops by a tian probe at each input, at rest and engaged, the core's schematic
.param iload=0.1m cpar=100p side=1 state=0
.include "$ROOT/benches/boost_loops.inc"
.end
