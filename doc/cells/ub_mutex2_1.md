# ub_mutex2_1

Two-way mutual-exclusion element: cross-coupled NAND2 gates on O1 and O2 with the four-transistor metastability filter, and grants buffered and interlocked at the pins. The schematic is written and sized on its own (studies/mutex_sizing). The layout is drawn (see Layout below), and the mutex bench runs on its extracted netlist.

| Port | Direction | Function |
|---|---|---|
| R1, R2 | input | requests |
| G1, G2 | output | grants, never both high, first request wins |
| VDD, VSS | supply | rails, shared with the kit's rows |

## Circuit

The cell has thirty transistors in four parts (cells/ub_mutex2_1/ub_mutex2_1.cdl).

| Part | Devices | Nodes |
|---|---|---|
| latch, two cross-coupled NAND2 | MN1 to MN4, MP1 to MP4 | O1, O2 |
| interlock stacks, two PMOS in series from the other latch node to the filter source | MP5 to MP8 | LOCK1, F1_SOURCE, LOCK2, F2_SOURCE |
| metastability filter | MP9, MN5 for G1, MP10, MN6 for G2 | F1, F2 |
| interlock pull-downs | MN7, MN8 | F1, F2 |
| grant buffers, an inverter and an output stage per grant | MN9 to MN16, MP11 to MP14 | G1_N, G2_N |

The first request to rise pulls its latch node low, and the NAND gate on the other side then holds its node high, so O1 low means R1 has won. G1's filter PMOS MP9 has its gate on O1 and its source on F1_SOURCE, which reaches O2 through the interlock stack MP5 and MP6. F1 rises only once O2 exceeds O1 by a PMOS threshold, so while the latch is undecided both filter outputs stay low, and MN5 pulls F1 down as soon as O1 rises. The inverter MN9 and MP11 gives G1_N, and the output stage MN11 to MN13 and MP13 drives G1. G2 mirrors all of it.

The interlock works on the pins. G2 is the gate of MP5 and MP6, which lie in F1's only pull-up path, and of MN7, which pulls F1 down. While G2 is high, F1 is held low, and it can rise only once G2 has fallen. G1 does the same to F2 through MP7, MP8 and MN8.

At a handover, R1 falls while R2 waits. O1 rises, MN5 drops F1, G1_N rises and the three output fingers pull G1 down. O2 falls at the same time, but F2 must wait for G1, because MN8 holds it low and MP7 and MP8 are off while G1 is high. F2 charges only as G1 falls, slowly, through the three narrow PMOS of its pull-up path, and G2 rises two inverters later. The overlap that remains is G1's tail during that delay, which grows with G1's load. That sets max_capacitance.

The planted faults find the filter PMOS by their source nets. mutex_filter_cut opens the wire from O2 to G1's filter PMOS source, which runs through the interlock stack, and leaves MP9's source open. mutex_filter_bypassed moves the sources of MP9 and MP10 from F1_SOURCE and F2_SOURCE to VDD.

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

All devices are sg13_lv_nmos and sg13_lv_pmos at minimum length, each one finger, with widths at or below the row's 0.64 and 1.06 um. That gives 16 NMOS and 14 PMOS, so the NMOS row sets the cell's width. The narrowest devices are 0.30 um, the narrowest Activ that takes a contact (a 0.16 um contact with 0.07 um of Activ each side), so the generator can still draw every device as a plain stripe.

The overlap is set by how fast the old grant falls against how long the new one waits after the interlock lets go. We therefore skewed every stage of the grant path. The output stages pull down with three fingers (1.92 um) and pull up with one (1.06 um, about drive 1). The buffer inverters have the opposite skew (0.30 and 1.06 um), so G1_N rises fast on a release. The filter's pull-up path is three 0.30 um PMOS in series, which makes the new grant rise late and lets the interlock pull-down, at 0.64 um, hold F low until the old grant is low. The price is speed. With R1 alone and 1 fF on G1, the grant took 391 ps at tt, against 227 ps for the first guess with every device at full width.

The latch takes the full row widths for its cross-coupled devices. Its request PMOS are off while the latch decides, so we narrowed them to 0.50 um to take capacitance off O1 and O2. The filter NMOS are 0.30 um for the same reason.

We tried four other sizings on the way, each run through the study's load search at every corner (studies/mutex_sizing/README.md). The first guess held the row only up to 33 fF at ff, two output fingers with one interlock PMOS up to 152 fF, and either the stacks or a third finger alone up to 236 and 246 fF. Both together reach 376 fF. The stacks add two PMOS, and the PMOS row still holds two devices fewer than the NMOS row.

| Corner | Worst overlap at 300 fF | Largest load | Decision offset, 300 fF against 1 fF | Tau | Request to grant, 1 fF |
|---|---|---|---|---|---|
| tt_1p20V_27C | 2.86 % | 594.9 fF | 12.6 fs | 39.0 ps | 396 ps |
| ss_1p08V_125C | 2.36 % | 645.0 fF | 15.5 fs | 70.5 ps | 642 ps |
| ff_1p32V_125C | 7.36 % | 376.0 fF | 15.5 fs | 23.7 ps | 275 ps |

These figures come from `python3 studies/mutex_sizing/run.py` on the schematic without layout parasitics (42 decks, 723 s on 8 cores in the latest run). The worst overlap is over arrivals from 100 ps to 1 fs apart and handovers, in both orders, with all four load pairs of 1 fF and 300 fF. In every case it was a handover from a 300 fF old grant to a 1 fF new one. The largest load is the greatest old-grant load, with the new grant at 1 fF, at which the overlap stays within the specification's 10 percent of VDD. The offset is the lead that the request of the 300 fF grant needs to win, and with equal loads it is within 0.012 fs of zero. At ss tau misses the 40 ps of the specification's stretch row mutex_tau.

We recommend a max_capacitance of 300 fF on G1 and G2 at every corner, the library's usual value. The schematic holds the row up to 376 fF at ff, and that margin of about 25 percent is left for the layout's parasitics. The mutex bench has to confirm it on the extracted netlist before Liberty carries it.

The planted faults ran on the schematic at tt. mutex_filter_cut left G1 below 3 mV in every case, so the logic check will see it. mutex_filter_bypassed gave 35.8 percent of overlap at a handover from 300 fF to 1 fF, but only 0.10 percent with 1 fF on both grants, so the bench catches it only because it runs the largest load.

## Layout

ubod/cells/ub_mutex2_1.py draws the cell 25 sites wide, 12.0 by 3.78 um or 45.36 um². The latch sits in the middle, R2's NAND gate on the left and R1's on the right. Each NAND's PMOS shares its drain diffusion with the interlock stack that its node feeds, so O2 reaches MP5 and O1 reaches MP7 without a wire. The filters, grant buffers and output stages follow outwards, G1's on the left and G2's on the right, and each grant crosses the cell on Metal1 to the stack that it gates.

Metal1 alone could not take every output across the lanes that the crossing nets hold. Six short vertical Metal2 strips, 1.4 to 2.1 um long, bring O1, O2, F1 and F2 from the PMOS row down to the NMOS row or to their lane, and the LEF carries them as obstructions. Each filter PMOS has its source on a diffusion of its own, wired to its stack's end at the top of the PMOS row, which is the wire that the planted faults cut or move to VDD. The pins R1 and R2 sit on pads under the 0.5 um request PMOS, and each pin leaves one Metal2 track over it free for the router's via.

Every drc, abutment, lvs, pex, lef and original item of the cell passed in `signoff run` on a copy of signoff/ubod.toml with `--only drc,abutment,lvs,pex,lef,original`, and pex found 12.7 fF of wiring capacitance. The wiring is not quite symmetric. Summed from that extraction, O1 carries 3.01 fF and O2 3.25 fF, and G2 1.1 fF more than G1, so the decision offset has to be measured again on the extracted netlist.

## Handover with unequal loads

At a handover one request falls while the other waits. The new grant's filter turns on while the old grant still discharges its load, so the worst case is a heavy old grant with a light new one. In the second review's study (studies/second_review, case 3) a stand-in mutex gave 92 percent of VDD of overlap with 300 fF on the old grant and 1 fF on the new one, against 41 percent with 300 fF on both. At 20 fF the unequal pair still gave 28 to 29 percent, against the specification's 10 percent.

- The mutex bench runs arrivals and handovers in both orders with each grant at 1 fF and at the largest Liberty load, all four pairs.
- An interlock alone does not meet the row. Grants interlocked as NOR gates still overlap far past the row with a heavy old grant and a light new one, because no static gate switches below 10 percent of VDD. The grants are therefore buffered inside the cell, interlocked at the output pins, and given a max_capacitance set from the worst pair with the interlock in place.
- Unequal loads also shift the decision. With a heavy G1 and a light G2, R1 can lose while arriving a little first. Buffered grants remove most of that, and the bench reports the decision offset that remains, since "first request wins down to 1 fs" is judged against it.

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

| Corner | Overlap | Tau | Offset, 300 fF against 1 fF | Balance, 1 fF on both | CPU time |
|---|---|---|---|---|---|
| tt_1p20V_27C | 2.61 % | 47.25 ps | 20.0 fs | -2940.3 fs | 128 s |
| ss_1p08V_125C | 2.03 % | 87.20 ps | 25.5 fs | -4618.3 fs | 127 s |
| ff_1p32V_125C | 7.04 % | 28.05 ps | 27.6 fs | -2392.2 fs | 124 s |

These figures come from `signoff sim signoff/ubod.toml mutex --corner CORNER`, with an --out folder of its own for each corner, on the extracted netlist (build/extracted/ub_mutex2_1.spice). The three corners ran at once, and the CPU time is the user time of the whole command. The same deck at tt alone took 111 s, of which the arrivals took about 48 s, the handovers 13 s, the bisection 47 s and the post script 1 s. Such times moved by 15 percent from run to run with the other jobs on the machine. At every corner the worst overlap was a handover from a 300 fF old grant to a 1 fF new one, and the worst arrival or bisection run stayed below 0.32 percent. The overlaps came out 5 to 15 percent below the schematic's. Tau at tt rose from the schematic's 39 ps to 47 ps. It therefore misses the specification's mutex_tau_tt_ff row (40 ps) at tt_1p20V_27C, and 87.20 ps misses mutex_tau_ss (65 ps) at ss_1p08V_125C, while ff_1p32V_125C passes. Both rows stand on signoff/pending.

The bench passed at the cold corners as well, run the same way on signoff/ubod_corners.toml. At tt_1p20V_m40C, ss_1p08V_m40C and ff_1p32V_m40C the overlap was 2.02, 0.61 and 4.59 percent, tau 53.0, 208.4 and 27.3 ps, and the balance -2873.1, -4294.6 and -2144.6 fs. ss_1p08V_m40C sets the bisection runs' 9 ns, since its last grant settled at 7.2 ns.

The drawn cell favours R1. With 1 fF on both grants R2 must lead by 2.94 ps at tt, 4.62 ps at ss and 2.39 ps at ff to win, where the schematic balanced within 0.012 fs. "First request wins" therefore holds only for leads beyond those, and at every corner R1 won every arrival in which R2 led by 1 ps or less, with all four pairs of loads. The wiring is the likely cause, since O2 carries more capacitance than O1 (see Layout). A 300 fF grant then costs its own request a further 11 to 28 fs, most with 300 fF on G2, 20.0, 25.5 and 27.6 fs at tt, ss and ff, against 10.9, 15.3 and 11.3 fs with 300 fF on G1. The specification's mutex_balance row allows 1 ps either way, so the cell misses it at every corner, and the row stands on signoff/pending until the layout is a mirror image about its centre line.

tests/test_mutex_bench.py checks the bench at tt against plain ngspice decks of its own, on the extracted netlist where it exists. A deck of the worst handover alone, on a 1 ps step, measured 2.601 percent with .meas against 2.607 percent from the bench's handovers. A plain bisection of one mutex with 1 fF on each grant, at reltol 1e-7 on a 20 ps step, put the balance at -2940.54 fs, 0.19 fs from the bench's, and the bench's fit over its runs gave a tau of 47.15 ps. Arrivals 30, 100 and 300 fs either side of that balance, averaged over both orders, gave a slope of 47.08 ps.
