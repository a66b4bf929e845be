# ub_dor2_1 sizing: the precharged OR2 on its schematic

We sized ub_dor2_1 with the decks in this folder, run on its schematic (cells/ub_dor2_1/ub_dor2_1.cdl) at the three CI corners. The study checks the statetable through every single input move from every stable state, measures the eight switching moves at 39 fF, searches for the shortest pulse on A and B that sets Z while EN = 1, holds the five states that leave Z or N_DYN to a keeper for 20 ms, and measures the dip on Z as EN moves while A is high (review row L1b). It also runs six variants and two planted faults. The circuit and the reasons for its sizes are in doc/cells/ub_dor2_1.md. Nothing here is a sign-off figure, since the retention, noise and slope benches and signoff's arcs check will measure the extracted cell once it is drawn.

## Running the decks

`python3 studies/dor2_sizing/run.py` converts the CDL for ngspice (its MOS lines become calls of the kit's device subcircuits), writes a wrapper per deck, corner and netlist into a new temporary folder, runs each with `ngspice -b` on one thread and prints the report. The runner needs $PDK_ROOT with the IHP SG13G2 kit and ngspice on the PATH. The kit's own .spiceinit expects a $PDK variable, so this folder carries its own, which loads the PSP OSDI models from $PDK_ROOT, sets one thread and fixes the random seed (no deck draws random numbers).

The study is 297 ngspice runs, most of them short pulse runs. The latest run took 164 s with `--jobs 2` and 318 s of CPU, and an earlier one 50 s on 8 cores. The study stays outside CI. tests/test_dor2_sizing.py, part of `make test`, runs the runner's readers, judges, pulse bisection and netlist edits on small written inputs, and checks that walk.sp takes the listed moves, without ngspice.

A run fails, and says why, when ngspice exits with an error or reports a netlist error, when a waveform file or figure is missing, garbled or not a number, when Z ends a move of the walk more than 10 percent of VDD from the rail the statetable gives, when the walk misses one of the 36 moves, when a pulse leaves Z between the rails or has the wrong width, when the healthy cell does not reach a retention state, and when a second measurement disagrees with the first (see the last sections).

| Corner | Model section | Supply | Temperature |
|---|---|---|---|
| tt_1p20V_27C | mos_tt | 1.20 V | 27 C |
| ss_1p08V_125C | mos_ss | 1.08 V | 125 C |
| ff_1p32V_125C | mos_ff | 1.32 V | 125 C |

| Deck | What it runs | Runs |
|---|---|---|
| walk.sp | 47 single input moves, one every 3 ns, that take each of the 36 moves of the twelve stable states, 39 fF on Z | each corner, and the variants at tt |
| arcs.sp | the eight switching moves, each in a copy of its own, measured with .meas on a 5 ps step | tt |
| pulse.sp | EN rises, then one pulse on A or B of a given width, slew and load, whose width the runner bisects | each corner |
| retention.sp | five states, each entered through its own input edges with no .ic, held for 20 ms with a step of up to 20 us, each copy on its own supply | each corner, and both faults at ff |
| retention.sp, fine | the output-keeper-deleted copy for 2 us on a 1 ns step | ff |
| leakage.sp | the five states with the inputs held from the start and Z, N_DYN and Z_B set by .ic, 1 ms | each corner |
| slope.sp | Z set, then EN falls and rises again with A high, at 1 and 39 fF and with EN ramps of 31 ps, 290 ps and 2.5 ns | each corner, and the variants at ss |

Input edges take 290 ps from rail to rail, which is the characteriser's 174 ps slew between 20 and 80 percent, except in the pulse and slope decks, which set their own. A state is named after EN, A, B and Z while it is held, so en1_a0_b0_z1 is the stalled token. A delay runs from the input's half-supply crossing to Z's. A pause runs from the last input edge of the entry until Z has moved by 10 percent of VDD from its level 5 ns later. Leakage is the current of the state's own VDD source at the end of the hold. The runner makes each variant and fault by editing the CDL as it converts it.

## Function and delays

The walk took all 36 moves at every corner, and after each move Z sat within 10 percent of the rail the statetable gives. This includes the four moves in which A or B rises in precharge with Z = 0, the case of review row O2, and the three moves out of the stalled token. Its first four moves (EN, A, A, EN) set Z straight after a clear, stall it and clear it again, which is the slowest EN fall (see the hazards below).

| Corner | A rise | B rise | EN rise with A, B, both high | A fall | B fall | EN fall from the stall |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 323 ps | 322 ps | 316, 315, 302 ps | 413 ps | 404 ps | 454 ps |
| ss_1p08V_125C | 472 ps | 471 ps | 474, 471, 445 ps | 576 ps | 552 ps | 640 ps |
| ff_1p32V_125C | 238 ps | 237 ps | 225, 224, 213 ps | 256 ps | 253 ps | 283 ps |

| Corner | Largest excursion of Z while it holds | Move | Largest with A or B rising in precharge, Z = 0 |
|---|---|---|---|
| tt_1p20V_27C | 40.8 mV | EN rise from en0_a1_b1_z1 | 1.9 mV |
| ss_1p08V_125C | 35.3 mV | EN rise from en0_a1_b1_z1 | 2.3 mV |
| ff_1p32V_125C | 41.1 mV | EN fall from en1_a1_b0_z1 | 5.0 mV |

Review row O2 saw 0.27 to 0.46 V on Z in the input-rising case without the EN gate. Here it is at most 5.0 mV.

## Shortest pulse while EN = 1

pulse.sp starts from EN = A = B = 0 with Z low, raises EN and then pulses A or B. Both edges of the pulse keep the slew's ramp (31 ps for 18.6 ps, 290 ps for 174 ps), and the width is taken between the half-supply crossings, so a pulse narrower than its ramp becomes a runt. A run lasts 15 ns past the pulse's fall, and the pulse sets Z when Z lies within 10 percent of VDD for the last 3 ns. Anything between the rails then fails the run. The runner doubles the width from 640 ps until a pulse sets Z, takes a pulse of no width as failing without a run, and halves the bracket eight times, to 2.5 ps at 39 fF. Runs take a step of up to 50 ps.

| Corner | A, 18.6 ps | A, 174 ps | B, 18.6 ps | B, 174 ps |
|---|---|---|---|---|
| tt_1p20V_27C | 97.5 ps | 222.5 ps | 97.5 ps | 222.5 ps |
| ss_1p08V_125C | 150.0 ps | 287.5 ps | 150.0 ps | 287.5 ps |
| ff_1p32V_125C | 75.0 ps | 147.5 ps | 75.0 ps | 147.5 ps |

Each figure is the shortest width of its bracket that set Z, at 39 fF, and the bracket's other end, 2.5 ps shorter, did not. Just below, the pulse discharges N_DYN part of the way, Z rises to 0.40 to 0.48 V and falls back, and it is under 10 percent of VDD again 0.6 to 2.0 ns after the pulse falls. The keeper pair of N_DYN decides the latch either way within a few nanoseconds, so Z never lingers between the rails as it did on the stand-in of the review of the changes, row 2. Just above, Z reaches 90 percent of VDD 0.9 to 2.8 ns after the pulse falls. A pulse 30 percent shorter than the figure left Z low at every corner, slew and pin.

The keeper of N_DYN takes its input from Z, so the pulse has to hold N_DYN down until M7 has lifted Z past the keeper's threshold, and that takes longer with a heavier load.

| Corner | A, 18.6 ps, 1 fF | A, 18.6 ps, 300 fF | A, 174 ps, 1 fF | A, 174 ps, 300 fF |
|---|---|---|---|---|
| tt_1p20V_27C | 77.5 ps | 482.5 ps | 197.5 ps | 587.5 ps |
| ss_1p08V_125C | 117.5 ps | 742.5 ps | 257.5 ps | 870.0 ps |
| ff_1p32V_125C | 62.5 ps | 322.5 ps | 130.0 ps | 377.5 ps |

At 300 fF the bracket is 5 ps wide. The heavy load needs 2.9 to 6.3 times the pulse of the light one, and just above the 300 fF figure at ss Z takes 6.5 to 7.1 ns to reach 90 percent of VDD. A min_pulse_width that holds at 300 fF is therefore far more than 1/0.7 of what the cell needs at 1 fF, so one figure cannot both hold at the largest load and leave the cell disturbed 30 percent short of it at the smallest, which signoff's arcs check asks for. The variant keeper_from_n_dyn below removes the dependence.

## Retention and leakage

The healthy cell held Z in all five states for the whole 20 ms at every corner. The stalled token was entered after a pulse on A at the 174 ps slew of the search's figure plus two bracket steps (227.5, 292.5 and 152.5 ps at tt, ss and ff), which the fine runs below confirmed. An earlier run that used the bare figure failed at ff, where 147.5 ps did not set Z in the retention deck, whose step control differs.

| Corner | en0_a0_b0_z0 | en0_a1_b0_z1 | en0_a1_b0_z0 | en1_a0_b0_z0 | en1_a0_b0_z1 |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.389 nW | 0.443 nW | 0.392 nW | 0.518 nW | 0.615 nW |
| ss_1p08V_125C | 1.69 nW | 1.13 nW | 1.81 nW | 2.86 nW | 1.37 nW |
| ff_1p32V_125C | 65.0 nW | 44.9 nW | 72.7 nW | 107 nW | 45.3 nW |

In the stalled token at ff the cell draws 34.3 nA, since MKN holds N_DYN at VSS and M6 stays off. The stand-in of the second review's case 4 drew 7.1 uA there.

| Fault at ff_1p32V_125C | What it removes | Result |
|---|---|---|
| output_keeper_deleted | MKZ | en0_a1_b0_z1 lost after 0.504 us, and Z then falls to 0, while the other four states hold 20 ms |
| dynamic_keeper_nmos_deleted | MKN | all five states hold 20 ms, but the stalled token draws 3.08 uA instead of 34.3 nA |

The first fault is the paper's floating output of review row P1. The second is case 4 again, where N_DYN floats up until M6 conducts against M7.

## Slopes: EN moving while A is high

slope.sp sets Z, lets EN fall with A still high (Z must hold through precharge) and then raises EN again (review row L1b). The table gives Z's dip in percent of VDD as EN falls and as EN rises.

| Corner | 1 fF, EN ramp 31 ps | 1 fF, 290 ps | 1 fF, 2.5 ns | 39 fF, 31 ps | 39 fF, 290 ps | 39 fF, 2.5 ns |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 1.2, 7.4 % | 0.1, 5.3 % | 0.0, 1.5 % | 0.4, 3.8 % | 0.1, 3.3 % | 0.0, 1.4 % |
| ss_1p08V_125C | 1.4, 6.5 % | 0.2, 5.4 % | 0.0, 1.9 % | 0.5, 3.4 % | 0.1, 3.2 % | 0.0, 1.6 % |
| ff_1p32V_125C | 0.8, 8.1 % | 0.1, 4.3 % | 0.0, 1.2 % | 0.3, 4.0 % | 0.1, 3.0 % | 0.0, 1.0 % |

At ss_1p08V_125C the worst dip is 6.5 percent of VDD (Z at 1.01 V), with 1 fF and a 31 ps EN edge, against the 19 percent of review row L1b, and the slope bench's 2.5 ns edges give at most 1.9 percent. Z has no path to VSS while EN rises, since MCZ's gate Z_B is low, and deleting M6 and MEN made the dip larger (see the variants). The dip is therefore charge that N_DYN's fall by the whole supply couples into Z, mostly through M7's gate, before M7 turns on.

## Variants

Each variant is the cell with one change. single_clear takes the second fingers of MCZ and MCD away. m2_single takes M2's second finger away. no_mirror deletes M2 and M5. no_m6 deletes M6 and MEN. narrow_kz gives MKZ 0.30 um instead of 0.64 um. keeper_from_n_dyn adds an inverter of N_DYN (0.30 um devices) and drives MKP and MKN from it instead of from Z. Delays are from the walk at tt, dips from slope.sp at ss with 1 fF and EN ramps of 31, 290 and 2500 ps.

| Netlist | Transistors | A rise, EN rise (A), A fall, EN fall | Dip as EN rises |
|---|---|---|---|
| ub_dor2_1 | 22 | 323, 316, 413, 454 ps | 6.5, 5.4, 1.9 % |
| single_clear | 20 | 304, 297, 548, 606 ps | 6.9, 5.8, 1.9 % |
| m2_single | 21 | 319, 313, 413, 453 ps | 6.5, 5.7, 1.9 % |
| no_mirror | 19 | 314, 310, 413, 453 ps | 6.9, 6.1, 2.1 % |
| no_m6 | 20 | 318, 322, 412, 453 ps | 7.6, 5.4, 1.9 % |
| narrow_kz | 22 | 322, 316, 398, 443 ps | 9.5, 8.4, 2.9 % |
| keeper_from_n_dyn | 24 | 324, 317, 407, 427 ps | 2.5, 2.0, 0.5 % |

The second fingers of the clear pair cut Z's fall at tt from 548 to 413 ps (A) and 606 to 454 ps (EN) and cost 19 ps on the rises. The mirror path costs 9 ps on the rises and buys 0.4 to 0.7 points of the dip, and M2's second finger 0.3 points at the 290 ps edge. M6 and MEN buy 1.1 points at the fastest edge and 6 ps on the EN rise. A narrow MKZ saves 15 ps on the falls and brings the fast-edge dip to 9.5 percent, close to the 10 percent line.

keeper_from_n_dyn gave 85.0, 82.5 and 80.0 ps at tt, 18.6 ps and 1, 39 and 300 fF, so its pulse width no longer depends on the load, and its dips are less than half the cell's. It costs two transistors and takes the keeper's input from inside the cell instead of from Z.

## Second measurements

- Delays at tt_1p20V_27C, arcs.sp against the walk: 322.7 against 322.8 ps (A rise), 322.0 against 322.1 ps (B rise), 315.5, 314.6 and 300.8 against 316.1, 314.6 and 301.9 ps (EN rise with A, B, both), 413.0 against 413.0 ps (A fall), 403.7 against 403.6 ps (B fall), 454.8 against 454.2 ps (EN fall). The runner fails past 2 percent.
- Pulse width, A at 39 fF: on a 10 ps step instead of 50 ps, a pulse two bracket steps above the figure set Z and one two steps below the bracket's failing end did not, at every corner and both slews. The runner fails otherwise.
- Leakage, leakage.sp's .ic states against the end of the 20 ms hold: every state at every corner agreed to the printed digit. The runner fails past 5 percent.
- The dip as EN rises with A high at 39 fF and 290 ps, slope.sp against the walk's EN rise from en0_a1_b0_z1: 3.31 against 3.27 percent (tt), 3.17 against 3.14 (ss), 3.01 against 2.97 (ff). The runner fails past 15 percent, or 3 mV for small dips.
- output_keeper_deleted at ff_1p32V_125C, 2 us on a 1 ns step against the 20 ms hold: 0.520 against 0.504 us. The runner fails past 5 percent.

## Hazards in the decks

The EN fall from the stalled token depends on the history. When Z is set straight after a clear, MCZ charges N_CLEAR from Z until Z_B falls, and the clear must first discharge it. A stall entered after a hold through precharge has N_CLEAR discharged and clears Z a little sooner, so the walk and arcs.sp take the slower case.

The pulse runs take a step of up to 50 ps, which moves the threshold by a few picoseconds. The fine runs bound that error to two bracket steps, and the retention deck, whose step control differs again, is given the figure plus those two steps.

The retention deck runs with gear integration, trtol = 1 and reltol = 1e-4, as in studies/dc2_sizing, for the same reasons: trapezoidal steps of tens of microseconds ring, and the default tolerances take steps too long to interpolate a slow drift. leakage.sp starts a transient from .ic, since an operating point does not hold the keeper loops where .nodeset puts them.

## Not run

The cold corners, layout parasitics, mismatch samples, the noise bench's glitches, crossing edges and runts on A and B in the slope deck, the PCHB ring, and the pulse search on B at 1 and 300 fF were not run. Delays were taken at 39 fF and the 174 ps slew only.
