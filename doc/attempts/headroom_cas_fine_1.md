# headroom_cas_fine, attempt 1: the first counter

Design: DC cascode bias, C_INC : C_INT = 2 : 5, V_TX 0.95 V, V_CAS 1.10 V.

Result at slow_hot on the extracted counter: the cascode's headroom at the end of a 1000-step transfer at the bottom of the swing was -0.48 U_T, with M_TX's (headroom_mtx_fine) at 5.51 U_T.

Run: `signoff sim signoff/ravic_sky130.toml counter` at commit 30aab43 (doc/counter_sky130.md, "Design attempts", attempt 0).
