* the ideal array with every unit wired straight to LS, so no code moves it
.subckt lna RFIN LS RFOUT IREF CEX0 CEX1 CEX2 CL0 CL1 CL2 BYP1 BYP2 VDD VSS
rgate RFIN VSS 1meg
rreference IREF VSS 1k
cbase RFIN LS 60f
c01 RFIN LS 101f
c11 RFIN LS 100f
c12 RFIN LS 100f
c21 RFIN LS 100f
c22 RFIN LS 100f
c23 RFIN LS 100f
c24 RFIN LS 100f
.ends
