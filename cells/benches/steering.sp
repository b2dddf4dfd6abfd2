steering array load share against its drawn share in two modes
.param itotal=600u
.param vcas=0.8
.param units=6
.param fixed=2
.csparam units={units}
.csparam fixed={fixed}
.include ../steering_array_test.spice

* the shared source is fed from a sink, as the input device feeds the cascode; load and dump sit at vdd alike
vsupply vdd 0 {vdd}
vload vdd l 0
vdump vdd d 0
isink s 0 {itotal}
vgla gla 0 {vcas}
vgda gda 0 0
vglb glb 0 {vcas}
vgdb gdb 0 0
xdut d gda gdb gla glb l s 0 steering_array_test

* one unit at the source voltage of the array, for id/gm
.param unit_w=4u unit_l=0.13u
.csparam vcas={vcas}
.csparam step={vcas+1m}
erep rs 0 s 0 1
vgrep grep 0 {vcas}
vrep vdd rd 0
xrep rd grep rs 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=2

.control
op
let load_share_all_error_pct = 100*(i(vload)/(i(vload)+i(vdump)) - 1)
print load_share_all_error_pct
let unit_i = i(vrep)
alter vgrep dc = $&step
op
let id_gm_mv = 1e3*op1.unit_i*1m/(i(vrep)-op1.unit_i)
print id_gm_mv
alter vgrep dc = $&vcas
alter vglb dc = 0
alter vgdb dc = $&vcas
op
let load_share_fixed_error_pct = 100*(i(vload)/(i(vload)+i(vdump))/(fixed/units) - 1)
print load_share_fixed_error_pct
let source_v = v(s)
print source_v
.endc
.end
