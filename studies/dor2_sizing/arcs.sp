* ub_dor2_1 arcs, a second measurement of the walk's eight switching moves: one copy each, .meas on a 5 ps step
* supply, load, edge and models from run.py's wrapper
* Each copy reaches its side state by 6 ns and takes its arc at 8 ns.

.csparam half = {supply/2}

vdd vdd 0 {supply}
vss vss 0 0
vlow low 0 0

* evaluation from A = B = 0: A rises, B rises
ven_ar en_ar 0 pwl(0 0 1n 0 {1n+edge} {supply})
va_ar a_ar 0 pwl(0 0 8n 0 {8n+edge} {supply})
ven_br en_br 0 pwl(0 0 1n 0 {1n+edge} {supply})
vb_br b_br 0 pwl(0 0 8n 0 {8n+edge} {supply})
* an input rose in precharge and left Z low, then EN rises
ven_era en_era 0 pwl(0 0 8n 0 {8n+edge} {supply})
va_era a_era 0 pwl(0 0 2n 0 {2n+edge} {supply})
ven_erb en_erb 0 pwl(0 0 8n 0 {8n+edge} {supply})
vb_erb b_erb 0 pwl(0 0 2n 0 {2n+edge} {supply})
ven_erab en_erab 0 pwl(0 0 8n 0 {8n+edge} {supply})
va_erab a_erab 0 pwl(0 0 2n 0 {2n+edge} {supply})
vb_erab b_erab 0 pwl(0 0 3n 0 {3n+edge} {supply})
* set in evaluation, held through precharge, then the input falls
ven_af en_af 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} {4n+edge} 0)
va_af a_af 0 pwl(0 0 2n 0 {2n+edge} {supply} 8n {supply} {8n+edge} 0)
ven_bf en_bf 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} {4n+edge} 0)
vb_bf b_bf 0 pwl(0 0 2n 0 {2n+edge} {supply} 8n {supply} {8n+edge} 0)
* the stalled token, then EN falls
ven_ef en_ef 0 pwl(0 0 1n 0 {1n+edge} {supply} 8n {supply} {8n+edge} 0)
va_ef a_ef 0 pwl(0 0 2n 0 {2n+edge} {supply} 4n {supply} {4n+edge} 0)

x_ar a_ar low en_ar z_ar vdd vss ub_dor2_1
x_br low b_br en_br z_br vdd vss ub_dor2_1
x_era a_era low en_era z_era vdd vss ub_dor2_1
x_erb low b_erb en_erb z_erb vdd vss ub_dor2_1
x_erab a_erab b_erab en_erab z_erab vdd vss ub_dor2_1
x_af a_af low en_af z_af vdd vss ub_dor2_1
x_bf low b_bf en_bf z_bf vdd vss ub_dor2_1
x_ef a_ef low en_ef z_ef vdd vss ub_dor2_1
cz_ar z_ar 0 {load}
cz_br z_br 0 {load}
cz_era z_era 0 {load}
cz_erb z_erb 0 {load}
cz_erab z_erab 0 {load}
cz_af z_af 0 {load}
cz_bf z_bf 0 {load}
cz_ef z_ef 0 {load}

.control
tran 1p 12n 0 5p
meas tran a_rise trig v(a_ar) val=$&half rise=1 targ v(z_ar) val=$&half rise=1
meas tran b_rise trig v(b_br) val=$&half rise=1 targ v(z_br) val=$&half rise=1
meas tran en_rise_a trig v(en_era) val=$&half rise=1 targ v(z_era) val=$&half rise=1
meas tran en_rise_b trig v(en_erb) val=$&half rise=1 targ v(z_erb) val=$&half rise=1
meas tran en_rise_ab trig v(en_erab) val=$&half rise=1 targ v(z_erab) val=$&half rise=1
meas tran a_fall trig v(a_af) val=$&half fall=1 targ v(z_af) val=$&half fall=1
meas tran b_fall trig v(b_bf) val=$&half fall=1 targ v(z_bf) val=$&half fall=1
meas tran en_fall trig v(en_ef) val=$&half fall=1 targ v(z_ef) val=$&half fall=1
let a_rise_ps = a_rise*1e12
let b_rise_ps = b_rise*1e12
let en_rise_a_ps = en_rise_a*1e12
let en_rise_b_ps = en_rise_b*1e12
let en_rise_ab_ps = en_rise_ab*1e12
let a_fall_ps = a_fall*1e12
let b_fall_ps = b_fall*1e12
let en_fall_ps = en_fall*1e12
echo "arcs.a_rise_ps = $&a_rise_ps"
echo "arcs.b_rise_ps = $&b_rise_ps"
echo "arcs.en_rise_a_ps = $&en_rise_a_ps"
echo "arcs.en_rise_b_ps = $&en_rise_b_ps"
echo "arcs.en_rise_ab_ps = $&en_rise_ab_ps"
echo "arcs.a_fall_ps = $&a_fall_ps"
echo "arcs.b_fall_ps = $&b_fall_ps"
echo "arcs.en_fall_ps = $&en_fall_ps"
.endc
