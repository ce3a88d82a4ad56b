* bench sources and loads shared by every deck

* supply through 0.2 Ohm, ramped from zero over ramp after delay
.subckt bench_supply VIN params: level=1.2 ramp=10u delay=10n
Vsupply src 0 PWL(0 0 {delay} 0 {delay+ramp} {level})
Rsource src VIN 0.2
.ends bench_supply

* 0.45 V reference through 10 kOhm
.subckt bench_reference VREF params: level=0.45 ramp=10u delay=10n
Vreference src 0 PWL(0 0 {delay} 0 {delay+ramp} {level})
Rsource src VREF 10k
.ends bench_reference

* 1 uA bench current into IBIAS, 100 MOhm across the source
.subckt bench_bias IBIAS params: level=1u ramp=10u delay=10n
Ibias 0 IBIAS PWL(0 0 {delay} 0 {delay+ramp} {level})
Rshunt IBIAS 0 100meg
.ends bench_bias

* island: a current sink above 0.1 V that turns resistive towards 0 V, as a powered-down island
* does; a bare current source would pull an unpowered VOUT below ground
.subckt bench_island VOUT params: iload=0.1m cpar=100p
Bisland VOUT 0 I = iload * tanh(v(VOUT) / 0.05)
Cpar VOUT 0 {cpar}
.ends bench_island

* ATB pad: 2 pF on chip, 1 kOhm and 50 pF of tester
.subckt bench_pad ATB
Cpad ATB 0 2p
Rtester ATB tester 1k
Ctester tester 0 50p
.ends bench_pad

* steady supply, reference and bias, for DC, AC and load-step benches
.subckt bench_steady VIN VREF IBIAS params: level=1.2
Vsupply vin_src 0 {level}
Rsupply vin_src VIN 0.2
Vreference vref_src 0 0.45
Rreference vref_src VREF 10k
Ibias 0 IBIAS 1u
Rbias IBIAS 0 100meg
.ends bench_steady

* the core's own sources: supply, reference, and 1 uA taken from the error amplifier's bias input
.subckt bench_core_sources VIN VREF IBN params: level=1.2
Vsupply vin_src 0 {level}
Rsupply vin_src VIN 0.2
Vreference vref_src 0 0.45
Rreference vref_src VREF 10k
Ibias IBN 0 1u
Rbias IBN 0 100meg
.ends bench_core_sources

* the core's neighbours in mission mode, for benches of the drawn core alone
* THI and TLO: the window detector's tap switches, off with WIN_EN low, their far sides on the comparator inputs,
* which are parked on VREF (devices as in cells/gulvo_window.spice); wire loads as estimated in cells/gulvo_analog.spice.
* Left out: the sink's and the test mux's off devices on VOUT; the regulation_whole, dropout_whole and
* stability_whole benches simulate them with the whole analog part (worst phase margin 69.25 deg there against
* 69.89 deg here, signoff run of signoff/gulvo.toml, core extracted).
.subckt bench_core_next VIN VREF VOUT THI TLO IBN
XNhigh_thi vref_hi 0 THI 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPhigh_thi vref_hi VIN THI VIN sg13_lv_pmos w=1u l=0.13u ng=1
XNlow_thi vref_lo 0 THI 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPlow_thi vref_lo VIN THI VIN sg13_lv_pmos w=1u l=0.13u ng=1
XNhigh_tlo vref_hi 0 TLO 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPhigh_tlo vref_hi VIN TLO VIN sg13_lv_pmos w=1u l=0.13u ng=1
XNlow_tlo vref_lo 0 TLO 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPlow_tlo vref_lo VIN TLO VIN sg13_lv_pmos w=1u l=0.13u ng=1
* the parking switches, on, between each comparator input and VREF
XNhigh_ref vref_hi VIN VREF 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPhigh_ref vref_hi 0 VREF VIN sg13_lv_pmos w=1u l=0.13u ng=1
XNlow_ref vref_lo VIN VREF 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPlow_ref vref_lo 0 VREF VIN sg13_lv_pmos w=1u l=0.13u ng=1
XWVOUT VOUT 0 cparasitic c=150f
XWVREF VREF 0 cparasitic c=30f
XWTHI THI 0 cparasitic c=20f
XWTLO TLO 0 cparasitic c=20f
XWIBN IBN 0 cparasitic c=15f
.ends bench_core_next

* a logic output's buffer, two inverters, so that a pin of the sequencer or the trim decoder is driven by
* transistors from the rail and not by the d_cosim bridge
.subckt bench_logic_buffer IN OUT VIN
XN1 middle IN 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
* pmos twice the nmos for a centred trip point
XP1 middle IN VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
* output stage about 3x, like a small library buffer
XN2 OUT middle 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XP2 OUT middle VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1
.ends bench_logic_buffer
