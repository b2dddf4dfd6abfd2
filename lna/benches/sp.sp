lna sub-band k in normal mode, S-parameters and noise at eleven points across the band
.param band=3 mode=0
.include codes.inc
.include fixture.inc
.include ../lna.spice
.csparam flo={1.85e9*pow(2.8/1.85, band/8)}
.csparam fhi={1.85e9*pow(2.8/1.85, (band + 1)/8)}

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vport1 rf 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* ngspice refers NF to a source at the simulation temperature, so the figures are moved to 290 K
btemperature temperature 0 v=temper + 273.15

.control
let simulated_k = 0
op
let const.simulated_k = v(temperature)
sp lin 11 $&flo $&fhi 1
let f = 10^(real(nf)/10)
let fmin = 10^(real(nfmin)/10)
let nf290 = 10*log10(1 + (f - 1)*const.simulated_k/290)
let nfmin290 = 10*log10(1 + (fmin - 1)*const.simulated_k/290)
let s11_db = vecmax(db(s_1_1))
let s21_db = vecmin(db(s_2_1))
let nf_db = vecmax(nf290)
let nfmin_db = vecmax(nfmin290)
let nf_excess_db = vecmax(nf290 - nfmin290)
let s22_db = vecmax(db(s_2_2))
echo s11_db = $&s11_db
echo s21_db = $&s21_db
echo nf_db = $&nf_db
echo nfmin_db = $&nfmin_db
echo nf_excess_db = $&nf_excess_db
echo s22_db = $&s22_db
.endc
.end
