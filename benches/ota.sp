gulvo error amplifier: gain against output level, headroom and mirror poles
* the error amplifier alone, from its schematic; in the regulator it is part of the drawn core, simulated extracted
.include "$ROOT/cells/gulvo_ota.spice"
.param vtarget=0.6
Vsupply vin 0 {vdd}
Vinn inn 0 0.45
Ibias ibn 0 1u
XOTA vin 0 inn inp ibn out gulvo_ota
Cload out 0 6p

* dc servo sets the output level, ac drive through a large capacitor
Bservo servo 0 V = 0.45 + (vtarget - v(out))
Lservo servo inp 1e9
Cdrive drive inp 1
Vdrive drive 0 DC 0 AC 1

.control
let gains = vector(23)
let levels = vector(23) * 0.05 + 0.05
let index = 0
while index < length(levels)
  let level = levels[index]
  alterparam vtarget = $&level
  reset
  ac lin 1 10 10
  let gain = db(v(out))
  let gains[index] = gain
  let index = index + 1
end
let peak = vecmax(gains)
let index = 0
let headroom = 0
while index < length(levels)
  if gains[index] >= peak - 6
    let headroom = levels[index]
    break
  end
  let index = index + 1
end
echo "gain_peak_db = $&peak"
echo "v_oea_min_v = $&headroom"
alterparam vtarget = 0.25
reset
ac lin 1 10 10
let low_gain = db(v(out))
echo "gain_at_0p25_db = $&low_gain"
alterparam vtarget = 0.6
reset
ac dec 20 10 1g
let nmos_mirror = db(v(xota.d2)) - db(v(xota.d2))[0]
let pmos_mirror = db(v(xota.d5) / v(xota.d1)) - db(v(xota.d5) / v(xota.d1))[0]
meas ac nmos_mirror_pole_hz when nmos_mirror=-3 fall=1
meas ac pmos_mirror_pole_hz when pmos_mirror=-3 fall=1
.endc
.end
