* retention bench: each kept or floating state of ub_dc2_1 and ub_dor2_1 entered by a handshake, then held for 20 ms

* Z carries 1 fF, the smallest load of the Liberty index. The buffer drives Z in every held
* state, so the load hardly matters. On the keeper-deleted copy at ff, 300 fF shortened the
* pause by 1 percent and 39 fF lengthened it by 0.1 percent.
.param load = 1f

* Every input edge takes 290 ps from rail to rail, the characteriser's 174 ps slew between
* 20 and 80 percent. One edge per slot, each slot 2 ns, while Z's delays at ss stayed under
* 0.5 ns even at 39 fF in the sizing study.
.param edge = 290p
.param lead = 1n
.param slot = 2n

* ub_dor2_1's stalled token follows the shortest legal pulse on A, Liberty's min_pulse_width
* at the fastest index slew, between the 50 percent crossings. Its edges take 31 ps from rail to
* rail, the 18.6 ps slew between 20 and 80 percent. A plain deck cannot read its own corner's
* Liberty, so the pulse is the largest such width over the six corners, the shortest pulse that
* is legal at every one; tests/test_retention_bench.py holds it to the committed Liberty.
.param pulse_edge = {18.6p/0.6}
.param dor2_pulse = 201.587p

* The window runs from each state's last input edge, 13.3 ns at the latest. The run's end is
* kept round, since the control block passes it on to six digits.
.param window = 20m
.param stop = {window+100u}

.csparam full = {vdd}
.csparam stop = {stop}

* Slow drift with steps of tens of microseconds rings under the trapezoidal rule, and gear
* does not. A lost state drifts smoothly, so ngspice takes long steps through it. With reltol
* at 1e-4 the keeper-deleted copy's pauses at ff, read between samples 95 ns apart, came out
* 1 to 2 percent short of a run on a 0.2 ns step. At 1e-6 they lay within 1 ns of it, and the
* healthy run at ff took 5.8 s of CPU instead of 1.9 s.
.options method=gear trtol=1 reltol=1e-6

vdd vdd 0 {vdd}

* Every copy starts from A = B = 0 with Z low, runs a whole handshake (A rise, B rise, A fall,
* B fall in slots 0 to 3) and then enters its state from slot 4 on. A copy is named after the
* state it holds, Z then A then B. After the cycle N_PRE is charged and N_SET is discharged,
* so z1_a1_b0's B fall shares N_PRE's charge with N_DYN and z0_a1_b0's A rise shares N_SET's.

* slots 4 to 6: A rise, B rise, B fall
va_ub_dc2_1_z1_a1_b0 a_ub_dc2_1_z1_a1_b0 0 pwl(0 0 {lead} 0 {lead+edge} {vdd}
+ {lead+2*slot} {vdd} {lead+2*slot+edge} 0 {lead+4*slot} 0 {lead+4*slot+edge} {vdd})
vb_ub_dc2_1_z1_a1_b0 b_ub_dc2_1_z1_a1_b0 0 pwl(0 0 {lead+slot} 0 {lead+slot+edge} {vdd}
+ {lead+3*slot} {vdd} {lead+3*slot+edge} 0 {lead+5*slot} 0 {lead+5*slot+edge} {vdd}
+ {lead+6*slot} {vdd} {lead+6*slot+edge} 0)

* slots 4 to 6: B rise, A rise, A fall
va_ub_dc2_1_z1_a0_b1 a_ub_dc2_1_z1_a0_b1 0 pwl(0 0 {lead} 0 {lead+edge} {vdd}
+ {lead+2*slot} {vdd} {lead+2*slot+edge} 0 {lead+5*slot} 0 {lead+5*slot+edge} {vdd}
+ {lead+6*slot} {vdd} {lead+6*slot+edge} 0)
vb_ub_dc2_1_z1_a0_b1 b_ub_dc2_1_z1_a0_b1 0 pwl(0 0 {lead+slot} 0 {lead+slot+edge} {vdd}
+ {lead+3*slot} {vdd} {lead+3*slot+edge} 0 {lead+4*slot} 0 {lead+4*slot+edge} {vdd})

* slot 4: A rise
va_ub_dc2_1_z0_a1_b0 a_ub_dc2_1_z0_a1_b0 0 pwl(0 0 {lead} 0 {lead+edge} {vdd}
+ {lead+2*slot} {vdd} {lead+2*slot+edge} 0 {lead+4*slot} 0 {lead+4*slot+edge} {vdd})
vb_ub_dc2_1_z0_a1_b0 b_ub_dc2_1_z0_a1_b0 0 pwl(0 0 {lead+slot} 0 {lead+slot+edge} {vdd}
+ {lead+3*slot} {vdd} {lead+3*slot+edge} 0)

* slot 4: B rise
va_ub_dc2_1_z0_a0_b1 a_ub_dc2_1_z0_a0_b1 0 pwl(0 0 {lead} 0 {lead+edge} {vdd}
+ {lead+2*slot} {vdd} {lead+2*slot+edge} 0)
vb_ub_dc2_1_z0_a0_b1 b_ub_dc2_1_z0_a0_b1 0 pwl(0 0 {lead+slot} 0 {lead+slot+edge} {vdd}
+ {lead+3*slot} {vdd} {lead+3*slot+edge} 0 {lead+4*slot} 0 {lead+4*slot+edge} {vdd})

xub_dc2_1_z1_a1_b0 a_ub_dc2_1_z1_a1_b0 b_ub_dc2_1_z1_a1_b0 z_ub_dc2_1_z1_a1_b0 vdd 0 ub_dc2_1
xub_dc2_1_z1_a0_b1 a_ub_dc2_1_z1_a0_b1 b_ub_dc2_1_z1_a0_b1 z_ub_dc2_1_z1_a0_b1 vdd 0 ub_dc2_1
xub_dc2_1_z0_a1_b0 a_ub_dc2_1_z0_a1_b0 b_ub_dc2_1_z0_a1_b0 z_ub_dc2_1_z0_a1_b0 vdd 0 ub_dc2_1
xub_dc2_1_z0_a0_b1 a_ub_dc2_1_z0_a0_b1 b_ub_dc2_1_z0_a0_b1 z_ub_dc2_1_z0_a0_b1 vdd 0 ub_dc2_1

cub_dc2_1_z1_a1_b0 z_ub_dc2_1_z1_a1_b0 0 {load}
cub_dc2_1_z1_a0_b1 z_ub_dc2_1_z1_a0_b1 0 {load}
cub_dc2_1_z0_a1_b0 z_ub_dc2_1_z0_a1_b0 0 {load}
cub_dc2_1_z0_a0_b1 z_ub_dc2_1_z0_a0_b1 0 {load}

* ub_dor2_1 starts from EN = A = B = 0 with Z low, which the clear path sets at the operating
* point. Every copy runs one PCHB handshake on B (EN rise, B rise, EN fall, B fall in slots 0
* to 3), which leaves z0_a0_b0_en0 with Z cleared in precharge, and then enters its state from
* slot 4 on. A copy is named after the state it holds, Z then A, B and EN.

* handshake only
va_ub_dor2_1_z0_a0_b0_en0 a_ub_dor2_1_z0_a0_b0_en0 0 0
vb_ub_dor2_1_z0_a0_b0_en0 b_ub_dor2_1_z0_a0_b0_en0 0 pwl(0 0 {lead+slot} 0 {lead+slot+edge} {vdd}
+ {lead+3*slot} {vdd} {lead+3*slot+edge} 0)
ven_ub_dor2_1_z0_a0_b0_en0 en_ub_dor2_1_z0_a0_b0_en0 0 pwl(0 0 {lead} 0 {lead+edge} {vdd}
+ {lead+2*slot} {vdd} {lead+2*slot+edge} 0)

* slots 4 to 6: EN rise, A rise, EN fall
va_ub_dor2_1_z1_a1_b0_en0 a_ub_dor2_1_z1_a1_b0_en0 0 pwl(0 0 {lead+5*slot} 0 {lead+5*slot+edge} {vdd})
vb_ub_dor2_1_z1_a1_b0_en0 b_ub_dor2_1_z1_a1_b0_en0 0 pwl(0 0 {lead+slot} 0 {lead+slot+edge} {vdd}
+ {lead+3*slot} {vdd} {lead+3*slot+edge} 0)
ven_ub_dor2_1_z1_a1_b0_en0 en_ub_dor2_1_z1_a1_b0_en0 0 pwl(0 0 {lead} 0 {lead+edge} {vdd}
+ {lead+2*slot} {vdd} {lead+2*slot+edge} 0 {lead+4*slot} 0 {lead+4*slot+edge} {vdd}
+ {lead+6*slot} {vdd} {lead+6*slot+edge} 0)

* slot 4: EN rise
va_ub_dor2_1_z0_a0_b0_en1 a_ub_dor2_1_z0_a0_b0_en1 0 0
vb_ub_dor2_1_z0_a0_b0_en1 b_ub_dor2_1_z0_a0_b0_en1 0 pwl(0 0 {lead+slot} 0 {lead+slot+edge} {vdd}
+ {lead+3*slot} {vdd} {lead+3*slot+edge} 0)
ven_ub_dor2_1_z0_a0_b0_en1 en_ub_dor2_1_z0_a0_b0_en1 0 pwl(0 0 {lead} 0 {lead+edge} {vdd}
+ {lead+2*slot} {vdd} {lead+2*slot+edge} 0 {lead+4*slot} 0 {lead+4*slot+edge} {vdd})

* slots 4 and 5: EN rise, then the shortest legal pulse on A, the stalled token
va_ub_dor2_1_z1_a0_b0_en1 a_ub_dor2_1_z1_a0_b0_en1 0 pwl(0 0 {lead+5*slot} 0 {lead+5*slot+pulse_edge} {vdd}
+ {lead+5*slot+dor2_pulse} {vdd} {lead+5*slot+dor2_pulse+pulse_edge} 0)
vb_ub_dor2_1_z1_a0_b0_en1 b_ub_dor2_1_z1_a0_b0_en1 0 pwl(0 0 {lead+slot} 0 {lead+slot+edge} {vdd}
+ {lead+3*slot} {vdd} {lead+3*slot+edge} 0)
ven_ub_dor2_1_z1_a0_b0_en1 en_ub_dor2_1_z1_a0_b0_en1 0 pwl(0 0 {lead} 0 {lead+edge} {vdd}
+ {lead+2*slot} {vdd} {lead+2*slot+edge} 0 {lead+4*slot} 0 {lead+4*slot+edge} {vdd})

xub_dor2_1_z0_a0_b0_en0 a_ub_dor2_1_z0_a0_b0_en0 b_ub_dor2_1_z0_a0_b0_en0 en_ub_dor2_1_z0_a0_b0_en0
+ z_ub_dor2_1_z0_a0_b0_en0 vdd 0 ub_dor2_1
xub_dor2_1_z1_a1_b0_en0 a_ub_dor2_1_z1_a1_b0_en0 b_ub_dor2_1_z1_a1_b0_en0 en_ub_dor2_1_z1_a1_b0_en0
+ z_ub_dor2_1_z1_a1_b0_en0 vdd 0 ub_dor2_1
xub_dor2_1_z0_a0_b0_en1 a_ub_dor2_1_z0_a0_b0_en1 b_ub_dor2_1_z0_a0_b0_en1 en_ub_dor2_1_z0_a0_b0_en1
+ z_ub_dor2_1_z0_a0_b0_en1 vdd 0 ub_dor2_1
xub_dor2_1_z1_a0_b0_en1 a_ub_dor2_1_z1_a0_b0_en1 b_ub_dor2_1_z1_a0_b0_en1 en_ub_dor2_1_z1_a0_b0_en1
+ z_ub_dor2_1_z1_a0_b0_en1 vdd 0 ub_dor2_1

cub_dor2_1_z0_a0_b0_en0 z_ub_dor2_1_z0_a0_b0_en0 0 {load}
cub_dor2_1_z1_a1_b0_en0 z_ub_dor2_1_z1_a1_b0_en0 0 {load}
cub_dor2_1_z0_a0_b0_en1 z_ub_dor2_1_z0_a0_b0_en1 0 {load}
cub_dor2_1_z1_a0_b0_en1 z_ub_dor2_1_z1_a0_b0_en1 0 {load}

.control
set dc2_states = ( z1_a1_b0 z1_a0_b1 z0_a1_b0 z0_a0_b1 )
set dor2_states = ( z0_a0_b0_en0 z1_a1_b0_en0 z0_a0_b0_en1 z1_a0_b0_en1 )

* The step grows to 20 us once every copy is still, some thousand steps over the window.
tran 10p $&stop 0 20u

* ubod.benches.retention reads retention_runs.txt and the waveform file that it names
set wr_singlescale
set wr_vecnames
set numdgt = 10
set waves = ( )
foreach state $dc2_states
  set waves = ( $waves v(a_ub_dc2_1_{$state}) v(b_ub_dc2_1_{$state}) v(z_ub_dc2_1_{$state}) )
end
foreach state $dor2_states
  set waves = ( $waves v(a_ub_dor2_1_{$state}) v(b_ub_dor2_1_{$state}) v(en_ub_dor2_1_{$state}) v(z_ub_dor2_1_{$state}) )
end
wrdata retention_waves.txt $waves

echo "vdd $&full" > retention_runs.txt
echo "cell state file" >> retention_runs.txt
foreach state $dc2_states
  echo "ub_dc2_1 $state retention_waves.txt" >> retention_runs.txt
end
foreach state $dor2_states
  echo "ub_dor2_1 $state retention_waves.txt" >> retention_runs.txt
end
.endc

.end
