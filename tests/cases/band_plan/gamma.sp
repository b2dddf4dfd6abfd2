lna reflection magnitude at the low edge, the centre and the high edge of sub-band k in normal mode
.param band=3 mode=0
.include ../../../lna/benches/codes.inc
.include ../../../lna/benches/fixture.inc
.include ../../../lna/lna.spice
.csparam flo={1.85e9*pow(2.8/1.85, band/8)}
.csparam fmid={1.85e9*pow(2.8/1.85, (band + 0.5)/8)}
.csparam fhi={1.85e9*pow(2.8/1.85, (band + 1)/8)}
.csparam lg_used={lg}
.csparam cex_used={cex_code}

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vport1 rf 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let lg_nh = 1e9*lg_used
let cex_code = cex_used
echo lg_nh = $&lg_nh
echo cex_code = $&cex_code
sp lin 1 $&flo $&flo 1
let gamma_low = abs(s_1_1)
echo gamma_low = $&gamma_low
sp lin 1 $&fmid $&fmid 1
let gamma_centre = abs(s_1_1)
echo gamma_centre = $&gamma_centre
sp lin 1 $&fhi $&fhi 1
let gamma_high = abs(s_1_1)
echo gamma_high = $&gamma_high
.endc
.end
