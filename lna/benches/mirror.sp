lna bias mirror, M1 current at the LS pin against 45 times IREF
.param band=3 mode=0
.include codes.inc
.include fixture.inc
.include ../lna.spice

xdut rfin lsdut rfout irefdut cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vsource rf 0 0
rload rfout 0 50

* pin currents, in series with the fixture's Ls and its reference source
vls lsdut ls 0
viref iref irefdut 0

.control
op
let ratio_error_pct = 100*(i(vls)/(45*i(viref)) - 1)
echo ratio_error_pct = $&ratio_error_pct
.endc
.end
