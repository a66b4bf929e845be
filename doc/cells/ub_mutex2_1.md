# ub_mutex2_1

Two-way mutual-exclusion element: cross-coupled NAND2 gates on O1 and O2 with the four-transistor metastability filter. Not built yet. This note holds the rules the cell must meet when it is built.

| Port | Direction | Function |
|---|---|---|
| R1, R2 | input | requests |
| G1, G2 | output | grants, never both high, first request wins |

## Handover with unequal loads

At a handover one request falls while the other waits. The new grant's filter turns on while the old grant still discharges its load, so the worst case is a heavy old grant with a light new one. In the second review's study (studies/second_review, case 3) a stand-in mutex gave 92 percent of VDD of overlap with 300 fF on the old grant and 1 fF on the new one, against 41 percent with 300 fF on both. At 20 fF the unequal pair still gave 28 to 29 percent, against the specification's 10 percent.

- The mutex bench runs handovers in both orders with each grant at 1 fF and at the largest Liberty load, all four pairs, as well as the arrivals from 100 ps down to 1 fs apart.
- The interlock (break-before-make grants) or a max_capacitance on G1 and G2 is chosen from the worst of those pairs. A max_capacitance set from equal loads sits too high. Since even 20 fF fails the unequal pair in the stand-in, break-before-make grants are the likelier fix.
