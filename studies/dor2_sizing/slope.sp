* ub_dor2_1 slope: EN falls and rises again while A stays high and Z must hold at 1 (review row L1b)
* supply, edge and models from run.py's wrapper
* Each copy is set in evaluation with 290 ps edges (EN rises at 1 ns, A at 2 ns). EN then falls at 4 ns
* and rises at 9 ns with the copy's own ramp: 31 ps and 290 ps are the characteriser's 18.6 ps and
* 174 ps slews, and 2.5 ns is the slope bench's edge. Copies are named after Z's load and EN's ramp.

vdd vdd 0 {supply}
vss vss 0 0
vlow low 0 0
va a 0 pwl(0 0 2n 0 {2n+edge} {supply})

ven_load1_ramp31 en_load1_ramp31 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} 4.031n 0 9n 0 9.031n {supply})
ven_load1_ramp290 en_load1_ramp290 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} 4.29n 0 9n 0 9.29n {supply})
ven_load1_ramp2500 en_load1_ramp2500 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} 6.5n 0 9n 0 11.5n {supply})
ven_load39_ramp31 en_load39_ramp31 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} 4.031n 0 9n 0 9.031n {supply})
ven_load39_ramp290 en_load39_ramp290 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} 4.29n 0 9n 0 9.29n {supply})
ven_load39_ramp2500 en_load39_ramp2500 0 pwl(0 0 1n 0 {1n+edge} {supply} 4n {supply} 6.5n 0 9n 0 11.5n {supply})

x_load1_ramp31 a low en_load1_ramp31 z_load1_ramp31 vdd vss ub_dor2_1
x_load1_ramp290 a low en_load1_ramp290 z_load1_ramp290 vdd vss ub_dor2_1
x_load1_ramp2500 a low en_load1_ramp2500 z_load1_ramp2500 vdd vss ub_dor2_1
x_load39_ramp31 a low en_load39_ramp31 z_load39_ramp31 vdd vss ub_dor2_1
x_load39_ramp290 a low en_load39_ramp290 z_load39_ramp290 vdd vss ub_dor2_1
x_load39_ramp2500 a low en_load39_ramp2500 z_load39_ramp2500 vdd vss ub_dor2_1
cz_load1_ramp31 z_load1_ramp31 0 1f
cz_load1_ramp290 z_load1_ramp290 0 1f
cz_load1_ramp2500 z_load1_ramp2500 0 1f
cz_load39_ramp31 z_load39_ramp31 0 39f
cz_load39_ramp290 z_load39_ramp290 0 39f
cz_load39_ramp2500 z_load39_ramp2500 0 39f

.control
tran 1p 14n 0 10p
meas tran before_load1_ramp31 find v(z_load1_ramp31) at=3.9n
meas tran fall_low_load1_ramp31 min v(z_load1_ramp31) from=4n to=9n
meas tran rise_low_load1_ramp31 min v(z_load1_ramp31) from=9n to=14n
meas tran end_load1_ramp31 find v(z_load1_ramp31) at=14n
meas tran before_load1_ramp290 find v(z_load1_ramp290) at=3.9n
meas tran fall_low_load1_ramp290 min v(z_load1_ramp290) from=4n to=9n
meas tran rise_low_load1_ramp290 min v(z_load1_ramp290) from=9n to=14n
meas tran end_load1_ramp290 find v(z_load1_ramp290) at=14n
meas tran before_load1_ramp2500 find v(z_load1_ramp2500) at=3.9n
meas tran fall_low_load1_ramp2500 min v(z_load1_ramp2500) from=4n to=9n
meas tran rise_low_load1_ramp2500 min v(z_load1_ramp2500) from=9n to=14n
meas tran end_load1_ramp2500 find v(z_load1_ramp2500) at=14n
meas tran before_load39_ramp31 find v(z_load39_ramp31) at=3.9n
meas tran fall_low_load39_ramp31 min v(z_load39_ramp31) from=4n to=9n
meas tran rise_low_load39_ramp31 min v(z_load39_ramp31) from=9n to=14n
meas tran end_load39_ramp31 find v(z_load39_ramp31) at=14n
meas tran before_load39_ramp290 find v(z_load39_ramp290) at=3.9n
meas tran fall_low_load39_ramp290 min v(z_load39_ramp290) from=4n to=9n
meas tran rise_low_load39_ramp290 min v(z_load39_ramp290) from=9n to=14n
meas tran end_load39_ramp290 find v(z_load39_ramp290) at=14n
meas tran before_load39_ramp2500 find v(z_load39_ramp2500) at=3.9n
meas tran fall_low_load39_ramp2500 min v(z_load39_ramp2500) from=4n to=9n
meas tran rise_low_load39_ramp2500 min v(z_load39_ramp2500) from=9n to=14n
meas tran end_load39_ramp2500 find v(z_load39_ramp2500) at=14n
echo "slope.load1_ramp31.before_v = $&before_load1_ramp31"
echo "slope.load1_ramp31.fall_low_v = $&fall_low_load1_ramp31"
echo "slope.load1_ramp31.rise_low_v = $&rise_low_load1_ramp31"
echo "slope.load1_ramp31.end_v = $&end_load1_ramp31"
echo "slope.load1_ramp290.before_v = $&before_load1_ramp290"
echo "slope.load1_ramp290.fall_low_v = $&fall_low_load1_ramp290"
echo "slope.load1_ramp290.rise_low_v = $&rise_low_load1_ramp290"
echo "slope.load1_ramp290.end_v = $&end_load1_ramp290"
echo "slope.load1_ramp2500.before_v = $&before_load1_ramp2500"
echo "slope.load1_ramp2500.fall_low_v = $&fall_low_load1_ramp2500"
echo "slope.load1_ramp2500.rise_low_v = $&rise_low_load1_ramp2500"
echo "slope.load1_ramp2500.end_v = $&end_load1_ramp2500"
echo "slope.load39_ramp31.before_v = $&before_load39_ramp31"
echo "slope.load39_ramp31.fall_low_v = $&fall_low_load39_ramp31"
echo "slope.load39_ramp31.rise_low_v = $&rise_low_load39_ramp31"
echo "slope.load39_ramp31.end_v = $&end_load39_ramp31"
echo "slope.load39_ramp290.before_v = $&before_load39_ramp290"
echo "slope.load39_ramp290.fall_low_v = $&fall_low_load39_ramp290"
echo "slope.load39_ramp290.rise_low_v = $&rise_low_load39_ramp290"
echo "slope.load39_ramp290.end_v = $&end_load39_ramp290"
echo "slope.load39_ramp2500.before_v = $&before_load39_ramp2500"
echo "slope.load39_ramp2500.fall_low_v = $&fall_low_load39_ramp2500"
echo "slope.load39_ramp2500.rise_low_v = $&rise_low_load39_ramp2500"
echo "slope.load39_ramp2500.end_v = $&end_load39_ramp2500"
.endc
