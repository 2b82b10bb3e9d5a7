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
     - `python3 -m ravic.sizing.drift --corner slow_hot fast_cold --levels 11 --jobs 2` (doc/pixel_sky130.md, doc/drift_sky130.csv): twenty empty cycles after 30 counts at 11 levels through the swing at slow_hot and fast_cold on the extracted pixel, at the 1000-step setting. Every cycle moves INT by less than 0.1 step; the largest is +0.076 step at slow_hot, in the first empty cycle after the counts, at every level. tests/test_drift.py checks the measurement and one counted cycle against the short form's step. tests/test_counter_empty.py: twenty empty cycles at the top, middle and bottom of the swing at slow_hot and tt on the counter alone, from rest and after a burst of counts. tests/test_counter_history.py: a dark frame of 1000 empty cycles at slow_hot and fast_cold (a listed miss, C9). The photon bench's outside rows at the 10-step and 1000-step settings with INT 0.95 of the swing down, at every corner on the extracted pixel (`signoff run`).
   * - O2
     - An in-pixel source follower cut off in the lowest 0.17 V of the swing at slow_hot.
     - medium
     - No follower. SEL joins INT to COL through a transmission gate, drawn in charge_counter.
     - benches/readout.sp with the column charge amplifier stand-in, INT at 11 levels over the full swing at slow_hot, tt and fast_cold on the extracted pixel (`python3 -m ravic.sizing.readout`, doc/readout_sky130.csv and doc/pixel_sky130.md). tests/test_readout.py reads both ends of the swing at slow_hot and compares the slope with C_INT by hand.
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
     - Photons are timed from SEG_OPEN and SEG_CLOSE at the pixel's ports plus the window generator's characterised delay, written by `python3 -m ravic.sizing.photon params` into benches/photon_params.sp. The full step comes from a cycle with Q and QB preset and no photon.
     - tests/test_photon.py checks the committed delays against a fresh measurement of the extracted pixel within 1 ps. The close_shorted_to_open [[fault]] of signoff/ravic_sky130.toml fails photon_open_inside with a figure near 0, and tests/test_photon_bench.py runs the bench with WIN held low and sees 0.
   * - L1
     - eq3 in its absolute form failed a correct counter, because the transfer ends about 0.2 V above V_TX less the model threshold.
     - high
     - eq3 in differential form, the slope of the step against V_GAIN between the 10-step and 30-step settings.
     - The counter bench prints eq3_error_pct at every corner in `signoff run`. tests/test_counter_eq3_hand.py compares the 10-step step with equation (3) by hand. The absolute form with a replica threshold (the equation (3) study) is not written yet.
   * - L2
     - A fault planted as a short between SEG_OPEN and SEG_CLOSE let the two drivers fight, so WIN could stay open and the fault pass.
     - high
     - The fault rewires the CLOSE path's input to SEG_OPEN and leaves SEG_CLOSE as a load. tests/faults/close_shorted_to_open.patch changes the schematic and the layout generator alike, so LVS still matches and only the photon bench can see it. WIN and Q are labelled in the pixel's top cell.
     - The close_shorted_to_open [[fault]] in `signoff run`.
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
     - doc/counter_sky130.md and doc/pixel_sky130.md give the benches' costs. Since the counter and spread benches run the whole pixel (P6), one run of the counter bench takes about 750 core-seconds at tt on the extracted pixel (150 to 210 for the counter alone), one spread sample 56 (9 to 12), and one photon run 24. `.ci/run` on a clean clone at commit 80d476d took 10574 core-seconds (176 core-minutes, 45 minutes on the wall on this 8-core machine, pytest 14 of them) for SKY130's counter and pixel alone, far over the 100 core-minute budget for both kits and the SRAMs; this is open. The row, pattern and load benches are not built yet, and a timed two-core `signoff run` is still open.
   * - B4
     - Line delay and threshold compensation move apart by up to 1.8 times between corners, leaving 90 to 140 ps of skew at slow_hot.
     - medium
     - Slew code searched first at each corner, trim covering a tenth of the threshold spread plus three sigma.
     - Not built yet: row bench.
   * - B5
     - A master-slave sampler needs 107 to 268 ps of set-up at the slow corner, more than the photon rows allow.
     - medium
     - A pulse-set latch: the SPAD's edge makes a pulse of three inverter delays, which sets the latch through a stack with WIN delayed by two inverters. The matched delay (l_match) centres the decision on WIN's 50 % points (doc/pixel_sky130.md).
     - `python3 -m ravic.sizing.photon window` (bisection of the pass-fail edges) at every corner and over 20 mismatch seeds at slow_hot, and `python3 -m ravic.sizing.photon sweep` (counted fraction in 10 ps steps over 150 ps either side of each WIN edge at every corner and over 20 samples at tt), both on the extracted pixel, in doc/pixel_sky130.md. Four of the twenty seeds at slow_hot lie beyond 60 ps (P2).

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

Findings from the pixel's characterisation
------------------------------------------

The gate logic was sized on the schematic and then again on the extracted pixel (doc/pixel_sky130.md). P1 to P6 came from those runs, P7 from the guard ring fault, P8 from a frame primed in the dark, P9 from a narrower window and P10 from the photon rows over mismatch at the extreme corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The sampler sized on the schematic failed after extraction. Wiring of 2 to 11 fF on minimum gates slowed WIN's matched delay to 456 ps at slow_hot, the set pulse no longer flipped the latch (QB fell only to 0.94 V), and no photon counted at slow_hot. At tt and fast_cold photons 87 ps and 66 ps before WIN opened were counted.
     - high
     - The sampler's chains sit beside the latch, each PMOS under its NMOS, the pulse chain and set stack are wider and the matched delay is 0.48 um long. On the extracted pixel the pass-fail edges lie within 25 ps of WIN's at every corner.
     - `python3 -m ravic.sizing.photon window` at each corner; the photon rows in `signoff run`.
   * - P2
     - Under mismatch at slow_hot the latch is marginal. Over 20 seeds three pass-fail edges lie beyond 60 ps (-65.9, -78.2 and -88.8 ps at the closing edge) and one seed never sets Q within 150 ps of the opening edge.
     - high
     - See P10: WIN is driven to full swing and the keeper's NMOS is short, so the latch captures quickly. All 20 seeds at slow_hot now lie within 60 ps (opening -17.9 to +20.8 ps, closing +6.2 to +59.5 ps).
     - `python3 -m ravic.sizing.photon window --corner slow_hot --seed N` for N = 1 to 20 (doc/pixel_sky130.md); rows photon_*_mc_corners at slow_hot and fast_cold.
   * - P3
     - A photon late in the window is sampled late at slow_hot: for one 100 ps before WIN closes, Q crosses VDD/2 at 3.22 ns, 0.32 ns after CNT rises, so the count pull-down has 1.6 ns instead of 1.9 ns.
     - medium
     - None yet. The count still ends at V_GAIN (close_inside 0.992 at slow_hot). A later CNT or a faster window generator and sampler would restore the margin.
     - Photon bench, photon_close_inside at slow_hot.
   * - P4
     - The counter's own Q wire runs beside CASN for about 12 rows (0.55 fF, from `signoff extract` of both cells at commit ac4aa04), so Q's edges kick the held CASN by about 150 mV (photon bench on the extracted pixel). QX_B (0.18 fF) and GCAS (0.33 fF) couple into INT. In the pixel, Q enters the counter only across INC's drop (0.045 fF).
     - medium
     - The pixel's router treats CASN as a quiet net, like INC and INT, and charges for crossing one; no gate-logic net runs beside CASN, INC or INT (tests/test_gated_counter_pixel_layout.py). The counter cell's own routing is unchanged, so its couplings stay. Every counted cycle sees the same kicks, so they are part of the step.
     - tests/test_gated_counter_pixel_layout.py; the counter rows in `signoff run` on the extracted pixel.
   * - P5
     - The window generator's delays grow about two times after extraction (d_open 225 ps, d_close 247 ps at tt), and the CLOSE path carries more wire than the OPEN path, so WIN is 22 ps (tt) to 38 ps (slow_hot) wider at the pixel than between the ports.
     - low
     - None. The photon rows are timed from the characterised delays of each corner, and the row bench will measure WIN's width at the pixel (gate_fwhm).
     - benches/photon_params.sp and tests/test_photon.py.
   * - P6
     - The counter bench runs the whole pixel, and 35 more transistors that switch every cycle cost about four times the counter alone's time per run: 12 core-minutes per corner on the extracted pixel against 3.
     - high
     - None yet. The studies and most tests run the counter alone (`counter_alone` in ravic/sizing/characterise.py), which tests/test_counter_pixel.py compares with the pixel.
     - Costs in doc/pixel_sky130.md and B3.

   * - P7
     - A guard ring left out of the counter's generator is seen by no check of signoff: with tests/faults/guard_ring_deleted.patch applied, DRC and LVS of both cells pass, because the logic rows' taps still tie the substrate.
     - medium
     - The own guard ring check, `make check-guard` (ravic/checks/guard.py), run by `make`, by `.ci/run` and by the guard_ring_deleted [[fault]]. Its rule is in doc/pixel_sky130.md.
     - tests/test_guard_check.py (cases in tests/cases/guard/cases.toml); the guard_ring_deleted [[fault]] of signoff/ravic_sky130.toml.
   * - P8
     - A frame primed without photons lost its first counts: Q never rose while priming, so CASN missed Q's kicks (P4). INL 15.8 steps at tt.
     - high
     - RST_INT sets the sampler during CNT, so Q pulses in every priming cycle.
     - Row inl_dark_priming; tests/test_counter_pixel.py.
   * - P9
     - A window under 300 ps between the 50 % points at the ports counts nothing at slow_hot: WD rises too little to set the latch.
     - medium
     - The datasheet requires 300 ps, with edges of 250 ps or faster. After P10 a 200 ps window counted at slow_hot in four trial runs; not characterised.
     - None; the photon benches run 300 ps.
   * - P10
     - Under mismatch WIN peaked at 1.25 to 1.5 V at slow corners, WD lower, and some samples never set the latch (slow_hot, and ss at -40 C).
     - high
     - Wider WIN gate and second inverters; keeper NMOS at minimum length.
     - Rows photon_*_mc_corners, photon_mid_mc_slow_cold.
   * - P11
     - At slow_hot the count pull-down is unsettled when CNT ends; with V_GAIN fed through 1 kOhm a 1000-step frame misses the inl row.
     - medium
     - Both datasheets require a source of 100 Ohm or less.
     - None; benches drive V_GAIN ideally.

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
     - Row photon_return of signoff/ravic_sky130.toml, a photon between the falling edges, on the pixel with the segment driver's stand-in. The row bench with the real last pixel of the row is not built yet.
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
     - Row photon_return, judged on the probed WIN and Q. tests/test_photon_bench.py runs the bench with the falling edges swapped and sees return_q = 1.
