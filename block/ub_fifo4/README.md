# ub_fifo4

The block is a four-stage micropipeline FIFO with 8-bit banks of sg13g2_dlhq_1 and an arbitrated merge of two producers through ub_mutex2_1. Until ub_hsctl_1 exists, the FIFO is built in its interim form from ub_c2_1 and kit gates. The merge is in place, through the drawn ub_mutex2_1. Beside the FIFO runs the self-timed ring, which holds one stage of each cell the block does not use elsewhere, so far ub_ac2p_1, ub_dc2_1 and ub_dor2_1.

## Interim design

Two producers share the FIFO through the merge, and one consumer takes the items. Every channel is four-phase.

| Port | Direction | Function |
|---|---|---|
| RESET_B | input | active-low reset of every controller |
| RIN1, AIN1 | input, output | producer 1's request and acknowledge |
| DIN1[7:0] | input | producer 1's data, valid while RIN1 is high |
| RIN2, AIN2 | input, output | producer 2's request and acknowledge |
| DIN2[7:0] | input | producer 2's data, valid while RIN2 is high |
| ROUT, AOUT | output, input | consumer's request and acknowledge |
| DOUT[7:0] | output | data, valid while ROUT is high |
| RING | output | the ring's first stage, a speed monitor |

### FIFO

Each stage is the simple four-phase Muller pipeline controller: a ub_c2_1 whose inputs are the request from the left and the inverted acknowledge from the right. Its output is the request to the right and the acknowledge to the left, and the stage's bank is transparent while it is low. A four-stage pipeline of this kind holds two items. RESET_B low holds both inputs of every C-element low through sg13g2_and2_1 gates, so every controller starts at 0 and every bank open whatever the cells powered up in.

### Merge

ub_mutex2_1 takes RIN1 and RIN2 and grants one of them. G2 drives the select of eight sg13g2_mux2_1, which pass DIN2 while it is high and DIN1 otherwise into stage 0's bank. A sg13g2_nor2b_1 admits each grant to the FIFO only while the other producer's acknowledge is low, and a sg13g2_or2_1 of the two admitted grants is stage 0's request. Each producer's acknowledge is a ub_c2_1 of its admitted grant and stage 0's output. It rises once stage 0 has latched the item, and it falls only when the grant has fallen and stage 0 has passed the item on.

The admit gates and the C-elements are there because a plain and2 of grant and stage 0 is not enough. At a handover the next grant rises while stage 0 still holds the previous producer's item, and an and2 would acknowledge the new producer at once and lose its item.

The select is the grant itself, one gate ahead of the admitted grant, and stage 0 closes its bank only after the request has passed the or2, the reset and2 and the controller. We add no matched delay. With the kit's zero-delay models the data reaches stage 0's bank in the time step in which the grant rises, and the controller follows one ub_c2_1 delay later, so the models do not race there. In silicon the slack bench holds this margin, as the rules below say.

The mutex has no reset. Its grants are low whenever both requests are low, so the producers must hold RIN1 and RIN2 low while RESET_B is low. The acknowledge C-elements then see both inputs low and clear as well.

### Ring

The ring has four stages, ub_ac2p_1, ub_c2_1, ub_dc2_1 and ub_dor2_1. Each stage takes the output of the stage before it and the inverted output of the stage after it. On ub_ac2p_1 the stage before drives P and the inverted next stage drives A, so the stage clears as soon as the next one has taken its token. During reset sg13g2_or2_1 gates force ub_ac2p_1's inputs high and sg13g2_and2_1 gates hold the others' low, so the ring always starts from 1, 0, 0, 0 with two neighbours that differ. It then runs freely, and RING shows its speed.

ub_dor2_1 works there as a one-rail PCHB stage. The stage before drives A, the inverted next stage drives EN, and a tie cell holds B low. With B low its function Z' = EN (Z + A) + !EN Z A is the C-element of A and EN, so the stage takes its token in evaluation and gives it back in precharge once A has fallen. Its min_pulse_width on A always holds, because the stage before keeps A high until Z has risen. In reset EN is low with A low, and the clear path takes Z to 0.

### Cells

| Cell | FIFO | Merge | Ring | Block |
|---|---|---|---|---|
| sg13g2_dlhq_1 | 32 | | | 32 |
| sg13g2_and2_1 | 8 | | 6 | 14 |
| sg13g2_inv_1 | 8 | | 5 | 13 |
| sg13g2_mux2_1 | | 8 | | 8 |
| sg13g2_nor2b_1 | | 2 | | 2 |
| sg13g2_or2_1 | | 1 | 2 | 3 |
| sg13g2_tielo | | | 1 | 1 |
| ub_c2_1 | 4 | 2 | 1 | 7 |
| ub_ac2p_1 | | | 1 | 1 |
| ub_dc2_1 | | | 1 | 1 |
| ub_dor2_1 | | | 1 | 1 |
| ub_mutex2_1 | | 1 | | 1 |
| all | 52 | 14 | 18 | 84 |

## Simulation

`make icarus` (run by `make test`) compiles ub_fifo4.v and tb_ub_fifo4.v with the cells' Verilog models and the kit's, with specify delays on. The models start at X, and so do the producers' requests until they go low during reset, so the run shows that the reset clears every controller and both grants. The cell models leave X only when an input changes, so a testbench must move every input, RIN1 and RIN2 among them, after time 0. Requests initialised low in their declarations under iverilog -g2012 leave the grants and the whole block at X.

Each producer sends 128 items with random pauses from its own fixed seed. Bit 7 of an item names its producer and bits 6 to 0 are a shuffle of 0 to 127, so every item of a producer is distinct. The consumer, also with random pauses, checks that each item is the next one its producer sent, and at the end that all 256 arrived. The pace changes every 32 items of the merged stream so that the FIFO both fills and runs empty. Over the second half the producers meet before each request and raise both requests in the same time step. The mutex model gives G1 any tie that it sees in one evaluation, so at every second meeting producer 1 raises its request one delta step later, and each producer wins some of these ties. How the drawn cell settles a tie is for the mutex's own benches.

The testbench also checks that the grants are never both high and never X after reset, that each producer gets at least one grant while both requests are high, and that the ring starts from 1, 0, 0, 0, never shows X, keeps two differing neighbours at every change and runs at least 1,000 cycles. The last line is PASS or FAIL with the reason.

| Result (latest `make icarus`) | Value |
|---|---|
| items | 256 in order, 128 from each producer |
| FIFO full, empty | 104 times, 40 times |
| requests that found the other grant high | 50 from producer 1, 43 from producer 2 |
| grants given while both requests were high | 85, 43 to producer 1 and 42 to producer 2 |
| of those, from requests raised in the same time step | 64, 32 to each |
| ring | 5,624 cycles |

Four planted faults under tests/faults/ show that the checkers catch what they are for. One swaps two data bits of stage 1's bank, one takes stage 2's acknowledge from its own output, which loses an item, one holds the ring's first stage low in reset, which leaves the ring with no token, and one ties the merge's data select low, so producer 2's items enter as whatever DIN1 holds. All four are [[fault]] entries in signoff/ubod.toml, and tests/test_fifo_icarus.py applies them to a copy.

## Place and route

`make block` runs ORFS on the ihp-sg13g2 platform with config.mk and ub_fifo4.sdc, and leaves its results under build/block. Our LEF, Liberty and GDS are added to the kit's. Synthesis adds no buffers and placement buffers no ports. The resizer may still change a kit cell's drive, and in the latest run both admit gates became sg13g2_nor2b_2. It also buffers nets on paths that miss the port budget, and in the latest run it added 14 buffers there, so the routed block holds the instances that Icarus ran and those buffers. The block has no clock, so the SDC gives its ports a budget against a virtual clock, and CTS finds no clock net and goes on.

| Result (latest `make block`, 156 s on 8 cores with other work) | Value |
|---|---|
| die | 108.9 by 108.9 um |
| cells | 98, of 1767 um2, 34 percent of the core |
| detailed routing | 0 violations |
| worst slack, typical corner | -0.56 ns |

The flow's time in CI is in the README's time table. signoff's routed check passes the block's GDS through the kit's DRC and LVS and finds ub_c2_1, ub_ac2p_1, ub_mutex2_1, ub_dc2_1 and ub_dor2_1 as now drawn. Timing, antennas and density are not checked there. In the flow's OpenSTA at the typical corner the worst slack is -0.56 ns against the 4 ns budget. That path strings the mutex's handover arc from RIN1 falling to G2 rising, 1.10 ns, onto the merge's acknowledge loop and on through the four stages to ROUT, which no single handshake takes. Every handover of ub_mutex2_1 takes as long as one from a grant with 300 fF (doc/cells/ub_mutex2_1.md), so the budget's misses sit on its handover arcs. Each stage's acknowledge feeds back into the previous stage's C-element, the ring closes on itself and the merge adds loops of its own, all through our cells' arcs. STA cuts each loop at one arc, and ub_fifo4.sdc names the arcs that it cuts in the FIFO and the merge.

## Rules for the final block

The rules below hold for the block with ub_hsctl_1 and the merge.

### Request against data

In an empty FIFO every latch is transparent. The request moves through two C-elements a stage, and the data through one dlhq D to Q delay and its route, with no matched delay between the two. The data must reach each bank, plus the dlhq's setup to GATE falling, before that stage's LT closes.

In the second review's study (studies/second_review, case 2) four stand-in stages at ss 1.08 V 125 C gave a least slack of 272 ps, at stage 0, and the slack grew along the FIFO, because a stage's request took about twice as long as its data. The block relies on that, and nothing enforces it, so it is checked.

- The least slack is at stage 0, behind the merge, so the slack bench starts at the producers and runs through ub_mutex2_1, the request merge and the data multiplexer, with a handover among its sequences. A merge in front of the FIFO eats into that slack, most at the fast cold corner.
- The bench runs under both configurations, so the cold corners of make corners see it too, and its row requires a stated margin rather than positive slack.
- ub_hsctl_1's datasheet states the constraint, that data must settle at the bank before its LT falls, less the dlhq's setup.
