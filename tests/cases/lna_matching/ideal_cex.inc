* a 60 fF base and seven 100 fF units from RFIN to LS, bit 0's unit at 101 fF, each bit under an ideal switch
* of 1 mohm on and 1 Tohm off (ngspice's own sw element stays open in an AC analysis, so a B source stands in)
.param bit0_unit=101f
.subckt lna RFIN LS RFOUT IREF CEX0 CEX1 CEX2 CL0 CL1 CL2 BYP1 BYP2 VDD VSS
rgate RFIN VSS 1meg
rreference IREF VSS 1k
cbase RFIN LS 60f
c01 RFIN m0 {bit0_unit}
b0 m0 LS i=v(m0, LS)*(v(CEX0, VSS) > 0.6 ? 1k : 1p)
c11 RFIN m1 100f
c12 RFIN m1 100f
b1 m1 LS i=v(m1, LS)*(v(CEX1, VSS) > 0.6 ? 1k : 1p)
c21 RFIN m2 100f
c22 RFIN m2 100f
c23 RFIN m2 100f
c24 RFIN m2 100f
b2 m2 LS i=v(m2, LS)*(v(CEX2, VSS) > 0.6 ? 1k : 1p)
.ends
