* unlabelled for the extract step
.subckt unlabelled LA LB VSS
XL1 LA LB VSS inductor2 w=2u s=2u d=60u nr_r=1
.ends
