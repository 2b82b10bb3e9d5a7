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
     - TX and CAS reach M_TX's and the cascode's gates only through transmission gates closed by QX (Q or RST_INT), which hold both gates at VSS otherwise, so an empty cycle leaves the whole transfer path off. C_INC : C_INT is 2 : 5. The INT reset PMOS and the SEL gate are drawn long to cut their leakage into INT.
     - tests/test_counter_empty.py: twenty empty cycles at the top, middle and bottom of the swing at slow_hot and tt, from rest and after a burst of counts. tests/test_counter_history.py: a dark frame of 1000 empty cycles at slow_hot and fast_cold (a listed miss, C9). The photon outside rows at the 1000-step setting are not built yet (photon bench).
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
     - doc/counter_sky130.md gives the benches' costs. The counter bench's short form takes 150 to 210 core-seconds per corner since its fine settings settle CASN first (C8), and the spread bench 9 to 12 per sample. One whole `signoff run` of signoff/ravic_sky130.toml took 1880 core-seconds, and `.ci/run` on a clean clone 4315 core-seconds (72 core-minutes) for SKY130's counter alone, so the 100 core-minute budget for both kits and the SRAMs is at risk. The row, photon, pattern and load benches are not built yet, and a timed two-core `signoff run` is still open.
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

The counter on SKY130 was characterised after the review (doc/counter_sky130.md). C1 to C5 came from the first counter's runs, C6 to C10 from the redesign that answers C1 to C3. Each finding that stays open is kept as a failing test case or an open row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At the 1000-step setting a frame lost its first counts. CASN idled near 0.79 V after RST_INT and sat near 0.52 V while counting (tt), so the first counts drew their charge from CASN and not from INT. Between 3.0 and 4.1 steps were lost, and the INL at that setting was 2.8 to 3.9 steps.
     - high
     - The cascode's gate is pulsed by CAS and closed by QX, so CASN holds its counting level between counts instead of idling. A frame starts with 16 cycles of RST_INT, which hold INT at VDD and force QX, so each is a counted transfer that brings CASN to that level before the first count.
     - Row inl: 0.47 / 1.26 / 0.74 steps at tt / slow_hot / fast_cold in `signoff run`; the frame's start-up now gains 0.16 to 0.23 steps against the settled staircase (startup_lost_1000). tests/test_counter_long.py holds the short form to the long form, which counts a whole frame.
   * - C2
     - At the 1000-step setting the charge of a count reached INT over many cycles: after a burst of five counts an empty cycle moved INT by about 1.3 mV, because the cascode refilled CASN from INT in weak inversion. A count made long before SEL was worth 2 to 3 fine steps more than one made just before it (second review, S6).
     - high
     - As C1. When CAS falls, 0.35 ns before TX, INT is cut off from CASN, so no charge of a count reaches INT after its own transfer.
     - tests/test_counter_empty.py, twenty empty cycles after a burst; tests/test_counter_history.py, the last count one cycle and 1000 cycles before SEL at slow_hot and fast_cold. The 1000-cycle case is a listed miss for the leak of C9, not for CASN.
   * - C3
     - At the 1000-step setting at slow_hot, at the bottom of the swing, the cascode had no headroom (-0.48 U_T).
     - medium
     - None within the specification. At the 1000-step setting INC ends about n U_T ln(n U_T / 2.5 mV) above where a 10-step transfer ends, and the 10-step setting at V_GAIN = 0 needs that end near 0.24 V, which leaves M_TX and the cascode 0.22 V where the budget needs 0.27 V. The bias gives M_TX 4.14 U_T and the cascode 2.71 U_T. A larger C_INC would free 0.1 V but breaks eq3 (C7).
     - Row headroom_cas_fine, open with three attempts in its out_of_reach key; headroom_mtx_fine is met at 4.14 U_T.
   * - C4
     - INC carried 5.93 fF of extracted wiring capacitance on C_INC's 18.49 fF, 32 %, where the plan asks for under 10 %.
     - medium
     - Partly. The MIM array now joins each capacitor's units along the gaps between units, with via3 only at the corners a plate uses, and INC's drop lands beside M_TX, which brings INC's wiring to 3.14 fF, 17 %. Of that, 1.76 fF is INC's met4 joining the two C_INC units over the bottom plate. Under 10 % needs larger MIM units, which the pixel's area must allow once the gate logic is drawn.
     - benches/inc_wiring.py, row inc_wiring on the extracted netlist in `signoff run` (open); tests/test_inc_wiring.py.
   * - C5
     - Equation (3) by hand with V_ex = V_end - V_GAIN misses the simulated 10-step step. CNT's falling edge injects charge through the 1 um count switches and leaves INC below V_GAIN.
     - low
     - None needed for the rows: the differential form of eq3 cancels it and lands between -3.1 % and +13.4 %.
     - tests/test_counter_eq3_hand.py (listed miss).
   * - C6
     - A counter that resets CASN in every count, so that it carries nothing between counts, pays CASN's charge from the reset level down to where the transfer leaves it. That end level follows INT through the cascode, and the step fell 7.7 % from the top to the bottom of the swing at 1000 steps (tt, schematic), an INL near 6 steps.
     - high
     - Not adopted; CASN is held instead (C1). A second device between the reset node and the cascode brings the fall to 0.9 % and is kept as a candidate for the spread (C10).
     - `python3 -m ravic.sizing.attempts reset` and `split`.
   * - C7
     - With C_INC : C_INT = 4 : 5, chosen to free headroom for C3, INC starts inside the transfer's weak-inversion tail at the 30-step setting, so its end level still depends on its start and the step falls more slowly with V_GAIN than the ratio: eq3 -23 % at tt and -33 % at slow_hot.
     - high
     - The ratio stays 2 : 5.
     - `python3 -m ravic.sizing.attempts ratio`.
   * - C8
     - Between counts CASN moves only by what the transfer itself carries, 46 aC at the 1000-step setting against 5 to 7 fF on CASN, so a CASN that starts off its level settles over about ten counts, and over hundreds where the step is 25 uV. A short form that measured each level after two or three counts read 25 uV where 60 counts give 124 uV (fast_cold), and its calibration of the 1000-step setting did not converge at slow_hot.
     - medium
     - The frame primes for 16 cycles; the short form counts 20 to 60 times from a low CASN before the middle level of a fine setting, and 20 times in each calibration trial at 100 and 1000 steps. At settings far beyond 1000 steps a frame's start-up still lasts tens of counts.
     - tests/test_counter_post.py, the short form against a 60-count run where the step is about 120 uV; startup figures of the counter bench.
   * - C9
     - RST_INT's release couples INT 49 mV (slow_hot) to 86 mV (fast_cold) above VDD through the long reset PMOS. The reset PMOS and the select gate's PMOS, gates at VDD, then draw INT back in weak inversion: 289 uV over 1000 empty cycles after the last count and 334 uV over a dark frame at slow_hot, against the tenth of a step (100 uV) that the history cases allow.
     - medium
     - None yet. Candidates are a slower RST_INT release, which returns the channel charge to VDD, and a reset PMOS with less channel charge.
     - tests/test_counter_history.py (listed misses at both corners).
   * - C10
     - The step's spread from pixel to pixel is unchanged by the redesign: 19.1 % and 26.1 % sigma over 40 samples at 100 and 1000 steps at tt on the extracted layout, against the 5 % of the stretch rows. M_TX's threshold gives 16.1 % and 22.0 % of it (one sigma of 11.2 mV), the TX gate's NMOS 1.0 % and 1.4 %.
     - medium
     - Not yet. Filling INC through M_TX cancels its threshold; the second attempt of C6 did so with 7.6 % at 1000 steps (20 samples, schematic) and needs a two-level TX line and a bias line.
     - Spread bench, rows step_spread_stretch and step_1000_stretch (stretch); `python3 -m ravic.sizing.spread shares`.

Second review: the plan after the counter was built
---------------------------------------------------

The plan was reviewed a second time after the first counter was signed off (S1 to S9). Each case below held for the plan, and the plan carries its fix. Where the part is not built yet, its case stands as a row of the configuration or under the configuration's own pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - If CLOSE_IN fell before OPEN_IN, WIN opened a second time in the return, and a photon there set Q outside the gate. Falling edges reach far segments late, since line delay and a low threshold add up.
     - high
     - OPEN_IN falls at least 1 ns before CLOSE_IN, and both segment lines are low at every pixel before the next RST_INC ends.
     - Not built yet: row photon_return of signoff/ravic_sky130.toml, a photon between the falling edges at the last pixel (open in signoff/pending).
   * - S2
     - With all 330 pixels counting, V_GAIN sinks about 24 fC a pixel within CNT; a line like the trunk, driven from one end, is still far above V_GAIN at the far end, and far pixels count a fraction of a step.
     - high
     - V_GAIN buffered at every tap and CNT sized from the bench (S5).
     - Not built yet: row step_neighbours (open).
   * - S3
     - The loader had no defined start and could load the SRAM's power-up contents over the mid codes; the row driver's slew latch had no strobe or reset.
     - medium
     - Loader ports START and BUSY, and loading only on START; the slew latch has TRIM_D[2:0], SLEW_LOAD and TRIM_RST.
     - Not built yet: the load bench of trim_sram_sky130 (the configuration's pending row).
   * - S4
     - TRIM_D and the strobes run 15 mm, so a strobe wire slower than the data wire could latch the next code at far segments; the load bench had no row wires.
     - medium
     - A strobe rises a CLK period after its code and falls a period before the code changes, CLK at most 50 MHz.
     - Not built yet: the load bench on the extracted TRIM_D and TRIM_LOAD wires (trim_sram_sky130's pending row).
   * - S5
     - The neighbour check held one segment with an ideal tap; with the whole row's feed the far INC stayed 49 to 87 mV above V_GAIN after CNT.
     - high
     - A V_GAIN buffer at every tap; the check covers the whole row's extracted V_GAIN network.
     - Not built yet: row step_neighbours (open).
   * - S6
     - The cascode refilled CASN from INT in weak inversion and never settled, so a count made 1000 cycles before SEL paid more than one made in the last cycle.
     - high
     - As C1 and C2.
     - tests/test_counter_history.py.
   * - S7
     - At the fine end the step follows M_TX's threshold exponentially, so threshold mismatch spreads it from pixel to pixel.
     - high
     - Open, as C10.
     - Spread bench at 100 and 1000 steps; `python3 -m ravic.sizing.spread shares`.
   * - S8
     - Nothing reset the loader at power-up, so its BUSY flip-flop could start busy and strobe random contents.
     - medium
     - TRIM_RST also puts the loader at rest.
     - Not built yet: the load bench from both states of the loader's flip-flops (trim_sram_sky130's pending row).
   * - S9
     - The return-order check could not fail, because a Q set during the transfer finds INC at its precharge and moves no charge.
     - low
     - The photon in the return has a cycle of its own and is judged on the probed WIN and Q.
     - Not built yet: row photon_return (open), run once with the falling edges swapped, which must fail.
