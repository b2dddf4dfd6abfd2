lna S21 at the centre of each of the eight sub-bands, each at its own codes, and the ripple between them
.param band=3 mode=0
.include codes.inc
.include fixture.inc
.include ../lna.spice

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vport1 rf 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
let gain = vector(8)
let centre = 0
foreach k 0 1 2 3 4 5 6 7
  let const.centre = 1.85e9*(2.8/1.85)^(($k + 0.5)/8)
  alterparam band = $k
  reset
  sp lin 1 $&const.centre $&const.centre
  let const.gain[$k] = db(s_2_1)
  let s21 = db(s_2_1)
  echo s21_band{$k}_db = $&s21
end

setplot const
let gain_ripple_db = vecmax(gain) - vecmin(gain)
echo gain_ripple_db = $&gain_ripple_db
.endc
.end
