# ub_mutex2_1

Two-way mutual-exclusion element: cross-coupled NAND2 gates on O1 and O2 with the four-transistor metastability filter, buffered grants, and an interlock timed by a replica of each grant's output stage. The schematic is written and sized on its own (studies/mutex_sizing). The layout is drawn (see Layout below), and the mutex and grant-loads benches run on its extracted netlist.

| Port | Direction | Function |
|---|---|---|
| R1, R2 | input | requests |
| G1, G2 | output | grants, never both high, first request wins |
| VDD, VSS | supply | rails, shared with the kit's rows |

The Verilog model leaves X only when R1 or R2 changes, so a testbench must move both requests after time 0, and requests initialised low in their declarations under iverilog -g2012 leave G1 and G2 at X.

## Circuit

The cell has 46 transistors in five parts (cells/ub_mutex2_1/ub_mutex2_1.cdl).

| Part | Devices | Nodes |
|---|---|---|
| latch, two cross-coupled NAND2 | MN1 to MN4, MP1 to MP4 | O1, O2 |
| interlock stacks, two PMOS in series from the other latch node to the filter source | MP5 to MP8 | LOCK1, F1_SOURCE, LOCK2, F2_SOURCE |
| metastability filter | MP9, MN5 for G1, MP10, MN6 for G2 | F1, F2 |
| interlock pull-downs | MN7, MN8 | F1, F2 |
| grant buffers, an inverter and an output stage per grant | MN9 to MN16, MP11 to MP14 | G1_N, G2_N |
| hold timers, a pull-up, a replica pull-down, a gate capacitor and two inverters per grant | MN17 to MN24, MP15 to MP22 | TIMER1, HOLD1_N, HOLD1, TIMER2, HOLD2_N, HOLD2 |

The first request to rise pulls its latch node low, and the NAND gate on the other side then holds its node high, so O1 low means R1 has won. G1's filter PMOS MP9 has its gate on O1 and its source on F1_SOURCE, which reaches O2 through the interlock stack MP5 and MP6. F1 rises only once O2 exceeds O1 by a PMOS threshold, so while the latch is undecided both filter outputs stay low, and MN5 pulls F1 down as soon as O1 rises. The inverter MN9 and MP11 gives G1_N, and the output stage MN11 to MN13 and MP13 drives G1. G2 mirrors all of it.

The interlock works on hold nodes, not on the grant pins. HOLD2 is the gate of MP5 and MP6, which lie in F1's only pull-up path, and of MN7, which pulls F1 down, so F1 is held low while HOLD2 is high. HOLD2 follows TIMER2 through two inverters. TIMER2 rises with G2, through the pull-up MP19 as G2_N falls. Once G2_N rises again, MN21, a 0.30 by 0.50 um NMOS on G2_N, discharges the gate capacitor MN22 and MP20 on TIMER2, much as G2's output stage discharges its load, and HOLD2 falls once TIMER2 passes the first inverter's threshold. The capacitor is sized so that this happens when G2, carrying 300 fF, Liberty's max_capacitance, is low enough for the overlap row. HOLD1 does the same for F2 through MP7, MP8 and MN8.

At a handover R1 falls while R2 waits. O1 rises, MN5 drops F1, G1_N rises and the three output fingers pull G1 down. O2 falls at the same time, but F2 must wait for HOLD1, because MN8 holds it low and MP7 and MP8 are off while HOLD1 is high. When HOLD1 falls, F2 charges through the three narrow PMOS of its pull-up path and G2 rises two inverters later. Nothing on that path sees G1's pin, so the new grant's delay does not depend on the old grant's load, and each of Liberty's tables, indexed by its own output's load, holds whatever the other grant carries. The overlap that remains is G1's tail when HOLD1 lets F2 go, which grows with G1's load. That sets max_capacitance.

The inverters give HOLD a clean edge. The stacks are either off or fully on, so a request that arrives while TIMER is still falling waits for HOLD and then goes on as from a settled cell. Its grant then comes within a few percent of the later of the handover arc from the other request's fall and the arrival arc from its own rise, the two arcs that STA takes for it (see Grant-loads bench).

Every handover takes as long as one from a 300 fF grant. That is the price of a delay that Liberty can carry.

The planted faults find the filter PMOS by their source nets. mutex_filter_cut opens the wire from O2 to G1's filter PMOS source, which runs through the interlock stack, and leaves MP9's source open. mutex_filter_bypassed moves the sources of MP9 and MP10 from F1_SOURCE and F2_SOURCE to VDD. mutex_interlock_on_pins gates each interlock from the other grant's pin instead of its hold node.

## Sizes

| Devices | W (um) | L (um) |
|---|---|---|
| latch NMOS, MN1 to MN4 | 0.64 | 0.13 |
| latch cross-coupled PMOS, MP2 and MP4 | 1.06 | 0.13 |
| latch request PMOS, MP1 and MP3 | 0.50 | 0.13 |
| interlock stacks, MP5 to MP8 | 0.30 | 0.13 |
| filter PMOS, MP9 and MP10 | 0.30 | 0.13 |
| filter NMOS, MN5 and MN6 | 0.30 | 0.13 |
| interlock pull-downs, MN7 and MN8 | 0.64 | 0.13 |
| buffer inverters, MN9 and MN10, MP11 and MP12 | 0.30 and 1.06 | 0.13 |
| output stages, MN11 to MN16 (three fingers a grant), MP13 and MP14 | 0.64 and 1.06 | 0.13 |
| timer pull-ups, MP15 and MP19 | 0.30 | 0.13 |
| timer replicas, MN17 and MN21 | 0.30 | 0.50 |
| timer capacitors, MN18 and MN22, MP16 and MP20 | 0.64 and 1.06 | 1.40 |
| hold inverters, MN19, MN20, MN23, MN24, MP17, MP18, MP21, MP22 | 0.30 | 0.13 |

All devices are sg13_lv_nmos and sg13_lv_pmos, each one finger, with widths at or below the row's 0.64 and 1.06 um, and all but the timer replicas and capacitors at minimum length. That gives 24 NMOS and 22 PMOS. The narrowest devices are 0.30 um, the narrowest Activ that takes a contact (a 0.16 um contact with 0.07 um of Activ each side), so the generator can still draw every device as a plain stripe.

The overlap is set by how fast the old grant falls against how long its hold node waits. The output stages pull down with three fingers (1.92 um) and pull up with one (1.06 um, about drive 1). The buffer inverters have the opposite skew (0.30 and 1.06 um), so G1_N rises fast on a release. The filter's pull-up path is three 0.30 um PMOS in series, so the new grant rises late once its hold node lets go. The capacitor's length sets the hold time. The replica is one long device rather than two short ones in series, since a node between two would float in every state with the grant high. The timer's pull-up is a 0.30 um PMOS at minimum length, so TIMER is high before a grant with 300 fF has risen. With 300 fF on G1 and R1 released the moment G1 reached 90 percent of VDD, TIMER1 already stood at the full supply and the grants overlapped by less than 5 percent of VDD, at tt on the extracted cell (tests/test_mutex_timing.py).

The latch takes the full row widths for its cross-coupled devices. Its request PMOS are off while the latch decides, so we narrowed them to 0.50 um to take capacitance off O1 and O2. The filter NMOS are 0.30 um for the same reason. The timers hang on G1_N and G2_N only, so the latch nodes carry none of their load.

| Corner | Worst overlap at 300 fF | Largest load | Decision offset, 300 fF against 1 fF | Tau | Request to grant, 1 fF | Release to new grant, 1 fF |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 3.06 % | 383.7 fF | 0.0 fs | 39.0 ps | 412 ps | 939 ps |
| ss_1p08V_125C | 2.57 % | 388.9 fF | 0.0 fs | 70.5 ps | 668 ps | 1544 ps |
| ff_1p32V_125C | 4.00 % | 378.6 fF | 0.0 fs | 23.6 ps | 288 ps | 766 ps |

These figures come from `python3 studies/mutex_sizing/run.py` on the schematic without layout parasitics (42 decks, 1576 s with 4 at once in the latest run, while other work shared the machine). The worst overlap is over arrivals from 100 ps to 1 fs apart and handovers, in both orders, with all four load pairs of 1 fF and 300 fF. In every case it was a handover from a 300 fF old grant to a 1 fF new one. The largest load is the greatest old-grant load, with the new grant at 1 fF, at which the overlap stays within the specification's 10 percent of VDD. The offset is the lead that the request of the 300 fF grant needs to win, and every pair's bracket, 0.012 fs wide, held zero. The last column is the handover with 1 fF on both grants, which is also its delay with 300 fF on the old grant. The study's variants (studies/mutex_sizing/README.md) give the other sizes tried, among them capacitors 1.0 um long, which hold the row only up to 331 fF at ff.

Liberty carries a max_capacitance of 300 fF on G1 and G2 at every corner, the library's usual value. The schematic holds the overlap row up to 378.6 fF at ff, and the mutex bench confirms the row at 300 fF on the extracted netlist.

The planted faults ran on the schematic at tt. mutex_filter_cut left G1 below 0.1 mV in every case, so the logic check sees it. mutex_filter_bypassed gave 14.2 percent of overlap at a handover from 300 fF to 1 fF, and 0.01 percent with 1 fF on both grants. On the extracted cell the same handover gave 7.9, 7.5 and 9.2 percent at tt, ss_1p08V_125C and ff_1p32V_125C, under the overlap row's 10 percent, because the hold pull-downs still keep the new grant's filter low until its timer runs out. Without the stacks each grant comes up through one PMOS, so its arcs move off the Liberty, R1 to G1 by 64 percent at tt, and the fault names the grant-loads row, which it fails (signoff's faults check).

## Layout

ubod/cells/ub_mutex2_1.py draws the cell 45 sites wide, 21.6 by 3.78 um or 81.65 um². The latch sits in the middle, R2's NAND gate on the left and R1's on the right. Each NAND's PMOS shares its drain diffusion with the interlock stack that its node feeds, so O2 reaches MP5 and O1 reaches MP7 without a wire. The filters, grant buffers and output stages follow outwards, G1's on the left and G2's on the right, and each grant's timer sits between its output stage and the cell's edge. From the edge inwards come the second hold inverter, the first, the capacitor with its NMOS and PMOS under one 1.4 um gate, the replica and the pull-up. The first inverter shares the capacitor's rail diffusions, the replica shares its VSS, and the pull-up stands in a PMOS column of its own above the replica's drain. The timers move the core inwards by ten routing tracks, so each Metal2 strip and pin of the core keeps its place against the tracks.

Each hold node leaves its inverter and crosses the cell on Metal1 along the middle of the PMOS row to the stack that it gates. It has to pass over the rest of its timer, so TIMER and HOLD_N each join their NMOS and PMOS drains on a short vertical Metal2 strip rather than a Metal1 strap across that lane, and a poly bar takes HOLD_N under the hold strap to the second inverter's gate. Six more short vertical Metal2 strips, 1.4 to 2.1 um long, bring O1, O2, F1 and F2 from the PMOS row down to the NMOS row or to their lane. The LEF carries all of them as obstructions. Each filter PMOS has its source on a diffusion of its own, wired to its stack's end at the top of the PMOS row, which is the wire that the planted faults cut or move to VDD. The pins R1 and R2 sit on pads under the 0.5 um request PMOS, and G1 and G2 on short stubs from their output straps to the Metal2 track beside them. Each pin leaves one Metal2 track over it free for the router's via.

Every drc, abutment, lvs, pex, lef and original item of the cell passed in `signoff run signoff/ubod.toml` on this change, and pex found 20.94 fF of wiring capacitance. Summed from that extraction, O1 carries 3.01 fF and O2 3.25 fF, G1 and G2 0.51 fF each, TIMER1 and TIMER2 1.98 fF each, and HOLD1 3.37 fF against 4.51 fF on HOLD2, whose lane turns down to t2 to reach its stack. The timers, the inverters and the output stages are mirror images, and the handover to G1 and the one to G2 agree within 20 ps, 1051 against 1031 ps, at tt in the grant-loads bench.

## Handover with unequal loads

At a handover one request falls while the other waits. The new grant's filter turns on while the old grant still discharges its load, so the worst case for overlap is a heavy old grant with a light new one. In the second review's study (studies/second_review, case 3) a stand-in mutex gave 92 percent of VDD of overlap with 300 fF on the old grant and 1 fF on the new one, against 41 percent with 300 fF on both. At 20 fF the unequal pair still gave 28 to 29 percent, against the specification's 10 percent.

- The mutex bench runs arrivals and handovers in both orders with each grant at 1 fF and at the largest Liberty load, all four pairs.
- An interlock alone does not meet the row. Grants interlocked as NOR gates still overlap far past the row with a heavy old grant and a light new one, because no static gate switches below 10 percent of VDD. The grants are therefore buffered inside the cell, the interlock holds the new grant until the old one is low, and max_capacitance is set from the worst pair with the interlock in place.
- Unequal loads must not move the new grant's delay either, because the characteriser loads both grants alike and Liberty indexes each grant's tables by its own load alone. An interlock that watched the old grant's pin would put that grant's load into the new grant's delay, so the timers copy the old grant's fall at the largest load instead. The grant-loads bench holds every arc to the Liberty with unequal loads.
- Unequal loads could also shift the decision. The grant pins reach nothing inside the cell, and the mutex bench finds the same decision offset for all four load pairs.

## Grant-loads bench

The grant-loads bench (benches/grant_loads.sp, read by ubod/benches/grant_loads.py) runs the cell through all eight of its arcs with unequal loads on the grants, 1 and 300 fF both ways round and ub_fifo4's own 5 and 40 fF, at 18.6 and 2507.4 ps, and compares each delay with the committed Liberty at the output's own load. Its figure, for our row mutex_grant_loads, is how far the worst arc lies past 5 percent or 2 ps.

| Corner | Figure | Largest error, any arc | Largest error, handover | Handover to a 1 fF G2 from a 300 fF G1, cell and Liberty |
|---|---|---|---|---|
| tt_1p20V_27C | 0 % | 1.55 % | 0.72 % | 1031.0 and 1038.4 ps |
| ss_1p08V_125C | 0 % | 1.46 % | 0.56 % | 1730.0 and 1739.7 ps |
| ff_1p32V_125C | 0 % | 1.73 % | 0.45 % | 821.0 and 824.7 ps |
| tt_1p20V_m40C | 0 % | 1.49 % | 0.73 % | 973.3 and 980.4 ps |
| ss_1p08V_m40C | 0 % | 1.19 % | 0.77 % | 1605.2 and 1617.6 ps |
| ff_1p32V_m40C | 0 % | 1.63 % | 0.67 % | 655.7 and 660.1 ps |

These figures come from `signoff sim signoff/ubod.toml grant_loads --corner CORNER`, and with signoff/ubod_corners.toml at the cold corners, on the extracted netlist. The largest error at every corner is on G1's fall from R1 with 5 fF on G1, where Liberty interpolates between its 1 and 39 fF points.

A request can also arrive while the other grant's timer is still running, which no table can index. With 1 fF on both grants, R1 released and R2 rising 0 to 1.2 ns later in steps of 50 ps, G2 came at most 6.3 ps after the later of the handover arc from R1's fall and the arrival arc from R2's rise at tt, 1.4 percent of R2's delay. Runs of the same sweep out to 1.6 ns at ss_1p08V_125C and ff_1p32V_125C gave 20.4 ps (2.8 percent) and 4.0 ps (1.3 percent). tests/test_mutex_timing.py repeats the tt sweep on the extracted cell and holds it to 5 percent.

## Mutex bench

The mutex bench (benches/mutex.sp, read by ubod/benches/mutex.py) gives the figures of the specification's rows mutex_overlap and mutex_tau at every corner, and the cell's decision offsets. Its deck holds four copies of the cell, one for each pair of grant loads, with G1 and G2 each at 1 fF or at 300 fF. The 300 fF is the max_capacitance that Liberty is to carry on the grants, and it is the deck's one parameter `largest`. Each copy has its own pair of requests, whose edges take 50 ps, and its own lead parameter, R1's lead over R2. The deck writes the waveforms of every run with wrdata, and the post script takes its figures from them.

| Runs | What they do | Length and numerics |
|---|---|---|
| 12 arrivals | R1 first, then R2 first, 100 ps, 10 ps, 1 ps, 100 fs, 10 fs and 1 fs apart, every copy at the same lead | 6 ns, step at most 5 ps, default reltol |
| 2 handovers | R1 or R2 falls while the other request waits | 11.5 ns, step at most 5 ps, default reltol |
| 22 bisection runs | every copy at the middle of its own bracket on R1's lead, which starts at -100 to +100 ps and is halved by each run's winner, down to 0.048 fs | 9 ns, step at most 50 ps, reltol 1e-7 |

The bisection needs the tight reltol. At the default reltol of 1e-3, and at 1e-4, a 5 ps step put the decision offset of the 1 fF pair 35 fs from where a 1 ps step put it, and a 20 ps step 500 to 800 fs away. Near the offset the resolution times then scattered by tens of ps. At 1e-7 steps from 1 to 100 ps moved the offset by 0.6 fs, and looser tolerances with a 1 ps step put it 2 fs further out. The final brackets, 0.024 fs either side, are therefore far narrower than what the simulator can tell, and we take the offsets as good to about 2 fs. ngspice keeps six digits in its shell variables, so the deck passes each lead as those six digits plus a trim for the rest.

| Figure | Meaning |
|---|---|
| mutex.overlap_pct | largest value of min(G1, G2) over every run and load pair, bisection runs included, in percent of VDD |
| mutex.tau_ps | slope of resolution time against the natural log of the gap from the decision offset, the largest of the four load pairs |
| mutex.offset_fs | how much further the request of a 300 fF grant must lead to win against a 1 fF grant than with 1 fF on both, the larger of the two unequal pairs |
| mutex.balance_fs | decision offset with 1 fF on both grants, R1's lead at which G1 starts to win, negative where R1 is favoured |

The post script follows the bisection run by run with the winners that it reads from the waveforms. Each run's lead, also read from the waveforms, must be the middle of the bracket that the earlier winners leave, within 1e-21 s. A pair's decision offset is the middle of its final bracket, and the script prints the bracket's half-width with it. Resolution time runs from the first request's half-VDD crossing to the winning grant's. Tau is fitted over the bisection runs 20 fs to 3 ps from the offset, which were 7 or 8 runs for every pair at every corner, the cold ones included. Each grant has its own intercept, since each rises into its own load, while tau is shared. Closer than 20 fs the simulator's own noise shows. At ss_1p08V_m40C a run 11 fs from the offset lay 14 ps above the line, and at ss_1p08V_125C a run 1 fs away lay 35 ps above it. Beyond 3 ps the later request comes when the latch has already moved, and taking runs up to 5 ps raised the rms residual from 1.3 to 2.9 percent of tau. The fit needs at least six runs over gaps spanning a factor of ten, and an rms residual within 2 percent of tau. The script also prints which run set each worst overlap and every arrival that the first request lost.

The post script fails without printing a figure when a file is missing or cannot be read, when a run ends without one grant at 90 percent of VDD and the other at 10 percent or less, and when the old grant is not high at a release. It fails as well when a bisection run's lead is not the middle of its bracket, when one grant wins all 22 bisection runs of a pair so that the bracket never closed, when an arrival's winner contradicts the bracket, and when the tau fit has too few runs or is not a straight line.

| Corner | Overlap | Tau | Offset, 300 fF against 1 fF | Balance, 1 fF on both |
|---|---|---|---|---|
| tt_1p20V_27C | 1.58 % | 47.34 ps | 0.0 fs | -2840.9 fs |
| ss_1p08V_125C | 1.03 % | 87.13 ps | 0.0 fs | -4469.2 fs |
| ff_1p32V_125C | 2.72 % | 28.07 ps | 0.0 fs | -2255.8 fs |
| tt_1p20V_m40C | 1.74 % | 52.90 ps | 0.0 fs | -2787.5 fs |
| ss_1p08V_m40C | 0.84 % | 208.25 ps | 0.0 fs | -4182.7 fs |
| ff_1p32V_m40C | 2.98 % | 27.21 ps | 0.0 fs | -2056.1 fs |

These figures come from `signoff sim signoff/ubod.toml mutex --corner CORNER`, and with signoff/ubod_corners.toml at the cold corners, each with an --out folder of its own, on the extracted netlist (build/extracted/ub_mutex2_1.spice). At tt the whole command used 229 s of CPU while other jobs shared the machine. At every corner the worst overlap was a handover from a 300 fF G1 to a 1 fF G2, and the worst arrival or bisection run stayed below 0.01 percent. Tau at tt is 47.34 ps, against the schematic's 39.0 ps. It therefore misses the specification's mutex_tau_tt_ff row (40 ps) at tt_1p20V_27C and its 45 ps at tt_1p20V_m40C, and 87.13 ps misses mutex_tau_ss (65 ps) at ss_1p08V_125C, as 208.25 ps misses its 150 ps at ss_1p08V_m40C, while both ff corners pass. Those rows stand on signoff/pending. ss_1p08V_m40C sets the bisection runs' 9 ns, since its last grant settled at 6.9 ns.

The drawn cell favours R1. With 1 fF on both grants and 50 ps request edges, R2 must lead by 2.84 ps at tt, 4.47 ps at ss and 2.26 ps at ff to win, where the schematic balanced within 0.006 fs. "First request wins" therefore holds only for leads beyond those, and at every corner R1 won every arrival in which R2 led by 1 ps or less, with all four pairs of loads. Slower request edges need a longer lead. The wiring is the likely cause, since O2 carries more capacitance than O1 (see Layout). The grant loads leave the decision alone: every pair's bracket is the same to within its 0.024 fs, so the offset of a 300 fF grant against a 1 fF one is zero. The specification's mutex_balance row allows 1 ps either way, so the cell misses it at every corner, and the row stands on signoff/pending until the layout is a mirror image about its centre line.

tests/test_mutex_bench.py checks the bench at tt against plain ngspice decks of its own, on the extracted netlist where it exists. A deck of the worst handover alone, on a 1 ps step, measured 1.573 percent with .meas against 1.581 percent from the bench's handovers. A plain bisection of one mutex with 1 fF on each grant, at reltol 1e-7 on a 20 ps step, put the balance at -2841.21 fs, 0.31 fs from the bench's, and the bench's fit over its runs gave a tau of 47.25 ps. Arrivals 30, 100 and 300 fs either side of that balance, averaged over both orders, gave a slope of 46.99 ps.
