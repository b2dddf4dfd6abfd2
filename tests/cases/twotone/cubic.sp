memoryless cubic y = a1 x + a3 x^3 behind a matched 50 ohm input, two tones at -40 dBm each
.param a1=10 a3=-200 pin=-40
.param f1=2.21e9
.param f2={f1 + 1e7}
.param amplitude={sqrt(8*50*1e-3*pow(10, pin/10))}
.csparam f1={f1}
.csparam f2={f2}
.csparam pin={pin}
.options reltol=1e-4

rinput rf 0 50
bcubic rfout 0 v={a1*v(rf) + a3*v(rf)*v(rf)*v(rf)}

* the source EMF is twice the tone across the matched input
vtone1 tone 0 dc 0 sin(0 {amplitude} {f1})
vtone2 source tone dc 0 sin(0 {amplitude} {f2})
rsource source rf 50
rload rfout 0 50

.control
tran 12.20703125p 139.98779296875n 40n
linearize v(rfout)
wrdata twotone_1.txt v(rfout)
echo "f1_hz = $&f1" > twotone.tones
echo "f2_hz = $&f2" >> twotone.tones
echo "record = twotone_1.txt $&pin" >> twotone.tones
.endc
.end
