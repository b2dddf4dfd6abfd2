* off-chip parts, supply, reference and code inputs around xdut

* lg with Q = 40 at 2.3 GHz, bond-wire ls, dc block and pads
.param rlg={2*3.141592653589793*2.3e9*lg/40}
cdc rf rfa 22p
rdc rfa rfb 0.2
lg rfb rfc {lg}
rlg rfc rfin {rlg}
cpadin rfin 0 80f
cpadls ls 0 80f
ls ls lsb 1n
rls lsb 0 0.2
cpadout rfout 0 80f

* supply, reference current and digital inputs
vsupply vdd 0 {vdd}
vbody vss 0 0
vreference vref 0 {vdd}
iref vref iref 100u
.param byp1={mode >= 1 ? 1 : 0} byp2={mode >= 2 ? 1 : 0}
vcex0 cex0 0 {vdd*(cex_code - 2*floor(cex_code/2))}
vcex1 cex1 0 {vdd*(floor(cex_code/2) - 2*floor(cex_code/4))}
vcex2 cex2 0 {vdd*floor(cex_code/4)}
vcl0 cl0 0 {vdd*(cl_code - 2*floor(cl_code/2))}
vcl1 cl1 0 {vdd*(floor(cl_code/2) - 2*floor(cl_code/4))}
vcl2 cl2 0 {vdd*floor(cl_code/4)}
vbyp1 byp1 0 {vdd*byp1}
vbyp2 byp2 0 {vdd*byp2}
