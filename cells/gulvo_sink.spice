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

* switch gate ramps
* 2.4 MOhm and 1 pF give a time constant near 2.5 us, so a leg's current turns over
* about 1 us and the regulator loop can follow
XB0AP en0_b EN0 VIN VIN sg13_lv_pmos w=1u l=0.13u
XB0AN en0_b EN0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB0BP drive0 en0_b VIN VIN sg13_lv_pmos w=1u l=0.13u
XB0BN drive0 en0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR0 drive0 gate0 VSS rhigh w=0.5u l=102u b=7
XC0 gate0 VSS cap_cmim w=26u l=26u

XB1AP en1_b EN1 VIN VIN sg13_lv_pmos w=1u l=0.13u
XB1AN en1_b EN1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1BP drive1 en1_b VIN VIN sg13_lv_pmos w=1u l=0.13u
XB1BN drive1 en1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR1 drive1 gate1 VSS rhigh w=0.5u l=102u b=7
XC1 gate1 VSS cap_cmim w=26u l=26u

XB2AP en2_b EN2 VIN VIN sg13_lv_pmos w=1u l=0.13u
XB2AN en2_b EN2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB2BP drive2 en2_b VIN VIN sg13_lv_pmos w=1u l=0.13u
XB2BN drive2 en2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR2 drive2 gate2 VSS rhigh w=0.5u l=102u b=7
XC2 gate2 VSS cap_cmim w=26u l=26u

.ends gulvo_sink
