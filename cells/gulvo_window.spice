.subckt gulvo_window VIN VSS VREF THI TLO IB1 IB2 EN CHECK FLAG_HI FLAG_LO

* local check drivers
XPcheckb CHECKB CHECK VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNcheckb CHECKB CHECK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPcheckt CHECKT CHECKB VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNcheckt CHECKT CHECKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* local enable drivers, minimum inverters like the check drivers
XPenb ENB EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNenb ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPent ENT ENB VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNent ENT ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* tap selects: USE while enabled with CHECK low, SWAP while enabled with CHECK high
* NOR gates, series PMOS at twice the inverter PMOS, so they trip near mid-rail like the inverters
XPuse1 use_mid ENB VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
XPuse2 USE CHECKT use_mid VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
XNuse1 USE ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNuse2 USE CHECKT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPuseb USEB USE VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNuseb USEB USE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPswap1 swap_mid ENB VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
XPswap2 SWAP CHECKB swap_mid VIN sg13_lv_pmos w=0.6u l=0.13u ng=1
XNswap1 SWAP ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNswap2 SWAP CHECKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPswapb SWAPB SWAP VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
XNswapb SWAPB SWAP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* high input, THI in use, TLO in check
* The taps sit near 0.45 V, where the PMOS half is nearly off at 1.14 V and the NMOS half carries the signal.
XNhigh_thi HIGH_IN USE THI VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPhigh_thi HIGH_IN USEB THI VIN sg13_lv_pmos w=1u l=0.13u ng=1
XNhigh_tlo HIGH_IN SWAP TLO VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPhigh_tlo HIGH_IN SWAPB TLO VIN sg13_lv_pmos w=1u l=0.13u ng=1

* low input, TLO in use, THI in check
XNlow_tlo LOW_IN USE TLO VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPlow_tlo LOW_IN USEB TLO VIN sg13_lv_pmos w=1u l=0.13u ng=1
XNlow_thi LOW_IN SWAP THI VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPlow_thi LOW_IN SWAPB THI VIN sg13_lv_pmos w=1u l=0.13u ng=1

* both inputs parked on VREF while disabled, through the tap switches' device
* With the input wells on VIN, a gate left on a tap loads it to VIN next to FB and costs phase margin
* in mission mode. Parked, the gates load only VREF, which has its 10 kOhm source behind it.
XNhigh_ref HIGH_IN ENB VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPhigh_ref HIGH_IN ENT VREF VIN sg13_lv_pmos w=1u l=0.13u ng=1
XNlow_ref LOW_IN ENB VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPlow_ref LOW_IN ENT VREF VIN sg13_lv_pmos w=1u l=0.13u ng=1

* input routing estimate
XChigh_wire HIGH_IN VSS cparasitic c=5f
XClow_wire LOW_IN VSS cparasitic c=5f

* The taps alone would put the thresholds at 0.949 and 0.856 V (17 and 18.84 of 35.84 divider units, with the trim
* string across THI and TLO), off the centres of their guard bands. Each comparator is skewed to trip early, by
* 2.9 mV (high) and 0.6 mV (low) at its inputs, which centres them at 0.943 and 0.857 V.

* FLAG_HI when the high input is above VREF
Xhigh VIN VSS HIGH_IN VREF IB1 EN FLAG_HI gulvo_comp inn_width=29.73u
* FLAG_LO when the low input is below VREF
Xlow VIN VSS VREF LOW_IN IB2 EN FLAG_LO gulvo_comp inn_width=27.85u

.ends gulvo_window
