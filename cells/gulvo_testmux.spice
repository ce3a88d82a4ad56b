.subckt gulvo_testmux VIN VSS VOUT SEL EN ATB

* path requests
XISP sel_b SEL VIN VIN sg13_lv_pmos w=1u l=0.13u
XISN sel_b SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XROP1 ask_out_b EN VIN VIN sg13_lv_pmos w=1u l=0.13u
XROP2 ask_out_b sel_b VIN VIN sg13_lv_pmos w=1u l=0.13u
XRON1 ask_out_b EN rout VSS sg13_lv_nmos w=1u l=0.13u
XRON2 rout sel_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XRGP1 ask_gnd_b EN VIN VIN sg13_lv_pmos w=1u l=0.13u
XRGP2 ask_gnd_b SEL VIN VIN sg13_lv_pmos w=1u l=0.13u
XRGN1 ask_gnd_b EN rgnd VSS sg13_lv_nmos w=1u l=0.13u
XRGN2 rgnd SEL VSS VSS sg13_lv_nmos w=1u l=0.13u

* break-before-make
* each path's request is blocked until the other path's nmos gate has fallen,
* seen through a delay of two long-channel inverters
XGOP1 go_out_p ask_out_b VIN VIN sg13_lv_pmos w=2u l=0.13u
XGOP2 go_out done_gnd go_out_p VIN sg13_lv_pmos w=2u l=0.13u
XGON1 go_out ask_out_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGON2 go_out done_gnd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGGP1 go_gnd_p ask_gnd_b VIN VIN sg13_lv_pmos w=2u l=0.13u
XGGP2 go_gnd done_out go_gnd_p VIN sg13_lv_pmos w=2u l=0.13u
XGGN1 go_gnd ask_gnd_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGGN2 go_gnd done_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* gate drivers
XDOPP pgate_out go_out VIN VIN sg13_lv_pmos w=1u l=0.13u
XDOPN pgate_out go_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDONP ngate_out pgate_out VIN VIN sg13_lv_pmos w=1u l=0.13u
XDONN ngate_out pgate_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDGPP pgate_gnd go_gnd VIN VIN sg13_lv_pmos w=1u l=0.13u
XDGPN pgate_gnd go_gnd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDGNP ngate_gnd pgate_gnd VIN VIN sg13_lv_pmos w=1u l=0.13u
XDGNN ngate_gnd pgate_gnd VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* feedback delays
XFO1P late_out_b ngate_out VIN VIN sg13_lv_pmos w=0.5u l=1u
XFO1N late_out_b ngate_out VSS VSS sg13_lv_nmos w=0.5u l=1u
XFO2P done_out late_out_b VIN VIN sg13_lv_pmos w=0.5u l=1u
XFO2N done_out late_out_b VSS VSS sg13_lv_nmos w=0.5u l=1u
XFG1P late_gnd_b ngate_gnd VIN VIN sg13_lv_pmos w=0.5u l=1u
XFG1N late_gnd_b ngate_gnd VSS VSS sg13_lv_nmos w=0.5u l=1u
XFG2P done_gnd late_gnd_b VIN VIN sg13_lv_pmos w=0.5u l=1u
XFG2N done_gnd late_gnd_b VSS VSS sg13_lv_nmos w=0.5u l=1u

* vout path, the pmos carries it with 0.9 V of gate drive
* longer nmos to cut its off leakage when hot
XTPO VOUT pgate_out ATB VIN sg13_lv_pmos w=1.1u l=0.13u
XTNO VOUT ngate_out ATB VSS sg13_lv_nmos w=0.5u l=0.13u

* vss path, narrow nmos for 2 to 5 kOhm with full gate drive
XTPG VSS pgate_gnd ATB VIN sg13_lv_pmos w=0.5u l=0.13u
XTNG VSS ngate_gnd ATB VSS sg13_lv_nmos w=0.5u l=0.4u

.ends gulvo_testmux
