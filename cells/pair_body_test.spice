* pmos centroid pair with its source on its n-well, nmos switch pair with its source on the substrate
.subckt pair_body_test DA DB GA GB S DC DD GC GD VSS
XMA DA GA S S sg13_lv_pmos w=16u l=1u ng=8
XMB DB GB S S sg13_lv_pmos w=16u l=1u ng=8
XMC DC GC VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMD DD GD VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
.ends
