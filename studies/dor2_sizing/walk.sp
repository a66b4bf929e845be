* ub_dor2_1 walk: 47 single input moves that take every one of the 36 moves of the twelve stable states
* supply, load, edge, period and models from run.py's wrapper

vdd vdd 0 {supply}
vss vss 0 0

* move k starts at k periods. The first four moves set Z straight after a clear, stall it and clear it
* again, which leaves N_CLEAR charged and gives the slowest EN fall.
* EN A A EN B EN EN A EN B EN A A B B EN B EN B B A EN B A
* EN EN A B A A EN B B A A B EN EN A A EN B EN B A B EN
ven en 0 pwl(0 0
+ {1*period} 0 {1*period+edge} {supply} {4*period} {supply} {4*period+edge} 0
+ {6*period} 0 {6*period+edge} {supply} {7*period} {supply} {7*period+edge} 0
+ {9*period} 0 {9*period+edge} {supply} {11*period} {supply} {11*period+edge} 0
+ {16*period} 0 {16*period+edge} {supply} {18*period} {supply} {18*period+edge} 0
+ {22*period} 0 {22*period+edge} {supply} {25*period} {supply} {25*period+edge} 0
+ {26*period} 0 {26*period+edge} {supply} {31*period} {supply} {31*period+edge} 0
+ {37*period} 0 {37*period+edge} {supply} {38*period} {supply} {38*period+edge} 0
+ {41*period} 0 {41*period+edge} {supply} {43*period} {supply} {43*period+edge} 0
+ {47*period} 0 {47*period+edge} {supply})
va a 0 pwl(0 0
+ {2*period} 0 {2*period+edge} {supply} {3*period} {supply} {3*period+edge} 0
+ {8*period} 0 {8*period+edge} {supply} {12*period} {supply} {12*period+edge} 0
+ {13*period} 0 {13*period+edge} {supply} {21*period} {supply} {21*period+edge} 0
+ {24*period} 0 {24*period+edge} {supply} {27*period} {supply} {27*period+edge} 0
+ {29*period} 0 {29*period+edge} {supply} {30*period} {supply} {30*period+edge} 0
+ {34*period} 0 {34*period+edge} {supply} {35*period} {supply} {35*period+edge} 0
+ {39*period} 0 {39*period+edge} {supply} {40*period} {supply} {40*period+edge} 0
+ {45*period} 0 {45*period+edge} {supply})
vb b 0 pwl(0 0
+ {5*period} 0 {5*period+edge} {supply} {10*period} {supply} {10*period+edge} 0
+ {14*period} 0 {14*period+edge} {supply} {15*period} {supply} {15*period+edge} 0
+ {17*period} 0 {17*period+edge} {supply} {19*period} {supply} {19*period+edge} 0
+ {20*period} 0 {20*period+edge} {supply} {23*period} {supply} {23*period+edge} 0
+ {28*period} 0 {28*period+edge} {supply} {32*period} {supply} {32*period+edge} 0
+ {33*period} 0 {33*period+edge} {supply} {36*period} {supply} {36*period+edge} 0
+ {42*period} 0 {42*period+edge} {supply} {44*period} {supply} {44*period+edge} 0
+ {46*period} 0 {46*period+edge} {supply})

xcell a b en z vdd vss ub_dor2_1
cz z 0 {load}

.csparam stop = {48*period}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 20p
wrdata walk.txt v(en) v(a) v(b) v(z)
.endc
