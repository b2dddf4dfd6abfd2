lna noise figure at the centre of sub-band k from .noise, beside the .sp figure of the same point
.param band=3 mode=0
.include codes.inc
.include fixture.inc
.include ../lna.spice
.csparam centre={1.85e9*pow(2.8/1.85, (band + 0.5)/8)}

xdut rfin ls rfout iref cex0 cex1 cex2 cl0 cl1 cl2 byp1 byp2 vdd vss lna
vport1 rf 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* 50 ohm source and noiseless load for .noise, held open while the ports are in
vsource source 0 dc 0 ac 1
rsource source rf 1e12
rload rfout 0 1e12 noisy=0

* simulation temperature in kelvin
btemperature temperature 0 v=temper + 273.15

.control
let simulated_k = 0
let nf_sp_db = 0
op
let const.simulated_k = v(temperature)

* sp figure referred to 290 K
sp lin 1 $&centre $&centre 1
let f = 10^(real(nf)/10)
let const.nf_sp_db = 10*log10(1 + (f - 1)*const.simulated_k/290)

* ports open, source and load in
alter vport1 z0=1e12
alter vport2 z0=1e12
alter rsource resistance=50
alter rload resistance=50

* input-referred noise less the source's own, over 4k x 290 K x 50 ohm
noise v(rfout) vsource lin 1 $&centre $&centre
let source_power = 4*boltz*const.simulated_k*50
let reference_power = 4*boltz*290*50
let nf_noise_db = 10*log10(1 + (inoise_spectrum^2 - source_power)/reference_power)
let nf_agreement_db = abs(nf_noise_db - const.nf_sp_db)

echo nf_noise_db = $&nf_noise_db
echo nf_sp_db = $&const.nf_sp_db
echo nf_agreement_db = $&nf_agreement_db
.endc
.end
