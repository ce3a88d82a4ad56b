* a small core as its schematic: the rhigh units sit one and two levels down, and the trim selector's filter units
* and capacitors one level down behind a divider tap
.subckt small_string TOP BOTTOM VSS
XR1 TOP mid VSS rhigh w=2u l=12u b=0
XR2 mid BOTTOM VSS rhigh w=2u l=12u b=0
XD0 VSS VSS VSS rhigh w=2u l=12u b=0
.ends small_string

.subckt small_divider VOUT FB VSS
XTOP VOUT FB VSS small_string
XF1 VOUT FB VSS rhigh w=1u l=6u b=0
XBOTTOM FB VSS VSS small_string
.ends small_divider

.subckt small_trimsel VSS VOUT TAPIN FB
XRS1 TAPIN rs1 VSS rhigh w=0.5u l=40u b=0
XRS2 rs1 FB VSS rhigh w=0.5u l=40u b=0
XCtop FB VOUT cap_cmim w=16.3u l=16.3u
XCbot FB VSS cap_cmim w=11.5u l=11.5u
.ends small_trimsel

.subckt gulvo_core VIN VSS VREF IBN FB FBIN VOUT TLO THI BOOST_EN
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15
XP VOUT GATE VIN VIN sg13_lv_pmos w=2u l=0.13u
XC1 GATE VOUT cap_cmim w=30.3u l=30.3u
XDIV VOUT TAP VSS small_divider
XTRIM VSS VOUT TAP FB small_trimsel
XR9 VOUT VSS VSS rhigh w=2u l=12u b=0
.ends gulvo_core
