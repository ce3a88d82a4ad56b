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
* each path's request is blocked until the other path's gates are off,
* seen through a chain of long-channel gates
XGOP1 go_out_p ask_out_b VIN VIN sg13_lv_pmos w=2u l=0.13u
XGOP2 go_out done_gnd go_out_p VIN sg13_lv_pmos w=2u l=0.13u
XGON1 go_out ask_out_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGON2 go_out done_gnd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGGP1 go_gnd_p ask_gnd_b VIN VIN sg13_lv_pmos w=2u l=0.13u
XGGP2 go_gnd done_out go_gnd_p VIN sg13_lv_pmos w=2u l=0.13u
XGGN1 go_gnd ask_gnd_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGGN2 go_gnd done_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* gate drivers
XDOSP stop_out go_out VIN VIN sg13_lv_pmos w=1u l=0.13u
XDOSN stop_out go_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDGPP pgate_gnd go_gnd VIN VIN sg13_lv_pmos w=1u l=0.13u
XDGPN pgate_gnd go_gnd VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDGNP ngate_gnd pgate_gnd VIN VIN sg13_lv_pmos w=1u l=0.13u
XDGNN ngate_gnd pgate_gnd VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* vout path soft turn-on
* Both gates of the vout path swing through 2 MOhm onto 1 pF, so the pad's charge is drawn from VOUT
* over microseconds and the regulator's loop follows it. Each gate is released by a direct device,
* which keeps turn-off within nanoseconds.
XDOPP pgate_out go_out VIN VIN sg13_lv_pmos w=2u l=0.13u
XDOPN pgate_sink go_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRSP pgate_out pgate_sink VSS rhigh w=0.5u l=680u b=0
XCSP pgate_out VIN cap_cmim w=26u l=26u
XDONP ngate_source stop_out VIN VIN sg13_lv_pmos w=1u l=0.13u
XRSN ngate_source ngate_out VSS rhigh w=0.5u l=680u b=0
XDONN ngate_out stop_out VSS VSS sg13_lv_nmos w=1u l=0.13u
XCSN ngate_out VSS cap_cmim w=26u l=26u

* feedback delays
* The vout path reads as off only once both its gates are off. The gates' 1 pF loads leave a tail of a
* few nanoseconds below the sensing threshold, so the idle signal rises late on its own capacitor.
XFO1P pgate_on pgate_out VIN VIN sg13_lv_pmos w=0.5u l=1u
XFO1N pgate_on pgate_out VSS VSS sg13_lv_nmos w=0.5u l=1u
XFO2P1 idle_out_p ngate_out VIN VIN sg13_lv_pmos w=0.5u l=1u
XFO2P2 idle_out pgate_on idle_out_p VIN sg13_lv_pmos w=0.5u l=1u
XFO2N1 idle_out ngate_out VSS VSS sg13_lv_nmos w=0.5u l=1u
XFO2N2 idle_out pgate_on VSS VSS sg13_lv_nmos w=0.5u l=1u
XFOC idle_out VSS cap_cmim w=7u l=7u
XFO3P done_out idle_out VIN VIN sg13_lv_pmos w=0.5u l=1u
XFO3N done_out idle_out VSS VSS sg13_lv_nmos w=0.5u l=1u
XFG1P late_gnd_b ngate_gnd VIN VIN sg13_lv_pmos w=0.5u l=1u
XFG1N late_gnd_b ngate_gnd VSS VSS sg13_lv_nmos w=0.5u l=1u
XFG2P done_gnd late_gnd_b VIN VIN sg13_lv_pmos w=0.5u l=1u
XFG2N done_gnd late_gnd_b VSS VSS sg13_lv_nmos w=0.5u l=1u

* vout path, the pmos carries it with 0.9 V of gate drive
* minimum-length nmos, since longer ones leak more when hot
XTPO VOUT pgate_out ATB VIN sg13_lv_pmos w=1.1u l=0.13u
XTNO VOUT ngate_out ATB VSS sg13_lv_nmos w=0.5u l=0.13u

* vss path, narrow nmos for 2 to 5 kOhm with full gate drive
XTPG VSS pgate_gnd ATB VIN sg13_lv_pmos w=0.5u l=0.13u
XTNG VSS ngate_gnd ATB VSS sg13_lv_nmos w=0.5u l=0.4u

.ends gulvo_testmux
