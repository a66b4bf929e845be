* pchb bench: a ring of three one-bit dual-rail PCHB stages on ub_dor2_1, one token circulating

* signoff drops the kit's netlist and supplies the kit cells as extracted by Magic,
* like our cells. A plain ngspice run takes the kit's schematic netlists from it.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Stage i takes the rail pair in_i (t, f) and drives the pair out_i, one ub_dor2_1 a rail.
* With the cell's function Z' = EN (Z + A + B) + !EN Z (A + B) and B tied low, each rail is
*   out_i.t' = en_i (out_i.t + in_i.t) + !en_i out_i.t in_i.t          (f alike)
* so it rises in evaluation once its input rail is high and falls in precharge once that is low.
* The handshake is the usual PCHB one, with kit nor2 gates for completion and our C-elements:
*   ack_i = C(nor(in_i.t, in_i.f), nor(out_i.t, out_i.f))      ub_c2_1, stage i's L.e
*   en_i  = C(ack_i, ack_i+1)                                   ub_dc2_1, EN of both cells
* ack_i is !C(input valid, output valid). It falls once the stage holds a valid input and a
* valid output, and rises once both are neutral. en_i evaluates once this stage is empty and
* the next one has taken the last token, and precharges once this stage is full and the next
* one has acknowledged it.

* B is tied low rather than given the rail a second time, except on stage 0's t cell, where RESET
* sets the token (see the reset below). A second copy of the rail would double the load
* on the previous stage and change nothing in the function, and a low B leaves the clear stack's
* B device on, so the cell acts as a precharged buffer.

* The link from stage 1 to stage 2 crosses the rails, a dual-rail inverter. The token's value
* flips on every lap, so every rail of every stage carries the token on alternate laps.

* The window runs from the reset's release and is fixed in simulated time. On the extracted
* netlists a lap took 7.1 ns at ss_1p08V_125C and 9.3 ns at ss_1p08V_m40C, so the window holds
* 17 and 13 cycles there, against the row's 10.
.param release = 1n
.param edge = 100p
.param window = 120n
.param stop = {release+window}

.csparam full = {vdd}
.csparam release = {release}
.csparam stop = {stop}

vdd vdd 0 {vdd}
vreset reset 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vreset_b reset_b 0 pwl(0 0 {release} 0 {release+edge} {vdd})

* stage 0: takes stage 2's rails and holds the token on t after reset
xdor_0_t out2_t reset en0_t out0_t vdd 0 ub_dor2_1
xdor_0_f out2_f 0 en0_f out0_f vdd 0 ub_dor2_1
xin_neutral_0 in_neutral0 out2_t out2_f vdd 0 sg13g2_nor2_1
xout_neutral_0 out_neutral0 out0_t out0_f vdd 0 sg13g2_nor2_1
xack_0 in_neutral0_r out_neutral0 ack0 vdd 0 ub_c2_1
xenable_0 ack0_r ack1 en0 vdd 0 ub_dc2_1

* stage 1: takes stage 0's rails; its cycles are counted
xdor_1_t in1_t 0 en1_r out1_t vdd 0 ub_dor2_1
xdor_1_f out0_f 0 en1_r out1_f vdd 0 ub_dor2_1
xin_neutral_1 in_neutral1 in1_t out0_f vdd 0 sg13g2_nor2_1
xout_neutral_1 out_neutral1 out1_t out1_f vdd 0 sg13g2_nor2_1
xack_1 in_neutral1 out_neutral1 ack1 vdd 0 ub_c2_1
xenable_1 ack1 ack2 en1 vdd 0 ub_dc2_1

* stage 2: takes stage 1's rails crossed
xdor_2_t out1_f 0 en2 out2_t vdd 0 ub_dor2_1
xdor_2_f out1_t 0 en2 out2_f vdd 0 ub_dor2_1
xin_neutral_2 in_neutral2 out1_f out1_t vdd 0 sg13g2_nor2_1
xout_neutral_2 out_neutral2 out2_t out2_f vdd 0 sg13g2_nor2_1
xack_2 in_neutral2 out_neutral2 ack2 vdd 0 ub_c2_1
xenable_2 ack2_r ack0 en2 vdd 0 ub_dc2_1

* Reset. Every state-holding net must leave the first operating point at one level, or the
* ring would start differently from corner to corner. ub_dor2_1 sets Z only in evaluation
* with an input high, and clears it only in precharge with both inputs low. So while RESET is
* high, stage 0's t cell evaluates with RESET on its B and its f cell precharges (xen0_t,
* xen0_f), the token's link into stage 1 is held low (xin1_t), and stage 1 precharges
* (xen1_gate). ack_0 is cleared (xempty0_gate), en_0 sees ack_0 high (xack0_gate) and en_2
* sees ack_2 low (xack2_gate). Stage 0 then holds the token as a stage that has just
* evaluated, and stage 2 is precharged and waits for stage 0 to empty. After RESET falls
* every gate passes its input, and the gates on the enables stay in the ring's path.
xen0_t en0_t en0 reset vdd 0 sg13g2_or2_1
xen0_f en0_f en0 reset_b vdd 0 sg13g2_and2_1
xin1_t in1_t out0_t reset_b vdd 0 sg13g2_and2_1
xen1_gate en1_r en1 reset_b vdd 0 sg13g2_and2_1
xempty0_gate in_neutral0_r in_neutral0 reset_b vdd 0 sg13g2_and2_1
xack0_gate ack0_r ack0 reset vdd 0 sg13g2_or2_1
xack2_gate ack2_r ack2 reset_b vdd 0 sg13g2_and2_1

.control
* A 50 ps step made the lap 2 percent longer than a 5 ps step at tt (4.42 ns against 4.33 ns),
* for a sixth of its CPU.
tran 50p $&stop

* ubod.benches.pchb reads pchb_ring.txt and the waveform file that it names
set wr_singlescale
set wr_vecnames
set numdgt = 10
wrdata pchb_waves.txt v(reset) v(out0_t) v(out0_f) v(out1_t) v(out1_f) v(out2_t) v(out2_f)
echo "vdd $&full" > pchb_ring.txt
echo "release $&release" >> pchb_ring.txt
echo "stop $&stop" >> pchb_ring.txt
echo "waves pchb_waves.txt" >> pchb_ring.txt
.endc

.end
