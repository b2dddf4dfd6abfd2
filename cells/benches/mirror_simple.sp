simple mirror output current against its drawn ratio
.param iref=10u
.param ratio=4
.csparam ratio={ratio}
.include ../mirror_simple_test.spice

vsupply vdd 0 {vdd}
xdut out ref vdd mirror_simple_test
vin ref sink 0
iref sink 0 {iref}

* the output is held at the reference voltage, so both devices see the same drain voltage
eout hold 0 ref 0 1
vout out hold 0

* one unit alone at the reference current and diode connected like the reference, for id/gm
.param unit_w=8u unit_l=4u
.csparam step={1.01*iref}
irep rep 0 {iref}
xrep rep rep vdd vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=2

.control
op
let ratio_error_pct = 100*(i(vout)/(ratio*i(vin)) - 1)
print ratio_error_pct
let ref_v = v(ref)
print ref_v
let unit_v = v(rep)
alter irep dc = $&step
op
let id_gm_mv = 1e3*(op1.unit_v-v(rep))/0.01
print id_gm_mv
.endc
.end
