# Charge counter on SKY130

The pixel counts photons with the charge-transfer counter of "Sub-Nanosecond Gated Photon Counting for High Spatial Resolution CMOS Imagers", section III.A. Every counted photon moves one packet of charge from the integrating capacitor C_INT onto a small floating capacitor C_INC, so the node INT falls by one step per photon. INT is reset to VDD at the start of a frame and read by charge at its end. The schematic is circuits/charge_counter.spice filled in from sizing/sky130.toml.

## Operation

A cycle starts by precharging INC to VDD with RST_INC. If the photon sampler has set Q, the count pulse CNT then pulls INC down to V_GAIN through two series NMOS switches. The transfer pulse TX reaches the gate of M_TX through a transmission gate that only Q closes, so in a cycle without a photon the gate of M_TX stays at VSS. With TX high, M_TX conducts from the cascode node CASN into INC until INC approaches V_TX less the threshold of M_TX. The cascode, biased by V_CAS, holds the drain of M_TX still while INT falls through its swing.

INC takes the charge C_INC (V_end - V_GAIN), where V_end is INC's level at the end of the transfer, and INT falls by equation (3) of the reference:

    dV_INT = (C_INC / C_INT) x V_ex,    V_ex = V_end - V_GAIN

C_INC and C_INT are 2 and 5 units of one cap_mim_m3_1 array. A 2 um x 2 um unit is 9.245 fF, from the PDK's C = ca (w + dw)(l + dw) with ca = 2 fF/um2 and dw = 0.15 um, so C_INC = 18.49 fF, C_INT = 46.23 fF and the ratio is 0.4. Raising V_GAIN shrinks V_ex and the step. At the 10-step setting a step is 100 mV, so V_ex is about 0.25 V. At the 1000-step setting a step is 1 mV and V_ex only 2.5 mV. M_TX is then still in weak inversion when the 5 ns transfer ends, and INC's end level follows V_GAIN, so near that setting the step falls by only 0.028 per volt of V_GAIN instead of 0.4 (two calibration trials of the bench at tt, in the run of `python3 -m ravic.sizing.characterise tt`).

| Phase | Signal (50 % points, from benches/counter_stimulus.sp) | Time in the 10 ns cycle |
|---|---|---|
| Arm | RST_INC high | 0.1 to 2.05 ns |
| Gate | Q rises where a photon was sampled | 2.45 ns |
| Count | CNT high | 2.95 to 4.8 ns |
| Transfer | TX at V_TX | 4.9 to 9.9 ns |

The characterisation samples INT 1 ns into each cycle and takes the end of the transfer at 9.8 ns, just before TX starts to fall. The short-form bench measures its settled levels from one end of a transfer to the next, at 9.8 ns, and samples a frame's start 4.7 ns into each cycle (see below).

Two things move charge that equation (3) leaves out, and both show at the 10-step setting at tt (the waveforms of tests/test_counter_eq3_hand.py, left in build/characterise/eq3_tt_10). The bench calibrates V_GAIN to 0.0630 V there, and INC ends the transfer at 0.2640 V, so equation (3) gives 0.4 x 0.2010 V = 80.4 mV against a simulated step of 99.0 mV. CNT's falling edge couples INC about 29 mV below V_GAIN through the 1 um pull-down switches before the transfer starts, which adds about 12 mV. When TX falls, CASN drops to 0.30 V, below its 0.48 V at the start of the cycle, and the cascode refills it from INT, which adds about 8 mV before the next sample.

## Characterisation

Every run uses the cycle of benches/counter_stimulus.sp and the V_GAIN values that the short-form bench (benches/counter.sp) calibrates at the same corner. The runs go through ravic/sizing/runner.py with one ngspice thread, and ravic/sizing/characterise.py reads them.

**Short form.** The short-form bench measures the step at eleven settled levels of INT, each started by an initial condition with CASN preset near its counting level, and builds the staircase from them. A real frame does not start like that. RST_INT leaves INT at VDD and CASN where it idles, well above its counting level, and the first counts of the frame draw part of their charge from CASN instead of INT. So at the 10-, 100- and 1000-step settings the bench also counts from the start of a frame. An operating point with RST_INT held high gives CASN's idle level, the same one the long form starts from. INT and CASN are then released into 24 counted cycles (fewer at the 10-step setting, where two counts past the bottom of the swing are enough), and INT is sampled 4.7 ns into every cycle. At that phase CNT still holds INC at V_GAIN, in the first cycle as in all later ones, so the coupling from INC to INT is the same at every sample. counter_post.py holds each count of the frame against the settled step at the same INT and ends the start-up at the first of two counts in a row that agree within 10 uV. The staircase is the frame's counts up to there, followed by the settled levels down to the bottom of the swing, and the INL is taken over that joined staircase. A frame that passes the bottom of the swing before it settles is the whole staircase. The post prints the length of each start-up (startup_counts_10, _100, _1000) and the charge it lost against the settled steps, in steps (startup_lost_10, _100, _1000). The bench runs at reltol = 1e-6 with a 20 ps step cap. At reltol = 1e-4 with chgtol = 1e-18, as before, its 1000-step levels at fast_cold scattered by up to 16 uV from the long form.

**Long form against short form.** benches/counter_long.sp starts a frame with INT at VDD and CASN at its operating point, which is where it idles after RST_INT, and counts once a cycle until INT is 12 steps below the bottom of the swing. The staircase is INT 4.7 ns into every cycle, the phase of the short form's frame, counted from its first sample. At each of the short form's levels 1 to 10 the long form's step is the mean over the 10 counts around the level, and it must match the short form's step within 10 uV (1 % of a 1 mV step). At the top level the first 10 counts of the two frames are compared in the same way. The two INLs must agree within 0.5 steps, a quarter of the specification's 2-step limit, so that the short form can decide that limit. Steps to full swing go as one over the step, so they must agree within 1 %. The long form runs at the bench's reltol of 1e-6, with a 1 ns step cap. The bench's own 1000-step staircase at tt is also rerun at the same V_GAIN with reltol, vntol and abstol ten times tighter and a 5 ps step cap, and its steps must move by less than 10 uV. That rerun uses the bench cut down to the one staircase, and the cut-down deck must reproduce the full bench within 1 uV.

**Equation (3) by hand.** benches/counter_transfer.sp counts three times from mid-swing to settle CASN and measures the fourth count. The hand step uses C_INC and C_INT from the sizing file and the PDK's parameter file, and V_end from the same transfer, so the comparison tests the charge balance and not the threshold. It must be within 15 %, which a factor of 2 or a swapped pair of capacitors misses by far. The differential form takes the slope of the step against V_GAIN between the 10-step and 30-step settings against the datasheet ratio 0.4, within 20 %. A copy of the schematic with C_INT's units halved, built in a temporary folder, must fail that form by about +100 %. The halved copy is run at the correct design's V_GAIN values.

**Headroom.** At slow_hot, counted cycles are placed so that the measured transfer ends with INT within 1 mV of the bottom of the swing (0.62 V). M_TX's headroom is V(CASN) - V(INC) and the cascode's is V(INT) - V(CASN) at the end of that transfer, and each must be at least 4 U_T (U_T = 34.31 mV at 125 C).

**Empty cycles.** benches/counter_empty.sp runs twenty cycles with Q low at the 1000-step setting's V_GAIN, at the top, the middle and the bottom of the swing, at slow_hot and tt. Each cycle must move INT by less than 0.1 mV. Every level is run twice, once from rest with CASN at its idle level and once right after a burst of five counted cycles.

## Results

The figures come from one run of each test file on sizing/sky130.toml with V_TX = 0.95 V, V_CAS = 1.1 V, w_pd = 1.0 um, l_tx = 0.8 um and w_cas = 0.6 um, all against the same version of benches/counter.sp. The short form's steps move whenever that bench changes. Each command was run from the project's root as `taskset -c 0 python3 -m pytest -q -s -rxX` followed by the file named.

| Figure | Corner | Result | Limit | Command |
|---|---|---|---|---|
| V_GAIN of the 1000-step setting | tt / fast_cold | 0.4087 / 0.3925 V | | tests/test_counter_long.py |
| Step, long minus short, levels 1 to 10, worst | tt | +0.51 uV (level 5) | 10 uV | tests/test_counter_long.py |
| Step, long minus short, levels 1 to 10, worst | fast_cold | +0.60 uV (level 4) | 10 uV | tests/test_counter_long.py |
| Mean step of a frame's first 10 counts, long / short | tt | 664.12 / 664.51 uV | 10 uV apart | tests/test_counter_long.py |
| Mean step of a frame's first 10 counts, long / short | fast_cold | 673.00 / 673.70 uV | 10 uV apart | tests/test_counter_long.py |
| INL, long / short | tt | 3.186 / 3.180 steps | 0.5 steps apart | tests/test_counter_long.py |
| INL, long / short | fast_cold | 3.095 / 3.098 steps | 0.5 steps apart | tests/test_counter_long.py |
| Steps to full swing, long / short | tt | 1003.1 / 1003.1 | 1 % | tests/test_counter_long.py |
| Steps to full swing, long / short | fast_cold | 1004.0 / 1004.2 | 1 % | tests/test_counter_long.py |
| Start-up of the short form's 1000-step frame, counts / charge lost | tt | 6 / 3.36 steps | | `python3 benches/counter_post.py build/characterise/short_tt` after the file |
| Start-up of the short form's 1000-step frame, counts / charge lost | fast_cold | 6 / 3.26 steps | | `python3 benches/counter_post.py build/characterise/short_fast_cold` after the file |
| Short form at tolerances ten times tighter and 5 ps against the bench | tt | -0.54 uV (level 9) | 10 uV | tests/test_counter_long.py |
| Cut-down short form against the full bench | tt | +0.34 uV (level 5) | 1 uV | tests/test_counter_long.py |
| Hand step / simulated step, 10-step setting | tt | 80.39 / 98.99 mV, +23.1 % | 15 % | tests/test_counter_eq3_hand.py |
| Differential slope, 10 to 30 steps | tt | 0.4044, +1.1 % | 20 % | tests/test_counter_eq3_hand.py |
| Differential slope with C_INT halved | tt | 0.7986, +99.7 % | must fail | tests/test_counter_eq3_hand.py |
| M_TX headroom, 10-step, INT at 0.620 V | slow_hot | 146.3 mV, 4.26 U_T | 4 U_T | tests/test_counter_headroom.py |
| Cascode headroom, 10-step | slow_hot | 215.1 mV, 6.27 U_T | 4 U_T | tests/test_counter_headroom.py |
| M_TX headroom, 1000-step | slow_hot | 309.6 mV, 9.02 U_T | 4 U_T | tests/test_counter_headroom.py |
| Cascode headroom, 1000-step | slow_hot | -131.5 mV, -3.83 U_T | 4 U_T | tests/test_counter_headroom.py |
| Largest empty-cycle movement from rest, top / middle / bottom | slow_hot | -1.0 / -0.5 / -0.1 uV | 0.1 mV | tests/test_counter_empty.py |
| Largest empty-cycle movement from rest, top / middle / bottom | tt | -1.1 / -0.7 / -0.2 uV | 0.1 mV | tests/test_counter_empty.py |
| Largest empty-cycle movement after five counts, top / middle / bottom | slow_hot | -1.314 / -1.312 / -0.979 mV | 0.1 mV | tests/test_counter_empty.py |
| Largest empty-cycle movement after five counts, top / middle / bottom | tt | -1.304 / -1.303 / -1.311 mV | 0.1 mV | tests/test_counter_empty.py |

Signoff runs the same bench on the extracted netlist at the three corners. The figures below come from `signoff sim signoff/ravic_sky130.toml counter` after `python3 -m ravic.build sky130`, and each corner run alone with `--corner` gave the same.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| inl_10 (steps) | 0.033 | 0.031 | 0.025 | 2 |
| inl_100 (steps) | 0.436 | 0.449 | 0.330 | 2 |
| inl_1000 (steps) | 3.880 | 3.792 | 2.826 | 2 |
| startup_counts_10 / _100 / _1000 | 1 / 1 / 8 | 2 / 2 / 9 | 1 / 1 / 7 | |
| startup_lost_10 / _100 / _1000 (steps) | 0.049 / 0.461 / 4.119 | 0.050 / 0.475 / 4.107 | 0.036 / 0.347 / 3.037 | |
| steps_coarse | 8.147 | 8.912 | 7.713 | at most 10 |
| steps_fine | 3928 | 1127 | 10501 | at least 1000 |
| eq3_error_pct | +9.83 | -2.34 | +16.29 | -20 to +20 |
| headroom_mtx_ut / headroom_cas_ut | 5.47 / 15.49 | 4.41 / 6.49 | 6.67 / 29.44 | 4 at slow_hot |
| headroom_mtx_fine_ut / headroom_cas_fine_ut | 8.33 / 7.20 | 5.51 / -0.48 | 10.48 / 20.09 | 4 at slow_hot |

## Misses

The counter misses the INL row at the 1000-step setting because of the start of a frame. CASN idles near V_CAS less the cascode's threshold (0.79 V at tt), well above where it sits while counting (0.52 V after five counts at the 1000-step setting at tt, in tests/test_counter_empty.py). The first counts of a frame therefore draw most of their charge from CASN and not from INT, and INT even rises over the first two. On the extracted netlist the frame loses 3.0 to 4.1 steps before its steps settle, all at the top of the staircase, and the INL of the 1000-step frame comes to 2.8 to 3.9 steps against a limit of 2 (table above). At the 10-step and 100-step settings the same start-up loses only 0.04 to 0.05 and 0.35 to 0.48 steps. The short form and the long form agree on all of this within the test's bars, so the miss is the design's and not the bench's.

The INL of a frame also depends on where in the cycle INT is read. After each transfer the cascode refills CASN from INT over most of the next cycle, so early in a cycle part of the last count's charge has not yet left INT, and the start-up looks larger. The long form's record at tt gives 3.969 steps read at 1 ns and 3.186 steps read at 4.7 ns (3.887 and 3.095 at fast_cold), from

    python3 -c "from ravic.sizing import characterise as c; t, (v,) = c.read_table('build/characterise/long_tt/int.txt', 1); s = c.staircase(t, v, 10e-9, 1e-9); print(c.inl(s - s[0] + 1.8, 1.8, 1.0, clamp=1e-3))"

after tests/test_counter_long.py, with 4.7e-9 in place of 1e-9 for the second figure. The bench reads at 4.7 ns, the latest phase before the next transfer. It lies in the count pulse, the only part of the cycle before the first transfer in which INC sits where it sits in every later cycle. That makes its INL the most favourable of the phases tried, and a column converter that read INT 1 ns into the cycle would see 0.8 steps more.

Equation (3) by hand misses by +23 %, for the two reasons given under Operation. The differential form cancels both and lands at +1.1 %.

The cascode has no headroom at the bottom of the swing at the 1000-step setting at slow_hot (waveforms in build/characterise/headroom_slow_hot_1000). TX's rising edge lifts CASN through M_TX's gate capacitance from 0.59 V to 0.92 V, and with only a few millivolts of V_ex the transfer pulls it back down to just 0.75 V by the end of the pulse, above INT at 0.62 V.

At the 1000-step setting an empty cycle that follows a burst of counts moves INT by about 1.3 mV, more than a whole step. After the burst CASN sits 0.27 V (tt) to 0.35 V (slow_hot) below its idle level, and the cascode refills it from INT over many cycles, about 3 mV in twenty cycles (1.0 mV at the bottom at slow_hot, where the cascode is strongly on). The charge of a count therefore reaches INT over many cycles, and the step depends on how the counts are spaced. From rest, empty cycles move INT by about 1 uV.

## Cost

Core-seconds are user plus system time of ngspice on one core (`taskset -c 0`), from the runs above. A test file runs the short form once at each corner it needs, and the file rows include those runs.

| Run | Core-seconds | Command |
|---|---|---|
| Short form (benches/counter.sp) on the schematic, one corner | 82.7 (tt) | `taskset -c 0 python3 -m ravic.sizing.characterise tt` |
| Short form on the extracted netlist, signoff and ngspice together | 82.7 (tt), 76.1 (slow_hot), 98.2 (fast_cold) | `taskset -c 0 /usr/bin/time signoff sim signoff/ravic_sky130.toml counter --corner tt` and the other two corners |
| Short form inside the long-form file | 83.7 (tt), 81.0 (fast_cold) | tests/test_counter_long.py |
| Long form, one corner | 137.8 (tt), 139.1 (fast_cold) | tests/test_counter_long.py |
| Short form's 1000-step staircase and frame at bench tolerances / ten times tighter | 16.4 / 41.0 | tests/test_counter_long.py |
| Equation (3): hand step, slope, slope with C_INT halved | 1.6, 3.0, 4.1 | tests/test_counter_eq3_hand.py |
| Headroom, 10-step / 1000-step (landing runs included) | 1.9 / 2.3 | tests/test_counter_headroom.py |
| Empty cycles, twelve runs together | 50.0 | tests/test_counter_empty.py |
| tests/test_counter_long.py, whole file (python3 included) | 504.2 | `taskset -c 0 /usr/bin/time python3 -m pytest -q -s -rxX tests/test_counter_long.py` |
| tests/test_counter_eq3_hand.py, whole file | 86.2 | as above |
| tests/test_counter_headroom.py, whole file | 69.2 | as above |
| tests/test_counter_empty.py, whole file | 199.5 | as above |
| All four files in one session, the short form run once a corner | 635.9 | `taskset -c 0 /usr/bin/time python3 -m pytest -q -rxX tests/test_counter_long.py tests/test_counter_eq3_hand.py tests/test_counter_headroom.py tests/test_counter_empty.py` |

The long-form file took 435.0 and 504.2 core-seconds in two runs on identical inputs, the second with other jobs on the other cores, so one run's figure is good to about 15 %.
