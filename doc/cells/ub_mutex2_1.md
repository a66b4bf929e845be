# ub_mutex2_1

Two-way mutual-exclusion element: cross-coupled NAND2 gates on O1 and O2 with the four-transistor metastability filter, and grants buffered and interlocked at the pins. The schematic is written and sized on its own (studies/mutex_sizing). The layout, views and benches are not built yet.

| Port | Direction | Function |
|---|---|---|
| R1, R2 | input | requests |
| G1, G2 | output | grants, never both high, first request wins |
| VDD, VSS | supply | rails, shared with the kit's rows |

## Circuit

The cell has thirty transistors in four parts (cells/ub_mutex2_1/ub_mutex2_1.cdl).

| Part | Devices | Nodes |
|---|---|---|
| latch, two cross-coupled NAND2 | MN1 to MN4, MP1 to MP4 | O1, O2 |
| interlock stacks, two PMOS in series from the other latch node to the filter source | MP5 to MP8 | LOCK1, F1_SOURCE, LOCK2, F2_SOURCE |
| metastability filter | MP9, MN5 for G1, MP10, MN6 for G2 | F1, F2 |
| interlock pull-downs | MN7, MN8 | F1, F2 |
| grant buffers, an inverter and an output stage per grant | MN9 to MN16, MP11 to MP14 | G1_N, G2_N |

The first request to rise pulls its latch node low, and the NAND gate on the other side then holds its node high, so O1 low means R1 has won. G1's filter PMOS MP9 has its gate on O1 and its source on F1_SOURCE, which reaches O2 through the interlock stack MP5 and MP6. F1 rises only once O2 exceeds O1 by a PMOS threshold, so while the latch is undecided both filter outputs stay low, and MN5 pulls F1 down as soon as O1 rises. The inverter MN9 and MP11 gives G1_N, and the output stage MN11 to MN13 and MP13 drives G1. G2 mirrors all of it.

The interlock works on the pins. G2 is the gate of MP5 and MP6, which lie in F1's only pull-up path, and of MN7, which pulls F1 down. While G2 is high, F1 is held low, and it can rise only once G2 has fallen. G1 does the same to F2 through MP7, MP8 and MN8.

At a handover, R1 falls while R2 waits. O1 rises, MN5 drops F1, G1_N rises and the three output fingers pull G1 down. O2 falls at the same time, but F2 must wait for G1, because MN8 holds it low and MP7 and MP8 are off while G1 is high. F2 charges only as G1 falls, slowly, through the three narrow PMOS of its pull-up path, and G2 rises two inverters later. The overlap that remains is G1's tail during that delay, which grows with G1's load. That sets max_capacitance.

The planted faults find the filter PMOS by their source nets. mutex_filter_cut opens the wire from O2 to G1's filter PMOS source, which runs through the interlock stack, and leaves MP9's source open. mutex_filter_bypassed moves the sources of MP9 and MP10 from F1_SOURCE and F2_SOURCE to VDD.

## Sizes

| Devices | W (um) | L (um) |
|---|---|---|
| latch NMOS, MN1 to MN4 | 0.64 | 0.13 |
| latch cross-coupled PMOS, MP2 and MP4 | 1.06 | 0.13 |
| latch request PMOS, MP1 and MP3 | 0.50 | 0.13 |
| interlock stacks, MP5 to MP8 | 0.30 | 0.13 |
| filter PMOS, MP9 and MP10 | 0.30 | 0.13 |
| filter NMOS, MN5 and MN6 | 0.30 | 0.13 |
| interlock pull-downs, MN7 and MN8 | 0.64 | 0.13 |
| buffer inverters, MN9 and MN10, MP11 and MP12 | 0.30 and 1.06 | 0.13 |
| output stages, MN11 to MN16 (three fingers a grant), MP13 and MP14 | 0.64 and 1.06 | 0.13 |

All devices are sg13_lv_nmos and sg13_lv_pmos at minimum length, each one finger, with widths at or below the row's 0.64 and 1.06 um. That gives 16 NMOS and 14 PMOS, so the NMOS row sets the cell's width. The narrowest devices are 0.30 um, the narrowest Activ that takes a contact (a 0.16 um contact with 0.07 um of Activ each side), so the generator can still draw every device as a plain stripe.

The overlap is set by how fast the old grant falls against how long the new one waits after the interlock lets go. We therefore skewed every stage of the grant path. The output stages pull down with three fingers (1.92 um) and pull up with one (1.06 um, about drive 1). The buffer inverters have the opposite skew (0.30 and 1.06 um), so G1_N rises fast on a release. The filter's pull-up path is three 0.30 um PMOS in series, which makes the new grant rise late and lets the interlock pull-down, at 0.64 um, hold F low until the old grant is low. The price is speed. With R1 alone and 1 fF on G1, the grant took 391 ps at tt, against 227 ps for the first guess with every device at full width.

The latch takes the full row widths for its cross-coupled devices. Its request PMOS are off while the latch decides, so we narrowed them to 0.50 um to take capacitance off O1 and O2. The filter NMOS are 0.30 um for the same reason.

We tried four other sizings on the way, each run through the study's load search at every corner (studies/mutex_sizing/README.md). The first guess held the row only up to 33 fF at ff, two output fingers with one interlock PMOS up to 152 fF, and either the stacks or a third finger alone up to 236 and 246 fF. Both together reach 376 fF. The stacks add two PMOS, and the PMOS row still holds two devices fewer than the NMOS row.

| Corner | Worst overlap at 300 fF | Largest load | Decision offset, 300 fF against 1 fF | Tau | Request to grant, 1 fF |
|---|---|---|---|---|---|
| tt_1p20V_27C | 2.86 % | 594.9 fF | 12.6 fs | 39.0 ps | 396 ps |
| ss_1p08V_125C | 2.36 % | 645.0 fF | 15.5 fs | 70.5 ps | 642 ps |
| ff_1p32V_125C | 7.36 % | 376.0 fF | 15.5 fs | 23.7 ps | 275 ps |

These figures come from `python3 studies/mutex_sizing/run.py` on the schematic without layout parasitics (42 decks, 723 s on 8 cores in the latest run). The worst overlap is over arrivals from 100 ps to 1 fs apart and handovers, in both orders, with all four load pairs of 1 fF and 300 fF. In every case it was a handover from a 300 fF old grant to a 1 fF new one. The largest load is the greatest old-grant load, with the new grant at 1 fF, at which the overlap stays within the specification's 10 percent of VDD. The offset is the lead that the request of the 300 fF grant needs to win, and with equal loads it is within 0.012 fs of zero. At ss tau misses the 40 ps of the specification's stretch row mutex_tau.

We recommend a max_capacitance of 300 fF on G1 and G2 at every corner, the library's usual value. The schematic holds the row up to 376 fF at ff, and that margin of about 25 percent is left for the layout's parasitics. The mutex bench has to confirm it on the extracted netlist before Liberty carries it.

The planted faults ran on the schematic at tt. mutex_filter_cut left G1 below 3 mV in every case, so the logic check will see it. mutex_filter_bypassed gave 35.8 percent of overlap at a handover from 300 fF to 1 fF, but only 0.10 percent with 1 fF on both grants, so the bench catches it only because it runs the largest load.

## Handover with unequal loads

At a handover one request falls while the other waits. The new grant's filter turns on while the old grant still discharges its load, so the worst case is a heavy old grant with a light new one. In the second review's study (studies/second_review, case 3) a stand-in mutex gave 92 percent of VDD of overlap with 300 fF on the old grant and 1 fF on the new one, against 41 percent with 300 fF on both. At 20 fF the unequal pair still gave 28 to 29 percent, against the specification's 10 percent.

- The mutex bench runs arrivals and handovers in both orders with each grant at 1 fF and at the largest Liberty load, all four pairs.
- An interlock alone does not meet the row. Grants interlocked as NOR gates still overlap far past the row with a heavy old grant and a light new one, because no static gate switches below 10 percent of VDD. The grants are therefore buffered inside the cell, interlocked at the output pins, and given a max_capacitance set from the worst pair with the interlock in place.
- Unequal loads also shift the decision. With a heavy G1 and a light G2, R1 can lose while arriving a little first. Buffered grants remove most of that, and the bench reports the decision offset that remains, since "first request wins down to 1 fs" is judged against it.
