* ub_dc2_1 walk: sixteen single input moves that take every one of the twelve moves of the C-element
* supply, load, edge, period and models from run.py's wrapper

vdd vdd 0 {supply}
vss vss 0 0

* move k starts at k periods: A+ A- B+ B- A+ B+ A- A+ B- B+ B- A- B+ A+ A- B-
va a 0 pwl(0 0
+ {1*period} 0 {1*period+edge} {supply} {2*period} {supply} {2*period+edge} 0
+ {5*period} 0 {5*period+edge} {supply} {7*period} {supply} {7*period+edge} 0
+ {8*period} 0 {8*period+edge} {supply} {12*period} {supply} {12*period+edge} 0
+ {14*period} 0 {14*period+edge} {supply} {15*period} {supply} {15*period+edge} 0)
vb b 0 pwl(0 0
+ {3*period} 0 {3*period+edge} {supply} {4*period} {supply} {4*period+edge} 0
+ {6*period} 0 {6*period+edge} {supply} {9*period} {supply} {9*period+edge} 0
+ {10*period} 0 {10*period+edge} {supply} {11*period} {supply} {11*period+edge} 0
+ {13*period} 0 {13*period+edge} {supply} {16*period} {supply} {16*period+edge} 0)

xcell a b z vdd vss ub_dc2_1
cz z 0 {load}

.csparam stop = {17*period}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 10p
wrdata walk.txt v(a) v(b) v(z) v(xcell.n_foot)
.endc
