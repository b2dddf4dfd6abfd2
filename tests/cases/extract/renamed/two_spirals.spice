* two_spirals with XL2 on a net that its layout spiral does not carry
.subckt two_spirals A B C D E DN GN SN VSS
XL1 A B VSS inductor2 w=5u s=2.1u d=80u nr_r=2
XL2 C E VSS inductor2 w=5u s=2.1u d=80u nr_r=2
XM DN GN SN VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends
