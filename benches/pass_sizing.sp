gulvo pass device sizing: kit figures of the lv pmos in its linear region at dropout
Vsource source 0 1.14
Vdrain drain 0 0.88
Vgate gate 0 0.25
XMP drain gate source source sg13_lv_pmos w=100u l=0.13u ng=50
.control
* v_oea_min is the ota bench's figure at slow_cold
let v_in_min = 1.14
let v_do = 0.26
let v_oea_min = 0.25
let i_max = 5m
let w_over_l = 100u / 0.13u
alter vsource dc = v_in_min
alter vdrain dc = v_in_min - v_do

* linear region: I = mu Cox W/L (V_OV - V_DO/2) V_DO, so dI/dV_G gives mu Cox
dc vgate 0.2 0.3 0.1
let current = abs(i(vdrain))
let mucox = (current[0] - current[1]) / 0.1 / (w_over_l * v_do)
let overdrive = current[1] / (mucox * w_over_l * v_do) + v_do / 2
let vth = v_in_min - 0.3 - overdrive

let wl_equation = i_max / (mucox * v_do * (v_in_min - v_oea_min - vth - v_do / 2))
let wl_saturation = 2 * i_max / (mucox * v_do * v_do)
let mucox_ua = mucox * 1e6
echo "mucox_ua_v2 = $&mucox_ua"
echo "vth_v = $&vth"
echo "wl_equation = $&wl_equation"
echo "wl_saturation = $&wl_saturation"
.endc
.end
