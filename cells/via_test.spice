* every via stack from Metal1 to TopMetal1, each a net of its own with a pin on both end metals,
* and one cap_cmim unit apart on pins of its own
.subckt via_test M1_M2 M1_M3 M1_M4 M1_M5 M1_TM1 M2_M3 M2_M4 M2_M5 M2_TM1 M3_M4 M3_M5 M3_TM1 M4_M5 M4_TM1 M5_TM1 CT CB
XC CT CB cap_cmim w=2u l=2u
.ends
