* pmos simple mirror 1:4, units of 8/4 um in 2 fingers, source and body on VDD
.subckt mirror_simple_test OUT REF VDD
XR REF REF VDD VDD sg13_lv_pmos w=8u l=4u ng=2
XO1 OUT REF VDD VDD sg13_lv_pmos w=8u l=4u ng=2
XO2 OUT REF VDD VDD sg13_lv_pmos w=8u l=4u ng=2
XO3 OUT REF VDD VDD sg13_lv_pmos w=8u l=4u ng=2
XO4 OUT REF VDD VDD sg13_lv_pmos w=8u l=4u ng=2
.ends
