lna two-tone transient at the centre of sub-band k, -40 dBm per tone, for the coherent FFT of checks/twotone.tcl
.param band=3 mode=0 pin=-40
.include codes.inc
.include fixture.inc
.include ../lna.spice

* tones on the 10 MHz grid nearest the band centre, so that both tones and their products sit on exact bins
.param f1={1e7*floor(1.85e9*pow(2.8/1.85, (band + 0.5)/8)/1e7 + 0.5)}
.param f2={f1 + 1e7}
.param amplitude={sqrt(8*50*1e-3*pow(10, pin/10))}
.csparam f1={f1}
.csparam f2={f2}
.csparam pin={pin}
.options reltol=1e-4

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vtone1 tone 0 dc 0 sin(0 {amplitude} {f1})
vtone2 source tone dc 0 sin(0 {amplitude} {f2})
rsource source rf 50
rload rfout 0 50

.save v(rfout)

.control
* 100 ns after 40 ns of settling, sampled at 8192 points
tran 12.20703125p 139.98779296875n 40n
linearize v(rfout)
wrdata twotone_1.txt v(rfout)
echo "f1_hz = $&f1" > twotone.tones
echo f1_hz = $&f1
echo "f2_hz = $&f2" >> twotone.tones
echo "record = twotone_1.txt $&pin" >> twotone.tones
.endc
.end
