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

## Model

cells/ub_c2_1/ub_c2_1.v is a functional model whose state starts at X and stays X until both inputs agree, as the silicon's state is unknown at power-up.
