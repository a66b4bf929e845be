# ub_fifo4

Four-stage micropipeline FIFO with 8-bit banks of sg13g2_dlhq_1 and an arbitrated merge of two producers through ub_mutex2_1. Not built yet. This note holds the rules the block must meet when it is built, beyond the plan's description.

## Request against data

In an empty FIFO every latch is transparent. The request moves through two C-elements a stage, and the data through one dlhq D to Q delay and its route, with no matched delay between the two. The data must reach each bank, plus the dlhq's setup to GATE falling, before that stage's LT closes.

In the second review's study (studies/second_review, case 2) four stand-in stages at ss 1.08 V 125 C gave a least slack of 272 ps, at stage 0, and the slack grew along the FIFO, because a stage's request took about twice as long as its data. The block relies on that, and nothing enforces it, so it is checked.

- The least slack is at stage 0, behind the merge, so the slack bench starts at the producers and runs through ub_mutex2_1, the request merge and the data multiplexer, with a handover among its sequences. A merge in front of the FIFO eats into that slack, most at the fast cold corner.
- The bench runs under both configurations, so the cold corners of make corners see it too, and its row requires a stated margin rather than positive slack.
- ub_hsctl_1's datasheet states the constraint, that data must settle at the bank before its LT falls, less the dlhq's setup.
