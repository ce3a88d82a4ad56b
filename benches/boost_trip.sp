gulvo boost path's release loop held at its comparator's trip point, the core's schematic
.param iload=0.1m cpar=100p side=1 state=2
.include "$ROOT/benches/boost_loops.inc"
.end
