# ub_fifo4

The plan's block is a four-stage micropipeline FIFO with 8-bit banks of sg13g2_dlhq_1 and an arbitrated merge of two producers through ub_mutex2_1. Until ub_hsctl_1 and ub_mutex2_1 exist, it is built in its interim form from ub_c2_1 and kit gates, with one producer and one consumer. Beside it runs the self-timed ring, which holds one stage of each cell the FIFO does not use, so far ub_ac2p_1.

## Interim design

Each stage is the simple four-phase Muller pipeline controller: a ub_c2_1 whose inputs are the request from the left and the inverted acknowledge from the right. Its output is the request to the right and the acknowledge to the left, and the stage's bank is transparent while it is low. A four-stage pipeline of this kind holds two items.

| Port | Direction | Function |
|---|---|---|
| RESET_B | input | active-low reset of every controller |
| RIN, AIN | input, output | producer's request and acknowledge, four-phase |
| DIN[7:0] | input | data, valid while RIN is high |
| ROUT, AOUT | output, input | consumer's request and acknowledge, four-phase |
| DOUT[7:0] | output | data, valid while ROUT is high |
| RING | output | the ring's first stage, a speed monitor |

RESET_B low holds both inputs of every C-element low through sg13g2_and2_1 gates, so every controller starts at 0 and every bank open whatever the cells powered up in. The FIFO has 52 cells: per stage two sg13g2_and2_1, two sg13g2_inv_1, one ub_c2_1 and eight sg13g2_dlhq_1.

The ring has three stages, ub_ac2p_1 and two ub_c2_1. Each stage takes the output of the stage before it and the inverted output of the stage after it. On ub_ac2p_1 the stage before drives P and the inverted next stage drives A, so the stage clears as soon as the next one has taken its token. During reset sg13g2_or2_1 gates force ub_ac2p_1's inputs high and sg13g2_and2_1 gates hold the others' low, so the ring always starts from 1, 0, 0 with two neighbours that differ. It then runs freely, and RING shows its speed. The ring adds 13 cells, 65 in all.

## Simulation

`make icarus` (run by `make test`) compiles ub_fifo4.v and tb_ub_fifo4.v with the cells' Verilog models and the kit's, with specify delays on. The models start at X, so the run shows that the reset clears every controller. A producer and a consumer with random pauses from fixed seeds pass 256 items, and the consumer checks each against what was sent. The pace changes every 32 items so that the FIFO both fills and runs empty. The testbench also checks that the ring starts from 1, 0, 0, never shows X, keeps two differing neighbours at every change and runs at least 1,000 cycles. The last line is PASS or FAIL with the reason. In the latest run the FIFO was full 94 times and empty 63 times, all 256 items came out in order, and the ring ran 5,496 cycles.

Three planted faults under tests/faults/ show that the checkers catch what they are for. One swaps two data bits of stage 1's bank, one takes stage 2's acknowledge from its own output, which loses an item, and one holds the ring's first stage low in reset, which leaves the ring with no token. All three are [[fault]] entries in signoff/ubod.toml, and tests/test_fifo_icarus.py applies them to a copy.

## Place and route

`make block` runs ORFS on the ihp-sg13g2 platform with config.mk and ub_fifo4.sdc, and leaves its results under build/block. Our LEF, Liberty and GDS are added to the kit's. Synthesis adds no buffers and placement buffers no ports, so the routed block holds the same cells that Icarus ran. The block has no clock, so the SDC gives its ports a budget against a virtual clock, and CTS finds no clock net and goes on.

| Result (latest `make block` on 2 threads) | Value |
|---|---|
| die | 100.25 by 100.25 um, core 64.8 by 60.5 um |
| instances | 65 cells and 277 fill cells |
| detailed routing | 0 violations |

The flow's time in CI is in the README's time table. signoff's routed check passes the block's GDS through the kit's DRC and LVS and finds ub_c2_1 and ub_ac2p_1 as now drawn. Timing, antennas and density are not checked there. In OpenSTA at the typical corner the worst slack is 1.01 ns, from RIN to ROUT through the four controllers. Each stage's acknowledge feeds back into the previous stage's C-element, and the ring closes on itself, which makes 11 loops through our cells' arcs. STA cuts each of them at one arc.

## Rules for the final block

The rules below hold for the block with ub_hsctl_1 and the merge.

### Request against data

In an empty FIFO every latch is transparent. The request moves through two C-elements a stage, and the data through one dlhq D to Q delay and its route, with no matched delay between the two. The data must reach each bank, plus the dlhq's setup to GATE falling, before that stage's LT closes.

In the second review's study (studies/second_review, case 2) four stand-in stages at ss 1.08 V 125 C gave a least slack of 272 ps, at stage 0, and the slack grew along the FIFO, because a stage's request took about twice as long as its data. The block relies on that, and nothing enforces it, so it is checked.

- The least slack is at stage 0, behind the merge, so the slack bench starts at the producers and runs through ub_mutex2_1, the request merge and the data multiplexer, with a handover among its sequences. A merge in front of the FIFO eats into that slack, most at the fast cold corner.
- The bench runs under both configurations, so the cold corners of make corners see it too, and its row requires a stated margin rather than positive slack.
- ub_hsctl_1's datasheet states the constraint, that data must settle at the bank before its LT falls, less the dlhq's setup.
