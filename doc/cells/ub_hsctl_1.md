# ub_hsctl_1

Four-phase latch controller for one micropipeline stage. Not built yet. This note holds the rules the cell must meet when it is built, beyond its function X = C(RIN, !Y), Y = C(X, !AOUT), AIN = X, ROUT = Y, LT = !(X + Y), all cleared by RESET_B = 0.

| Port | Direction | Function |
|---|---|---|
| RIN, AOUT | input | request in, acknowledge out |
| RESET_B | input | active-low reset of X and Y |
| AIN, ROUT | output | acknowledge in (X), request out (Y) |
| LT | output | GATE of the stage's sg13g2_dlhq_1 bank, high while the latch is open |

## The latch-open pulse

When a full stage drains while the next request waits (X = 0, Y = 1, RIN = 1, then AOUT rises), Y falls and LT starts to rise, and X follows Y one C-element later and closes the latch again. The settled statetable goes from X = 0, Y = 1 to X = 1, Y = 0 with LT low before and after, so no logic, Liberty or arc check sees the pulse.

In the second review's study (studies/second_review, case 1) a stand-in built from ub_c2_1 and a sg13g2_nor2_1 for LT lost the new item at every load at ss and tt, even with the bare bank of eight GATE pins. The rules that follow come from that run.

- X sets only after LT has risen. The set of X takes LT's pre-driver node inside the cell as a plus input (an asymmetric C-element, as in ub_ac2p_1), so the pulse lasts at least LT's own rise plus one C-element delay. Taking the LT pin itself would make AOUT to AIN depend on the load on LT, which Liberty cannot index.
- LT has a driver sized for eight GATE pins and their route, not a drive-1 NOR. Its max_capacitance in Liberty is the largest load at which the pulse bench below still passes.
- A bench on the extracted cell with its dlhq bank measures LT's high width at every corner and at every LT load up to Liberty's max_capacitance. It judges the width against the dlhq's min_pulse_width on GATE at LT's measured slew. The kit's Liberty gives that table only at its typical, slow 125 C and fast -40 C corners, so our characteriser takes it from the kit's spice netlist at every corner of ours, checked once against the kit's slow table. The fixed 0.121 ns is that table's entry for an 18.6 ps edge and passes pulses that lose data.
