* steering array of 6 cascode units of 4/0.13 um in 2 fingers on one source, groups of 2 and 4 units
.subckt steering_array_test D GDA GDB GLA GLB L S VSS
* group A, always on
XL1 L GLA S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XD1 D GDA S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XL2 L GLA S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XD2 D GDA S VSS sg13_lv_nmos w=4u l=0.13u ng=2
* group B, switched
XL3 L GLB S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XD3 D GDB S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XL4 L GLB S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XD4 D GDB S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XL5 L GLB S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XD5 D GDB S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XL6 L GLB S VSS sg13_lv_nmos w=4u l=0.13u ng=2
XD6 D GDB S VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends
