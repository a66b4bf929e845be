# ub_dor2_1

Precharged OR2 built on the noise-tolerant domino stage of "A noise-tolerant domino logic circuit with a semi-dynamic output buffer" (Novel Approach). Not built yet. This note holds the rules the cell must meet when it is built, beyond the plan's function Z' = EN (Z + A + B) + !EN Z (A + B).

| Port | Direction | Function |
|---|---|---|
| A, B | input | data |
| EN | input | evaluate when high, precharge when low |
| Z | output | as the function above |

## A stalled token

In a PCHB ring EN comes from the next stage. When stage i has evaluated (Z = 1) and the next stage is blocked, the previous stage may return its output to 0 while stage i still has EN = 1. The cell then sits at EN = 1, A = B = 0, Z = 1 with nothing driving N_DYN, since M1, the PDN and M2 are off and the keeper PMOS is off with Z high.

In the second review's study (studies/second_review, case 4) a stand-in held at ff 1.32 V 125 C lifted N_DYN to 0.44 V within 1 us, but Z moved by only 1.6 percent of VDD in 20 ms. The token held, at the cost of 7.1 uA of supply current through M6 and M7, against 0.03 uA with N_DYN held low.

- A and B may fall while EN = 1, with Z holding. The function already gives this. We judge the cell without the plan's precharge = "!EN", so the logic check explores every move. The review of this change found that the key would drop no move of this statetable, since none returns Z to its precharged level in evaluation, so leaving it off costs nothing.
- Falls in evaluation need a timing rule instead. A short pulse on A can leave N_DYN partly discharged with nothing to restore it, and Z then sits between the rails for tens of nanoseconds before it settles. Liberty therefore carries a min_pulse_width on A and B while EN = 1, which signoff's arcs check simulates.
- N_DYN has a full keeper pair during evaluation, as in ub_dc2_1, and not only the PMOS that Z controls.
- EN = 1, A = B = 0, Z = 1 is a named state of the retention and noise benches and of Liberty's leakage states, entered after the shortest legal pulse on A.
