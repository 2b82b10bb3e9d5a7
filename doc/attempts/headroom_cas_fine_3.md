# headroom_cas_fine, attempt 3: the adopted bias

Design: pulsed cascode with CASN held between counts, C_INC : C_INT = 2 : 5, V_TX 0.915 V, V_CAS 1.07 V.

Result at slow_hot on the extracted counter: 2.71 U_T, with M_TX's headroom at 4.14 U_T. The bias grid of `python3 -m ravic.sizing.counter --extracted` reaches 2.94 U_T only where M_TX drops under 4 U_T or the 10-step setting passes 10 steps. At the 1000-step setting INC ends about n U_T ln(n U_T / 2.5 mV) above where a 10-step transfer ends, and the 10-step setting needs that end near 0.24 V, so M_TX and the cascode share 0.22 V at INT = 0.62 V where the budget of 4 U_T each needs 0.27 V.

Run: `signoff run signoff/ravic_sky130.toml` on the counter cell (doc/counter_sky130.md, "Results").
