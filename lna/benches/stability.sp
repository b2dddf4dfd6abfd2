lna Edwards-Sinsky mu from 0.1 to 10 GHz in mode m at the codes of sub-band k
.param band=3 mode=0
.include codes.inc
.include fixture.inc
.include ../lna.spice

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vport1 rf 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
sp dec 40 1e8 1e10
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - abs(s_1_1)^2)/(abs(s_2_2 - delta*conj(s_1_1)) + abs(s_1_2*s_2_1))
let mu_min = vecmin(real(mu))
echo mu_min = $&mu_min
.endc
.end
