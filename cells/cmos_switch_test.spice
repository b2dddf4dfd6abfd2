* mode-line inverter with its pmos source on VCAS and its n-well on VDD, a code buffer on the supply,
* and a MIM bypass of 2.65 pF and of 1 pF from each output to VSS
.subckt cmos_switch_test A Y VCAS C Z VDD VSS
XP1 Y A VCAS VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP2 M C VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN2 M C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP3 Z M VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN3 Z M VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCY Y VSS cap_cmim w=42u l=42u
XCZ Z VSS cap_cmim w=26u l=26u
.ends
