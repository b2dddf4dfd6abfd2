* nmos device of the M1 kind, 44.4/0.13 um in 10 fingers, and a pmos device with its source on its n-well
.subckt mos_array_test DN GN SN VSS DP GP VDD
XMN DN GN SN VSS sg13_lv_nmos w=44.4u l=0.13u ng=10
XMP DP GP VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
.ends
