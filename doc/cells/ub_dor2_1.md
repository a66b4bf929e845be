# ub_dor2_1

Precharged OR2 for PCHB pipelines, built on the noise-tolerant domino stage of "A noise-tolerant domino logic circuit with a semi-dynamic output buffer" (Novel Approach, Circuit Analysis and Noise Analysis), with Z' = EN (Z + A + B) + !EN Z (A + B). EN clocks the stage. The schematic is written and sized on its own (studies/dor2_sizing), the cell is drawn (see Layout below), and its LEF, Liberty and Verilog model are generated like the other cells'. The rules it must meet beyond the function are under A stalled token below.

| Port | Direction | Function |
|---|---|---|
| A, B | input | data |
| EN | input | evaluate when high, precharge when low |
| Z | output | rises in evaluation once A or B is high and then holds, and in precharge holds a 1 while A or B is high and falls once both are low |
| VDD, VSS | supply | rails, shared with the kit's rows |

## Circuit

The cell has 22 transistors (cells/ub_dor2_1/ub_dor2_1.cdl), against a first guess of about 20. Devices carry the paper's names where the paper has one.

| Device | Paper's part | Gate | Between | Role |
|---|---|---|---|---|
| M1 | M1, precharge PMOS | EN | VDD and N_DYN | charges N_DYN in precharge |
| MA, MB | pull-down network | A, B | N_DYN and N_FOOT, in parallel | discharge N_DYN in evaluation once A or B is high |
| M4 | M4, stacking foot | EN | N_FOOT and VSS | on in evaluation, lets N_FOOT float in precharge |
| M2A, M2B | mirror device, widened | N_FOOT | N_DYN and N_MIRROR | mirror path, N_DYN side, two fingers |
| M5 | extra evaluation device | EN | N_MIRROR and VSS | mirror path, under M2 |
| M6 | M6, buffer NMOS | N_DYN | N_BUF and N_FOOT | holds Z low through MEN while the stage waits |
| MEN | none | EN | Z and N_BUF | cuts M6 off Z in precharge |
| M7 | M7, buffer PMOS | N_DYN | VDD and Z | raises Z |
| MKP, MKN | none | Z | N_DYN and VDD, N_DYN and N_FOOT | keeper of N_DYN, a weak inverter from Z |
| MZBP, MZBN | none | Z | Z_B and VDD, Z_B and VSS | output keeper, a weak inverter from Z into Z_B |
| MKZ | none | Z_B | VDD and Z | output keeper, holds Z high in precharge |
| MCE, MCA, MCB | none | EN, A, B | VDD and Z_B, in series | clear, lift Z_B once EN, A and B are all low |
| MCZA, MCZB | none | Z_B | Z and N_CLEAR | clear, pull Z low, two fingers |
| MCDA, MCDB | none | N_DYN | N_CLEAR and VSS | clear, only while N_DYN is high, two fingers |

In evaluation M1 is off and M4, M5 and MEN are on. Once A or B rises, the PDN discharges N_DYN through M4, M7 raises Z and the keeper flips. MKN then holds N_DYN at VSS through M4 for as long as EN stays high, whatever A and B do next, which is the stalled token of the rules below. Z never falls in evaluation. While the stage waits with A = B = 0, MKP holds N_DYN high and Z is held low twice, through MEN, M6 and M4 and through MCZ and MCD.

In precharge M1 charges N_DYN, M7 turns off and M4 lets N_FOOT float. MEN cuts M6 off Z, so an input that rises now lifts N_FOOT through the PDN but cannot lift Z (the first review's O2). MKN's source is N_FOOT, so MKN cannot fight M1 either, even while Z is high. Z is left to its output keeper, a loop from Z through the weak inverter MZBP, MZBN into Z_B and back through MKZ and the clear devices. With Z high, MZBN holds Z_B low and MKZ holds Z (the first review's P1). Once EN, A and B are all low, the stack MCE, MCA, MCB overpowers MZBN and lifts Z_B, MKZ turns off and MCZ with MCD pulls Z to VSS (the first review's L1). MZBP then holds Z_B high, so Z stays low if an input rises again before EN does. The clear thus pulls Z low only when A and B are both low and EN = 0.

Z is the NAND of N_DYN and Z_B, with M7 and MKZ as its pull-ups. MCD shares its gate with M7, so in evaluation the clear lets go of Z just as M7 turns on, and the two never fight. Z only ever falls through MCZ, whose gate is MKZ's, so nothing overwrites Z against MKZ, and MKZ need not be weak. The weak part of the output keeper is MZBN, which the clear stack overpowers.

We read the mirror path as in ub_dc2_1 (doc/cells/ub_dc2_1.md), with M2 on N_DYN's side and M5 under it, and M5 takes EN. When EN rises with an input already high (the first review's L1b), N_FOOT still sits near VDD less a threshold from the precharge, M2 is fully on, and the mirror path pulls N_DYN down beside the PDN.

## Sizes

| Devices | W (um) | L (um) | Reason |
|---|---|---|---|
| M1 | 0.64 | 0.13 | nothing fights it, since MKN's source floats in precharge, and a narrow M1 leaks less into N_DYN in the stalled token |
| MA, MB | 0.64 | 0.13 | in series with M4 they must discharge N_DYN against MKP, so both take the full NMOS width |
| M4 | 0.64 | 0.13 | only N_DYN's charge flows through it, since Z never falls in evaluation |
| M2A, M2B | 2 x 0.64 | 0.13 | the widening the paper asks for, a second finger |
| M5 | 0.64 | 0.13 | in series with both fingers of M2 |
| M6, MEN | 0.30 | 0.13 | they only hold Z low while the stage waits, beside the clear pair |
| M7 | 1.06 | 0.13 | drive 1, as ub_c2_1's and ub_dc2_1's output PMOS |
| MKP | 0.30 | 0.50 | weak, W/L 0.6 against 4.9 for each PDN device, as in ub_dc2_1 |
| MKN | 0.30 | 1.00 | weak as in ub_dc2_1, since it only holds N_DYN against leakage |
| MZBP | 0.30 | 0.50 | weak, it holds Z_B high while Z is low |
| MZBN | 0.30 | 1.00 | weak, so that the clear stack, W/L 8.2 for each of three PMOS, overpowers it |
| MKZ | 0.64 | 0.13 | nothing fights it, and at 0.30 um the dip of Z as EN rises grew to 9.5 percent of VDD |
| MCE, MCA, MCB | 1.06 | 0.13 | three PMOS in series must lift Z_B quickly, since the clear is the stage's path to neutral |
| MCZA, MCZB, MCDA, MCDB | 2 x 0.64 each | 0.13 | Z's only falling path is these two NMOS in series, and with one finger each Z fell in 548 ps against 413 ps at tt |

Only the keepers and the weak inverter take a longer L. Every finger is a plain stripe with W between 0.30 and 0.64 um for NMOS and 0.30 and 1.06 um for PMOS, so the cell needs 14 NMOS and 8 PMOS stripes.

## What differs from the paper

- EN is the paper's clock, and A and B form its OR.
- The paper's output keeps its value through precharge and returns low only in the next evaluation. Here Z falls in precharge once A and B are both low, through the clear, which has no counterpart in the paper.
- M6 reaches Z through MEN. Since the clear takes every fall of Z, M6 only holds Z low while the stage waits.
- N_DYN has a full weak keeper pair from Z, and Z an output keeper.
- M2 is widened by a second finger.
- The paper's 90 nm delay and power tables are context only, and nothing here is fitted to them.

## Sizing study

`python3 studies/dor2_sizing/run.py` runs the schematic at the three CI corners (297 ngspice runs, 318 s of CPU in its latest run), and studies/dor2_sizing/README.md has the rest of its figures. The walk took all 36 moves of the twelve stable states, with Z within 10 percent of its rail after each, and an input rising in precharge moved Z by at most 5.0 mV. Delays are at 39 fF with 174 ps input slews.

| Corner | A rise | EN rise, A high | A fall | EN fall from the stalled token |
|---|---|---|---|---|
| tt_1p20V_27C | 323 ps | 316 ps | 413 ps | 454 ps |
| ss_1p08V_125C | 472 ps | 474 ps | 576 ps | 640 ps |
| ff_1p32V_125C | 238 ps | 225 ps | 256 ps | 283 ps |

The shortest pulse on A or B that sets Z while EN = 1 came out the same on both pins to the 2.5 ps of the bisection. Just below it Z rises to 0.40 to 0.48 V and falls back under 10 percent of VDD within 2.0 ns, and a pulse 30 percent shorter leaves Z low.

| Corner | 18.6 ps slew, 39 fF | 174 ps slew, 39 fF | 18.6 ps slew, 1 and 300 fF | 174 ps slew, 1 and 300 fF |
|---|---|---|---|---|
| tt_1p20V_27C | 97.5 ps | 222.5 ps | 77.5, 482.5 ps | 197.5, 587.5 ps |
| ss_1p08V_125C | 150.0 ps | 287.5 ps | 117.5, 742.5 ps | 257.5, 870.0 ps |
| ff_1p32V_125C | 75.0 ps | 147.5 ps | 62.5, 322.5 ps | 130.0, 377.5 ps |

The width grows with Z's load, because the keeper of N_DYN takes its input from Z and the pulse must last until M7 has lifted Z past the keeper's threshold. So no single min_pulse_width holds at 300 fF and leaves the cell disturbed 30 percent short of it at 1 fF, as signoff's arcs check asks. The study's variant keeper_from_n_dyn, which drives MKP and MKN from an inverter of N_DYN instead, needed 85.0, 82.5 and 80.0 ps at 1, 39 and 300 fF (tt, 18.6 ps) and halved the dips below, for two more transistors. The characteriser takes the pulse with 1 fF on Z, so Liberty's min_pulse_width holds only for light loads. At 300 fF the schematic needed four to six times as long a pulse, and STA does not see that. The specification's pulse_ub_dor2_1 row now holds the least setting pulse at 300 fF to Liberty's min_pulse_width at the same slew, and the library's rules take N_DYN's keeper from its own inverter of N_DYN, as the variant does. The cell is not redrawn that way yet and the pulse bench is not written, so the row stands on signoff/pending.

All five states that leave Z or N_DYN to a keeper held for 20 ms at every corner, the stalled token entered after the shortest pulse the study confirmed on A. Leakage ranged from 0.389 to 0.615 nW at tt, 1.13 to 2.86 nW at ss and 44.9 to 107 nW at ff, and the stalled token drew 34.3 nA at ff, against 7.1 uA on the stand-in of the second review's case 4. Without MKZ the state EN = 0, A = 1, Z = 1 lost Z after 0.504 us at ff.

As EN rises with A high and Z = 1 (the first review's L1b), Z dipped at ss_1p08V_125C by at most 6.5 percent of VDD, with 1 fF and a 31 ps EN edge, 3.4 percent at 39 fF and 1.9 percent with the slope bench's 2.5 ns edges, against 19 percent on the review's netlist. Z has no path to VSS at that moment, and deleting M6 and MEN made the dip larger, so it is charge that N_DYN's fall couples into Z, mostly through M7's gate, before M7 turns on.

## A stalled token

In a PCHB ring EN comes from the next stage. When stage i has evaluated (Z = 1) and the next stage is blocked, the previous stage may return its output to 0 while stage i still has EN = 1. The cell then sits at EN = 1, A = B = 0, Z = 1 with nothing driving N_DYN, since M1, the PDN and M2 are off and the keeper PMOS is off with Z high.

In the second review's study (studies/second_review, case 4) a stand-in held at ff 1.32 V 125 C lifted N_DYN to 0.44 V within 1 us, but Z moved by only 1.6 percent of VDD in 20 ms. The token held, at the cost of 7.1 uA of supply current through M6 and M7, against 0.03 uA with N_DYN held low.

- A and B may fall while EN = 1, with Z holding. The function already gives this. We judge the cell without signoff's precharge = "!EN" key, so the logic check explores every move. The review of this change found that the key would drop no move of this statetable, since none returns Z to its precharged level in evaluation, so leaving it off costs nothing.
- Falls in evaluation need a timing rule instead. A short pulse on A can leave N_DYN partly discharged with nothing to restore it, and Z then sits between the rails for tens of nanoseconds before it settles. Liberty therefore carries a min_pulse_width on A and B while EN = 1, which signoff's arcs check simulates.
- N_DYN has a full keeper pair during evaluation, as in ub_dc2_1, and not only the PMOS that Z controls.
- EN = 1, A = B = 0, Z = 1 is a named state of the retention and noise benches and of Liberty's leakage states. The retention bench enters it after the shortest legal pulse on A, and the noise bench by A falling after a start with A high.

## Retention

benches/retention.sp holds one copy of the cell for each of four states, next to ub_dc2_1's copies, with 1 fF on Z. Every copy starts from EN = A = B = 0, where the clear path sets Z low at the operating point, and runs one handshake on B (EN rise, B rise, EN fall, B fall) with an edge every 2 ns. It then enters its state through input edges, and no node is set by an initial condition. The run holds the inputs for 20 ms, and ubod.benches.retention prints ub_dor2_1_pause_ms, the least pause over the four states, and names the state that set it.

| State | Entry after the handshake | Held |
|---|---|---|
| z0_a0_b0_en0 | none, the handshake's B fall clears Z | Z low, A, B and EN low (the first review's P1) |
| z1_a1_b0_en0 | EN rise, A rise, EN fall | Z high, A high, B and EN low |
| z0_a0_b0_en1 | EN rise | Z low, A and B low, EN high |
| z1_a0_b0_en1 | EN rise, then a pulse on A | Z high, A and B low, EN high (the stalled token) |

The pulse on A is the shortest legal one, Liberty's min_pulse_width on A when !B&EN at the fastest index slew of 18.6 ps, and its edges take 31 ps, that slew from 20 to 80 percent. A plain deck cannot read its own corner's Liberty, and signoff takes corner parameters only from the locked limits files, so the deck sets dor2_pulse to the largest of these widths over the six committed Liberty files. That is 201.6 ps, from ss_1p08V_m40C, the shortest pulse that is legal at every corner. At the other corners the bench's pulse is longer than their own least legal one, down to 89.8 ps at ff_1p32V_125C. tests/test_retention_bench.py holds the deck's value to the committed Liberty within 0.1 percent.

`signoff run signoff/ubod.toml` ran the bench on the extracted cell with the rest of the library.

| Corner | ub_dor2_1_pause_ms | States |
|---|---|---|
| tt_1p20V_27C | 20 | all four held for the whole window |
| ss_1p08V_125C | 20 | all four held for the whole window |
| ff_1p32V_125C | 20 | all four held for the whole window |

The figure of 20 ms is the window, not a measured pause. In every state Z moved by less than 0.1 mV over the window, because Z is driven in each of them. With EN low it is held by the clear path (Z low) or by MKZ (Z high), and with EN high by M6 through MEN (Z low) or by M7, whose gate N_DYN the keeper MKN holds low (the stalled token). 
The pulse matters for the stalled token. On the schematic at ff a 40 ps pulse on A leaves Z low, and the bench then fails that state as never entered, which tests/test_retention_bench.py checks. Runs on the schematic, each with its own corner's least legal pulse, gave 20 ms in all four states at tt, ss and ff as well.

## PCHB ring bench

benches/pchb.sp runs a ring of three one-bit dual-rail PCHB stages (precharge half buffers) built on ub_dor2_1, with one token circulating. It shows that a pipeline of these cells stays live, which is review row L1, and its figure pchb.cycles is judged by the row pchb_cycles (at least 10 cycles at every corner). ubod/benches/pchb.py reads the waveforms and prints the figures.

### The stage

Stage i takes the rail pair in_i (t, f) and drives the pair out_i.

| Part | Cells | Inputs | Output |
|---|---|---|---|
| data, one a rail | ub_dor2_1 | A = the input rail, B tied low, EN = en_i | out_i.t, out_i.f |
| input completion | sg13g2_nor2_1 | in_i.t, in_i.f | input neutral |
| output completion | sg13g2_nor2_1 | out_i.t, out_i.f | output neutral |
| acknowledge | ub_c2_1 | input neutral, output neutral | ack_i, the stage's L.e |
| enable | ub_dc2_1 | ack_i, ack_i+1 | en_i |

With the cell's function and B low, the stage is the usual PCHB buffer:

- out_i.t' = en_i (out_i.t + in_i.t) + !en_i out_i.t in_i.t, and the same for f
- ack_i = C(!(in_i.t + in_i.f), !(out_i.t + out_i.f)), which is !C(input valid, output valid)
- en_i = C(ack_i, ack_i+1)

A stage evaluates once it is empty and the next stage has taken the last token, and precharges once it holds a token that the next stage has acknowledged. In precharge a rail falls only once its input rail is low, because that is what ub_dor2_1 does. This cannot deadlock, since the previous stage clears its output on its own enable, which never waits for this stage's output to go neutral.

B is tied low rather than given the rail a second time. A second copy would double the load on the previous stage and change nothing in the function, and a low B leaves the clear stack's B device on, so the cell acts as a precharged buffer.

### The ring

The three stages form a ring, and the link from stage 1 to stage 2 crosses the rails. The token's value therefore flips on every lap, and every rail of every stage carries it on alternate laps.

The reset has to leave every state-holding net at one level in the first operating point, or the ring would start differently from corner to corner. ub_dor2_1 sets Z only in evaluation with an input high and clears it only in precharge with both inputs low, so a stage holding a token needs different enables on its two cells while RESET is high, and the stage after it needs its input held low. Seven kit gates do this, and after the release each of them passes its input.

| Gate | Holds while RESET is high |
|---|---|
| sg13g2_or2_1 on stage 0's t enable | stage 0's t cell in evaluation, with RESET on its B, so out0.t is 1 |
| sg13g2_and2_1 on stage 0's f enable | stage 0's f cell in precharge, so out0.f is 0 |
| sg13g2_and2_1 on the t link into stage 1 | stage 1's t input low, so stage 1 does not take the token yet |
| sg13g2_and2_1 on stage 1's enable | stage 1 in precharge, so both its rails are 0 |
| sg13g2_and2_1 on stage 0's input neutral | ack_0 at 0, as in a stage that has just evaluated |
| sg13g2_or2_1 on ack_0 into en_0 | en_0 at 1, so stage 0 keeps its token after the release |
| sg13g2_and2_1 on ack_2 into en_2 | en_2 at 0, so stage 2 is precharged and waits for stage 0 to empty |

The gates on the enables of stages 0 and 1 stay in the ring's path and add about 0.45 ns to each lap at tt. tests/test_pchb_bench.py pushes every state-holding net to its other level with .nodeset and checks that the operating point under RESET comes out the same at each CI corner.

The reader counts the handshake cycles of stage 1 in the 120 ns window that starts at the reset's release. A rail turns high above 70 percent of VDD and low below 30 percent, each edge timed at its half-VDD crossing, so a runt is no edge. A cycle counts once stage 1's rail is back low inside the window, and pchb.cycle_ps is the mean time from one cycle's start to the next. The reader fails without printing a figure when a waveform file is missing, empty or garbled, when stage 1 is not empty at the release, when any stage holds both rails high, when the token's value does not flip from one lap to the next, and when the ring stalls, which is no cycle at all or no cycle ending in the window's last quarter. A ring slow enough to complete fewer than about four cycles would also be reported as stalled, which fails the row just the same.

### Results

The figures come from `signoff sim signoff/ubod.toml pchb --corner CORNER --out build/signoff/sim_pchb_X`, on the extracted netlists of our cells and the kit's, with ub_dor2_1's layout as first extracted. The same command with `--schematic`, which runs every cell of the ring from its schematic, gave the second pair of columns.

| Corner | pchb.cycles | pchb.cycle_ps | CPU of the run | cycles, schematic | cycle_ps, schematic |
|---|---|---|---|---|---|
| tt_1p20V_27C | 26 | 4599.7 | 49 s | 28 | 4338.5 |
| ss_1p08V_125C | 17 | 7112.7 | 44 s | 18 | 6631.3 |
| ff_1p32V_125C | 38 | 3155.3 | 58 s | 39 | 3066.2 |
| ss_1p08V_m40C | 13 | 9278.5 | 38 s | | |

The last row is from signoff/ubod_corners.toml, the configuration of make corners, and the cold slow corner is the ring's slowest. Its 13 cycles are the least margin over the row's 10. The window is fixed at 120 ns, so the CPU grows with the number of cycles, and the three CI corners cost about 2.5 minutes of one core. The deck's time step is at most 50 ps, which made the lap 2 percent longer than a 5 ps step did in a plain ngspice run at tt.

### The period against a hand sum

tests/test_pchb_bench.py adds up the delays around the ring's slowest loop at tt, from out1.t rising to out1.f rising, as the run's edges showed it. The kit gates' delays come from the kit's typical Liberty and our C-elements' from lib/ubod_tt_1p20V_27C.lib, each at the slew of the step before and the load of its fan-out's pin capacitances. ub_dor2_1's six arcs from EN come from single-cell ngspice runs of its schematic at the same slews and loads.

| Steps in one cycle | Count | Sum |
|---|---|---|
| ub_dor2_1, EN falling (precharge) | 3 | 896 ps |
| ub_dor2_1, EN rising (evaluation) | 3 | 538 ps |
| ub_dc2_1 (enable) | 6 | 1093 ps |
| ub_c2_1 (acknowledge) | 6 | 791 ps |
| sg13g2_nor2_1 (completion) | 6 | 442 ps |
| reset gates on the enables | 4 | 447 ps |
| total | 28 | 4207 ps |

The plain ngspice run of the bench in the same test, over a 30 ns window with our C-elements extracted and ub_dor2_1 from its schematic, gave a period of 4422 ps, 5 percent over the sum, and the extracted ring's 4600 ps above lies 9 percent over it. The test requires the plain run and the sum to agree within a factor of 1.4.

### Without MEN

tests/cases/pchb/dor2_men_removed.patch is a deliberate test bug that deletes MEN, the EN-gated device between M6 and Z, from a copy of the schematic and puts M6's drain on Z as the paper draws the buffer. tests/test_pchb_bench.py clears Z in precharge, raises A while EN stays low, and reads Z and the supply current from 10 ns to 100 ns after that.

| Corner | Z with MEN | Z without MEN | Supply with MEN | Supply without MEN |
|---|---|---|---|---|
| tt_1p20V_27C | 0.02 mV | 63.0 mV | 4.4 nA | 46.9 uA |
| ss_1p08V_125C | 0.03 mV | 52.4 mV | 6.8 nA | 25.1 uA |
| ff_1p32V_125C | 0.16 mV | 95.4 mV | 57 nA | 69.4 uA |

The copy without MEN lifts Z through M1, the A device and M6, and the clear path (MCZ and MCD) fights it. The test fails a cell whose Z rises by more than 1 percent of VDD or that draws more than 1 uA, and only the copy without MEN does. The lift stays under the 10 percent band of signoff's logic check, though, and the ring does not notice it. Plain ngspice runs of benches/pchb.sp with the patched schematic in place of the cell's completed 28, 18 and 40 cycles at tt, ss and ff, within one cycle of the cell's own runs. Neither the logic check nor the pchb_cycles row would therefore catch a missing MEN. The supply current in precharge is what shows it.

## Noise and the block

The noise bench glitches A, B and EN away from their levels in each of the twelve states that single moves reach. At the three CI corners ub_dor2_1 survives at least 0.892 V, the least at ff_1p32V_125C with EN rising in precharge while A = B = 1 and Z = 0 (README, noise table). The domino bench compares it with the paper's plain OR2 stages (doc/studies/domino_variants.md).

In ub_fifo4 the cell is the fourth stage of the self-timed ring, with B tied low, where it works as a one-rail PCHB stage (block/ub_fifo4/README.md).

## Layout

The cell is 22 sites wide, 10.56 by 3.78 um or 39.92 um², as signoff's lef size item reported on a scratch run of drc, abutment, lvs, pex, lef and original, all of which passed for ub_dor2_1. The mirror path M2A, M2B and M5 with M4 sits on the left, and one NMOS diffusion runs from the N_DYN keeper MKN through the OR pair, M6 and MEN to the clear pull-down, with MZBN at the right edge. Above them are M1 and MKP, the clear stack over the OR pair and MEN, M7 and MKZ over the clear pull-down, and MZBP at the right edge. N_DYN runs along the PMOS row's lower lane and Z along its middle one, while N_FOOT and Z_B cross the cell on Metal2, N_FOOT low over the NMOS row and Z_B under the VDD rail.

| Pin | Metal1 | Label at (um) |
|---|---|---|
| A | upper track between the rows, over MA | 5.10, 2.02 |
| B | upper track between the rows, left of MB | 4.07, 2.02 |
| EN | lower track between the rows | 5.10, 1.34 |
| Z | middle lane of the PMOS row | 5.10, 2.77 |
