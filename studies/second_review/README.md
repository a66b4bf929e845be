# Second design review: the four cases in simulation

The second review of the design raised four cases about cells that are not built yet. For each one we ran the shortest simulation that shows it, on hand-written netlists with the kit's lv models, and we say whether the case holds against the design as written. Nothing here changes a cell. The project's table of the review, with the fix we take for each case, is in doc/design_review.rst.

## Running the decks

`python3 studies/second_review/run.py` writes one wrapper per deck and corner into a new temporary folder, runs each with `ngspice -b` on one thread, reads the `name = value` lines and prints the report below. It needs $PDK_ROOT with the IHP SG13G2 kit and ngspice on the PATH. All six runs take about 70 s on 8 cores, and the longest single run (case 2) takes about 70 s alone. tests/test_second_review.py, part of `make test`, runs the runner's own tests on small written inputs, without ngspice.

A run fails, and prints why, when ngspice exits with an error, reports a netlist error, leaves out a figure or prints one that is not a number, or when a figure contradicts another one (a pulse that crosses half supply but has no peak above it, a grant that never settled). The kit's own .spiceinit expects a $PDK variable, so this folder carries its own .spiceinit that loads the PSP OSDI models from $PDK_ROOT.

| Corner | Model section | Supply | Temperature | Kit Liberty used for look-ups |
|---|---|---|---|---|
| tt_1p20V_27C | mos_tt | 1.20 V | 27 C | typ_1p20V_25C |
| ss_1p08V_125C | mos_ss | 1.08 V | 125 C | slow_1p08V_125C |
| ff_1p32V_125C | mos_ff | 1.32 V | 125 C | none needed |

## Stand-ins

Only ub_c2_1 has a schematic so far. run.py converts cells/ub_c2_1/ub_c2_1.cdl for ngspice (its MOS lines become calls of the kit's device subcircuits) and uses it for both C-elements of the controller. The other parts are in standins.sp.

| Part | Stand-in |
|---|---|
| ub_hsctl_1 | two ub_c2_1 from their CDL, sg13g2_inv_1 for !Y and !AOUT, sg13g2_nor2_1 for LT = !(X + Y) with X on A and Y on B, no RESET_B |
| ub_mutex2_1 | two sg13g2_nand2_1 cross-coupled into O1 and O2, and per grant an inverter of its own NAND output (PMOS 1.12 um, NMOS 0.74 um) whose PMOS source is the other NAND output |
| ub_dor2_1 | the domino stage's device table at the sizes of the first probe, 0.5 um devices, M7 0.8 um and M2 widened to 1.0 um, with weak keepers of 0.15/0.5 um |
| routed wire | 2.07 ohm and 0.173 fF per um, the signal wire RC of ORFS's ihp-sg13g2 platform, one pi section per route |

In ub_dor2_1 the mirror path runs from N_DYN through M2 (gate N_FOOT) and M5 (gate EN) to VSS. The design leaves the EN-gated device between M6 and Z and the precharge pull-down of Z to the designers, so the stand-in has neither. In the stalled state of case 4 the first would be on and the second off.

## Case 1: the latch-open pulse of ub_hsctl_1

A full stage (X = 0, Y = 1) with the next request waiting (RIN = 1) drains when AOUT rises. Y falls and opens the latch, and X rises one C-element later and closes it again, so LT gives a pulse that the settled statetable never shows.

Deck case1_lt_pulse.sp, at ss_1p08V_125C and tt_1p20V_27C. Token 1 fills the stage with D = 0, D rises to 1 while RIN is low, RIN rises, and AOUT rises at 7 ns. LT drives the GATE pins of eight sg13g2_dlhq_1, and bit 0's Q shows whether the new item got in. We use three loads on LT. gate8 is the eight pins alone, gate8_wire adds 100 um of route, and lump300f adds 283 fF so that the total is 300 fF. Later the stage drains with RIN low, which gives LT's ordinary full rise. Its slew indexes the dlhq's min_pulse_width table, and Q then shows the latch following D.

| Corner, load | Y fall to X rise | LT peak | LT width at half supply | LT ordinary rise slew | Required GATE-high width at that slew | New item |
|---|---|---|---|---|---|---|
| ss, gate8 | 335 ps | 0.641 V | 147 ps | 413 ps | 700 ps | lost |
| ss, gate8_wire | 335 ps | 0.406 V | never crosses | 624 ps | 1030 ps | lost |
| ss, lump300f | 336 ps | 0.052 V | never crosses | 3906 ps | 6446 ps | lost |
| tt, gate8 | 210 ps | 0.686 V | 82 ps | 279 ps | 483 ps | lost |
| tt, gate8_wire | 211 ps | 0.443 V | never crosses | 417 ps | 697 ps | lost |
| tt, lump300f | 211 ps | 0.058 V | never crosses | 2534 ps | 4181 ps | lost |

The required width is the kit Liberty's min_pulse_width on GATE at the measured slew, by linear interpolation (past 2.5 ns the table's last segment is extended). The 0.121 ns that the design first named is that table's first entry, for an 18.6 ps edge. In every run the latch still follows D once LT rises fully, so the item is lost to the short pulse and not to the bench.

Verdict: holds, and the design as written fails it. The new item is lost at every load and both corners, even with the bare eight-pin bank. At ss with the bare bank the pulse is 147 ps wide at half supply, so a check against the fixed 0.121 ns would pass it although the latch never opens. The rise of a drive-1 NOR through its series PMOS is slower than the 210 to 335 ps that X takes to follow Y.

## Case 2: request against data in an empty FIFO

With all latches transparent the request moves through two C-elements per stage, the data through one dlhq D to Q and its wire, and nothing matches the two.

Deck case2_fifo_bundle.sp, at ss_1p08V_125C only. Four stages are chained as in ub_fifo4, each a controller with LT on eight dlhq GATE pins over 100 um of route. The request, acknowledge and data hops between stages are all 0, 50 or 200 um long. The producer raises D and RIN together, so the input gives the data no head start, and no acknowledge comes back from the far end. For every stage we take the time from D's arrival at bit 0 to LT's fall, less the dlhq's setup_falling from the kit Liberty at the measured D and GATE slews. That is the slack. The D to Q delay from the same Liberty, at the measured slew and load, is listed beside the simulated one.

| Hop | Request per stage | Data per stage | D to Q, simulated and Liberty | Slack at stage 0, 1, 2, 3 | Item in every latch |
|---|---|---|---|---|---|
| 0 um | 545 ps | 275 ps | 269 to 278 ps, 284 to 285 ps | 272, 554, 822, 1090 ps | yes |
| 50 um | 666 ps | 333 ps | 304 to 344 ps, 312 to 352 ps | 273, 643, 979, 1313 ps | yes |
| 200 um | 999 ps | 489 ps | 361 to 511 ps, 371 to 527 ps | 273, 880, 1414, 1947 ps | yes |

Verdict: does not hold. With our C-element a stage's request takes about twice as long as its data, so the slack grows along the FIFO, and the least slack is at stage 0, where it depends only on the producer. Seven C-element stages lie between RIN of stage 0 and LT of stage 3. Stage 3 would lose its data only if each of them were about 156 ps faster (188 ps and 278 ps with the longer hops), which would put a C-element below about 120 ps at ss. We did not run case 2 at tt.

## Case 3: mutex handover with unequal grant loads

R1 falls while R2 waits, so G2 rises while G1 still discharges its load. The worst pair is a heavy old grant and a light new one, which the bench as first designed, with equal loads of 1 fF and of the largest Liberty load, does not run.

Deck case3_mutex_handover.sp, at ss_1p08V_125C and tt_1p20V_27C. R1 rises at 0.2 ns and R2 at 1 ns, and R1 falls at 10 ns, once G1 has settled even at 300 fF. The overlap is the peak of min(G1, G2) after R1 falls, in percent of the supply. The specification's limit (the mutex_overlap row) is 10 percent.

| Load on G1 (old grant) | Load on G2 (new grant) | Overlap at ss | Overlap at tt |
|---|---|---|---|
| 1 fF | 1 fF | 0.56 % | 0.54 % |
| 1 fF | 300 fF | 0.05 % | 0.05 % |
| 300 fF | 1 fF | 91.6 % | 92.0 % |
| 300 fF | 300 fF | 41.7 % | 40.7 % |

The same deck sweeps smaller loads, to show where a max_capacitance on G1 and G2 would have to sit.

| Load | Old grant loaded, new grant 1 fF, ss / tt | Both grants loaded, ss / tt |
|---|---|---|
| 2 fF | 0.53 / 0.51 % | 0.51 / 0.49 % |
| 5 fF | 0.47 / 0.46 % | 0.39 / 0.40 % |
| 10 fF | 5.65 / 6.23 % | 2.80 / 3.04 % |
| 20 fF | 29.5 / 28.1 % | 14.9 / 14.2 % |
| 50 fF | 63.9 / 63.9 % | 30.9 / 29.8 % |

Verdict: holds at both corners. A heavy old grant with a light new one gives more than twice the overlap of equal heavy loads. The equal 300 fF pair fails the row too, so the planned bench would still fail the mutex, but a max_capacitance taken from equal loads would sit too high. At 20 fF the equal pair gives 14 to 15 percent and the unequal pair 28 to 29 percent.

## Case 4: a stalled token in ub_dor2_1

After an evaluation with EN = 1, A = B = 0 and Z = 1, no device drives N_DYN. M1 and the PDN are off, and the keeper PMOS is off because Z is high.

Deck case4_dor2_stall.sp, at ff_1p32V_125C, 5 fF on Z. EN rises at 1 ns and A pulses high from 2 to 3 ns, which sets Z. The state is then held to 20 ms in a transient whose step may grow to 10 us (about 1 s of run time, so no .op argument was needed). A second run of the same deck ties N_DYN to 0 V through 1 ohm, which gives the supply current of a held node for comparison.

| Figure | Value |
|---|---|
| N_DYN just after A falls | -0.079 V |
| N_DYN at 1 us | 0.420 V |
| N_DYN at 20 ms | 0.443 V |
| Z right after evaluation | 1.320 V |
| Z lowest in 20 ms | 1.299 V (a move of 1.6 percent of VDD) |
| supply current in the stall | 7.11 uA |
| supply current with N_DYN tied low | 0.030 uA |

Verdict: does not hold. N_DYN does float, and within 1 us leakage sets it to about 0.44 V, where the PMOS leakage of M1 and the keeper balances the NMOS leakage of the PDN and M2. Z moves by 1.6 percent of VDD in the 20 ms window, well within the 10 percent that the retention row allows for 10 ms. The float still costs something. With 0.44 V on its gate M6 conducts against M7, and the stalled cell draws 7.1 uA instead of 0.03 uA.

## Not run

Case 2 ran at ss only, and no case ran at the cold corners. All figures come from stand-ins without layout parasitics beyond the lumped wire, so they show the effects but do not size the cells.
