lna peak swing of M3's drain current at -40 dBm per tone at the centre of sub-band k, as a share of its bias
.param band=3 mode=0 pin=-40
.include codes.inc
.include fixture.inc
.include ../lna.spice

.param f1={1e7*floor(1.85e9*pow(2.8/1.85, (band + 0.5)/8)/1e7 + 0.5)}
.param f2={f1 + 1e7}
.param amplitude={sqrt(8*50*1e-3*pow(10, pin/10))}

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vtone1 tone 0 dc 0 sin(0 {amplitude} {f1})
vtone2 source tone dc 0 sin(0 {amplitude} {f2})
rsource source rf 50
rload rfout 0 50

* M3's drain current is a device probe, which names M3 as the schematic does
.save @n.xdut.xcore.xm3.nsg13_lv_nmos[ids]

.control
let bias = 0
op
let const.bias = @n.xdut.xcore.xm3.nsg13_lv_nmos[ids]

* one beat period of the two tones after 40 ns of settling
tran 12.20703125p 140n 40n
let drain = @n.xdut.xcore.xm3.nsg13_lv_nmos[ids]
let swing_pct = 100*vecmax(abs(drain - const.bias))/const.bias
echo swing_pct = $&swing_pct
.endc
.end
