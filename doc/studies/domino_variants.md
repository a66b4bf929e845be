# Domino variants at 125 C

We compared ub_dor2_1 with three plain domino OR2 stages from the domino paper ("A noise-tolerant domino logic circuit with a semi-dynamic output buffer", Problem Statement and Table 1): footless without a keeper, footless with a keeper, and footed with a keeper. The comparison covers leakage while the stage waits to evaluate, the highest glitch on A that it survives, and the delay from A to Z. The paper's 90 nm tables are context only, and nothing here is fitted to them.

The sign-off figures come from the domino bench (benches/domino.sp), which signoff runs on the extracted ub_dor2_1 at every CI corner and judges against the two stretch rows at ss_1p08V_125C and ff_1p32V_125C. The study behind it ran on the schematic, with our own runner `taskset -c 5-7 python3 studies/domino_variants/run.py --jobs 3`, and the plot is drawn from that run by `python3 studies/domino_variants/plot.py FOLDER`. studies/domino_variants/README.md describes the study's decks and the second measurements behind each of its figures.

## The stages

The variants are bench netlists in ubod/benches/domino.py, never cells. Our text of the paper has lost its figures, so they are the standard circuits that the Problem Statement describes. Every device copies the name and size of a ub_dor2_1 device, and tests/test_domino_variants.py holds the sizes to the CDL.

| Stage | Devices | Copied from ub_dor2_1 |
|---|---|---|
| dom_footless_bare | 5 | M1 (precharge), MA and MB (PDN, sources on VSS), M7 and M6 (output inverter, M6's source on VSS) |
| dom_footless_keeper | 6 | as dom_footless_bare, plus MKP (keeper PMOS, gate Z) |
| dom_footed_keeper | 7 | as dom_footless_keeper, plus M4 (foot, gate EN) under the PDN |
| ub_dor2_1 | 22 | the cell itself (doc/cells/ub_dor2_1.md) |

## The sign-off bench

The domino bench is written by `python3 -m ubod.benches.domino --deck benches/domino.sp` from ubod/benches/domino.py and shares the noise bench's glitch search (ubod/benches/glitch.py). Each stage waits to evaluate, with EN raised from a precharged start and A = B = 0, while a triangle of 300 ps base on A grows by bisection to VDD/256. Z carries 1 fF and must stay within 10 percent of VDD of VSS until 5 ns after the glitch. A second copy of each stage, on its own supply, gives the leakage. The kept stages' supply current is read over the nanosecond before 100 ns after EN's rise, and the keeperless stage's evaluation-network current over the nanosecond before 10 ns, since its N_DYN floats. dor2_leak_ratio compares supply currents, the only current that the extracted cell gives, and dor2_glitch_ratio compares the glitch heights, both against dom_footed_keeper.

| Corner | ub_dor2_1 glitch | dom_footed_keeper glitch | dor2_glitch_ratio | ub_dor2_1 supply | dom_footed_keeper supply | dor2_leak_ratio |
|---|---|---|---|---|---|---|
| ss_1p08V_125C | at least 1.080 V | 0.949 V | at least 1.138 | 2.645 nA | 0.610 nA | 4.333 |
| ff_1p32V_125C | 1.016 V | 0.779 V | 1.305 | 81.31 nA | 24.62 nA | 3.302 |
| tt_1p20V_27C | 1.125 V | 0.923 V | 1.218 | 0.422 nA | 0.095 nA | 4.457 |

These come from `signoff sim signoff/ubod.toml domino --corner CORNER` on this commit's extracted cells. The tt line is printed but judged by no row. ub_dor2_1 meets the glitch row at both hot corners, and at ss only as a lower bound, since it survives a glitch of the full supply there. It misses the leakage row by a factor of 3.3 to 4.3, for the reasons in the section on supply current below. Both rows are stretch rows and gate nothing. The extracted figures lie within 0.1 nA and 0.05 V of the schematic study's below.

tests/test_domino_bench.py runs the bench's deck in plain ngspice at ff_1p32V_125C and holds ub_dor2_1's and dom_footed_keeper's supply current to a hand sum of single-device off currents within 10 percent.

## How the study measured

Every stage starts precharged with EN low, and EN rises with A = B = 0, so N_DYN is high and Z is low. This is the evaluation wait state. Leakage is read 100 ns after EN rises, once EN's kick into N_DYN has settled. The keeperless stage has no settled wait state, because its N_DYN floats and droops, so it is read 10 ns after EN rises. The evaluation-network current comes from a 0 V source under the PDN (MA and MB). For ub_dor2_1 we also give the current of all of N_DYN's pull-downs, which adds the mirror path (M2A, M2B over M5) and the keeper NMOS MKN.

The glitch is a triangle of 300 ps base on A, with 1 fF on Z. A stage survives a height when Z stays within 10 percent of VDD of VSS from the glitch's start until 5 ns after its end. The height is found by bisection to VDD/256. The delay runs from A's half-supply rise to Z's, with A's 174 ps slew (20 to 80 percent) and 39 fF on Z.

## Study results on the schematic

| Stage at ss_1p08V_125C | Supply current | Evaluation network | Glitch survived | A to Z |
|---|---|---|---|---|
| ub_dor2_1 | 2.65 nA | 0.191 nA (1.17 nA with mirror and MKN) | at least 1.080 V, a glitch of VDD | 471.5 ps |
| dom_footless_bare | no leakage figure (-0.065 nA) | 0.199 nA | 0.759 V | 297.7 ps |
| dom_footless_keeper | 0.610 nA | 0.191 nA | 0.869 V | 323.0 ps |
| dom_footed_keeper | 0.610 nA | 0.191 nA | 0.953 V | 362.9 ps |

| Stage at ff_1p32V_125C | Supply current | Evaluation network | Glitch survived | A to Z |
|---|---|---|---|---|
| ub_dor2_1 | 81.4 nA | 8.57 nA (35.3 nA with mirror and MKN) | 0.969 V | 237.4 ps |
| dom_footless_bare | no leakage figure (13.1 nA) | 8.65 nA | 0.593 V | 125.9 ps |
| dom_footless_keeper | 24.6 nA | 8.58 nA | 0.717 V | 148.1 ps |
| dom_footed_keeper | 24.6 nA | 8.58 nA | 0.784 V | 174.6 ps |

The specification's two stretch rows compare ub_dor2_1 with dom_footed_keeper. The leakage ratio depends entirely on the measure, so we give it three ways.

| Corner | dor2_leak_ratio by supply | by evaluation network | by all of N_DYN's pull-down | dor2_glitch_ratio |
|---|---|---|---|---|
| ss_1p08V_125C | 4.34 | 1.000 | 6.11 | at least 1.13 |
| ff_1p32V_125C | 3.31 | 0.999 | 4.12 | 1.24 |

On the schematic ub_dor2_1 meets the glitch row at both corners. At ss it survives a glitch of the full supply, so its ratio there is a lower bound. It meets the leakage row only by the evaluation network alone, and only because its PDN and foot are the same devices as the footed stage's. The two readings differ by less than 0.1 percent, so that measure sits on the limit by construction and tells us nothing.

![Z under growing glitches](domino_variants_glitch.svg)

## Supply current against evaluation-network current

In the stages with a keeper, the keeper replaces from VDD whatever the PDN leaks, so the supply current holds the evaluation-network current plus every other device that is off with VDD across it. In dom_footless_keeper and dom_footed_keeper that other device is the inverter's M7, and the PDN is 31 percent of the supply current at ss and 35 percent at ff. In ub_dor2_1 the PDN is only 7 percent (ss) and 11 percent (ff). All of N_DYN's pull-down is 44 and 43 percent, and the rest is MZBN, M7 and MKZ. Hand sums of single-device currents account for the supply current of every stage with a keeper within 2 percent (study README).

In the keeperless stage the supply current does not contain the PDN's leakage at all, since N_DYN's own charge feeds it. It is no leakage figure either. EN's rise lifts N_DYN above VDD through M1's gate-drain capacitance (10 ns later it still sits 69 mV above VDD at ss and 15 mV at ff), M1 then returns that charge to VDD, and N_DYN's droop couples into VDD. At ss the net supply current is still negative at the reading, 10 ns after EN rises. Its N_DYN leaves its 10 percent band 100 ns after EN rises at ff and 3.7 us after at ss, and its Z leaves its band after 1.06 us at ff.

So the supply current measures something different from the evaluation network. It is the only figure that the extracted ub_dor2_1 gives, and it is meaningful for every stage with a keeper. The variants are bench netlists, so they can keep their sense source in the sign-off bench too. If the leakage row is to be judged on the extracted cell, comparing supply currents is like for like with dom_footed_keeper. On this schematic ub_dor2_1 then misses the row by a factor of 3.3 to 4.3.

## What the foot costs

In the wait state the foot M4 is on and carries only leakage, so N_FOOT sits 0.34 uV (ss) and 10.5 uV (ff) above VSS. The footed and footless stages with a keeper therefore leak the same to within 0.01 percent, and the foot buys no stacking while the stage waits. Its stacking acts only in precharge. It does buy glitch height, 84 mV at ss and 67 mV at ff, because the glitch's current lifts N_FOOT and so reduces the PDN's gate drive. Two bisection steps below the footed stage's threshold, N_FOOT rose by 98.9 mV at ss and 68.6 mV at ff.

It costs delay. The footed stage is 39.9 ps (12.3 percent) slower than the footless one at ss and 26.5 ps (17.9 percent) slower at ff, against 25.3 ps and 22.2 ps for the keeper. ub_dor2_1 is another 108.6 ps (ss) and 62.8 ps (ff) slower than the footed stage. It carries more load on N_DYN and Z (the mirror path, the keeper pair, the clear devices and the output keeper), and we did not split that cost up.

## Things we did not expect

- The long devices leak most. In the kit's models a 0.30/1.00 um NMOS leaks 8.2 times as much as a 0.64/0.13 um one at ss and 4.2 times at ff. ub_dor2_1's weak MKN and MZBN are therefore its two largest leakers in the wait state, by the hand sum 59 percent of its supply current at ss and 45 percent at ff.
- The mirror path leaks as much as the PDN, since M2's gate N_FOOT sits at VSS and M5 is on.
- At ss, after a glitch of 6/8 VDD, the keeperless stage's Z settles at 0.75 V and stays there for the rest of the run. N_DYN is left half discharged with nothing to restore it.
- The output undershoots as N_DYN falls, by up to 0.108 V at ss in the footless stage with a keeper, which is the edge of the 10 percent band. Near every stage's threshold Z failed by rising, though, and never by the undershoot alone.

## Not covered

The study did not run the tt and cold corners, glitches on B, glitches while Z = 1, other loads and slews, layout parasitics or mismatch. The domino bench adds tt and the layout parasitics of ub_dor2_1, and the noise bench glitches every input of ub_dor2_1 in every state, B and Z = 1 among them.
