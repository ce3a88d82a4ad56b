test mux bench
.include "$ROOT/benches/common.inc"
.option method=gear reltol=1e-4

.param edge=5n

Xsupply vin bench_supply level={vdd} ramp=2u delay=0.1u
Vout vout 0 0.9
Vmuxin vin mux_vin 0
Xdut mux_vin 0 vout sel en atb gulvo_testmux
Xpad atb bench_pad

* pad forced through 20 kOhm: 0 and VIN with the mux off, then near each path's level
Vforce force 0 PWL(0 0 20u 0 {20u+edge} {vdd} 40u {vdd} {40u+edge} 0.85
+ 60u 0.85 {60u+edge} 0.05 80u 0.05 {80u+edge} 0.85)
Rforce atb force 20k

* controls through 1 kOhm with 5 ns edges
Ven en_src 0 PWL(0 0 40u 0 {40u+edge} {vdd})
Ren en_src en 1k
Vsel sel_src 0 PWL(0 0 60u 0 {60u+edge} {vdd} 80u {vdd} {80u+edge} 0)
Rsel sel_src sel 1k

.save i(vmuxin) v(vin) v(vout) v(atb) v(force) i(vout) v(xdut.pgate_out) v(xdut.ngate_out) v(xdut.pgate_gnd) v(xdut.ngate_gnd)

.control
tran 0.1n 90u 0 1n
let leak = abs(i(vout))
meas tran leak_low find leak at=19u
meas tran leak_high find leak at=39u
let leak_na = leak_low*1e9
echo "leak_na = $&leak_na"
let leak_na = leak_high*1e9
echo "leak_na = $&leak_na"
meas tran mux_supply avg i(vmuxin) from=15u to=19u
let supply_na = mux_supply*1e9
echo "supply_na = $&supply_na"

* on resistance from the forced current
let ron_out = (v(vout) - v(atb)) / ((v(atb) - v(force))/20k)
let ron_gnd = v(atb) / ((v(force) - v(atb))/20k)
meas tran r_out find ron_out at=59u
meas tran r_gnd find ron_gnd at=79u
let ron_kohm = r_out/1k
echo "ron_kohm = $&ron_kohm"
let ron_kohm = r_gnd/1k
echo "ron_kohm = $&ron_kohm"

* gap from the last gate off to the first gate on, each way
meas tran vin_dc find v(vin) at=50u
let low = 0.1*vin_dc
let high = 0.9*vin_dc
meas tran out_n_off when v(xdut.ngate_out)=$&low fall=1 from=59.9u
meas tran out_p_off when v(xdut.pgate_out)=$&high rise=1 from=59.9u
meas tran gnd_p_on when v(xdut.pgate_gnd)=$&high fall=1 from=59.9u
meas tran gnd_n_on when v(xdut.ngate_gnd)=$&low rise=1 from=59.9u
let first_on = min(gnd_p_on, gnd_n_on)
let last_off = max(out_n_off, out_p_off)
let gap_ns = (first_on - last_off)*1e9
echo "bbm_gap_ns = $&gap_ns"
meas tran gnd_n_off when v(xdut.ngate_gnd)=$&low fall=1 from=79.9u
meas tran gnd_p_off when v(xdut.pgate_gnd)=$&high rise=1 from=79.9u
meas tran out_p_on when v(xdut.pgate_out)=$&high fall=1 from=79.9u
meas tran out_n_on when v(xdut.ngate_out)=$&low rise=1 from=79.9u
let first_on = min(out_p_on, out_n_on)
let last_off = max(gnd_n_off, gnd_p_off)
let gap_ns = (first_on - last_off)*1e9
echo "bbm_gap_ns = $&gap_ns"

* vout path turn-on, from the enable edge until both gates are within 10 % of their rails
meas tran out_p_full when v(xdut.pgate_out)=$&low fall=1 from=40u
meas tran out_n_full when v(xdut.ngate_out)=$&high rise=1 from=40u
let last_full = max(out_p_full, out_n_full)
let turn_on_us = (last_full - 40u)*1e6
echo "out_turn_on_us = $&turn_on_us"
.endc
.end
