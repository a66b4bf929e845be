# ub_mutex2_1

Two-way mutual-exclusion element: cross-coupled NAND2 gates on O1 and O2 with the four-transistor metastability filter. Not built yet. This note holds the rules the cell must meet when it is built.

| Port | Direction | Function |
|---|---|---|
| R1, R2 | input | requests |
| G1, G2 | output | grants, never both high, first request wins |

## Handover with unequal loads

At a handover one request falls while the other waits. The new grant's filter turns on while the old grant still discharges its load, so the worst case is a heavy old grant with a light new one. In the second review's study (studies/second_review, case 3) a stand-in mutex gave 92 percent of VDD of overlap with 300 fF on the old grant and 1 fF on the new one, against 41 percent with 300 fF on both. At 20 fF the unequal pair still gave 28 to 29 percent, against the specification's 10 percent.

- The mutex bench runs arrivals and handovers in both orders with each grant at 1 fF and at the largest Liberty load, all four pairs.
- An interlock alone does not meet the row. Grants interlocked as NOR gates still overlap far past the row with a heavy old grant and a light new one, because no static gate switches below 10 percent of VDD. The grants are therefore buffered inside the cell, interlocked at the output pins, and given a max_capacitance set from the worst pair with the interlock in place.
- Unequal loads also shift the decision. With a heavy G1 and a light G2, R1 can lose while arriving a little first. Buffered grants remove most of that, and the bench reports the decision offset that remains, since "first request wins down to 1 fs" is judged against it.
