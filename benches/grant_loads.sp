* grant-loads bench: ub_mutex2_1's eight arcs with unequal loads on G1 and G2, against its Liberty

* Loads on G1 and G2 for each copy. The first two put the ends of the Liberty index on the two
* grants, both ways round. The third is ub_fifo4's own pair, where G1 drives one sg13g2_nor2b_1
* B_N and G2 eight sg13g2_mux2_1 S and one B_N. The kit's Liberty gives those pins 2.3 and
* 42.7 fF at typ 1.20 V 25 C, 2.1 and 39.2 fF at slow 1.08 V 125 C and 2.4 and 46.7 fF at fast
* 1.32 V -40 C, before any wiring, and we take round figures of 5 and 40 fF.
.param light = 1f
.param largest = 300f
.param fifo_g1 = 5f
.param fifo_g2 = 40f

* Request slew from 20 to 80 percent, on a straight ramp of slew/0.6 as the characteriser drives
* it. The control section runs the first and last slew of the Liberty index.
.param slew = 18.6p
.param ramp = {slew/0.6}

* One request edge a slot from lead on, and 8 ns from the end of each ramp to the next edge. On
* the extracted cell the latest grant reached 90 percent of VDD 4.9 ns after its ramp, in the
* handover to a 300 fF G1 at ss_1p08V_125C.
.param lead = 1n
.param slot = {ramp+8n}

* The characteriser's options, so that the cell runs as it did for its Liberty
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17

.csparam full = {vdd}
.csparam light = {light}
.csparam largest = {largest}
.csparam fifo_g1 = {fifo_g1}
.csparam fifo_g2 = {fifo_g2}
.csparam lead = {lead}
.csparam slot = {slot}
* The run ends 100 ps after the last slot, since a reading at the run's very end can fail.
.csparam span = {lead+8*slot+100p}

vdd vdd 0 {vdd}

* The walk through every arc, one edge a slot:
* slot 0, R1 rises and G1 rises
* slot 1, R2 rises and waits
* slot 2, R1 falls, G1 falls and G2 rises (the handover to G2)
* slot 3, R1 rises and waits
* slot 4, R2 falls, G2 falls and G1 rises (the handover to G1)
* slot 5, R1 falls and G1 falls
* slot 6, R2 rises and G2 rises
* slot 7, R2 falls and G2 falls
vr1 r1 0 pwl(0 0 {lead} 0 {lead+ramp} {vdd} {lead+2*slot} {vdd} {lead+2*slot+ramp} 0
+ {lead+3*slot} 0 {lead+3*slot+ramp} {vdd} {lead+5*slot} {vdd} {lead+5*slot+ramp} 0)
vr2 r2 0 pwl(0 0 {lead+slot} 0 {lead+slot+ramp} {vdd} {lead+4*slot} {vdd} {lead+4*slot+ramp} 0
+ {lead+6*slot} 0 {lead+6*slot+ramp} {vdd} {lead+7*slot} {vdd} {lead+7*slot+ramp} 0)

* one mutex for each pair of grant loads, named G1's load first
xlight_largest r1 r2 g1_light_largest g2_light_largest vdd 0 ub_mutex2_1
cg1_light_largest g1_light_largest 0 {light}
cg2_light_largest g2_light_largest 0 {largest}

xlargest_light r1 r2 g1_largest_light g2_largest_light vdd 0 ub_mutex2_1
cg1_largest_light g1_largest_light 0 {largest}
cg2_largest_light g2_largest_light 0 {light}

xfifo r1 r2 g1_fifo g2_fifo vdd 0 ub_mutex2_1
cg1_fifo g1_fifo 0 {fifo_g1}
cg2_fifo g2_fifo 0 {fifo_g2}

.control
* the first and last slew of the Liberty index
set slews = ( 18.6p 2507.4p )
set step = 5p

* wrdata writes one time column, named vectors and 16 digits
set wr_singlescale
set wr_vecnames
set numdgt = 15
set waves = ( v(r1) v(r2) )
foreach pair light_largest largest_light fifo
  set waves = ( $waves v(g1_{$pair}) v(g2_{$pair}) )
end

* ubod.benches.grant_loads reads grant_loads_runs.txt and one waveform file for each slew
echo "vdd $&full" > grant_loads_runs.txt
echo "pair light_largest $&light $&largest" >> grant_loads_runs.txt
echo "pair largest_light $&largest $&light" >> grant_loads_runs.txt
echo "pair fifo $&fifo_g1 $&fifo_g2" >> grant_loads_runs.txt
echo "slew_s lead_s slot_s file" >> grant_loads_runs.txt

* reset re-reads the netlist, so the ramp, the slots and the span follow the new slew
let run = 1
foreach slew $slews
  alterparam slew = $slew
  reset
  tran $step $&span
  let slew_s = $slew
  set file = grant_loads_run{$&run}.txt
  wrdata $file $waves
  echo "$&slew_s $&lead $&slot $file" >> grant_loads_runs.txt
  let run = run + 1
end
.endc

.end
