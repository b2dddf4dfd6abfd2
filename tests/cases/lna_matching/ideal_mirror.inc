* IREF into a diode, and 45.9 times IREF out of LS
.subckt lna RFIN LS RFOUT IREF CEX0 CEX1 CEX2 CL0 CL1 CL2 BYP1 BYP2 VDD VSS
vsense IREF reference 0
dreference reference VSS diode
fout VSS LS vsense 45.9
rgate RFIN VSS 10k
.model diode d
.ends
