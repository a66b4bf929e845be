# Domino variants: the paper's OR2 stages next to ub_dor2_1

The decks in this folder run ub_dor2_1's schematic (cells/ub_dor2_1/ub_dor2_1.cdl) and the three OR2 variants of ubod/benches/domino.py at the two hot corners of the domino bench. They measure each stage's leakage in the evaluation wait state, the highest glitch on A it survives, and its delay from A to Z. The figures and what they mean are in doc/studies/domino_variants.md. Nothing here is a sign-off figure, since the domino bench will measure the extracted ub_dor2_1.

## Running the decks

`taskset -c 5-7 python3 studies/domino_variants/run.py --jobs 3` writes the five subcircuits into one netlist, runs each deck with `ngspice -b` on one thread in a folder of its own under a new temporary folder, and prints the report. `python3 studies/domino_variants/plot.py FOLDER`, with the folder the runner printed, then draws doc/studies/domino_variants_glitch.svg from that run's waveforms. The runner borrows the corners, the waveform reader, the CDL conversion and the .spiceinit of studies/dor2_sizing, so it needs the same $PDK_ROOT and ngspice. The latest run made 48 ngspice runs in 35 s with three at once, 88 s of CPU. tests/test_domino_variants_study.py checks the judges, the bisection, the netlist edit and the plot's reader on written inputs, without ngspice.

| Corner | Model section | Supply | Temperature |
|---|---|---|---|
| ss_1p08V_125C | mos_ss | 1.08 V | 125 C |
| ff_1p32V_125C | mos_ff | 1.32 V | 125 C |

| Deck | What it runs | Runs a corner |
|---|---|---|
| leakage.sp | the four stages from a precharged start, EN rising at 1 ns with A = B = 0, each on its own VDD, for 20 us | 1 |
| devices.sp | an operating point of one device of each size that is off in the wait state, at VDS = VDD | 1 |
| glitch.sp | the four stages waiting to evaluate, each with its own triangle of 300 ps base on A from 3 ns, 1 fF on Z, 5 ns after the glitch | 20 |
| delay.sp | the four stages in evaluation, A rising with a 290 ps ramp (the 174 ps slew from 20 to 80 percent), 39 fF on Z | 2 |

ub_dor2_1 runs in the leakage deck as a copy whose N_DYN pull-downs (MA and MB, M2A and M2B, MKN) each have their source moved onto a 0 V sense source. The variants carry their own sense source, VEVAL, under the PDN. Both sit on the source side, because a keeperless N_DYN droops and at the drains its displacement current would hide part of the leakage. The copy is made from the CDL each run, and the runner fails if the cell gains or loses an NMOS on N_DYN or one of them moves.

A glitch run holds every stage at its own height, so the four bisections run in lockstep. Heights start from 0 and VDD and are halved eight times, to VDD/256. A stage survives a height when Z stays within 10 percent of VDD of VSS from the glitch's start until 5 ns after its end, undershoot included. Eight more runs at k/8 of VDD give the plot's waveforms.

## When a run fails

A run fails, and says why, when ngspice exits with an error or reports one, when a waveform file or figure is missing, garbled or not a number, when a stage is not in the wait state at its leakage reading or as a glitch starts, when a kept stage's Z or N_DYN leaves its band in the leakage window, when a stage loses Z with no glitch, when A does not peak at the height asked, when a delay run's Z is not low before A rises and high at the end, and when a second measurement below disagrees with the first.

## Second measurements

- Leakage against a hand sum of single-device currents from devices.sp (the off devices at VDS = VDD that each measure passes, listed in run.py's HAND), for every stage and measure except the keeperless stage's supply current. The largest gap was 1.9 percent (ub_dor2_1's supply at ff, 81.41 against 79.86 nA). The runner fails past 10 percent.
- The kept stages' currents 100 ns after EN's rise against the end of the 20 us window agreed to better than 0.001 percent. At 10 ns they had not settled at ss (ub_dor2_1 drew 0.76 nA against 2.65 nA), since MKP pulls N_DYN back from EN's kick only slowly there. The runner fails past 5 percent.
- ub_dor2_1's leakage here against studies/dor2_sizing's en1_a0_b0_z0 state: 2.649 nA and 81.41 nA are 2.86 nW and 107.5 nW, against 2.86 nW and 107 nW there.
- Delays read from the waveform against .meas in the same run agreed to 0.1 ps, and the 5 ps step against a 1 ps step run with A arriving 3 ns later to 0.4 percent (the keeperless stage at ff, 126.0 against 125.5 ps). ub_dor2_1's A rise against the sizing study's walk: 471.5 against 472 ps at ss and 237.4 against 238 ps at ff. The runner fails past 1, 2 and 3 percent.
- Each glitch bracket again on a 2 ps step instead of 10 ps: two bisection steps below the survived height Z survived, and two above the failing height it failed, for every stage at both corners. The k/8 grid runs agreed with every bracket. The runner fails otherwise.

## Not run

The tt and cold corners, glitches on B, glitches while Z = 1, loads other than 1 fF for the glitch and 39 fF for the delay, input slews other than 174 ps, layout parasitics and mismatch samples were not run.
