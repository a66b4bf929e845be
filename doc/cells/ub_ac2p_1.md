# ub_ac2p_1

Asymmetric C-element, drive 1. Z rises once A and P are both high, falls as soon as A falls, and holds while A is high and P is low. P takes part in the rising edge only.

| Port | Direction | Function |
|---|---|---|
| A | input | data input, both edges |
| P | input | plus input, rising edge of Z only |
| Z | output | Z = A (P + Z) |
| VDD, VSS | supply | rails, shared with the kit's rows |

## Circuit

The cell is a complementary gate on the internal node Z_N with Z fed back, followed by an output inverter, eight transistors in all (cells/ub_ac2p_1/ub_ac2p_1.cdl). The pull-down of Z_N is A in series with P and Z in parallel, and the pull-up is A's PMOS in parallel with the series pair of P and Z. As in ub_c2_1 no node is fought by a keeper.

## Sizes

| Devices | W (um) | L (um) |
|---|---|---|
| NMOS, MN1 to MN4 | 0.64 | 0.13 |
| PMOS, MP1 to MP4 | 1.06 | 0.13 |

The widths follow ub_c2_1 for the same reason: three input tracks between the rows leave 1.70 um for both rows. The output inverter has the same strength as ub_c2_1's.

## Layout

The cell is 6 sites wide (2.88 by 3.78 um, 10.886 um2 in the latest signoff run). Each row is one diffusion with the gate columns Z, P, A and Z_N. The NMOS row runs N1, Z_N, N1, VSS, Z and the PMOS row VDD, P1, Z_N, VDD, Z, so N1 joins its two columns along the NMOS row. Z_N reaches the inverter's gate through a poly strip contacted from a pad on each side of the middle track, and Z runs back from its strap to the Z gate on the middle track. Four contacted gate pitches and the 0.11 um that pSD needs at each side make the Activ 2.56 um long, which does not fit in 5 sites.

A runs on the lower track and P on the upper one, each 0.18 um from the Z wire along most of its length. A router can land a Via1 on them only left of the Z wire, over 0.50 um from x = 0.09 um, and the cell module refuses a window shorter than a Via1 pad.

## Views

| View | File | Made by |
|---|---|---|
| schematic | cells/ub_ac2p_1/ub_ac2p_1.cdl | source, not generated |
| LEF | cells/ub_ac2p_1/ub_ac2p_1.lef | `make views`, from the drawn GDS |
| Liberty | lib/ubod_CORNER.lib | `make views`, from ngspice on the extracted netlist |
| Verilog | cells/ub_ac2p_1/ub_ac2p_1.v | `make views`, with specify delays from the tt_1p20V_27C Liberty |

The Liberty's statetable holds Z at A = 1, P = 0, and forces it low at A = 0. A has a rising arc when P is high and a falling arc in each of the two side states of P, and P has its rising arc when A is high.

## Timing and power

From the committed Liberty files, at 174 ps input slew and 39 fF load.

| Corner | A to Z rise | A to Z fall, P high | A to Z fall, P low | P to Z rise | Pin capacitance A, P | Mean leakage |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 256 ps | 228 ps | 234 ps | 249 ps | 3.01, 2.15 fF | 0.16 nW |
| ss_1p08V_125C | 380 ps | 341 ps | 350 ps | 365 ps | 2.91, 2.09 fF | 0.73 nW |
| ff_1p32V_125C | 182 ps | 169 ps | 174 ps | 183 ps | 3.12, 2.20 fF | 32.4 nW |
| tt_1p20V_m40C | 255 ps | 226 ps | 232 ps | 246 ps | 3.02, 2.16 fF | 0.047 nW |
| ss_1p08V_m40C | 386 ps | 341 ps | 349 ps | 369 ps | 2.91, 2.11 fF | 0.0070 nW |
| ff_1p32V_m40C | 175 ps | 158 ps | 163 ps | 173 ps | 3.12, 2.22 fF | 0.32 nW |

## Against the kit-cell loop

The smallest kit loop for Z = A (P + Z) is sg13g2_o21ai_1 with A1 = P, A2 = Z and B1 = A, followed by sg13g2_inv_1 (tests/cases/kit/ub_ac2p_kit.spice), 14.515 um2. Its o21ai is the same network as our Z_N gate, so the loop has no race between gates for our cell to remove. The kit bench runs both in the same runs as ub_c2_1's comparison, at every point of the Liberty index. The table gives our delay over the loop's, the worst over the four arcs and five loads at each slew, and the worst energy ratio, from the same runs as ub_c2_1's table.

| Corner | 18.6 ps | 174 ps | 640.8 ps | 1263 ps | 2507 ps | Worst energy |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 1.186 | 1.165 | 1.157 | 1.141 | 1.225 | 1.282 |
| ss_1p08V_125C | 1.213 | 1.171 | 1.170 | 1.167 | 1.195 | 1.289 |
| ff_1p32V_125C | 1.168 | 1.157 | 1.246 | 1.450 | 1.880 | 1.283 |
| tt_1p20V_m40C | 1.190 | 1.165 | 1.161 | 1.156 | 1.220 | 1.276 |
| ss_1p08V_m40C | 1.221 | 1.171 | 1.168 | 1.172 | 1.227 | 1.272 |
| ff_1p32V_m40C | 1.170 | 1.157 | 1.171 | 1.287 | 1.487 | 1.284 |

The cell is 0.75 of the loop's area but misses both the delay and the energy rows at every corner. The worst energy is always A falling with P low at 300 fF. The worst delay is A or P rising into 1 fF at the slowest slew, except at ss_1p08V_125C, where it is A falling with P low at 18.6 ps and 1 fF. The kit's cells have wider devices than ours, its inverter's NMOS is 0.74 um against our 0.64 um, and our first stage has A's NMOS at VSS, so its inner node swings with Z_N on every edge. The kit_delay_ub_ac2p_1 and kit_energy_ub_ac2p_1 rows stand on signoff/pending with these values until the cell is restacked in the o21ai's order.

## In the block

ub_ac2p_1 is the first stage of ub_fifo4's self-timed ring. P takes the request from the last stage and A the inverted output of the next, so the stage clears as soon as the next one has taken its token. During reset both its inputs are forced high and the other stages' held low, and the ring starts from 1, 0, 0.

## Planted fault

tests/faults/ac2p_plus_swap.patch swaps A and P in the schematic and in the cell module together, and its build redraws and extracts the cell. The copy is still LVS clean, and signoff's logic check must fail it.
