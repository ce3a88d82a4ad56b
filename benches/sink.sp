sink and bias bench
.include "$ROOT/benches/common.inc"
.option method=gear reltol=1e-4

.param edge=5n
.param ton=20u toff=145u
.param t0=30u t1=60u t2=90u t2again=125u

* sources
Xsupply vin bench_supply level={vdd} ramp=2u delay=0.1u
Xbias ibias bench_bias ramp=2u delay=0.1u

* blocks, each with an ammeter in its supply or ground
Vbiasin vin bias_vin 0
Xbias_dut bias_vin 0 ibias win_en sink_on ib_ota ib_cmp1 ib_cmp2 ib_snk gulvo_bias
Vsnk ib_snk ibs 0
Vsinkin vin sink_vin 0
Xsink_dut sink_vin 0 vout sgnd ibs en0 en1 en2 gulvo_sink
Vsgnd sgnd 0 0

* ota and comparator bias inputs: their own pmos diodes
Vota vin ota_top 0
Xota_load ib_ota ib_ota ota_top vin sg13_lv_pmos w=2u l=2u
Vcmp1 vin cmp1_top 0
Xcmp1_load ib_cmp1 ib_cmp1 cmp1_top vin sg13_lv_pmos w=2u l=2u
Vcmp2 vin cmp2_top 0
Xcmp2_load ib_cmp2 ib_cmp2 cmp2_top vin sg13_lv_pmos w=2u l=2u

* regulator output held by the bench, raised with the supply, stepped to 0.85 and 0.95 V in each code
Vout vout 0 PWL(0 0 2.1u 0.9
+ {t0+16u} 0.9 {t0+16.1u} 0.85 {t0+19u} 0.85 {t0+19.1u} 0.95 {t0+22u} 0.95 {t0+22.1u} 0.9
+ {t1+16u} 0.9 {t1+16.1u} 0.85 {t1+19u} 0.85 {t1+19.1u} 0.95 {t1+22u} 0.95 {t1+22.1u} 0.9
+ {t2+16u} 0.9 {t2+16.1u} 0.85 {t2+19u} 0.85 {t2+19.1u} 0.95 {t2+22u} 0.95 {t2+22.1u} 0.9)

* test controls through 1 kOhm with 5 ns edges
Vsinkon sinkon_src 0 PWL(0 0 {ton} 0 {ton+edge} {vdd} {toff} {vdd} {toff+edge} 0)
Rsinkon sinkon_src sink_on 1k
Vwin win_src 0 PWL(0 0 {ton} 0 {ton+edge} {vdd} {toff} {vdd} {toff+edge} 0)
Rwin win_src win_en 1k
Ven0 en0_src 0 PWL(0 0 {t0} 0 {t0+edge} {vdd} {t0+23u} {vdd} {t0+23u+edge} 0)
Ren0 en0_src en0 1k
Ven1 en1_src 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t1+23u} {vdd} {t1+23u+edge} 0)
Ren1 en1_src en1 1k
Ven2 en2_src 0 PWL(0 0 {t2} 0 {t2+edge} {vdd} {t2+23u} {vdd} {t2+23u+edge} 0
+ {t2again} 0 {t2again+edge} {vdd} {toff} {vdd} {toff+edge} 0)
Ren2 en2_src en2 1k

.save i(vsgnd) i(vbiasin) i(vsinkin) i(vota) i(vcmp1) i(vcmp2) i(vsnk) v(vin) v(xsink_dut.gate2) v(xbias_dut.hold)

.control
tran 20n 175u
let isink = i(vsgnd)
let iq_bias = i(vbiasin) + i(vota) + i(vcmp1) + i(vcmp2)

* mission mode
meas tran iq_avg avg iq_bias from=15u to=19u
meas tran ota_mission find i(vota) at=19u
meas tran off_mission find isink at=19u
meas tran off_idle find isink at=29u
meas tran cmp_off find i(vcmp1) at=19u
meas tran bias_own avg i(vbiasin) from=15u to=19u
meas tran sink_own avg i(vsinkin) from=15u to=19u
let iq_mission_ua = iq_avg*1e6
let bias_supply_na = bias_own*1e9
let sink_supply_na = sink_own*1e9
let sink_off_ua = abs(off_mission)*1e6
let sink_idle_ua = abs(off_idle)*1e6
let ib_cmp_off_na = cmp_off*1e9
echo "iq_mission_ua = $&iq_mission_ua"
echo "bias_supply_na = $&bias_supply_na"
echo "sink_supply_na = $&sink_supply_na"
echo "sink_off_ua = $&sink_off_ua"
echo "sink_idle_ua = $&sink_idle_ua"
echo "ib_cmp_off_na = $&ib_cmp_off_na"

* codes at 0.9, 0.85 and 0.95 V
meas tran c0_mid find isink at=45u
meas tran c0_low find isink at=48.9u
meas tran c0_high find isink at=51.9u
meas tran c1_mid find isink at=75u
meas tran c1_low find isink at=78.9u
meas tran c1_high find isink at=81.9u
meas tran c2_mid find isink at=105u
meas tran c2_low find isink at=108.9u
meas tran c2_high find isink at=111.9u
let sink_0p1_ma = c0_mid*1e3
let sink_1_ma = c1_mid*1e3
let sink_5_ma = c2_mid*1e3
echo "sink_0p1_ma = $&sink_0p1_ma"
echo "sink_1_ma = $&sink_1_ma"
echo "sink_5_ma = $&sink_5_ma"
let e0 = vector(3)
let e0[0] = abs(c0_mid/0.1m - 1)
let e0[1] = abs(c0_low/0.1m - 1)
let e0[2] = abs(c0_high/0.1m - 1)
let e1 = vector(3)
let e1[0] = abs(c1_mid/1m - 1)
let e1[1] = abs(c1_low/1m - 1)
let e1[2] = abs(c1_high/1m - 1)
let e2 = vector(3)
let e2[0] = abs(c2_mid/5m - 1)
let e2[1] = abs(c2_low/5m - 1)
let e2[2] = abs(c2_high/5m - 1)
let err0 = 100*vecmax(e0)
let err1 = 100*vecmax(e1)
let err2 = 100*vecmax(e2)
echo "sink_err_pct = $&err0"
echo "sink_err_pct = $&err1"
echo "sink_err_pct = $&err2"

* bias currents with everything on
meas tran ota_on find i(vota) at=105u
meas tran cmp1_on find i(vcmp1) at=105u
meas tran snk_on find i(vsnk) at=105u
let ib_ota_ua = ota_mission*1e6
echo "ib_ota_ua = $&ib_ota_ua"
let ib_ota_ua = ota_on*1e6
echo "ib_ota_ua = $&ib_ota_ua"
let ib_ota_shift_pct = 100*abs(ota_on/ota_mission - 1)
echo "ib_ota_shift_pct = $&ib_ota_shift_pct"
meas tran ota_low min i(vota) from=20u to=175u
meas tran ota_high max i(vota) from=20u to=175u
let swing = vector(2)
let swing[0] = abs(ota_low/ota_mission - 1)
let swing[1] = abs(ota_high/ota_mission - 1)
let ib_ota_swing_pct = 100*vecmax(swing)
echo "ib_ota_swing_pct = $&ib_ota_swing_pct"
let ib_cmp_ua = cmp1_on*1e6
echo "ib_cmp_ua = $&ib_cmp_ua"
let cmp_level = 0.9*cmp1_on
meas tran cmp_up when i(vcmp1)=$&cmp_level rise=1 from=20u
let ib_cmp_delay_us = cmp_up*1e6 - 20
echo "ib_cmp_delay_us = $&ib_cmp_delay_us"
let ib_snk_ua = snk_on*1e6
echo "ib_snk_ua = $&ib_snk_ua"

* 5 mA leg ramps, on and off
meas tran on10 when isink=0.5m rise=1 from=90u
meas tran on90 when isink=4.5m rise=1 from=90u
meas tran off90 when isink=4.5m fall=1 from=112.5u
meas tran off10 when isink=0.5m fall=1 from=112.5u
let ramp_on = (on90-on10)*1e6
let ramp_off = (off10-off90)*1e6
echo "sink_ramp_us = $&ramp_on"
echo "sink_ramp_us = $&ramp_off"
let settle_low = 0.99*c2_mid
meas tran settled when isink=$&settle_low rise=1 from=90u
let sink_settle_us = settled*1e6 - 90
echo "sink_settle_us = $&sink_settle_us"
let vgate = v(xsink_dut.gate2)
meas tran vin_dc find v(vin) at=100u
let g10 = 0.1*vin_dc
let g90 = 0.9*vin_dc
meas tran g_on10 when vgate=$&g10 rise=1 from=90u
meas tran g_on90 when vgate=$&g90 rise=1 from=90u
meas tran g_off90 when vgate=$&g90 fall=1 from=112.5u
meas tran g_off10 when vgate=$&g10 fall=1 from=112.5u
let gate_ramp_on = (g_on90-g_on10)*1e6
let gate_ramp_off = (g_off10-g_off90)*1e6
echo "gate_ramp_us = $&gate_ramp_on"
echo "gate_ramp_us = $&gate_ramp_off"

* SINK_ON and EN2 fall together
meas tran fall90 when isink=4.5m fall=1 from=144.5u
meas tran fall10 when isink=0.5m fall=1 from=144.5u
let sink_fall_us = (fall10-fall90)*1e6
echo "sink_fall_us = $&sink_fall_us"
meas tran snk_fall when i(vsnk)=25u fall=1 from=144.5u
let snk_hold_us = snk_fall*1e6 - 145
echo "ib_snk_hold_us = $&snk_hold_us"
.endc
.end
