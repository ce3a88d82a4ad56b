gulvo_trim in d_cosim: the fuse code stepped through six values, the selected line printed for each

.include "$ROOT/benches/common.inc"
.include "$ROOT/benches/trim.inc"

Xsupply VIN bench_supply level={vdd} ramp=1u delay=10n

* TRIM codes 0 from 0 us, -8 from 2 us, +7 from 4 us, -1 from 6 us, +1 from 8 us, -5 from 10 us, with 5 ns
* edges; the first, 0, is held from time 0 as unprogrammed fuses are, so TSEL8 must rise with no input edge
Vtrim0 TRIM0 0 PWL(0 0 4u 0 4.005u {vdd})
Vtrim1 TRIM1 0 PWL(0 0 4u 0 4.005u {vdd} 8u {vdd} 8.005u 0 10u 0 10.005u {vdd})
Vtrim2 TRIM2 0 PWL(0 0 4u 0 4.005u {vdd} 8u {vdd} 8.005u 0)
Vtrim3 TRIM3 0 PWL(0 0 2u 0 2.005u {vdd} 4u {vdd} 4.005u 0 6u 0 6.005u {vdd} 8u {vdd} 8.005u 0 10u 0 10.005u {vdd})

Xdecoder TRIM0 TRIM1 TRIM2 TRIM3 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7
+ TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 VIN gulvo_trim_spice vhigh={vdd}

* 10 fF on each select for the trim switch's gate and its wire
Cload0 TSEL0 0 10f
Cload1 TSEL1 0 10f
Cload2 TSEL2 0 10f
Cload3 TSEL3 0 10f
Cload4 TSEL4 0 10f
Cload5 TSEL5 0 10f
Cload6 TSEL6 0 10f
Cload7 TSEL7 0 10f
Cload8 TSEL8 0 10f
Cload9 TSEL9 0 10f
Cload10 TSEL10 0 10f
Cload11 TSEL11 0 10f
Cload12 TSEL12 0 10f
Cload13 TSEL13 0 10f
Cload14 TSEL14 0 10f
Cload15 TSEL15 0 10f

* the number of selects above half the supply, and the sum of their indices
Bhigh high 0 V = u(v(TSEL0) - v(VIN) / 2) + u(v(TSEL1) - v(VIN) / 2) + u(v(TSEL2) - v(VIN) / 2) + u(v(TSEL3) - v(VIN) / 2)
+ + u(v(TSEL4) - v(VIN) / 2) + u(v(TSEL5) - v(VIN) / 2) + u(v(TSEL6) - v(VIN) / 2) + u(v(TSEL7) - v(VIN) / 2)
+ + u(v(TSEL8) - v(VIN) / 2) + u(v(TSEL9) - v(VIN) / 2) + u(v(TSEL10) - v(VIN) / 2) + u(v(TSEL11) - v(VIN) / 2)
+ + u(v(TSEL12) - v(VIN) / 2) + u(v(TSEL13) - v(VIN) / 2) + u(v(TSEL14) - v(VIN) / 2) + u(v(TSEL15) - v(VIN) / 2)
Bindex index 0 V = 1 * u(v(TSEL1) - v(VIN) / 2) + 2 * u(v(TSEL2) - v(VIN) / 2) + 3 * u(v(TSEL3) - v(VIN) / 2)
+ + 4 * u(v(TSEL4) - v(VIN) / 2) + 5 * u(v(TSEL5) - v(VIN) / 2) + 6 * u(v(TSEL6) - v(VIN) / 2)
+ + 7 * u(v(TSEL7) - v(VIN) / 2) + 8 * u(v(TSEL8) - v(VIN) / 2) + 9 * u(v(TSEL9) - v(VIN) / 2)
+ + 10 * u(v(TSEL10) - v(VIN) / 2) + 11 * u(v(TSEL11) - v(VIN) / 2) + 12 * u(v(TSEL12) - v(VIN) / 2)
+ + 13 * u(v(TSEL13) - v(VIN) / 2) + 14 * u(v(TSEL14) - v(VIN) / 2) + 15 * u(v(TSEL15) - v(VIN) / 2)

* each code read near the end of its interval: expected one select high, at index code + 8
.meas tran code_0_highs find v(high) at=1.8u
.meas tran code_0_select find v(index) at=1.8u
.meas tran code_m8_highs find v(high) at=3.8u
.meas tran code_m8_select find v(index) at=3.8u
.meas tran code_p7_highs find v(high) at=5.8u
.meas tran code_p7_select find v(index) at=5.8u
.meas tran code_m1_highs find v(high) at=7.8u
.meas tran code_m1_select find v(index) at=7.8u
.meas tran code_p1_highs find v(high) at=9.8u
.meas tran code_p1_select find v(index) at=9.8u
.meas tran code_m5_highs find v(high) at=11.8u
.meas tran code_m5_select find v(index) at=11.8u

.save v(high) v(index) v(VIN) v(TSEL0) v(TSEL1) v(TSEL2) v(TSEL3) v(TSEL4) v(TSEL5) v(TSEL6) v(TSEL7) v(TSEL8) v(TSEL9) v(TSEL10) v(TSEL11) v(TSEL12) v(TSEL13) v(TSEL14) v(TSEL15)

.control
tran 5n 12u
.endc

.end
