# headroom_cas_fine, attempt 2: a larger C_INC

Design: pulsed cascode with CASN held between counts, C_INC : C_INT = 4 : 5, V_TX 0.85 V, V_CAS 1.05 V.

The larger ratio frees about 0.1 V at the fine end, but the 30-step setting then starts INC inside the transfer's weak-inversion tail, and the differential form of equation (3) misses: slope 0.615 V/V at tt and 0.536 V/V at slow_hot against 0.8, -23 % and -33 % against the eq3 row's 20 %.

Run: `python3 -m ravic.sizing.attempts ratio` on the schematic (doc/counter_sky130.md, "Design attempts", attempt 3).
