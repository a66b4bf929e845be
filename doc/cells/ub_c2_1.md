# ub_c2_1

Two-input Muller C-element, drive 1. Z rises once A and B are both high, falls once both are low, and holds otherwise.

| Port | Direction | Function |
|---|---|---|
| A, B | input | data inputs |
| Z | output | Z = A B + Z (A + B) |
| VDD, VSS | supply | rails, shared with the kit's rows |

## Circuit

The cell is the complementary majority gate on the internal node Z_N with Z fed back as the third input, followed by an output inverter, twelve transistors in all (cells/ub_c2_1/ub_c2_1.cdl). The pull-down of Z_N is A B in parallel with Z (A + B), and the pull-up is its mirror. No node is fought by a keeper, so the loop holds its state with full static levels and switches in one stage plus the inverter.

## Sizes

| Devices | W (um) | L (um) |
|---|---|---|
| majority gate NMOS, MN1 to MN5 | 0.64 | 0.13 |
| majority gate PMOS, MP1 to MP5 | 1.06 | 0.13 |
| output inverter, MN6 and MP6 | 0.64 and 1.06 | 0.13 |

All devices are sg13_lv_nmos and sg13_lv_pmos at minimum length. The widths are set by the cell's height rather than by speed. Three Metal1 tracks run between the rows (A, the Z feedback and B), and with the kit's pSD and tap edges they leave 1.70 um for the NMOS and PMOS widths together. The NMOS row needs at least 0.64 um so that a row wire can pass over a rail strap, and the rest goes to the PMOS, which gives the usual ratio of about 1.65. One width per row keeps the Activ a plain rectangle.

The output inverter is therefore a little weaker than the kit's _1 cells (sg13g2_inv_1 has 0.74 and 1.12 um). The majority gate only drives the inverter's gate, so its devices need no more width.

## Layout

The cell is 8 sites wide (3.84 by 3.78 um, 14.515 um2 in the latest signoff run), under the specification's goal of 16.33 um2. It is half the area of the kit-cell loop it replaces (sg13g2_a21oi_1, sg13g2_or2_1, sg13g2_and2_1 and sg13g2_inv_1, 32.66 um2).

Both rows share one unbroken diffusion with the gate order MN4, MN3, MN5, MN2, MN1, MN6 (B, A, Z, B, A, Z_N). N2 and P2 run along the rows above and below the supply contacts. Z_N reaches the inverter's gate through a poly strip contacted from each row, so no Metal1 strap crosses the space between the rows and the three input wires pass freely. Only Metal1 is used, and every pin is a Metal1 wire with a label on the pin purpose.

A and B are 0.16 um wires, narrower than a Via1 pad, and the Z feedback wire runs 0.18 um from each of them. A router can therefore land a via on A or B only left of the Z wire's end, between x = 0.52 and 1.22 um, while Z takes vias anywhere along its strap. The routed block will show whether that window is enough in a dense placement.

## Views

| View | File | Made by |
|---|---|---|
| schematic | cells/ub_c2_1/ub_c2_1.cdl | source, not generated |
| LEF | cells/ub_c2_1/ub_c2_1.lef | `make views`, from the drawn GDS |
| Liberty | lib/ubod_CORNER.lib | `make views`, from ngspice on the extracted netlist |
| Verilog | cells/ub_c2_1/ub_c2_1.v | `make views`, with specify delays from the tt_1p20V_27C Liberty |

The Liberty holds the cell as a statetable on the node IQ, so OpenSTA times all four arcs through the loop. Each arc is taken in the one side state its `when` allows, with the other input already at its final level. A rises Z when B = 1 and falls it when B = 0, and B likewise. The Verilog model's state starts at X and stays X until both inputs agree, as the silicon's state is unknown at power-up. Its specify delays are the Liberty's entries at 174 ps input slew and 39 fF load.

## Timing and power

These figures come from the committed Liberty files, written by `make liberty` on this machine and, for the cold corners, by `make corners`. Delays are at 174 ps input slew and 39 fF load.

| Corner | A to Z rise | A to Z fall | B to Z rise | B to Z fall | Pin capacitance A, B | Mean leakage |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 266 ps | 266 ps | 272 ps | 272 ps | 4.86, 4.60 fF | 0.20 nW |
| ss_1p08V_125C | 395 ps | 405 ps | 399 ps | 407 ps | 4.67, 4.43 fF | 0.78 nW |
| ff_1p32V_125C | 192 ps | 191 ps | 205 ps | 203 ps | 5.11, 4.77 fF | 34.9 nW |
| tt_1p20V_m40C | 264 ps | 265 ps | 269 ps | 270 ps | 4.86, 4.61 fF | 0.072 nW |
| ss_1p08V_m40C | 397 ps | 411 ps | 399 ps | 409 ps | 4.63, 4.43 fF | 0.011 nW |
| ff_1p32V_m40C | 183 ps | 181 ps | 192 ps | 190 ps | 5.08, 4.78 fF | 0.48 nW |

Each input drives two NMOS and two PMOS gates, so its capacitance is about 1.7 times that of sg13g2_inv_1's input.

## Against the kit-cell loop

The kit bench (benches/kit.sp) drives ub_c2_1 and the loop users build today from sg13g2_and2_1, sg13g2_or2_1, sg13g2_a21oi_1 and sg13g2_inv_1 from the same sources, at every point of the Liberty index, and each corner's slews run in one ngspice process. Energy is what each cell's own supply gives over the arc, less leakage and the load's share. The table gives our delay over the loop's, the worst over the four arcs and five loads at each slew, and the worst energy ratio over the whole index. The CI corners come from `signoff run signoff/ubod.toml` and the cold ones from `signoff sim signoff/ubod_corners.toml kit --corner CORNER`, both on this commit's extracted cells.

| Corner | 18.6 ps | 174 ps | 640.8 ps | 1263 ps | 2507 ps | Worst energy |
|---|---|---|---|---|---|---|
| tt_1p20V_27C | 1.056 | 1.052 | 1.059 | 1.082 | 1.146 | 0.751 |
| ss_1p08V_125C | 1.061 | 1.057 | 1.060 | 1.064 | 1.111 | 0.723 |
| ff_1p32V_125C | 1.069 | 1.066 | 1.141 | 1.262 | 1.446 | 0.821 |
| tt_1p20V_m40C | 1.053 | 1.049 | 1.057 | 1.069 | 1.143 | 0.732 |
| ss_1p08V_m40C | 1.052 | 1.048 | 1.047 | 1.047 | 1.093 | 0.712 |
| ff_1p32V_m40C | 1.057 | 1.057 | 1.096 | 1.171 | 1.279 | 0.797 |

The cell is 0.444 of the loop's area and takes at most 0.82 of its energy. Its delay misses the specification's 1.0 at every slew and corner. At fast slews the worst point is the 300 fF load, where the output inverter alone sets the delay and ours is narrower than inv_1 (see Sizes). At the slowest slew the worst point moves to a rising arc at 39 fF, where our delay grows with the slew much faster than the loop's, most of all at ff. The kit_delay_ub_c2_1 rows therefore stand on signoff/pending with these values. The energy rows pass at every corner.

The plain-ngspice run in tests/test_kit_bench.py reads the bench's arcs again from its waveforms. It runs at tt and the 2507 ps slew only, with the kit's schematic netlists rather than Magic's extraction of the kit cells, so its ratios are not the table's. Its worst delay ratio at that slew was 1.086, against the table's 1.146. Each of its 40 delay ratios matched the waveform reading within 1 percent and each of ub_c2_1's 20 energy ratios within 2 percent.
