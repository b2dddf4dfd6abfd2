* pmos cascode mirror 1:2, self biased, units of 4/1 um in 2 fingers, source and body on VDD
.subckt mirror_cascode_pmos_test OUT REF VDD
* reference branch
XCR REF REF X VDD sg13_lv_pmos w=4u l=1u ng=2
XBR X X VDD VDD sg13_lv_pmos w=4u l=1u ng=2
* output branch, two units
XCO1 OUT REF Y VDD sg13_lv_pmos w=4u l=1u ng=2
XCO2 OUT REF Y VDD sg13_lv_pmos w=4u l=1u ng=2
XBO1 Y X VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XBO2 Y X VDD VDD sg13_lv_pmos w=4u l=1u ng=2
.ends
