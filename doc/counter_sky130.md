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

The characterisation samples INT 1 ns into each cycle, the phase that the short-form bench uses, and takes the end of the transfer at 9.8 ns, just before TX starts to fall.

Two things move charge that equation (3) leaves out, and both show at the 10-step setting at tt (the waveforms of tests/test_counter_eq3_hand.py, left in build/characterise/eq3_tt_10). The bench calibrates V_GAIN to 0.0607 V there, and INC ends the transfer at 0.2639 V, so equation (3) gives 0.4 x 0.2032 V = 81.3 mV against a simulated step of 100.0 mV. CNT's falling edge couples INC about 29 mV below V_GAIN through the 1 um pull-down switches before the transfer starts, which adds about 12 mV. When TX falls, CASN drops to 0.32 V, below its 0.48 V at the start of the cycle, and the cascode refills it from INT, which adds about 8 mV before the next sample.

## Characterisation

Every run uses the cycle of benches/counter_stimulus.sp and the V_GAIN values that the short-form bench (benches/counter.sp) calibrates at the same corner. The runs go through ravic/sizing/runner.py with one ngspice thread, and ravic/sizing/characterise.py reads them.

**Long form against short form.** benches/counter_long.sp starts a frame with INT at VDD and CASN at its operating point, which is where it idles after RST_INT, and counts once a cycle until INT is 12 steps below the bottom of the swing. The staircase is INT at the sample phase of every cycle. At each of the short form's eleven levels the long form's step is the mean over the 10 counts around the level, and it must match the short form's step within 10 uV (1 % of a 1 mV step). The two INLs must agree within 0.5 steps, a quarter of the specification's 2-step limit, so that the short form can decide that limit. Steps to full swing go as one over the step, so they must agree within 1 %. The long form runs at reltol = 1e-6, a hundred times tighter than the bench. The bench's own 1000-step staircase at tt is also rerun at the same V_GAIN at reltol = 1e-6 with a 5 ps step cap, and its steps must move by less than 10 uV. That rerun uses the bench cut down to the one staircase, and the cut-down deck must reproduce the full bench within 1 uV.

**Equation (3) by hand.** benches/counter_transfer.sp counts three times from mid-swing to settle CASN and measures the fourth count. The hand step uses C_INC and C_INT from the sizing file and the PDK's parameter file, and V_end from the same transfer, so the comparison tests the charge balance and not the threshold. It must be within 15 %, which a factor of 2 or a swapped pair of capacitors misses by far. The differential form takes the slope of the step against V_GAIN between the 10-step and 30-step settings against the datasheet ratio 0.4, within 20 %. A copy of the schematic with C_INT's units halved, built in a temporary folder, must fail that form by about +100 %. The halved copy is run at the correct design's V_GAIN values.

**Headroom.** At slow_hot, counted cycles are placed so that the measured transfer ends with INT within 1 mV of the bottom of the swing (0.62 V). M_TX's headroom is V(CASN) - V(INC) and the cascode's is V(INT) - V(CASN) at the end of that transfer, and each must be at least 4 U_T (U_T = 34.31 mV at 125 C).

**Empty cycles.** benches/counter_empty.sp runs twenty cycles with Q low at the 1000-step setting's V_GAIN, at the top, the middle and the bottom of the swing, at slow_hot and tt. Each cycle must move INT by less than 0.1 mV. Every level is run twice, once from rest with CASN at its idle level and once right after a burst of five counted cycles.

## Results

The figures come from one run of each test file on sizing/sky130.toml with V_TX = 0.95 V, V_CAS = 1.1 V, w_pd = 1.0 um, l_tx = 0.8 um and w_cas = 0.6 um, all against the same version of benches/counter.sp. The short form's steps move whenever that bench changes. Each command was run from the project's root as `taskset -c 0 python3 -m pytest -q -s -rxX` followed by the file named.

| Figure | Corner | Result | Limit | Command |
|---|---|---|---|---|
| V_GAIN of the 1000-step setting | tt / fast_cold | 0.4087 / 0.3925 V | | tests/test_counter_long.py |
| Step, long minus short, levels 1 to 10, worst | tt | -1.04 uV (level 7) | 10 uV | tests/test_counter_long.py |
| Step, long minus short, levels 2 and 8 | fast_cold | -12.66 and -15.75 uV | 10 uV | tests/test_counter_long.py |
| Step, long minus short, other levels 1 to 10, worst | fast_cold | -8.14 uV (level 7) | 10 uV | tests/test_counter_long.py |
| Step at the top level, long / short | tt | 585.0 / 1001.9 uV | 10 uV apart | tests/test_counter_long.py |
| Step at the top level, long / short | fast_cold | 591.3 / 1009.8 uV | 10 uV apart | tests/test_counter_long.py |
| INL, long / short | tt | 3.971 / 0.188 steps | 0.5 steps apart | tests/test_counter_long.py |
| INL, long / short | fast_cold | 3.891 / 0.420 steps | 0.5 steps apart | tests/test_counter_long.py |
| Steps to full swing, long / short | tt | 1003.4 / 999.3 | 1 % | tests/test_counter_long.py |
| Steps to full swing, long / short | fast_cold | 1006.6 / 995.6 | 1 % | tests/test_counter_long.py |
| Short form at reltol 1e-6 and 5 ps against bench tolerances | tt | -1.48 uV (level 2) | 10 uV | tests/test_counter_long.py |
| Cut-down short form against the full bench | tt | -1.58 uV (level 7) | 1 uV | tests/test_counter_long.py |
| Hand step / simulated step, 10-step setting | tt | 81.27 / 99.99 mV, +23.0 % | 15 % | tests/test_counter_eq3_hand.py |
| Differential slope, 10 to 30 steps | tt | 0.4048, +1.2 % | 20 % | tests/test_counter_eq3_hand.py |
| Differential slope with C_INT halved | tt | 0.7993, +99.8 % | must fail | tests/test_counter_eq3_hand.py |
| M_TX headroom, 10-step, INT at 0.620 V | slow_hot | 146.3 mV, 4.26 U_T | 4 U_T | tests/test_counter_headroom.py |
| Cascode headroom, 10-step | slow_hot | 215.0 mV, 6.27 U_T | 4 U_T | tests/test_counter_headroom.py |
| M_TX headroom, 1000-step | slow_hot | 309.6 mV, 9.02 U_T | 4 U_T | tests/test_counter_headroom.py |
| Cascode headroom, 1000-step | slow_hot | -131.5 mV, -3.83 U_T | 4 U_T | tests/test_counter_headroom.py |
| Largest empty-cycle movement from rest, top / middle / bottom | slow_hot | -1.0 / -0.5 / -0.1 uV | 0.1 mV | tests/test_counter_empty.py |
| Largest empty-cycle movement from rest, top / middle / bottom | tt | -1.1 / -0.7 / -0.2 uV | 0.1 mV | tests/test_counter_empty.py |
| Largest empty-cycle movement after five counts, top / middle / bottom | slow_hot | -1.314 / -1.313 / -0.979 mV | 0.1 mV | tests/test_counter_empty.py |
| Largest empty-cycle movement after five counts, top / middle / bottom | tt | -1.304 / -1.304 / -1.311 mV | 0.1 mV | tests/test_counter_empty.py |

## Misses

The long form and the short form disagree at the top of the swing. A frame starts with CASN idling near V_CAS less the cascode's threshold (0.79 V at tt), well above where it sits while counting (about 0.52 V at the 1000-step setting). The first five counts of a frame therefore draw most of their charge from CASN and not from INT, and INT even rises in the first three. The frame loses about four steps at its start, which is the INL of about 3.9 steps in the long form. The short form presets CASN and warms up before every level, so it can't see this. The two top-level step rows and both INL rows are misses.

At fast_cold the short form's steps scatter by up to 16 uV from level to level, while the long form's fall smoothly from 998.1 to 995.7 uV. Levels 2 and 8 and the steps to full swing at fast_cold are misses. At tt every level below the top agrees within 1.04 uV.

The cut-down short form starts CASN from the bench's first guess and not from its calibration run, and it differs from the full bench by 1.58 uV, so its 1 uV check is a miss. The tolerance result it carries (-1.48 uV) is still far inside 10 uV.

Equation (3) by hand misses by +23 %, for the two reasons given under Operation. The differential form cancels both and lands at +1.2 %.

The cascode has no headroom at the bottom of the swing at the 1000-step setting at slow_hot (waveforms in build/characterise/headroom_slow_hot_1000). TX's rising edge lifts CASN through M_TX's gate capacitance from 0.59 V to 0.92 V, and with only a few millivolts of V_ex the transfer pulls it back down to just 0.75 V by the end of the pulse, above INT at 0.62 V.

At the 1000-step setting an empty cycle that follows a burst of counts moves INT by about 1.3 mV, more than a whole step. After the burst CASN sits 0.27 V (tt) to 0.35 V (slow_hot) below its idle level, and the cascode refills it from INT over many cycles, about 3 mV in twenty cycles (1.0 mV at the bottom at slow_hot, where the cascode is strongly on). The charge of a count therefore reaches INT over many cycles, and the step depends on how the counts are spaced. From rest, empty cycles move INT by about 1 uV.

## Cost

Core-seconds are user plus system time of ngspice on one core (`taskset -c 0`), from the runs above. A test file runs the short form once at each corner it needs, and the file rows include those runs.

| Run | Core-seconds | Command |
|---|---|---|
| Short form (benches/counter.sp), one corner | 82.0 (tt) | `taskset -c 0 python3 -m ravic.sizing.characterise tt` |
| Short form inside the long-form file | 72.8 (tt), 82.4 (fast_cold) | tests/test_counter_long.py |
| Long form, one corner | 132.6 (tt), 149.3 (fast_cold) | tests/test_counter_long.py |
| Short form's 1000-step staircase at bench tolerances / at reltol 1e-6 | 15.9 / 28.2 | tests/test_counter_long.py |
| Equation (3): hand step, slope, slope with C_INT halved | 1.5, 2.7, 3.1 | tests/test_counter_eq3_hand.py |
| Headroom, 10-step / 1000-step (landing runs included) | 3.2 / 3.0 | tests/test_counter_headroom.py |
| Empty cycles, twelve runs together | 52.3 | tests/test_counter_empty.py |
| tests/test_counter_long.py, whole file (python3 included) | 486.6 | `taskset -c 0 /usr/bin/time python3 -m pytest -q -s tests/test_counter_long.py` |
| tests/test_counter_eq3_hand.py, whole file | 86.5 | as above |
| tests/test_counter_headroom.py, whole file | 79.1 | as above |
| tests/test_counter_empty.py, whole file | 198.9 | as above |
| All four files in one session, the short form run once a corner | 635.3 | `taskset -c 0 /usr/bin/time python3 -m pytest -q tests/test_counter_long.py tests/test_counter_eq3_hand.py tests/test_counter_headroom.py tests/test_counter_empty.py` |

The tt figures of the short form came out at 72.8 and 82.0 core-seconds on identical inputs, so one run's figure is good to about 10 %.
