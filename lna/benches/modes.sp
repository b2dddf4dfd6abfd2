lna S21 at the centre of sub-band k in normal, bypass-I and bypass-II modes, the steps between them and S11 when bypassed
.param band=3 mode=0
.include codes.inc
.include fixture.inc
.include ../lna.spice
.csparam centre={1.85e9*pow(2.8/1.85, (band + 0.5)/8)}

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vport1 rf 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
let gain = vector(3)
let match = vector(3)
foreach step 0 1 2
  alterparam mode = $step
  reset
  sp lin 1 $&centre $&centre
  let const.gain[$step] = db(s_2_1)
  let const.match[$step] = db(s_1_1)
end

setplot const
let s21_normal_db = gain[0]
let s21_bypass1_db = gain[1]
let s21_bypass2_db = gain[2]
let bypass1_step_db = gain[0] - gain[1]
let bypass2_step_db = gain[0] - gain[2]
let gain_step_db = bypass2_step_db
let bypass1_margin_db = min(bypass1_step_db, gain[1] - gain[2])
let s11_bypass_db = max(match[1], match[2])
echo s21_normal_db = $&s21_normal_db
echo s21_bypass1_db = $&s21_bypass1_db
echo s21_bypass2_db = $&s21_bypass2_db
echo bypass1_step_db = $&bypass1_step_db
echo bypass2_step_db = $&bypass2_step_db
echo gain_step_db = $&gain_step_db
echo bypass1_margin_db = $&bypass1_margin_db
echo s11_bypass_db = $&s11_bypass_db
.endc
.end
