lna Cex unit against the mean unit of its array, from the RFIN to LS capacitance at 2.3 GHz
.param band=3 mode=0
.include codes.inc
.include fixture.inc
.include ../lna.spice

xdut rfin lsdut rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vsource rf 0 dc 0 ac 1
rload rfout 0 50

* LS held at ground, its source reads the branch current
vls lsdut 0 0

.control
let c0 = 0
let c1 = 0
let c7 = 0

* each reset restores the fixture's 100 uA, so IREF is switched off again after it and the stage carries no current
alterparam cex_code = 0
reset
alter iref dc = 0
ac lin 1 2.3g 2.3g
let const.c0 = imag(i(vls)/v(rfin))/(2*pi*frequency)

alterparam cex_code = 1
reset
alter iref dc = 0
ac lin 1 2.3g 2.3g
let const.c1 = imag(i(vls)/v(rfin))/(2*pi*frequency)

alterparam cex_code = 7
reset
alter iref dc = 0
ac lin 1 2.3g 2.3g
let const.c7 = imag(i(vls)/v(rfin))/(2*pi*frequency)

* bit 0 holds one unit and the whole array seven
let unit_ff = 1e15*(const.c1 - const.c0)
let mean_unit_ff = 1e15*(const.c7 - const.c0)/7
let unit_mismatch_pct = 100*(unit_ff/mean_unit_ff - 1)
echo unit_ff = $&unit_ff
echo mean_unit_ff = $&mean_unit_ff
echo unit_mismatch_pct = $&unit_mismatch_pct
.endc
.end
