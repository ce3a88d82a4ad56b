gulvo window detector: thresholds, check, response, supply current
.include "$ROOT/benches/common.inc"
.include "$ROOT/cells/gulvo_window.spice"
* the divider from its schematic; in the regulator it is part of the drawn core, simulated extracted
.include "$ROOT/cells/gulvo_divider.spice"

.option method=gear reltol=1e-4

* sweep: 1 for the slow threshold ramp, 0 for the response steps
* step levels are VOUT offsets from 0.9 V, set between the two runs
.param sweep=1
.param hi_below=0 hi_above=0 lo_above=0 lo_below=0
.param edge=10n
* bias and WIN_EN scale, 0 for the dead-detector runs
.param bias_on=1 enable_on=1

* supply and reference
Xsupply VIN bench_supply level={vdd}
Xreference VREF bench_reference

* VOUT from the regulator, about 10 Ohm
Vbase vout_base 0 PWL(0 0 10u 0.9)
Vsweep vout_sweep vout_base PWL(0 0 80u 0 430u {0.07*sweep} 1130u {-0.07*sweep} 1480u 0)
Vstep vout_step vout_sweep PWL(0 0 80u 0 {80u+edge} {hi_below} 90u {hi_below} {90u+edge} {hi_above}
+ 100u {hi_above} {100u+edge} {hi_below} 110u {hi_below} {110u+edge} {lo_above}
+ 120u {lo_above} {120u+edge} {lo_below} 130u {lo_below} {130u+edge} {lo_above} 140u {lo_above})
Rvout vout_step VOUT 10

Xdivider VOUT TLO THI 0
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fb fine9 fine10 fine11 fine12 fine13 fine14 fine15 gulvo_divider

* comparator bias currents, switched as WIN_EN switches them
Ibias1 IB1 0 PWL(0 0 30u 0 30.1u {bias_on*1u})
Ibias2 IB2 0 PWL(0 0 30u 0 30.1u {bias_on*1u})

* WIN_EN and CHECK through 1 kOhm, 5 ns edges
Venable enable_source 0 PWL(0 0 30u 0 30.005u {enable_on*vdd})
Renable enable_source EN 1k
Vcheck check_source 0 PWL(0 0 50u 0 50.005u {vdd} 70u {vdd} 70.005u 0)
Rcheck check_source CHECK 1k

Xwindow VIN 0 VREF THI TLO IB1 IB2 EN CHECK FLAG_HI FLAG_LO gulvo_window

* sequencer input load
XCflag_hi FLAG_HI 0 cparasitic c=10f
XCflag_lo FLAG_LO 0 cparasitic c=10f

.save v(VIN) v(VOUT) v(THI) v(TLO) v(VREF) v(FLAG_HI) v(FLAG_LO) i(v.xsupply.vsupply)

.control
tran 20n 1480u 0 200n

meas tran supply find v(vin) at=45u
let half = supply/2
meas tran supply_off avg i(v.xsupply.vsupply) from=20u to=29u
meas tran supply_on avg i(v.xsupply.vsupply) from=45u to=49u
meas tran vout_idle find v(vout) at=45u
meas tran thi_idle find v(thi) at=45u
meas tran tlo_idle find v(tlo) at=45u
meas tran vref_idle find v(vref) at=45u
meas tran idle_hi find v(flag_hi) at=49u
meas tran idle_lo find v(flag_lo) at=49u
meas tran check_hi find v(flag_hi) at=66u
meas tran check_lo find v(flag_lo) at=66u

* thresholds: average of rising and falling VOUT cancels the delay
meas tran hi_rising find v(vout) when v(flag_hi)=$&half rise=1 from=75u
meas tran hi_falling find v(vout) when v(flag_hi)=$&half fall=last
meas tran lo_falling find v(vout) when v(flag_lo)=$&half fall=last
meas tran lo_rising find v(vout) when v(flag_lo)=$&half rise=last

let vth_hi = (hi_rising + hi_falling)/2
let vth_lo = (lo_falling + lo_rising)/2
let check_ok = (check_hi gt half) and (check_lo gt half)
let idle_ok = (idle_hi lt half) and (idle_lo lt half)
* input difference INP - INN at each trip, designed -2.9 mV (high) and -0.6 mV (low)
let trip_hi = 1000*(vth_hi*thi_idle/vout_idle - vref_idle)
let trip_lo = 1000*(vref_idle - vth_lo*tlo_idle/vout_idle)
let off_na = -1e9*supply_off
let on_ua = -1e6*supply_on

* steps of 10 mV overdrive at the comparator input, referred to VOUT
let high_delta = 0.01*vout_idle/thi_idle
let low_delta = 0.01*vout_idle/tlo_idle
let hb = vth_hi - high_delta - 0.9
let ha = vth_hi + high_delta - 0.9
let la = vth_lo + low_delta - 0.9
let lb = vth_lo - low_delta - 0.9

echo "vth_hi_v = $&vth_hi"
echo "vth_lo_v = $&vth_lo"
echo "trip_hi_mv = $&trip_hi"
echo "trip_lo_mv = $&trip_lo"
echo "check_ok = $&check_ok"
echo "idle_ok = $&idle_ok"
echo "supply_off_na = $&off_na"
echo "supply_on_ua = $&on_ua"

alterparam sweep=0
alterparam hi_below=$&hb
alterparam hi_above=$&ha
alterparam lo_above=$&la
alterparam lo_below=$&lb
reset
tran 2n 140u 0 50n

meas tran supply2 find v(vin) at=75u
let half2 = supply2/2
meas tran hi_rise when v(flag_hi)=$&half2 rise=1 from=90u
meas tran hi_fall when v(flag_hi)=$&half2 fall=1 from=100u
meas tran lo_rise when v(flag_lo)=$&half2 rise=1 from=120u
meas tran lo_fall when v(flag_lo)=$&half2 fall=1 from=130u
let t_hi_rise = 1e6*(hi_rise - 90u)
let t_hi_fall = 1e6*(hi_fall - 100u)
let t_lo_rise = 1e6*(lo_rise - 120u)
let t_lo_fall = 1e6*(lo_fall - 130u)
echo "t_resp_us = $&t_hi_rise"
echo "t_resp_us = $&t_hi_fall"
echo "t_resp_us = $&t_lo_rise"
echo "t_resp_us = $&t_lo_fall"

* dead detector: the check must fail without bias, and with WIN_EN stuck low
alterparam hi_below=0
alterparam hi_above=0
alterparam lo_above=0
alterparam lo_below=0
alterparam bias_on=0
reset
tran 20n 70u 0 200n
meas tran supply3 find v(vin) at=45u
let half3 = supply3/2
meas tran starved_hi find v(flag_hi) at=66u
meas tran starved_lo find v(flag_lo) at=66u
let check_starved = (starved_hi gt half3) and (starved_lo gt half3)
echo "check_starved = $&check_starved"

alterparam bias_on=1
alterparam enable_on=0
reset
tran 20n 70u 0 200n
meas tran supply4 find v(vin) at=45u
let half4 = supply4/2
meas tran disabled_hi find v(flag_hi) at=66u
meas tran disabled_lo find v(flag_lo) at=66u
let check_disabled = (disabled_hi gt half4) and (disabled_lo gt half4)
echo "check_disabled = $&check_disabled"
.endc

.end
