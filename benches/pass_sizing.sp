gulvo pass device sizing: kit figures of the lv pmos in its linear region at dropout
* v_oea_min is the ota bench's figure at slow_cold
.param v_do=0.26 v_in_min=1.14 v_oea_min=0.25 i_max=5m
Vsource source 0 {v_in_min}
Vdrain drain 0 {v_in_min - v_do}
Vgate gate 0 0.25
XMP drain gate source source sg13_lv_pmos w=100u l=0.13u ng=50
.control
dc vgate 0.2 0.3 0.1
let current = abs(i(vdrain))
let slope = (current[0] - current[1]) / 0.1
let mucox = slope / (769.23 * 0.26)
let overdrive = current[1] / (mucox * 769.23 * 0.26) + 0.13
let vth = 1.14 - 0.3 - overdrive
let wl_equation = 5m / (mucox * 0.26 * (1.14 - 0.25 - vth - 0.13))
let wl_saturation = 2 * 5m / (mucox * 0.26 * 0.26)
let mucox_ua = mucox * 1e6
echo "mucox_ua_v2 = $&mucox_ua"
echo "vth_v = $&vth"
echo "wl_equation = $&wl_equation"
echo "wl_saturation = $&wl_saturation"
.endc
.end
