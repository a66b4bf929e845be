# ub_dc2_1

Two-input Muller C-element built on the noise-tolerant domino stage of "A noise-tolerant domino logic circuit with a semi-dynamic output buffer" (Novel Approach, Circuit Analysis and Noise Analysis), with Z = A B + Z (A + B). A C-element has no clock, so A and B play its part. The schematic is written and sized on its own (studies/dc2_sizing). The cell is drawn (see Layout below), and its LEF, Liberty at six corners and Verilog model are generated like the other cells'. It runs as the third stage of ub_fifo4's self-timed ring.

| Port | Direction | Function |
|---|---|---|
| A, B | input | data, which also precharge and evaluate the stage |
| Z | output | rises once A and B are both high, falls once both are low, holds otherwise |
| VDD, VSS | supply | rails, shared with the kit's rows |

## Circuit

The cell has thirteen transistors (cells/ub_dc2_1/ub_dc2_1.cdl). Devices carry the paper's names where the paper has one.

| Device | Paper's part | Gate | Between | Role |
|---|---|---|---|---|
| M1A, M1B | M1, precharge PMOS | A, B | VDD and N_DYN, in series through N_PRE | the reset network, pulls N_DYN high when A and B are both low |
| MA, MB | pull-down network | A, B | N_DYN and N_FOOT, in series through N_SET | the set stack, pulls N_DYN low when A and B are both high |
| M4A, M4B | M4, stacking foot | VDD | N_FOOT and VSS | always on, two fingers, gives M6's source a path to VSS |
| M2 | mirror device | N_FOOT | N_DYN and N_MIRROR | mirror path, N_DYN side |
| M5 | extra evaluation device | B | N_MIRROR and VSS | mirror path, under M2 |
| M6A, M6B | M6, buffer NMOS | N_DYN | Z and N_FOOT | pulls Z low onto N_FOOT, two fingers |
| M7 | M7, buffer PMOS | N_DYN | VDD and Z | pulls Z high |
| MKP, MKN | keeper | Z | N_DYN and VDD, N_DYN and VSS | weak inverter from Z back to N_DYN |

With A and B both high the set stack discharges N_DYN through M4, M7 turns on and Z rises. With both low the reset network charges N_DYN, M6 turns on and Z falls onto N_FOOT, which M4 holds at VSS. In the two states with A and B unequal neither network conducts, and the keeper holds N_DYN at the level Z gives it. Since M6 and M7 share their gate, Z is simply the complement of N_DYN, as in the paper's semi-dynamic buffer. Z is always driven, so it shows no precharge pulse and needs no keeper of its own. The paper's buffer turns M6 off during precharge by lifting its source with N_FOOT. Here M4 never turns off, so that Z can fall when A and B both fall.

The keeper is a full weak inverter from Z, so MKP and MKN with M6 and M7 form the inverter pair that holds N_DYN in either state. MKP holds N_DYN high while Z is low, and MKN holds it low while Z is high. Taking the keeper's input from Z saves the two transistors of a separate inverter.

We read the mirror path from Circuit Analysis. M5 is an "additional evaluation transistor" whose stacking effect lowers the gate-source voltage of the device above it, and the speed lost to "stacking effect in mirror current path" is won back "by widening the M2". So M5 sits between the mirror device and ground, and M2 is the mirror device on N_DYN's side. The text calls the device above M5 M3 in one sentence and M2 in the next, and we take both as the one mirror device. Its gate is N_FOOT, so that the voltage drop across the foot turns it on. M5's gate is B instead of the clock. The set stack conducts only with B high, and Z falls only with B low, so M5 leaves the mirror path free during a set and cuts it during a reset, while M6 lifts N_FOOT as it discharges the load.

The fault dc2_keeper_deleted removes MKP and MKN, and the study plants the same edit on the schematic.

## Sizes

| Devices | W (um) | L (um) | Reason |
|---|---|---|---|
| M1A, M1B | 1.06 | 0.13 | two PMOS in series must charge N_DYN against MKN, so both take the full PMOS width |
| MA, MB | 0.64 | 0.13 | with M4 they make three NMOS in series that must discharge N_DYN against MKP, so both take the full NMOS width |
| M4A, M4B | 2 x 0.64 | 0.13 | M4 carries Z's whole fall current in series with M6 |
| M2 | 0.64 | 0.13 | full width, twice M5, the widening the paper asks for within one finger |
| M5 | 0.30 | 0.13 | M2 above it stays below threshold, so M5 needs no width, and the narrowest device that takes a contact keeps B's load down |
| M6A, M6B | 2 x 0.64 | 0.13 | in series with M4, so that Z falls about as fast as M7 raises it |
| M7 | 1.06 | 0.13 | drive 1, as ub_c2_1's output PMOS |
| MKP | 0.30 | 0.50 | weak, W/L 0.6 against 2.0 for the set stack, whose NMOS are stronger still |
| MKN | 0.30 | 1.00 | weak, W/L 0.3 against the reset network's 4.1 |

Only the keeper takes a longer L. Every finger is a plain stripe with W between 0.30 and 0.64 um for NMOS and 0.30 and 1.06 um for PMOS, so the cell needs 9 NMOS and 4 PMOS stripes and the NMOS row sets its width. MKN is twice as long as MKP, since an NMOS carries more current than a PMOS of the same size. B drives M5 besides M1B and MB, so its pin capacitance is a little above A's.

The second fingers of M4 and M6 are the only devices beyond the eleven the topology needs. Without them, Z's fall took 452 ps at tt against 333 ps with them, while the rise stayed at 298 to 309 ps.

## What differs from the paper

- The inputs are the clock. The precharge is two series PMOS on A and B instead of one on the clock, and the evaluation is the set stack A B.
- M4 is always on, with its gate on VDD, where the paper clocks it. The paper's buffer holds Z through precharge by turning M6 off, but a C-element must pull Z low when A and B fall, so M6's source needs a path to VSS at all times.
- M5's gate is B.
- M2 is not widened beyond one finger. In this cell N_FOOT never rises high enough to turn M2 on (see below), so a second finger only adds capacitance and leakage.
- N_DYN has a full weak inverter pair as its keeper, and not only a PMOS, because the states with A and B unequal leave N_DYN at either level to the keeper for as long as the handshake pauses.
- The paper's 90 nm delay and power tables are context only, and nothing here is fitted to them.

## What M4 and M5 buy

`python3 studies/dc2_sizing/run.py` runs the cell next to variants without M4 (N_FOOT shorted to VSS), without M5 (M2's source on VSS) and without the mirror path (M2 and M5 deleted). The figures below come from its latest run (236 ngspice runs, 247 s of CPU), and studies/dc2_sizing/README.md has the rest.

| Netlist | A fall to Z fall at tt | Glitch survived at ff, Z = 0 with A high, with B high | Glitch survived at ff, Z = 1 with A high, with B high | Leakage at ff, Z = 0 with A and B low, with A high |
|---|---|---|---|---|
| ub_dc2_1 | 333 ps | 0.980, 0.959 V | 0.923, 0.954 V | 48.6, 52.4 nW |
| without M4 | 282 ps | 0.954, 0.938 V | 0.918, 0.938 V | 48.1, 51.9 nW |
| without M5 | 333 ps | 0.980, 0.959 V | 0.923, 0.954 V | 53.4, 57.3 nW |
| without M2 and M5 | 325 ps | 0.964, 0.938 V | 0.913, 0.938 V | 47.8, 51.6 nW |

M4 buys 21 to 26 mV of glitch height in the Z = 0 states, the stacking effect of Circuit Analysis, and 5 to 16 mV in the Z = 1 states. It costs 51 ps on Z's fall at tt, since Z falls through M6 and M4 in series, and Z's low level then rides on N_FOOT, which moved Z by up to 7.2 mV while it held at tt, against 1.5 mV without M4. The noise row asks for 0.30 V, so the gain matters little here.

M5 buys leakage. In the two states with B low and N_DYN high it stacks under M2 and saves 4.8 to 4.9 nW at ff, about 9 percent. It changes no delay and no glitch height. The mirror path as a whole buys no speed, because N_FOOT never rose above 198 mV in the walk (at ff, while Z fell), well below M2's threshold. Without M2 and M5 the cell is 5 to 13 ps faster and leaks less, and it survives glitches 10 to 21 mV lower. We keep both as the paper draws them. Dropping them would save two transistors.

## Retention

The same run entered each of the six stable states through an input sequence and held it for 20 ms. The healthy cell held Z in every state at every corner. Leakage ranged from 0.29 to 0.42 nW at tt, 0.57 to 1.53 nW at ss and 22.3 to 57.8 nW at ff.

With the keeper deleted, the two states with Z = 1 and one input low lose Z, because nothing holds N_DYN low against the precharge pair's leakage. At ff_1p32V_125C Z moved by 10 percent of VDD after 0.424 us (A high, B low) and 0.361 us (A low, B high), and then fell to 0. So the fault loses Z = 1 within 1 us, far short of the retention row's 10 ms. At tt it took 106 to 118 us and at ss 8.8 to 12.0 us. The two states with Z = 0 and one input high held for the whole 20 ms at every corner without the keeper.

## Layout

ubod/cells/ub_dc2_1.py draws the cell 12 sites wide, 5.76 by 3.78 um or 21.77 um², in Metal1 only. One NMOS diffusion runs from the left MKN, M5, M2, MA, MB, M4A, M4B, M6A, M6B, so N_FOOT sits on three contact columns that Metal1 joins along the row, and M2's gate takes N_FOOT over the lowest track. Above it MKP sits over MKN, the precharge pair over the set stack and M7 over M6B. N_DYN leaves the NMOS row at the left end beside the keeper and runs back along the PMOS row to the poly bar that joins M6's and M7's gates, which leaves the three tracks between the rows to N_FOOT, A and B. M4's gates share a poly bar tied to VDD over the empty part of the PMOS row.

Each keeper gate is drawn as long as its L, 1.00 um under MKN and 0.50 um under MKP, and the contacted pitch beside it grows to match. The NMOS row sets the width. It needs at least 5.48 um of Activ, 11 sites leave only 5.06 um inside the side margins, and the 0.06 um to spare lies between the keeper and M5. The keeper holds the two leftmost gate columns and everything else is placed from the right side, so the fault dc2_keeper_deleted can take out MKN, MKP and the lines that draw them without moving any other shape. The riser of N_DYN stays where it is without them.

| Port | Metal1 | Room for a router's Via1 pad |
|---|---|---|
| A | upper track, x = 0.52 to 2.94 um | x = 0.52 to 1.645 um, left of B's gate pad below |
| B | middle track, x = 1.74 to 4.305 um | x = 3.635 to 4.42 um, clear of N_FOOT and N_DYN |
| Z | middle of the PMOS row, x = 0.57 to 4.91 um, and the output strap | all along the PMOS row |

Every drc, abutment, lvs, pex, lef and original item of the cell passed in `signoff run` on a copy of signoff/ubod.toml with `--only drc,abutment,lvs,pex,lef,original`. LVS matched all 13 devices, MKP at W/L 0.30/0.50 um and MKN at 0.30/1.00 um, and pex found 6.27 fF of wiring capacitance.

## Retention bench

benches/retention.sp is the sign-off bench behind the row retention_ub_dc2_1, and signoff runs it on the extracted cell at every corner. It holds one copy of the cell for each of the four states that leave N_DYN to the keeper, with 1 fF on Z, the smallest load of the Liberty index. Every copy starts from A = B = 0 with Z low, runs one whole handshake (A rise, B rise, A fall, B fall) and then enters its state through input edges, one every 2 ns. No node is set by an initial condition. The run then holds the inputs for 20 ms. The order of the edges leaves N_PRE charged and N_SET discharged, so that z1_a1_b0 and z0_a1_b0 are entered with the charge sharing that the set stack and the reset network can give.

| State | Entry after the handshake | Held |
|---|---|---|
| z1_a1_b0 | A rise, B rise, B fall | Z high, A high, B low |
| z1_a0_b1 | B rise, A rise, A fall | Z high, A low, B high |
| z0_a1_b0 | A rise | Z low, A high, B low |
| z0_a0_b1 | B rise | Z low, A low, B high |

ubod.benches.retention reads the waveforms. A state's pause runs from its last input edge until Z has moved by 10 percent of VDD from its level 5 ns after that edge, and a state that holds through the window counts as 20 ms. The figure ub_dc2_1_pause_ms is the least pause over the states, and the script names the state that set it. The script fails without a figure when the output is missing, empty or garbled, when a state is not listed or has no waveform, and when a copy did not reach its state or the run ended before the window closed. The same deck holds ub_dor2_1's four states, which doc/cells/ub_dor2_1.md describes.

Each row below comes from `signoff sim signoff/ubod.toml retention --corner CORNER --out build/signoff/sim_retention_ff` (and _tt, _ss). The CPU time is that of the whole command, signoff's extraction included.

| Corner | ub_dc2_1_pause_ms | States | CPU |
|---|---|---|---|
| ff_1p32V_125C | 20 | all four held for the whole window | 6.9 s |
| tt_1p20V_27C | 20 | all four held for the whole window | 7.2 s |
| ss_1p08V_125C | 20 | all four held for the whole window | 7.3 s |

The figure of 20 ms is the window, not a measured pause. `signoff sim signoff/ubod_corners.toml retention` gave 20 ms at the three cold corners as well.

### Without the keeper

tests/test_retention_bench.py writes the extracted netlist less MKP and MKN into its own folder, runs the bench on it at ff_1p32V_125C in plain ngspice, with the window cut to 2 us. Z = 1 with A low and B high is lost first, after 459.8 ns, and Z = 1 with A high and B low after 462.1 ns. Both Z = 0 states held through the 2 us. A run that holds the worst state 5 ns longer than that pause sees Z move, and one that holds it 5 ns less does not, where 5 ns is those runs' output step.

The same test checks the pause against a hand calculation in the worst state, with N_DYN made a port of the netlist and held by a source. A DC sweep of that source gives the allowed swing, from VSS, where the set stack left N_DYN, to the level at which Z has fallen by 10 percent of VDD. At the middle of the swing an operating point gives the leakage into N_DYN, and a 1 MHz small-signal run gives the node's whole capacitance, wiring, gates and junctions together, from the current through the source. The extracted wiring alone is 2.76 fF of it.

| Quantity | Value |
|---|---|
| C(N_DYN) | 6.76 fF |
| allowed swing | 0.545 V |
| leakage at mid-swing | 9.68 nA |
| C times swing over leakage | 381 ns |
| bench's pause | 459.8 ns |

The bench's pause is 21 percent longer than the estimate. The estimate starts N_DYN at VSS, while A's falling edge couples it a little below VSS before the drift begins, and it takes one capacitance and one leakage for the whole swing. The test fails when the two differ by more than a factor of 1.4.
