* ub_dc2_1 arcs, a second measurement of the walk's four delays: one copy per arc, .meas on a 1 ps step
* supply, load, edge and models from run.py's wrapper
* Each copy reaches its side state by 4 ns and takes its arc at 8 ns.

.csparam half = {supply/2}

vdd vdd 0 {supply}
vss vss 0 0

* A rises with B high, and B rises with A high
va_ar a_ar 0 pwl(0 0 8n 0 {8n+edge} {supply})
vb_ar b_ar 0 pwl(0 0 2n 0 {2n+edge} {supply})
va_br a_br 0 pwl(0 0 2n 0 {2n+edge} {supply})
vb_br b_br 0 pwl(0 0 8n 0 {8n+edge} {supply})
* A falls from Z = 1 with B low, and B falls with A low
va_af a_af 0 pwl(0 0 1n 0 {1n+edge} {supply} 8n {supply} {8n+edge} 0)
vb_af b_af 0 pwl(0 0 2n 0 {2n+edge} {supply} 4n {supply} {4n+edge} 0)
va_bf a_bf 0 pwl(0 0 2n 0 {2n+edge} {supply} 4n {supply} {4n+edge} 0)
vb_bf b_bf 0 pwl(0 0 1n 0 {1n+edge} {supply} 8n {supply} {8n+edge} 0)

x_ar a_ar b_ar z_ar vdd vss ub_dc2_1
x_br a_br b_br z_br vdd vss ub_dc2_1
x_af a_af b_af z_af vdd vss ub_dc2_1
x_bf a_bf b_bf z_bf vdd vss ub_dc2_1
cz_ar z_ar 0 {load}
cz_br z_br 0 {load}
cz_af z_af 0 {load}
cz_bf z_bf 0 {load}

.control
tran 0.1p 12n 0 1p
meas tran a_rise trig v(a_ar) val=$&half rise=1 targ v(z_ar) val=$&half rise=1
meas tran b_rise trig v(b_br) val=$&half rise=1 targ v(z_br) val=$&half rise=1
meas tran a_fall trig v(a_af) val=$&half fall=1 targ v(z_af) val=$&half fall=1
meas tran b_fall trig v(b_bf) val=$&half fall=1 targ v(z_bf) val=$&half fall=1
let a_rise_ps = a_rise*1e12
let b_rise_ps = b_rise*1e12
let a_fall_ps = a_fall*1e12
let b_fall_ps = b_fall*1e12
echo "arcs.a_rise_ps = $&a_rise_ps"
echo "arcs.b_rise_ps = $&b_rise_ps"
echo "arcs.a_fall_ps = $&a_fall_ps"
echo "arcs.b_fall_ps = $&b_fall_ps"
.endc
