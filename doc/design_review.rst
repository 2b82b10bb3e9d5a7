Design review
=============

The plan went through one design review before any design work. Its reviewers had only the statement of work, the plan and the locked limits, and they looked for ordinary operation (O), limits, errors and mode changes (L) and the budgets (B). Every finding below is fixed in the plan. This table records, for each finding, the fix as built and the test or run that covers it. Where the part is not built yet the row says so, and the open item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - At slow_hot an empty cycle lifted INT by 1.6 mV at INT = 0.63 V, because TX reached M_TX's gate in every pixel while INC sat at VDD.
     - high
     - TX reaches M_TX only through the transmission gate closed by Q, and M_TX's gate is pulled to VSS by Q_B otherwise. C_INC : C_INT is 2 : 5. V_CAS is set for at least 4 U_T per device. The INT reset PMOS and the SEL gate are drawn long to cut their leakage into INT.
     - tests/test_counter_empty.py: twenty empty cycles at the top, middle and bottom of the swing at slow_hot and tt, from rest (met, 1.1 uV at most). Right after a burst of counts they are a listed miss (C2). The photon outside rows at the 1000-step setting are not built yet (photon bench).
   * - O2
     - An in-pixel source follower cut off in the lowest 0.17 V of the swing at slow_hot.
     - medium
     - No follower. SEL joins INT to COL through a transmission gate, drawn in charge_counter.
     - Not built yet: the readout bench with a column charge amplifier stand-in.
   * - O3
     - The SRAM shows one word at a time, so most static trim inputs had no driver.
     - medium
     - Trim latches in the segment drivers, a slew latch in the row driver, a loader and a trim SRAM on each kit.
     - Not built yet: segment drivers, row driver, loader, SRAM and the load bench.
   * - O4
     - A halved C_INT could not fail eq3 while the prediction used the drawn capacitors.
     - medium
     - eq3 compares the simulated slope with the datasheet ratio 0.4, a constant written in benches/counter.sp.
     - The c_int_halved [[fault]] of signoff/ravic_sky130.toml. The SG13G2 configuration does not exist yet.
   * - O5
     - With the CLOSE path shorted, WIN had no crossing, so photons timed from WIN had no time and the run was voided.
     - medium
     - Photons are timed from SEG_OPEN and SEG_CLOSE at the pixel's ports plus the window generator's characterised delay.
     - Not built yet: gate logic and photon bench.
   * - L1
     - eq3 in its absolute form failed a correct counter, because the transfer ends about 0.2 V above V_TX less the model threshold.
     - high
     - eq3 in differential form, the slope of the step against V_GAIN between the 10-step and 30-step settings.
     - The counter bench prints eq3_error_pct at every corner in `signoff run`. tests/test_counter_eq3_hand.py compares the 10-step step with equation (3) by hand. The absolute form with a replica threshold (the equation (3) study) is not written yet.
   * - L2
     - A fault planted as a short between SEG_OPEN and SEG_CLOSE let the two drivers fight, so WIN could stay open and the fault pass.
     - high
     - The fault rewires the CLOSE path's input to SEG_OPEN and leaves SEG_CLOSE as a load.
     - Not built yet: window generator and the close_shorted_to_open fault.
   * - L3
     - Trim inputs float or hold random states from power-up until the codes are loaded.
     - high
     - TRIM_RST sets every latch to the mid code 100.
     - Not built yet: trim latches and the load bench.
   * - L4
     - At 0.15 um, drain-induced barrier lowering in M_TX and the cascode drifted the fine step by 4.6 % over the swing.
     - medium
     - M_TX and the cascode are drawn long (l_tx and l_cas in sizing/sky130.toml, 0.5 um or more).
     - tests/test_counter_long.py: the long form against the short form at the 1000-step setting at tt and fast_cold.
   * - B1
     - With C_INC : C_INT = 1 : 5 the 10-step setting left M_TX and the cascode short of headroom at the bottom of the swing at slow_hot.
     - high
     - C_INC : C_INT = 2 : 5, INT reset by a PMOS to the full VDD, headroom printed by the counter bench.
     - tests/test_counter_headroom.py at slow_hot at the lowest INT level, at the 10-step and 1000-step settings. The counter bench prints both headrooms at every corner.
   * - B2
     - eq3 with a replica threshold missed by +78 % at tt.
     - high
     - As L1.
     - As L1.
   * - B3
     - The bench runs implied by corners, calibration and mismatch came to 92 to 164 core-minutes.
     - high
     - Transients end when measured. Each bench's cost is measured on one core.
     - doc/counter_sky130.md gives the counter bench's cost on the extracted netlist, 76 to 98 core-seconds per corner (`taskset -c 0 /usr/bin/time signoff sim signoff/ravic_sky130.toml counter --corner C`). The row, photon, spread, pattern and load benches are not built yet, so their costs and the timed two-core `signoff run` are open.
   * - B4
     - Line delay and threshold compensation move apart by up to 1.8 times between corners, leaving 90 to 140 ps of skew at slow_hot.
     - medium
     - Slew code searched first at each corner, trim covering a tenth of the threshold spread plus three sigma.
     - Not built yet: row bench.
   * - B5
     - A master-slave sampler needs 107 to 268 ps of set-up at the slow corner, more than the photon rows allow.
     - medium
     - A pulse-set latch or sense-amplifier sampler with a matched delay centred on WIN.
     - Not built yet: photon sampler and the arrival sweep.

Findings from the counter's own characterisation
-------------------------------------------------

The counter on SKY130 was characterised after the review (doc/counter_sky130.md). The findings below came from those runs. None of them is fixed yet, and each is kept as a failing test case or an open row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At the 1000-step setting a frame loses its first counts. CASN idles near 0.79 V after RST_INT and sits near 0.52 V while counting (tt), so the first five counts draw their charge from CASN and not from INT, and INT even rises in the first three. Between 3.0 and 4.1 steps are lost, so the INL at that setting is 2.8 to 3.9 steps against the 2-step limit.
     - high
     - None yet. Candidates are a frame start that runs a few transfers while RST_INT still holds INT, less capacitance and less gate coupling on CASN, and a dummy on CASN driven in antiphase to M_TX's gate.
     - The counter bench counts a frame from RST_INT at each INL setting and joins it to the staircase, so row inl shows it (3.88, 3.79 and 2.83 steps at tt, slow_hot and fast_cold, open in signoff/pending). tests/test_counter_long.py holds the short form to the long form, which counts a whole frame (INL 3.186 against 3.180 at tt).
   * - C2
     - At the 1000-step setting the charge of a count reaches INT over many cycles. After a burst of five counts, an empty cycle moves INT by about 1.3 mV, more than a whole step, and twenty empty cycles by about 3 mV, because the cascode refills CASN from INT in weak inversion. The step therefore depends on how the photons are spaced.
     - high
     - None yet, same mechanism and candidates as C1.
     - tests/test_counter_empty.py, the cases after a burst (listed misses).
   * - C3
     - At the 1000-step setting at slow_hot, at the bottom of the swing, TX's rising edge lifts CASN above INT, so the cascode has no headroom (the counter bench gives -0.48 U_T). INC sits near V_GAIN = 0.42 V there, which leaves 0.2 V for both devices where the budget needs 0.27 V, and the 10-step setting already needs V_GAIN near 0 V.
     - medium
     - None yet. The span of V_GAIN between the two settings must shrink, which needs less charge from the kicks on CASN and INC at the fine end.
     - Row headroom_cas_fine of signoff/ravic_sky130.toml (open in signoff/pending) and tests/test_counter_headroom.py (listed miss).
   * - C4
     - INC carries 5.93 fF of extracted wiring capacitance (3.16 fF to VSS, 1.43 fF to INT, 0.45 fF to GTX) on a drawn C_INC of 18.49 fF, which is 32 %, where the plan asks for under 10 %. The ratio still holds because INT's own wiring is of the same proportion, and eq3 comes out between -2.3 % and +16.3 %.
     - medium
     - None yet. Larger units lower the share. A trial extraction with 4 um units on the earlier sizing gave about 12 % and a cell of 20.6 um by 18.2 um.
     - `signoff extract signoff/ravic_sky130.toml charge_counter`, summed per net. No test guards it yet.
   * - C5
     - Equation (3) by hand with V_ex = V_end - V_GAIN misses the simulated 10-step step by +23 % at tt. CNT's falling edge injects charge through the 1 um count switches and leaves INC about 29 mV below V_GAIN, and the refill of CASN after TX adds about 8 mV.
     - low
     - None needed for the rows: the differential form of eq3 cancels both and lands at +1.2 %.
     - tests/test_counter_eq3_hand.py (listed miss).
