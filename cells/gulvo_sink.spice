.subckt gulvo_sink VIN VSS VOUT SGND IBS EN0 EN1 EN2

* reference diode, 50 uA
* the replica switch matches the legs' switch drop at equal current density
XMD IBS IBS ref VSS sg13_lv_nmos w=4u l=2u
XSD ref VIN VSS VSS sg13_lv_nmos w=1u l=0.13u

* 0.1 mA leg, 2 units
XM0 VOUT IBS src0 VSS sg13_lv_nmos w=8u l=2u ng=2
XS0 src0 gate0 SGND VSS sg13_lv_nmos w=2u l=0.13u ng=2

* 1 mA leg, 20 units
XM1 VOUT IBS src1 VSS sg13_lv_nmos w=80u l=2u ng=20
XS1 src1 gate1 SGND VSS sg13_lv_nmos w=20u l=0.13u ng=20

* 5 mA leg, 100 units
XM2 VOUT IBS src2 VSS sg13_lv_nmos w=400u l=2u ng=100
XS2 src2 gate2 SGND VSS sg13_lv_nmos w=100u l=0.13u ng=100

* ramp bias
* four reference units in series take a 32nd of the reference, and the copies a 16th of that
XRN1 ramp_p IBS stack1 VSS sg13_lv_nmos w=0.5u l=2u
XRN2 stack1 IBS stack2 VSS sg13_lv_nmos w=0.5u l=2u
XRN3 stack2 IBS stack3 VSS sg13_lv_nmos w=0.5u l=2u
XRN4 stack3 IBS VSS VSS sg13_lv_nmos w=0.5u l=2u
XRP ramp_p ramp_p VIN VIN sg13_lv_pmos w=2u l=2u
XRC ramp_n ramp_p VIN VIN sg13_lv_pmos w=0.5u l=8u
XRD ramp_n ramp_n VSS VSS sg13_lv_nmos w=0.5u l=8u

* switch gate ramps
* Each gate is charged and discharged by about 0.1 uA, so it slews near 0.08 V/us. In the
* switch's weak inversion that makes the leg current grow or decay at a fixed rate per volt,
* which the regulator follows at light load as well as at 5 mA.
XE0P en0_b EN0 VIN VIN sg13_lv_pmos w=1u l=0.13u
XE0N en0_b EN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XU0 up0 ramp_p VIN VIN sg13_lv_pmos w=0.5u l=8u
XUS0 gate0 en0_b up0 VIN sg13_lv_pmos w=0.5u l=0.13u
XDS0 gate0 en0_b down0 VSS sg13_lv_nmos w=0.5u l=0.13u
XD0 down0 ramp_n VSS VSS sg13_lv_nmos w=0.5u l=8u
XC0 gate0 VSS cap_cmim w=28u l=28u

XE1P en1_b EN1 VIN VIN sg13_lv_pmos w=1u l=0.13u
XE1N en1_b EN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XU1 up1 ramp_p VIN VIN sg13_lv_pmos w=0.5u l=8u
XUS1 gate1 en1_b up1 VIN sg13_lv_pmos w=0.5u l=0.13u
XDS1 gate1 en1_b down1 VSS sg13_lv_nmos w=0.5u l=0.13u
XD1 down1 ramp_n VSS VSS sg13_lv_nmos w=0.5u l=8u
XC1 gate1 VSS cap_cmim w=27u l=27u

XE2P en2_b EN2 VIN VIN sg13_lv_pmos w=1u l=0.13u
XE2N en2_b EN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XU2 up2 ramp_p VIN VIN sg13_lv_pmos w=0.5u l=8u
XUS2 gate2 en2_b up2 VIN sg13_lv_pmos w=0.5u l=0.13u
XDS2 gate2 en2_b down2 VSS sg13_lv_nmos w=0.5u l=0.13u
XD2 down2 ramp_n VSS VSS sg13_lv_nmos w=0.5u l=8u
XC2 gate2 VSS cap_cmim w=25u l=25u

.ends gulvo_sink
