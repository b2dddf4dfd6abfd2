* lonely for the extract step: two spirals in the schematic, one in the layout
.subckt lonely LA LB LC VSS
XL1 LA LB VSS inductor2 w=2u s=2u d=60u nr_r=1
XL2 LB LC VSS inductor2 w=2u s=2u d=60u nr_r=1
.ends
