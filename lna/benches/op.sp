lna supply current in mode m at the codes of sub-band k
.param band=3 mode=0
.include codes.inc
.include fixture.inc
.include ../lna.spice

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vsource rf 0 0
rload rfout 0 50

.control
op
let idd_ma = -1e3*i(vsupply)
echo idd_ma = $&idd_ma
.endc
.end
