Design review
=============

The library's design went through two reviews before the cells were built, and its changes after the first five cells went through a third. Each row below gives the case that fails, how bad it is, what we changed in the design, and the test or run that covers it. So far ub_c2_1, ub_ac2p_1, ub_mutex2_1, ub_dc2_1 and ub_dor2_1 are built. Where the part is not built yet the last column says so and names the run that will cover the row. The second review's cases were simulated on stand-in netlists in studies/second_review, and its README gives the decks, corners and figures.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - Row
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - P1
     - ub_dor2_1 as the paper draws it, long precharge with A = B = 0 at ff 1.32 V 125 C. Z floats and leakage lifts it from 0 to 0.76 V within 1 us.
     - high
     - Weak inverter pair on Z. The retention bench pauses in every state that leaves a node floating or kept.
     - ub_dor2_1 has a weak output keeper (MZBP, MZBN, MKZ). The retention bench holds it at EN = 0 with A = B = 0 and Z = 0 for 20 ms on the extracted cell, and the retention_ub_dor2_1 row passes at the three CI corners, ff_1p32V_125C among them.
   * - O1
     - ub_hsctl_1 with LT = !X. The latch reopens while ROUT still offers the item, and a token model lost items on every seed.
     - high
     - LT = !(X + Y), with the GATE pulse held to the dlhq's minimum width.
     - Not built yet. The Icarus FIFO run (order and count) will cover it, with the pulse check that the second review's case 1 calls for.
   * - O2
     - ub_dor2_1 in precharge with Z = 0 when A rises. M1, the A device and M6 lift Z to between 0.27 and 0.46 V.
     - high
     - Defined behaviour, an input rising in precharge leaves Z at 0, with an EN-gated device between M6 and Z.
     - ub_dor2_1's EN-gated device MEN and its clear path. The logic check passes on the extracted cell at the three CI corners, judged without the precharge key. On the schematic an input rising in precharge moved Z by at most 5.0 mV (studies/dor2_sizing). With MEN deleted Z lifts only 52 to 95 mV, inside the logic check's band, and tests/test_pchb_bench.py catches that copy by its supply current instead.
   * - L1
     - ub_dor2_1 in a PCHB pipeline holds Z through precharge, while the enable waits for Z to go neutral, so the first token deadlocks.
     - high
     - Z falls in precharge once A and B are both low, Z' = EN (Z + A + B) + !EN Z (A + B).
     - The PCHB ring bench (benches/pchb.sp), three stages of two ub_dor2_1 each with one token, completed 26, 17 and 38 cycles at tt, ss and ff on the extracted cells, and the pchb_cycles row passes. ub_dor2_1 also runs as the fourth stage of the block's self-timed ring, where it gives its token back in precharge once A has fallen. make icarus counted 5,624 ring cycles, and signoff's routed check finds the cell in the routed block (uses/ub_dor2_1).
   * - L1b
     - ub_dor2_1 with EN rising while A is still high. Z dips to 0.87 V at ss 1.08 V 125 C.
     - medium
     - Size and order the foot and the buffer. The slope bench drives EN edges.
     - Not built yet. The slope_ub_dor2_1 row will cover it.
   * - O3
     - ub_hsctl_1's statetable with one look-up per move. From reset, RIN rising gives X = 1 but the table keeps ROUT at 0 while the cell raises it.
     - medium
     - The statetable is written in settled form.
     - Not built yet. The logic check will cover it.
   * - O4, L2, B2
     - mutex_filter_cut leaves G1 low for good, so the overlap row it names never fails.
     - high
     - The cut must fail the logic check. A second fault, mutex_filter_bypassed, moves both filter sources to VDD and must fail the overlap row.
     - tests/faults/mutex_filter_cut.patch and mutex_filter_bypassed.patch each change cells/ub_mutex2_1/ub_mutex2_1.cdl and ubod/cells/ub_mutex2_1.py together, and their build (``make gds lef extract``) redraws and extracts the cell. signoff's faults check replays both in CI. The cut fails the logic check. The bypass fails the grant-loads row, since the hold timers keep its overlap under the mutex_overlap row (row H5 below).
   * - O4b, L5
     - A fault patched into the CDL alone is replayed on a stale GDS and extraction, so the keeper-deleted cell keeps its keeper.
     - high
     - Each patch changes the CDL and the cell module together, and its build redraws and extracts the cell.
     - ac2p_plus_swap changes cells/ub_ac2p_1/ub_ac2p_1.cdl and ubod/cells/ub_ac2p_1.py together, and its build (``make gds lef extract``) redraws and extracts the cell. signoff's faults check replays it in CI and the logic check fails it. dc2_keeper_deleted does the same for ub_dc2_1's keeper (tests/faults/dc2_keeper_deleted.patch), and the retention bench (benches/retention.sp) fails the retention_ub_dc2_1 row on it at ff_1p32V_125C, where the healthy cell holds the whole 20 ms window.
   * - L3
     - Power-up without reset. The interim FIFO and the self-timed ring have no defined state, and a 7-stage ring can start with no token.
     - high
     - Interim FIFO from ub_c2r_1, ring links gated by kit and2 cells during reset with one stage forced to 1, and models that start at X.
     - The interim FIFO is built from ub_c2_1 with its inputs held low by kit and2 gates during reset, since ub_c2r_1 is not drawn yet. ``make icarus`` runs it from X through reset and passes 256 items in order (tests/test_fifo_icarus.py). The self-timed ring beside it, ub_ac2p_1 and two ub_c2_1, starts from 1, 0, 0 after reset and keeps its token count over more than 5,000 cycles in the same run. The planted fault ring_start_dropped, which holds the first stage low in reset, fails it.
   * - L4
     - Mutex handover, R1 released while R2 waits. The overlap reaches 0.36 V with 20 fF on G1 at tt.
     - medium
     - Break-before-make grants, or a max_capacitance on G1 and G2 where the row holds. The bench covers handovers in both orders.
     - ub_mutex2_1 has buffered grants, an interlock timed by copies of each grant's fall at 300 fF (row H0 below), and Liberty carries a max_capacitance of 300 fF on G1 and G2. The mutex bench (benches/mutex.sp) runs arrivals and handovers in both orders with all four pairs of 1 fF and 300 fF on the extracted cell at the three CI corners, and the mutex_overlap row judges it in CI. doc/cells/ub_mutex2_1.md gives the figures.
   * - O5, B1
     - CI on 2 cores with full 7 by 7 tables would take about 68 minutes against a 60-minute limit.
     - high
     - A 5 by 5 index from the kit's points, one deck per cell with all its grid points, and measured stage times in the README.
     - The README's CI time table, which now holds ub_c2_1's characterisation at the three CI corners and its extrapolation to ten cells. The extrapolation is over the 15-minute line, and the README says by how much.
   * - B3
     - The slope row cannot tell our cells from the kit-cell loop, which moved Z by only 4.6 mV under a 2.5 ns ramp.
     - medium
     - The slope bench first finds a case that makes the kit-cell loop glitch and holds every cell to it in the same run.
     - Not built yet. The slope rows and the slope_baseline study will cover it.

Second review
-------------

A case holds when the simulation shows the failure it describes against the design as written.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 8 26 20

   * - Case
     - Failing case and what we found
     - Verdict
     - Severity
     - Fix we take
     - Covered by
   * - 1
     - ub_hsctl_1's latch-open pulse, as a full stage drains with the next request waiting, does not wait for LT. With the bare eight-pin dlhq bank at ss the pulse reaches 0.64 V and is 147 ps wide at half supply, and the latch misses the new item. With 100 um of route or at 300 fF the pulse never reaches half supply. The item is lost at every load at ss and tt.
     - holds
     - high
     - The set of X waits for LT. X becomes an asymmetric C-element with LT's pre-driver node as a plus input, as in ub_ac2p_1, and LT gets a stronger driver. The pulse is judged on a transistor-level run against the dlhq's min_pulse_width at the measured GATE slew, since the settled statetable cannot show it and a fixed 0.121 ns passes a pulse that loses data. doc/cells/ub_hsctl_1.md holds these rules.
     - Now case1_lt_pulse in studies/second_review. Later a pulse bench on the extracted ub_hsctl_1 with its dlhq bank, at every LT load up to the Liberty maximum.
   * - 2
     - The FIFO has no matched delay between request and data. In four empty stages at ss a stage's request takes 545 to 999 ps and its data 275 to 489 ps, so the slack grows along the FIFO and is least at stage 0 (272 ps). The data would lose only with C-elements about 156 ps faster than ours.
     - does not hold
     - low
     - No matched delay. The slack rests on the C-element being slower than the latch, which nothing enforces, so the deck's sequence becomes a bench. block/ub_fifo4/README.md holds the rule.
     - Now case2_fifo_bundle in studies/second_review. Later a bench on the extracted controller and bank that requires positive slack at every stage and corner.
   * - 3
     - The handover bench misses the worst load, a heavy old grant with a light new one. That pair gives 92 percent of VDD of overlap at tt and ss, against 41 percent with 300 fF on both grants and a limit of 10 percent. At 20 fF the unequal pair gives 28 to 29 percent and the equal pair 14 to 15 percent.
     - holds
     - medium
     - The mutex bench runs handovers in both orders with each grant at 1 fF and at the largest load, all four pairs. The grants are buffered and interlocked, with a max_capacitance set from the worst pair (see the review of the changes, rows 4 and 5). doc/cells/ub_mutex2_1.md holds these rules.
     - Now case3_mutex_handover in studies/second_review. Later the mutex_overlap row, not built yet.
   * - 4
     - A stalled token in ub_dor2_1 (EN = 1, A = B = 0, Z = 1) leaves N_DYN with no device holding it. At ff 1.32 V 125 C leakage lifts N_DYN to 0.44 V within 1 us, and Z moves by 1.6 percent of VDD in 20 ms. The cell then draws 7.1 uA, against 0.03 uA with N_DYN held low.
     - does not hold
     - low
     - A and B may fall while EN = 1 with Z holding, and the cell is judged without precharge = "!EN". The state is named in the retention and noise benches and in Liberty's leakage states. N_DYN gets a full keeper pair in evaluation and Liberty a min_pulse_width on A and B (see the review of the changes, row 2). doc/cells/ub_dor2_1.md holds these rules.
     - The retention bench holds the stalled token, entered after the shortest pulse that Liberty allows at every corner, for the whole 20 ms window at the three CI corners, and ub_dor2_1's Liberty carries the min_pulse_width, which signoff's arcs check simulates. The noise bench glitches A, B and EN in the same state and passes at the three CI corners (README, noise table).

Review of the changes
---------------------

The rules that the second review's cases led to (doc/cells/ub_hsctl_1.md, ub_mutex2_1.md, ub_dor2_1.md and block/ub_fifo4/README.md) were reviewed in turn, by reading the design and the change and with short ngspice runs on stand-in netlists at tt, ss and ff. Those stand-in decks were scratch work and are not kept in the repository, so the figures below size nothing. The notes above hold the rules as they now stand.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With LT as X's plus input at the pin, AOUT to AIN depends on the load on LT, which Liberty cannot index. At ss it went from 613 ps with eight GATE pins to 1072 ps at 300 fF, against a flat 335 ps before.
     - medium
     - X takes LT's pre-driver node inside the cell. LT's max_capacitance is the largest load at which the pulse bench passes.
     - Not built yet. ub_hsctl_1's arcs and the pulse bench.
   * - 2
     - ub_dor2_1 with inputs allowed to fall in evaluation has no minimum pulse. At ss with 30 fF a 60 ps pulse on A left Z near 0.89 V for 50 ns before it fell to 0.
     - medium
     - A full keeper pair on N_DYN during evaluation is a rule, Liberty carries a min_pulse_width on A and B while EN = 1, and the stalled state is entered after the shortest legal pulse.
     - Liberty carries min_pulse_width on A and B when EN = 1, from our own pulse search, and signoff's arcs check passes it at the three CI corners. The retention bench holds the stalled state. The noise bench glitches A, B and EN in the stalled state, and at the three CI corners the least height it survives is 1.062 V, with EN falling at ff_1p32V_125C.
   * - 3
     - The note gave the wrong reason for leaving off precharge = "!EN". The key drops only evaluation moves that return an output to its precharged level, and this statetable has none, so it adds no move.
     - low
     - The note now says so. We still leave the key off, which costs nothing.
     - doc/cells/ub_dor2_1.md.
   * - 4
     - Break-before-make grants alone do not meet the 10 percent row. NOR-interlocked grants still gave 39 to 42 percent with 300 fF on the old grant and 1 fF on the new, since no static gate switches below 10 percent of VDD.
     - medium
     - Buffered grants, an interlock that holds the new grant until the old one is low, and a max_capacitance set from the worst load pair with the interlock in place, all three. The interlock watched the output pins at first and now runs on timers (row H0 below).
     - The mutex_overlap row with all four load pairs (benches/mutex.sp).
   * - 5
     - Arrivals with unequal grant loads shift the decision. With 300 fF on G1 and 1 fF on G2, R1 lost while arriving up to 100 fs first at tt and ff and 200 fs at ss, so "first request wins down to 1 fs" fails and the tau fit is skewed.
     - low
     - Arrivals run at all four load pairs too, the grants are buffered, and the bench reports the decision offset that remains.
     - Not built yet. The mutex bench.
   * - 6
     - The FIFO's least slack is at stage 0, behind the merge, which a bench on the controller and bank alone leaves out. With an assumed merge the slack fell to 86 ps at ss and 6 ps at ff -40 C, and the cold corners run only under make corners.
     - medium
     - The slack bench starts at the producers and runs through the mutex, the merge and the data multiplexer with a handover, under both configurations, against a stated margin.
     - Not built yet. The FIFO's slack bench.

Found sound in the same review: ub_hsctl_1 cannot deadlock, since LT is high exactly when X = Y = 0, the only state X sets from, and RESET_B leaves X and Y at 0 with LT high (reasoned). With the plus input the new item was captured at every LT load at ss, tt and ff. A mutex release with a 2.5 ns edge gave at most 2.1 percent overlap. The FIFO's slack grew along the stages at every corner, the cold ones included.

Review after the first five cells
---------------------------------

Once five cells were drawn and measured, the library's rules changed. They now cover the drive and stack order of static C-elements, a mirror-symmetric mutex with tau and offset rows, ub_dor2_1's keeper fed from N_DYN with a pulse row, the Via1 overhang at the cell edge, the slope bench's hold cases, the kit rows over the whole Liberty index and the block at 65 percent utilisation. The review worked its cases with short ngspice runs on bare latches and on the extracted cells. The figures in the last column come from ``signoff run signoff/ubod.toml`` on the extracted cells, the run that took in the new limits.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 26 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A mutex tau of at most 40 ps at every corner cannot be met. A bare cross-coupled NAND2 latch gives 48 to 56 ps at ss_1p08V_125C and 109 to 145 ps at ss_1p08V_m40C for every width and stack order tried, since its gm and node capacitance scale together.
     - blocks the design
     - The limits sit about 30 percent over the bare latch's floor at each corner, 40 ps at tt and ff, 45 ps at -40 C, 65 ps at ss_1p08V_125C and 150 ps at ss_1p08V_m40C. 40 ps everywhere stays a stretch row.
     - The mutex bench and the rows mutex_tau_tt_ff and mutex_tau_ss. The drawn cell gives 47.25 ps at tt_1p20V_27C and 87.20 ps at ss_1p08V_125C and misses both, so they stand on signoff/pending. So does mutex_balance, since the drawn cell favours R1 by 2.4 to 4.6 ps.
   * - R2
     - The slope bench's runts at ff_1p32V_125C. ub_dc2_1 switches at 0.436 VDD with B rising and at 0.577 VDD with A falling, and ub_dor2_1 at 0.551 VDD with A falling, so runts inside the 0.45 and 0.55 VDD bounds leave Z at the wrong level.
     - breaks a row
     - The hold definition stays, since the row exists to show this weakness. The drive rule applies to static cells only. The dynamic cells' keeper ratio is resized, or the miss is listed with the switching level that the bench prints.
     - Not built yet. The slope rows and the switching levels in the datasheets.
   * - R3
     - The LT pulse margin and the FIFO slack need sg13g2_dlhq_1's min_pulse_width and setup at every corner, and the kit's Liberty gives them only at its typical, slow 125 C and fast -40 C corners.
     - breaks two rows
     - The characteriser takes the dlhq's GATE pulse width and D to GATE setup from the kit's spice netlist at every corner, checked once against the kit's slow table (0.121 ns at 18.6 ps slew).
     - Not built yet. The rows pulse_ub_hsctl_1 and slack_ub_fifo4.
   * - R4
     - ub_c2_1's delay over its kit-cell loop, taken over the whole Liberty index, is 1.085 at tt and 1.063 at ss on schematics, on the rising arcs at 2507 ps and 39 fF. No output inverter size brings it under 1.10, and widening the first stage moves the worst point to a falling arc.
     - breaks a row
     - The row stays at 1.0. A study sizes the set and reset stacks apart from the Z branch, with the output inverter folded within 9 sites, and records each attempt. If none reaches 1.0 the row stays on signoff/pending with the best value.
     - The kit bench (benches/kit.sp) now runs every arc at all 25 points of the Liberty index, and kit_delay_ub_c2_1 judges the worst. On the extracted cells it gives 1.146 at tt, 1.111 at ss and 1.446 at ff_1p32V_125C, each with A or B rising at 2507 ps and 39 fF, so the row stands on signoff/pending. The study is not run yet.

The review found these sound. ub_ac2p_1 restacked in the o21ai's order, with 0.90 um NMOS in its first stage and a 0.74 and 1.12 um output, stays at or below 1.0 on schematics without wiring. The Via1 overhang rule fits the kit, whose nearest Metal1 sits 0.105 um from a cell edge. ub_c2_1's switching level stays between 0.497 and 0.523 VDD at every corner. The drawn ub_ac2p_1 is not restacked yet, which the pending rows of its kit figures name. Its A and P pins start 0.09 um from the cell's left edge, so a Via1 centred on their ends puts its Metal1 pad past the 0.09 um that the overhang rule keeps, and the pins are not moved yet.


Review of the hold timers
-------------------------

ub_mutex2_1's interlock moved from the grant pins to timers that copy each grant's fall at the largest load, after its Liberty missed the cell with unequal grant loads (row H0). One reviewer with no part in the change read the requirements, the old schematic and the new one, and worked the cases with short ngspice runs on the schematics at the six corners. It saw the timers with a replica of two short NMOS in series and without the inverters, which are the fix to its first row. doc/cells/ub_mutex2_1.md holds the cell as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 26 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H0
     - Unequal grant loads. Liberty, characterised with both grants loaded alike, missed the handover arcs by 8 to 44 percent, because the pin interlock put the old grant's load into the new grant's delay.
     - high
     - Timers that copy the old grant's fall at 300 fF gate the interlock in place of the pins.
     - The grant-loads bench and our row mutex_grant_loads, which the fault mutex_interlock_on_pins fails.
   * - H1
     - A request that arrives while the other grant's timer is still falling. With 1 fF on both grants at tt, R2 rising 412 ps after G1 fell got G2 47.5 ps (11.9 percent) later than the later of its two arcs, since the slowly falling hold node left the stacks half on. At the other corners it was 6.8 to 13.4 percent.
     - medium
     - Two inverters give each hold node a clean edge. On the extracted cell the excess is now at most 1.4 percent of R2's delay at tt, 2.8 percent at ss_1p08V_125C and 1.3 percent at ff_1p32V_125C.
     - tests/test_mutex_timing.py at tt, on the extracted cell.
   * - H2
     - Tau on the schematic is 70.9 ps at ss_1p08V_125C and 163.5 ps at ss_1p08V_m40C, against 65 and 150 ps.
     - breaks a row
     - None in this change. The latch is unchanged and gave the same figures before it.
     - The mutex bench. Both rows stand on signoff/pending with the extracted figures.
   * - H3
     - Every handover takes as long as one from a 300 fF grant. With 1 fF on both grants the new grant took 968 ps at tt, against 529 ps with the pin interlock.
     - low
     - None. It is the price of a delay that Liberty can carry, and the cell's note states it.
     - The grant-loads bench's handover figures.
   * - H4
     - Less room above max_capacitance. At ff_1p32V_125C the overlap with a light new grant passed 10 percent between 350 and 400 fF on the old grant, and at 50 percent the timer fell before a 300 fF pin at tt and ss, so the margin at 300 fF comes from F2 to G2 as well.
     - low
     - None needed at 300 fF, which Liberty's max_capacitance keeps. The study's load search gives the largest load at each corner.
     - The mutex_overlap row at all four load pairs, and studies/mutex_sizing.
   * - H5
     - mutex_filter_bypassed no longer breaks the overlap row. With the hold pull-downs the extracted cell overlapped by 7.9, 7.5 and 9.2 percent at tt, ss_1p08V_125C and ff_1p32V_125C, under 10 percent. Found by signoff's faults check, not by the reviewer.
     - medium
     - The fault names the grant-loads row, which it fails by 58.7 percent at tt, since its grants come up through one PMOS instead of the stack. No row of ours holds the filter through a long metastable state yet.
     - signoff's faults check.

Found sound in the same review, on the schematics: the overlap at all six corners with all four load pairs in both orders, at most 4.80 percent at ff_1p32V_125C; the new grant's delay within 0.6 percent with 1 or 300 fF on the old grant at every corner, and with a 2507 ps release edge; a release 0 or 50 ps after the grant came up, at most 1.50 percent of overlap; arrivals down to 1 fs apart, which the first request won with equal and unequal loads; a 0.30 V glitch of 300 ps on every input in ten states, which moved no output by more than 0.001 percent of VDD; every state held for 1 ms at ff_1p32V_125C and tt; both earlier faults, still caught; and the grants' bump at power-up, which the old cell shows too.
