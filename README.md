# ubod-handshake

ubod-handshake is a cell library for IHP SG13G2 with the asynchronous cells that the kit's sg13g2_stdcell lacks: Muller C-elements, a mutex, a four-phase latch controller and two noise-tolerant domino cells. Every cell sits in the kit's rows beside kit cells and comes with the views a digital flow needs.

| Cell | Function | State |
|---|---|---|
| ub_c2_1 | Z = A B + Z (A + B) | drawn, DRC and LVS clean, LEF |
| ub_ac2p_1, ub_mutex2_1, ub_dc2_1, ub_dor2_1, ub_c2_2, ub_c2r_1, ub_c3_1, ub_ac2m_1, ub_hsctl_1 | see doc/cells | not built yet |

What is not met or not built yet is listed in signoff/pending, one row each.

## Set-up and tests

On a fresh machine two commands do everything:

```
make        # installs the Python packages, draws the cells, writes LEF, extracts
make test   # unit tests
```

`make views` copies the generated LEF files over the committed ones in cells/, and signoff's rebuilt check holds the two equal. `make` installs what the build reads (the Python package with klayout and pytest from PyPI, and poppler-utils from Debian when pdftotext is missing). The project also needs these tools on the PATH, which it uses as installed:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off, and extraction for `make` |
| KLayout, Magic, Netgen, ngspice | run by signoff for DRC, LVS, extraction and simulation |
| the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | rules, models, kit cells |

## Sign-off

`signoff run signoff/ubod.toml` signs off the library at the three CI corners (tt_1p20V_27C, ss_1p08V_125C, ff_1p32V_125C), and `make corners` runs signoff/ubod_corners.toml at the cold ones. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on signoff/pending. The limits come from the specification in signoff/ubod.limits.toml and signoff/ubod_corners.limits.toml, which are locked copies.

## Layout generator

Each cell is drawn by the package ubod with klayout.db from one rule table, ubod/rules.toml, which holds every value we draw by under the kit's rule name and the geometry we measured on the kit's own cells. The cell's hand-written CDL in cells/NAME/ gives the devices and nets, and ubod/cells/NAME.py gives only placement and routing. The tests compare the rule table with the kit's KLayout deck and the layout rules document, and the measured geometry with the kit's GDS (`python3 -m ubod.kit` prints it).

| Path | Holds |
|---|---|
| ubod/ | rule table, generator, LEF writer, cell modules |
| cells/NAME/ | CDL, LEF and Verilog of each cell |
| signoff/ | the two signoff configurations, the locked limits, pending |
| tests/ | unit tests, with cases/ for inputs written here |
| studies/ | short simulations of the plan's open questions |
| doc/ | cell notes and the design review |

## CI time

.ci/run installs, builds, tests and signs off, and prints signoff/pending. The plan's budget is 60 minutes on 2 cores. The times below are from the latest run of .ci/run on a fresh clone, held to 2 cores with taskset and started with an empty HOME. The install stage found the Python packages already installed. Installing them into an empty virtual environment from PyPI took 12 s more on this machine.

| Stage | Plan budget on 2 cores | Latest CI run |
|---|---|---|
| install | 3 min | 12 s |
| layout, LEF and extraction (ub_c2_1) | 2 min for ten cells | 4 s |
| unit tests | | 6 s |
| signoff (layout checks of ub_c2_1; no Liberty, bench, block or fault yet) | 34 min with benches, block and faults | 41 s |
