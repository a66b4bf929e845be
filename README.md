# ubod-handshake

ubod-handshake is a cell library for IHP SG13G2 with the asynchronous cells that the kit's sg13g2_stdcell lacks: Muller C-elements, a mutex, a four-phase latch controller and two noise-tolerant domino cells. Every cell sits in the kit's rows beside kit cells and comes with the views a digital flow needs.

| Cell | Function | State |
|---|---|---|
| ub_c2_1 | Z = A B + Z (A + B) | drawn, DRC and LVS clean, LEF, Liberty at six corners, Verilog with timing, kit and noise benches |
| ub_ac2p_1 | Z = A (P + Z) | drawn, DRC and LVS clean, LEF, Liberty at six corners, Verilog with timing, kit and noise benches |
| ub_mutex2_1 | G1 and G2 never both high, first request wins | drawn, DRC and LVS clean, LEF, Liberty at six corners, Verilog with timing, mutex, grant-loads and noise benches |
| ub_dc2_1 | Z = A B + Z (A + B), on the noise-tolerant domino stage | drawn, DRC and LVS clean, LEF, Liberty at six corners, Verilog with timing, retention and noise benches |
| ub_dor2_1 | Z' = EN (Z + A + B) + !EN Z (A + B), precharged OR2 for PCHB pipelines | drawn, DRC and LVS clean, LEF, Liberty with min_pulse_width at six corners, Verilog with timing, retention, PCHB ring, noise and domino benches |
| ub_c2_2, ub_c2r_1, ub_c3_1, ub_ac2m_1, ub_hsctl_1 | see doc/cells | not built yet |

What is not met or not built yet is listed in signoff/pending, one row each.

## Set-up and tests

On a fresh machine two commands do everything:

```
make        # installs the Python packages, draws the cells, writes LEF, extracts, characterises
make test   # unit tests and the FIFO in Icarus
```

`make views` copies the generated LEF, Liberty and Verilog over the committed ones in cells/ and lib/, and signoff's rebuilt check holds the two equal. `make corners` also writes the cold corners' Liberty and signs them off. `make block` places and routes the FIFO block in ORFS (block/ub_fifo4/README.md). `make` installs what the build reads (the Python package with klayout and pytest from PyPI, and poppler-utils from Debian when pdftotext is missing). The project also needs these tools on the PATH, which it uses as installed:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off, and extraction for `make` |
| KLayout, Magic, Netgen, ngspice | run by signoff for DRC, LVS, extraction and simulation |
| the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | rules, models, kit cells |
| OpenSTA, Yosys, Icarus Verilog | run by signoff on the Liberty and Verilog views, and Icarus by `make test` |
| OpenROAD-flow-scripts in $FLOW_HOME | `make block` |

## Sign-off

`signoff run signoff/ubod.toml` signs off the library at the three CI corners (tt_1p20V_27C, ss_1p08V_125C, ff_1p32V_125C), and `make corners` runs signoff/ubod_corners.toml at the cold ones. The latest run at the cold corners was `signoff run signoff/ubod_corners.toml` on the build of this change, with the cold Liberty that the characteriser wrote, and it ended SIGNOFF OPEN with no failure off the pending list. ub_c2_1, ub_ac2p_1, ub_mutex2_1, ub_dc2_1 and ub_dor2_1 passed every logic, Liberty and arcs item, ub_dor2_1's min_pulse_width among them. mutex_overlap, mutex_grant_loads, both retention rows, pchb_cycles, every noise row of a built cell and ub_c2_1's kit energy row passed. ub_mutex2_1's tau and balance rows miss there, and so do ub_c2_1's kit delay row and both of ub_ac2p_1's kit rows, as at the CI corners. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on signoff/pending. The limits come from the specification in signoff/ubod.limits.toml and signoff/ubod_corners.limits.toml, which are locked copies.

## Layout generator

Each cell is drawn by the package ubod with klayout.db from one rule table, ubod/rules.toml, which holds every value we draw by under the kit's rule name and the geometry we measured on the kit's own cells. The cell's hand-written CDL in cells/NAME/ gives the devices and nets, and ubod/cells/NAME.py gives only placement and routing. The tests compare the rule table with the kit's KLayout deck and the layout rules document, and the measured geometry with the kit's GDS (`python3 -m ubod.kit` prints it).

## Characterisation

`python3 -m ubod.characterise liberty CELL... --corners ... --out build/lib` runs ngspice on the netlists that `signoff extract` writes, with the kit's models for each corner. For each cell and corner one deck holds every timed run, one after another with the sources and the load altered between them, and a second deck holds the leakage states. While an arc is timed every output of the cell carries the run's load, the one the arc names and the others alike. A pool of one worker a core runs the decks, each ngspice on one thread in its own folder under build/char. Inputs are straight ramps whose 20 to 80 percent part is the slew, delays are taken at 50 percent, and the index is 5 slews (18.6 to 2507 ps) by 5 loads (1 to 300 fF) from the kit's own grid. A missing netlist, an ngspice complaint, a missing or unreadable measure or an output that has not settled stops the run, and no Liberty is written. `python3 -m ubod.characterise verilog` then writes each cell's model with specify delays from the typical Liberty.

The benches in benches/ are ngspice decks that signoff runs on the extracted netlists at every corner. The kit bench compares ub_c2_1 and ub_ac2p_1 with the kit-cell loops they replace, which tests/cases/kit/ builds from kit cells. It runs every arc at all 25 points of the Liberty index, one run for each slew with a copy of each cell and loop at each load, and the worst point sets each delay and energy ratio. The reader fails when any arc is missing at any point of the index. doc/cells/ub_c2_1.md and ub_ac2p_1.md give its figures. The mutex bench runs ub_mutex2_1's arrivals, handovers and a search for its balance point, and gives the grant overlap and the resolution time constant.

Each Liberty table of ub_mutex2_1 therefore holds for any load on the other grant only because the cell's delays do not depend on it, and the grant-loads bench checks that. It runs ub_mutex2_1 through all eight arcs with unequal loads on its grants, 1 and 300 fF both ways round and ub_fifo4's own 5 and 40 fF, at the first and last slew of the index. The reader compares every delay with the committed Liberty's at the output's own load, and its figure, for our row mutex_grant_loads, is how far the worst arc lies past 5 percent or 2 ps of the cell's delay, in percent of that delay. doc/cells/ub_mutex2_1.md gives its figures.

The retention bench holds ub_dc2_1 and ub_dor2_1 in each state that leaves a node kept, for up to 20 ms, and gives the shortest pause before Z moves by 10 percent of VDD. The PCHB ring bench runs three dual-rail stages of ub_dor2_1 with one token and counts its handshake cycles. The noise and domino benches are described below.

The noise bench holds every built cell, and the two kit-cell loops for comparison, in every state that single input moves reach, and glitches each input in turn away from its level with a triangle of 300 ps base. Every output carries 1 fF, the lightest Liberty load, where a cell follows a glitch most readily. All 102 cases sit in one netlist, each with its own bracket. Every case first takes a glitch of the full supply, and a case that survives it is done and leaves the netlist. The others run eight halvings of their bracket, to VDD/256. A height passes when every output stays within 10 percent of VDD of its rail, on either side, until 5 ns after the glitch. The reader judges each run again from the waveforms and replays the bisection. It fails when the deck ran another height or another number of runs than the replay gives, when a case never reached its state, or when a glitch fell short of its height, and it prints the worst case of each cell with its state and input. The domino bench runs the paper's three plain OR2 stages next to ub_dor2_1 with the same search, and doc/studies/domino_variants.md gives its results. Both decks are written by their modules in ubod/benches (`python3 -m ubod.benches.noise --deck benches/noise.sp`), and a test holds each committed deck to its generator.

| Cell | tt_1p20V_27C | ss_1p08V_125C | ff_1p32V_125C | Worst case at ff_1p32V_125C |
|---|---|---|---|---|
| ub_c2_1 | 0.956 V | 1.029 V | 0.866 V | Z = 1, A = 1, B = 0, A falling |
| ub_ac2p_1 | 0.891 V | 0.916 V | 0.835 V | Z = 1, A = P = 1, A falling |
| ub_mutex2_1 | at least 1.200 V | at least 1.080 V | 1.119 V | G1 = 1, R1 = 1, R2 = 0, R1 falling |
| ub_dc2_1 | 1.097 V | at least 1.080 V | 0.938 V | Z = 1, A = 1, B = 0, A falling |
| ub_dor2_1 | 1.031 V | at least 1.080 V | 0.892 V | Z = 0 in precharge, A = B = 1, EN rising |
| kit loop for ub_c2_1 | 0.956 V | 1.034 V | 0.908 V | Z = 0, A = 1, B = 0, B rising |
| kit loop for ub_ac2p_1 | 0.863 V | 0.873 V | 0.830 V | Z = 1, A = 1, P = 0, A falling |

The table comes from `signoff sim signoff/ubod.toml noise --corner CORNER` on the extracted cells of this commit. Every cell survives more than 0.83 V, far above the specification's 0.30 V. Even at full height a triangle of 300 ps base stays above mid-rail for only 150 ps, which is about one cell delay at 1 fF. "At least" marks a cell that survived a glitch of the full supply in every case. ub_c2_1 survives 42 mV less than its kit-cell loop at ff_1p32V_125C, 4 mV less at ss_1p08V_125C and the same at tt_1p20V_27C. tests/test_noise_bench.py reruns one height as a plain deck on a 5 ps step, ub_c2_1 at tt with B glitched while A is high, and sees it pass at the reported height and fail one step above.

At the cold corners `signoff sim signoff/ubod_corners.toml noise --corner CORNER`, the noise rows of `make corners`, gave the figures below on the same cells. Every row passed. At ss_1p08V_m40C ub_c2_1 is held to 1.055 V by its own output: under a full glitch on A with B high, Z undershoots to -0.122 V, past the 10 percent band, while the kit-cell loop survives the full supply.

| Cell | tt_1p20V_m40C | ss_1p08V_m40C | ff_1p32V_m40C |
|---|---|---|---|
| ub_c2_1 | 0.980 V | 1.055 V | 0.908 V |
| ub_ac2p_1 | 0.905 V | 0.953 V | 0.866 V |
| ub_mutex2_1 | at least 1.200 V | at least 1.080 V | 1.140 V |
| ub_dc2_1 | 1.139 V | at least 1.080 V | 1.047 V |
| ub_dor2_1 | 1.073 V | at least 1.080 V | 0.975 V |
| kit loop for ub_c2_1 | 0.984 V | at least 1.080 V | 0.923 V |
| kit loop for ub_ac2p_1 | 0.872 V | 0.932 V | 0.851 V |

| Path | Holds |
|---|---|
| ubod/ | rule table, generator, LEF writer, cell modules |
| ubod/characterise/ | decks, ngspice pool, Liberty and Verilog writers |
| ubod/benches/ | post-processing of the benches |
| cells/NAME/ | CDL, LEF and Verilog of each cell |
| lib/ | Liberty at each corner |
| block/ub_fifo4/ | the block's structural Verilog, testbench, ORFS configuration and SDC |
| benches/ | SPICE benches for signoff |
| signoff/ | the two signoff configurations, the locked limits, pending |
| tests/ | unit tests, with cases/ for inputs written here |
| studies/ | short simulations of the design's open questions |
| doc/ | cell notes, study write-ups and the design review |

## CI time

.ci/run installs, builds, characterises, tests and signs off, and prints signoff/pending. The budget is 60 minutes on 2 cores. The times below are from the run of .ci/run on a fresh clone of commit e7687a2, held to 2 cores with taskset and started with an empty HOME, while the machine's other cores were idle. The install stage found the Python packages already installed.

| Stage | Budget on 2 cores | Latest CI run |
|---|---|---|
| install | 3 min | 11 s |
| layout, LEF and extraction (five cells) | 2 min for ten cells | 5 s |
| characterisation (five cells at three corners, with their extraction run again) | 15 min for ten cells | 580 s |
| unit tests and the FIFO in Icarus | | 445 s |
| block place and route (ub_fifo4, 98 cells) | 8 min | 138 s |
| signoff (five cells, the kit, mutex, grant-loads, retention, PCHB, noise and domino benches, the routed block and nine faults) | 26 min with benches and faults | 1657 s |

The whole run took 47 minutes. Within signoff the spec rows took 1224 s, the arcs check 912 s and the faults 431 s, and the checks overlap. Signoff is over its 26-minute line by about 100 s, while the run as a whole stays 13 minutes inside the hour. Against the run on e08db3f, characterisation took 169 s longer, with ub_mutex2_1 grown from 30 to 46 transistors, and the unit tests 273 s longer.

ub_c2_1 takes 140 timed runs a corner (4 arcs at 25 grid points and 8 input moves at 5 slews), about 0.16 s each, so its three corners cost about 70 s of one core. ub_ac2p_1 takes 130 runs on 8 transistors and costs a little less. If every cell cost what ub_c2_1 does, ten cells would take about 6 minutes on 2 cores. The cells still to come have more arcs and more transistors, though. Counting each cell's runs from its function and weighting them by transistor count gives about 35 times ub_c2_1's work, or about 20 minutes on 2 cores, which is over the 15 minutes budgeted. The three-input cells, ub_dor2_1 and ub_hsctl_1 make up most of it. ub_dc2_1 turned out to cost about 20 s of one core a corner, timed alone on this machine. ub_mutex2_1, with 46 transistors, took 133 s of one core at tt_1p20V_27C, timed while other jobs shared the machine.
