lna two-tone transients at -45 and -40 dBm per tone at the centre of sub-band k, for the IM3 slope cross-check
.param band=3 mode=0 pin=-45
.include codes.inc
.include fixture.inc
.include ../lna.spice

* tones on the 10 MHz grid nearest the band centre, as in twotone.sp
.param f1={1e7*floor(1.85e9*pow(2.8/1.85, (band + 0.5)/8)/1e7 + 0.5)}
.param f2={f1 + 1e7}
.param amplitude={sqrt(8*50*1e-3*pow(10, pin/10))}
.csparam f1={f1}
.csparam f2={f2}
.options reltol=1e-4

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vtone1 tone 0 dc 0 sin(0 {amplitude} {f1})
vtone2 source tone dc 0 sin(0 {amplitude} {f2})
rsource source rf 50
rload rfout 0 50

.control
echo "f1_hz = $&f1" > twotone.tones
echo f1_hz = $&f1
echo "f2_hz = $&f2" >> twotone.tones
let record = 0
foreach power -45 -40
  let const.record = const.record + 1
  alterparam pin = $power
  reset
  tran 12.20703125p 139.98779296875n 40n
  linearize v(rfout)
  wrdata twotone_{$&const.record}.txt v(rfout)
  echo "record = twotone_{$&const.record}.txt $power" >> twotone.tones
end
.endc
.end
