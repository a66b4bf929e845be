# ub_dc2_1 sizing: the domino C-element on its schematic

We sized ub_dc2_1 with the decks in this folder, run on its schematic (cells/ub_dc2_1/ub_dc2_1.cdl) at the three CI corners. The study checks the C-element's function through every single input move, measures the four delays at 39 fF, how long each stable state holds with and without the keeper, the leakage in each state and the highest input glitch each kept state survives. It also runs five variants of the cell, which show what M4, M5, the mirror path and the second fingers buy. The circuit and the reasons for its sizes are in doc/cells/ub_dc2_1.md. Nothing here is a sign-off figure, since the retention, noise and slope benches will measure the extracted cell once it is drawn.

## Running the decks

`python3 studies/dc2_sizing/run.py` converts the CDL for ngspice (its MOS lines become calls of the kit's device subcircuits), writes a wrapper per deck, corner and netlist into a new temporary folder, runs each with `ngspice -b` on one thread and prints the report. The runner needs $PDK_ROOT with the IHP SG13G2 kit and ngspice on the PATH. The kit's own .spiceinit expects a $PDK variable, so this folder carries its own, which loads the PSP OSDI models from $PDK_ROOT, sets one thread and fixes the random seed (no deck draws random numbers).

The study is 236 ngspice runs. The latest run took 42 s on 8 cores and 247 s of CPU, so expect about two minutes on 2 cores. tests/test_dc2_sizing.py, part of `make test`, runs the runner's reader, judges and netlist edits on small written inputs, without ngspice.

A run fails, and says why, when ngspice exits with an error or reports a netlist error, when a waveform file or figure is missing, garbled or not a number, when Z ends a move of the walk, or the healthy cell's Z enters a state, more than 10 percent of VDD from the rail the C-element gives, when the walk misses one of the twelve moves, and when a second measurement disagrees with the first (see the last section).

| Corner | Model section | Supply | Temperature |
|---|---|---|---|
| tt_1p20V_27C | mos_tt | 1.20 V | 27 C |
| ss_1p08V_125C | mos_ss | 1.08 V | 125 C |
| ff_1p32V_125C | mos_ff | 1.32 V | 125 C |

| Deck | What it runs | Runs |
|---|---|---|
| walk.sp | sixteen single input moves, one every 3 ns, that take each of the twelve moves of the C-element's six stable states, 39 fF on Z | each corner, the cell and each variant |
| retention.sp | the six stable states, each entered through its own input sequence with no .ic, then held for 20 ms with a step of up to 20 us, each copy on its own supply | each corner, the cell and the keeper-deleted copy |
| leakage.sp | the six states with the inputs held from the start and Z and N_DYN set by .ic, 1 ms | each corner, the cell and each variant |
| glitch.sp | a triangle of 300 ps base on the input that would switch Z, in one kept state, 1 fF on Z, height bisected | ff_1p32V_125C, the cell and three variants |
| arcs.sp | each of the four arcs in a copy of its own, measured with .meas on a 1 ps step | tt_1p20V_27C |
| retention.sp, fine | the keeper-deleted copy for 5 us on a 1 ns step | ff_1p32V_125C |

Every input edge takes 290 ps from rail to rail, which is the characteriser's 174 ps slew between 20 and 80 percent. A state is named after Z, A and B while it is held, so z1_a0_b1 holds Z = 1 with A low and B high. A delay runs from the input's half-supply crossing to Z's. A pause runs from the last input move of the entry until Z has moved by 10 percent of VDD from its level 5 ns later. Leakage is the current of the state's own VDD source at the end of the hold. The runner plants the keeper-deleted fault and makes each variant by editing the CDL as it converts it.

## Function and delays

The walk took all twelve moves at every corner, and after each move Z sat within 10 percent of the rail the C-element gives.

| Corner | A rise to Z rise | B rise to Z rise | A fall to Z fall | B fall to Z fall | Largest excursion of Z while it holds | Highest N_FOOT |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 302 ps | 309 ps | 333 ps | 330 ps | 7.2 mV | 134 mV |
| ss_1p08V_125C | 440 ps | 457 ps | 480 ps | 465 ps | 8.3 mV | 118 mV |
| ff_1p32V_125C | 222 ps | 229 ps | 224 ps | 223 ps | 8.4 mV | 198 mV |

The largest excursion comes as A or B rises from A = B = 0, a move that leaves Z low. The rising input shares the charge of the set stack's middle node N_SET with N_DYN or N_FOOT, and Z, which sits on N_FOOT through M6, follows a little. N_FOOT is highest while Z falls, when M6 discharges the load through M4.

## Retention and leakage

The healthy cell held Z in all six states for the whole 20 ms at every corner.

| Corner | z0_a0_b0 | z0_a1_b0 | z0_a0_b1 | z1_a1_b1 | z1_a1_b0 | z1_a0_b1 |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 0.298 nW | 0.289 nW | 0.306 nW | 0.353 nW | 0.386 nW | 0.415 nW |
| ss_1p08V_125C | 1.36 nW | 1.43 nW | 1.53 nW | 0.571 nW | 0.933 nW | 0.796 nW |
| ff_1p32V_125C | 48.6 nW | 52.4 nW | 57.8 nW | 22.3 nW | 34.4 nW | 37.1 nW |

The keeper-deleted copy loses both kept Z = 1 states and keeps both kept Z = 0 states, as the fault is meant to. With Z high and one input low, N_DYN is held by nothing, and the precharge pair's leakage, with one of its two PMOS on, lifts N_DYN until the buffer turns. Z then falls all the way to 0. With Z low, N_DYN floats high against the set stack with one device off and the mirror path, and it stays high enough in 20 ms at every corner.

| Corner | z1_a1_b0 | z1_a0_b1 | z0_a1_b0, z0_a0_b1 |
|---|---|---|---|
| tt_1p20V_27C | 118 us | 106 us | held for 20 ms |
| ss_1p08V_125C | 8.77 us | 12.0 us | held for 20 ms |
| ff_1p32V_125C | 0.424 us | 0.361 us | held for 20 ms |

## Variants

Each variant is the cell with one change. single_fingers takes the second fingers of M4 and M6 away. m2_widened gives M2 a second finger. no_m5 deletes M5 and puts M2's source on VSS. no_mirror deletes M2 and M5. no_m4 replaces M4 by a short, so that N_FOOT is VSS and M2's gate with it.

| Netlist | Transistors | Delays at tt, A rise, B rise, A fall, B fall | A fall at ss and ff | Largest excursion at tt | Leakage at ff, z0_a0_b0, z0_a1_b0, z0_a0_b1 | Leakage at ff, z1_a1_b1, z1_a1_b0, z1_a0_b1 |
|---|---|---|---|---|---|---|
| ub_dc2_1 | 13 | 302, 309, 333, 330 ps | 480, 224 ps | 7.2 mV | 48.6, 52.4, 57.8 nW | 22.3, 34.4, 37.1 nW |
| single_fingers | 11 | 298, 307, 452, 449 ps | 671, 317 ps | 10.0 mV | 48.1, 51.9, 57.3 nW | 16.4, 28.5, 31.1 nW |
| m2_widened | 14 | 308, 315, 340, 337 ps | 492, 228 ps | 6.9 mV | 48.7, 52.5, 63.5 nW | 22.3, 34.4, 37.1 nW |
| no_m5 | 12 | 302, 309, 333, 330 ps | 480, 224 ps | 7.6 mV | 53.4, 57.3, 57.8 nW | 22.3, 34.4, 37.1 nW |
| no_mirror | 11 | 296, 303, 325, 323 ps | 467, 219 ps | 7.6 mV | 47.8, 51.6, 52.1 nW | 22.3, 34.4, 37.1 nW |
| no_m4 | 11 | 291, 298, 282, 280 ps | 399, 182 ps | 1.5 mV | 48.1, 51.9, 57.3 nW | 21.8, 33.9, 36.6 nW |

The next table gives the highest glitch each kept state survives at ff_1p32V_125C. That is the last height at which Z stayed within 10 percent of its rail, 5.2 mV below the first that failed.

| Netlist | z0_a1_b0, glitch up on B | z0_a0_b1, glitch up on A | z1_a1_b0, glitch down on A | z1_a0_b1, glitch down on B |
|---|---|---|---|---|
| ub_dc2_1 | 0.980 V | 0.959 V | 0.923 V | 0.954 V |
| no_m5 | 0.980 V | 0.959 V | 0.923 V | 0.954 V |
| no_mirror | 0.964 V | 0.938 V | 0.913 V | 0.938 V |
| no_m4 | 0.954 V | 0.938 V | 0.918 V | 0.938 V |

N_FOOT never rises above 198 mV, well below M2's threshold, so the mirror path adds no current that counts to the set. Without M2 and M5 the cell is 5 to 13 ps faster, and widening M2 makes it slower and leakier. The mirror path adds 10 to 21 mV of glitch height, most likely through M2's drain capacitance on N_DYN, since deleting M5 alone changes none of the heights. M4 buys 21 to 26 mV of glitch height in the Z = 0 states and 5 to 16 mV in the Z = 1 states, and costs 51 ps on Z's fall at tt. M5 saves 4.8 to 4.9 nW at ff in the two states with B low and N_DYN high. The second fingers of M4 and M6 cut Z's fall at tt from 452 to 333 ps, against a rise of 302 to 309 ps.

## Second measurements

- Delays at tt_1p20V_27C, arcs.sp against the walk: 301.8 against 301.8 ps (A rise), 309.2 against 309.1 ps (B rise), 332.5 against 332.6 ps (A fall), 330.2 against 330.2 ps (B fall). The runner fails past 2 percent.
- Leakage, leakage.sp's .ic states against the end of the 20 ms hold: every state at every corner agreed to the printed digit. The runner fails past 5 percent.
- The keeper-deleted copy at ff_1p32V_125C, 5 us on a 1 ns step against the 20 ms hold: 0.425 against 0.424 us (z1_a1_b0) and 0.365 against 0.361 us (z1_a0_b1). The runner fails past 5 percent.
- Each glitch search runs again on a 2 ps step instead of 10 ps, where Z must survive two bisection steps below the figure and fail two steps above it. Every search passed.

## Hazards in the decks

The retention deck runs with gear integration. With the trapezoidal rule and steps of tens of microseconds, Z and the supply currents rang from one point to the next, and the ringing swamped the leakage. It also runs with trtol = 1 and reltol = 1e-4, since with the defaults the slow drift of a lost state took steps of over a hundred nanoseconds, and the pause interpolated between them missed the fine run's by more than the 5 percent the runner allows.

ngspice leaves a vector from an earlier .meas in place when a later .meas of the same name fails, so the decks that loop write their waveforms with wrdata and the runner measures them. The operating point with .nodeset did not hold the keeper loop where it was set once gmin stepping began, so leakage.sp starts a transient from .ic instead.

## Not run

The cold corners, layout parasitics, mismatch samples, input slews other than 174 ps, loads other than 39 fF (and 1 fF for the glitches), the slow and crossing input edges of the slope bench, and the glitch search at tt and ss were not run.
