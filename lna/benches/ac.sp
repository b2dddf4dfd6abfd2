lna gain at the centre of sub-band k from .ac between 50 ohm source and load, beside the .sp S21 of the same point
.param band=3 mode=0
.include codes.inc
.include fixture.inc
.include ../lna.spice
.csparam centre={1.85e9*pow(2.8/1.85, (band + 0.5)/8)}

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vport1 rf 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* 50 ohm source and load for .ac, held open while the ports are in
vsource source 0 dc 0 ac 1
rsource source rf 1e12
rload rfout 0 1e12

.control
let s21_sp_db = 0

* sp figure
sp lin 1 $&centre $&centre
let const.s21_sp_db = db(s_2_1)

* ports open, source and load in
alter vport1 z0=1e12
alter vport2 z0=1e12
alter rsource resistance=50
alter rload resistance=50

* a matched load takes half the source voltage
ac lin 1 $&centre $&centre
let s21_ac_db = db(2*v(rfout)/v(source))
let s21_agreement_db = abs(s21_ac_db - const.s21_sp_db)

echo s21_ac_db = $&s21_ac_db
echo s21_sp_db = $&const.s21_sp_db
echo s21_agreement_db = $&s21_agreement_db
.endc
.end
