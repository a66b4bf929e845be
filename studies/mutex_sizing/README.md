# Mutex sizing: ub_mutex2_1 on its schematic

We sized ub_mutex2_1 with the decks in this folder, run on its schematic (cells/ub_mutex2_1/ub_mutex2_1.cdl) at the three CI corners. The study measures how far the grants overlap at arrivals and handovers with every load pair, whether the first request wins, the decision offset that unequal loads leave, the resolution time constant tau, and the largest grant load at which the specification's overlap row still holds. It also runs the mutex's two planted faults on the schematic. The circuit and the reasons for its sizes are in doc/cells/ub_mutex2_1.md. Nothing here is a sign-off figure, since the mutex and grant-loads benches measure the same on the extracted netlist.

## Running the decks

`python3 studies/mutex_sizing/run.py` converts the CDL for ngspice (its MOS lines become calls of the kit's device subcircuits), writes a wrapper per deck, corner and load pair into a new temporary folder, runs each with `ngspice -b` on one thread and prints the report. `--variants` runs the load search on the sizing variants in variants/ instead. The overlap limit comes from the mutex_overlap row of signoff/ubod.limits.toml (mutex.overlap_pct, at most 10 percent of VDD). The runner needs $PDK_ROOT with the IHP SG13G2 kit and ngspice on the PATH. The kit's own .spiceinit expects a $PDK variable, so this folder carries its own, which loads the PSP OSDI models from $PDK_ROOT, sets one thread and fixes the random seed (no deck draws random numbers).

The study is 42 decks. On this machine the latest run took 1576 s with 4 decks at once and 80 CPU-minutes, while other work shared the machine, so expect about 40 minutes on 2 cores. The variants are 18 decks and took 1298 s with 4 at once in the latest run. tests/test_mutex_sizing.py, part of `make test`, runs the runner's parsing, netlist edits and judges on small written inputs, without ngspice.

A run fails, and says why, when ngspice exits with an error or reports a netlist error, when a figure is missing or not a number, when a grant has not settled (the winner at 90 percent of VDD or more and the other at 10 percent or less), or when two figures contradict each other, such as a first request that loses at a gap wider than the measured decision offset.

| Corner | Model section | Supply | Temperature |
|---|---|---|---|
| tt_1p20V_27C | mos_tt | 1.20 V | 27 C |
| ss_1p08V_125C | mos_ss | 1.08 V | 125 C |
| ff_1p32V_125C | mos_ff | 1.32 V | 125 C |

| Deck | What it runs | Runs |
|---|---|---|
| arrivals.sp | R1 and R2 rise 100 ps, 10 ps, 1 ps, 100 fs, 10 fs and 1 fs apart, in both orders | each corner and load pair |
| handover.sp | R1 takes the grant, R2 arrives and waits, R1 falls at 6 ns, and the mirror of it | each corner and load pair |
| offset.sp | R1's lead over R2 bisected 14 times between -100 and +100 fs, to where the winner changes | each corner and load pair |
| largest_load.sp | a handover with the new grant at 1 fF while the old grant's load is bisected between 1 and 1000 fF, in both orders | each corner |
| faults.sp | each request alone, handovers with 300 fF and with 1 fF on the old grant, and arrivals 1 fs apart | tt, on the healthy and both faulty netlists |

Every request edge takes 50 ps. The overlap is the largest value of min(G1, G2) over the whole run, in percent of the corner's VDD. A load pair puts G1 and G2 each at 1 fF or at 300 fF, the candidate largest load, and is named after them (g1_300f_g2_1f has 300 fF on G1).

## Overlap

In percent of VDD. The arrivals column is the worst of the twelve arrival runs of the pair.

| Corner | G1, G2 load | Arrivals | Handover, R1 released | Handover, R2 released |
|---|---|---|---|---|
| tt_1p20V_27C | 1 fF, 1 fF | 0.005 | 0.00 | 0.00 |
| tt_1p20V_27C | 1 fF, 300 fF | 0.002 | 0.00 | 3.06 |
| tt_1p20V_27C | 300 fF, 1 fF | 0.002 | 3.06 | 0.00 |
| tt_1p20V_27C | 300 fF, 300 fF | 0.000 | 1.75 | 1.75 |
| ss_1p08V_125C | 1 fF, 1 fF | 0.005 | 0.00 | 0.00 |
| ss_1p08V_125C | 1 fF, 300 fF | 0.001 | 0.00 | 2.57 |
| ss_1p08V_125C | 300 fF, 1 fF | 0.001 | 2.57 | 0.00 |
| ss_1p08V_125C | 300 fF, 300 fF | 0.000 | 1.50 | 1.50 |
| ff_1p32V_125C | 1 fF, 1 fF | 0.008 | 0.00 | 0.00 |
| ff_1p32V_125C | 1 fF, 300 fF | 0.004 | 0.00 | 4.00 |
| ff_1p32V_125C | 300 fF, 1 fF | 0.004 | 4.00 | 0.00 |
| ff_1p32V_125C | 300 fF, 300 fF | 0.001 | 2.49 | 2.49 |

The row holds at 300 fF for every pair at every corner. As in the second review's case 3, the worst pair is a heavy old grant with a light new one, and ff_1p32V_125C is the worst corner with 4.00 percent. Arrivals stay below 0.01 percent in every run.

## Largest load

The load search takes the worst pair, with the new grant at 1 fF, and gives the same figures in both orders.

| Corner | Largest passing load on the old grant | Least failing load |
|---|---|---|
| tt_1p20V_27C | 383.7 fF | 386.3 fF |
| ss_1p08V_125C | 388.9 fF | 391.5 fF |
| ff_1p32V_125C | 378.6 fF | 381.1 fF |

So the overlap row holds up to 300 fF, and on the schematic up to 378.6 fF, set by ff.

## First request wins

The decision offset is R1's lead over R2 at which the winner changes, positive when R1 must come first by that much to win.

| Corner | Equal loads | 300 fF on G1, 1 fF on G2 | 1 fF on G1, 300 fF on G2 |
|---|---|---|---|
| tt_1p20V_27C | within 0.012 fs of zero | within 0.012 fs of zero | within 0.012 fs of zero |
| ss_1p08V_125C | within 0.012 fs of zero | within 0.012 fs of zero | within 0.012 fs of zero |
| ff_1p32V_125C | within 0.012 fs of zero | within 0.012 fs of zero | within 0.012 fs of zero |

Each bracket is 0.012 fs wide. The first request won every arrival from 100 ps down to 1 fs, in both orders, with all four load pairs at every corner. The grant pins reach nothing inside the cell, so their loads leave the decision alone. The unbuffered stand-in of the review of the changes (doc/design_review.rst, row 5) lost at up to 100 to 200 fs.

## Tau and delays

Tau is the slope of the resolution time, from the first request's half-supply crossing to the winning grant's, against the log of R1's lead less the decision offset. It is fitted over leads of 1 ps, 100 fs, 10 fs and 1 fs in both orders, separately for each winning grant since each rises into its own load. All fitted values at a corner agree within 0.1 ps. The new grant's delay at a handover is the same within 1 percent whether the old grant carries 1 or 300 fF.

| Corner | Tau | Request to grant at 1 fF, 100 ps apart | The same at 300 fF | At 1 fF, 1 fs apart | Release to new grant at 1 fF, old grant at 1 fF | The same with 300 fF on the old grant | Release to old grant falling, 1 fF | The same at 300 fF |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 39.0 ps | 412 ps | 1300 ps | 805 ps | 939 ps | 933 ps | 179 ps | 450 ps |
| ss_1p08V_125C | 70.5 ps | 668 ps | 2058 ps | 1399 ps | 1544 ps | 1535 ps | 281 ps | 723 ps |
| ff_1p32V_125C | 23.6 ps | 288 ps | 917 ps | 525 ps | 766 ps | 762 ps | 125 ps | 341 ps |

The mutex_tau row asks for at most 40 ps and is a stretch row, printed without gating. The schematic meets it at tt and ff and misses it at ss by about 30 ps.

## Planted faults

We plant each fault by editing the CDL as the runner converts it. mutex_filter_cut gives G1's filter PMOS (MP9) a source net of its own and leaves it open, so the interlock stack from O2 still ends on F1_SOURCE but reaches nothing. mutex_filter_bypassed moves the sources of MP9 and MP10 to VDD, which leaves both interlock stacks hanging on nets that nothing else uses. Both ran once at tt_1p20V_27C, with the healthy netlist beside them in the same deck.

| Netlist | R1 alone | R2 alone | Arrivals 1 fs apart, 1 fF | Handover, 1 fF on both | Handover, 300 fF on the old grant, worse order |
|---|---|---|---|---|---|
| healthy | G1 grants | G2 grants | the first request wins | 0.00 % | 3.06 % |
| mutex_filter_cut | no grant | G2 grants | G2 wins in both orders | 0.00 % | 0.01 % |
| mutex_filter_bypassed | G1 grants | G2 grants | the first request wins | 0.01 % | 14.19 % |

With the cut, G1 never rose above 0.1 mV in any of the seven cases, so the logic check sees G1 stuck low. The bypass breaks the overlap row, but only through the heavy handover, where both grants stood at 0.17 V at once. Moving the filter sources to VDD also takes the interlock stacks out of the grants' pull-up paths and leaves the pull-downs on the hold nodes, which hold the new grant's filter low until its timer runs out. With 1 fF on both grants its handover stays at 0.01 percent, so the overlap row catches this fault only because the mutex bench runs the 300 fF pairs.

## Sizing variants

Each variant is run through largest_load.sp at every corner (`--variants`). The first four gate the interlock from the other grant's pin and have no timers, and they differ from the cell in the output stage and the stacks. hold_short is the cell with its timer capacitors 1.0 um long. The load is the least of both orders, and the delay is from R1 to G1 with R1 alone and 1 fF on G1, from the first run of the search.

| Variant | Transistors | Largest load, tt / ss / ff | Request to grant, tt / ss / ff |
|---|---|---|---|
| first_guess, every device at the full row width, one interlock PMOS, one output finger | 24 | 56 / 58 / 33 fF | 227 / 357 / 165 ps |
| two_fingers, narrow filter path with one interlock PMOS, two output NMOS fingers | 26 | 239 / 256 / 152 fF | 308 / 494 / 217 ps |
| two_fingers_stacked, interlock stacks, two output NMOS fingers | 28 | 376 / 410 / 236 fF | 373 / 601 / 259 ps |
| three_fingers, one interlock PMOS, three output NMOS fingers | 28 | 379 / 408 / 246 fF | 325 / 521 / 231 ps |
| hold_short, timer capacitors 1.0 um long | 46 | 344 / 349 / 331 fF | 408 / 655 / 286 ps |
| ub_mutex2_1, interlock stacks on hold timers, three output NMOS fingers | 46 | 384 / 389 / 379 fF | 408 / 655 / 286 ps |

Among the first four, two_fingers_stacked and three_fingers reach 300 fF at tt and ss but not at ff. The timed cell reaches it at every corner, and hold_short does too, with about 10 percent to spare where the cell keeps about 25 percent.

## Hazards in the decks

ngspice keeps a numeric shell variable, whether set alone or as a list item, to six significant digits, so an absolute time of 1.000001n comes back as 1n. Every femtosecond gap therefore goes into a lag parameter added to a round start time, and the bisections keep only small numbers in shell variables. Each tran also starts a new plot, so a vector made with let before a run is gone after it, and state crosses runs in shell variables alone. The losing grant's crossing times print empty, which the runner reads as not measured.

## Not run

The cold corners, layout parasitics, mismatch samples, request edges other than 50 ps (the review of the changes saw 2.1 percent with a 2.5 ns release edge on a stand-in), a request withdrawn before its grant, and power-up without requests were not run. The faults ran at tt only.
