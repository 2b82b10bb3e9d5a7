# Charge counter on SKY130

The pixel counts photons with the charge-transfer counter of "Sub-Nanosecond Gated Photon Counting for High Spatial Resolution CMOS Imagers", section III.A. Every counted photon moves one packet of charge from the integrating capacitor C_INT onto a small floating capacitor C_INC, so the node INT falls by one step per photon. INT is reset to VDD at the start of a frame and read by charge at its end. The schematic is circuits/charge_counter.spice filled in from sizing/sky130.toml, and the layout is drawn from the same file by ravic/cells/charge_counter.py.

## Operation

A cycle starts by precharging INC to VDD with RST_INC. If the photon sampler has set Q, the count pulse CNT then pulls INC down to V_GAIN through two series NMOS switches. During the transfer, TX reaches the gate of M_TX and CAS reaches the gate of the cascode, both through transmission gates that only QX closes, so in a cycle without a photon both gates stay at VSS. With TX and CAS high, M_TX conducts from the cascode node CASN into INC until INC approaches V_TX less the threshold of M_TX, and the cascode refills CASN from INT while holding M_TX's drain still as INT falls through its swing.

INC takes the charge C_INC (V_end - V_GAIN), where V_end is INC's level at the end of the transfer, and INT falls by equation (3) of the reference:

    dV_INT = (C_INC / C_INT) x V_ex,    V_ex = V_end - V_GAIN

C_INC and C_INT are 2 and 5 units of one cap_mim_m3_1 array in the pattern TCT / DTD / TCT. A 2 um x 2 um unit is 9.245 fF, from the PDK's C = ca (w + dw)(l + dw) with ca = 2 fF/um2 and dw = 0.15 um, so C_INC = 18.49 fF, C_INT = 46.23 fF and the ratio is 0.4. Raising V_GAIN shrinks V_ex and the step. At the 10-step setting a step is 100 mV, so V_ex is about 0.25 V. At the 1000-step setting a step is 1 mV and V_ex only 2.5 mV, and M_TX is still in weak inversion when the transfer ends.

### Ports

| Port | Direction | Function |
|---|---|---|
| RST_INC | in | precharges INC to VDD, every cycle |
| Q | in | the photon sampler's output, high from the photon to the next RST_INC, and in the pixel from CNT to the next RST_INC in every priming cycle |
| CNT | in | count pulse, pulls INC to V_GAIN where QX is high |
| TX | in | transfer pulse at V_TX, passed to M_TX's gate where QX is high |
| RST_INT | in | resets INT to VDD; while it is high every cycle counts (QX = Q or RST_INT) |
| V_GAIN | bias | level a counted photon pulls INC to, 0 to 0.405 V |
| CAS | in | cascode pulse at V_CAS, passed to the cascode's gate where QX is high |
| SEL | in | row select, joins INT to COL |
| COL | inout | column line |
| VDD, VSS | supply | core supply |

The range covers 10 to 1000 steps at the three corners of the datasheet. It does not at ss with 1.62 V at -40 C, where V_GAIN = 0 gives more than 10 steps, nor at ff with 1.98 V at 125 C, where no V_GAIN up to 0.405 V gives 1000.

The bias levels are V_TX = 0.915 V and V_CAS = 1.07 V (sizing/sky130.toml, [counter_bench]). CAS replaces the DC cascode bias V_CAS of the first counter, so the row carries one more pulsed line and no cascode bias.

V_GAIN must come from a source of 100 Ohm or less. At slow_hot the count pull-down has not settled when CNT ends, so the fine step follows V_GAIN's source, and through 1 kOhm a 1000-step frame misses the inl row.

### One cycle

| Phase | Signal (50 % points, benches/counter_cycle.sp) | Time in the 10 ns cycle |
|---|---|---|
| Arm | RST_INC high, INC to VDD | 0.1 to 2.05 ns |
| Read | SEL reads INT here, in the cycle after the frame's last transfer | 1.9 ns |
| Gate | Q rises where a photon was sampled (2.45 ns where the bench drives Q, later through the pixel's sampler, doc/pixel_sky130.md) | 2.45 ns |
| Count | CNT high | 2.95 to 4.8 ns |
| Transfer | TX at V_TX | 4.9 to 9.9 ns |
| Cascode on | CAS at V_CAS, falling 0.35 ns before TX | 5.05 to 9.55 ns |

A frame starts with RST_INT high for prime_cycles cycles (16 in the benches). RST_INT holds INT at VDD through its PMOS and forces QX high, so each of those cycles is a counted transfer that moves CASN to the level it holds while counting. In the pixel RST_INT also sets the photon sampler while CNT is high, so Q rises and falls in every priming cycle whether or not a photon came. The counter's own Q wire kicks the held CASN by about 150 mV on each edge of Q (doc/pixel_sky130.md, Layout), and those kicks are part of every step, the priming counts' included. The priming therefore brings CASN to its counting level in every pixel, lit or dark. RST_INT falls 1 ns into the first cycle of the frame. The reset PMOS then couples INT up by about 60 mV at tt, so the frame starts a little above VDD.

SEL reads INT 1.9 ns into the cycle after a transfer. CAS has fallen by then, so INT is cut off from the cascode, and INC has been precharged to VDD in every pixel whether it counted or not. INC's wiring to INT (0.22 fF in the extracted layout) therefore couples the same charge into every reading. The benches take INT at this phase for the step, the staircase, the INL and the history cases.

### CASN between counts

In the first counter the cascode's gate sat at a DC bias. After each transfer the cascode went on refilling CASN from INT in weak inversion, so CASN crept up by about 60 mV per decade of time, and a count made long before SEL was worth more than one made just before it (design review C1, C2). The cascode now conducts only while CAS is high in a counted cycle. When CAS falls, INT is isolated from CASN and M_TX, and CASN holds its level until the next count, with no path to INT. XMCC, a 0.6 um x 0.6 um PMOS used as a capacitor, adds about 3 fF to CASN so that the falling edges of CAS and TX don't drive CASN below VSS.

CASN is not reset, because a reset costs INT a charge that depends on INT (next section). Its held level settles over a few counts, since between counts nothing but the transfer itself moves it. At the 1000-step setting the transfer's charge is 46 aC against CASN's 5 to 7 fF with wiring, so a CASN that starts 0.1 V off settles over about ten counts. The priming cycles under RST_INT take care of that at the start of a frame. The short form lets each setting's middle level count 20 to 60 times from a low CASN before it measures (benches/counter.sp).

## Design attempts

The redesign started from the spread of the step (the next section) and the history of CASN. Every attempt below kept the charge-transfer scheme and equation (3). The first two fill INC through M_TX itself, so that M_TX's threshold sets INC's start level as well as its end level and cancels. INC is reset to VSS, TX carries V_GAIN during the count and V_TX during the transfer, a switch holds M_TX's drain at V_R during the count as the source of that fill, and the cascode's gate is pulsed and closed by Q like M_TX's.

| Attempt | What changed | Figures | Command |
|---|---|---|---|
| 0 | the first counter, DC cascode | inl 3.88 / 3.79 / 2.83 steps (tt / slow_hot / fast_cold), from a start-up loss of 3.0 to 4.1 steps; empty cycles after a burst 1.3 mV each; spread 3.4 / 16.6 / 24.7 % at 10 / 100 / 1000 steps (40 samples, as the architecture's counter section gives them); headroom_cas_fine -0.48 U_T; eq3 +9.8 / -2.3 / +16.3 %; steps_coarse 8.15 / 8.91 / 7.71; steps_fine 3928 / 1127 / 10501 | `signoff sim signoff/ravic_sky130.toml counter` at commit 30aab43 |
| 1 | fill through M_TX, CASN reset to V_R = 1.0 V in every count | step at 1000 steps, schematic, tt: 1033.3 / 1000.7 / 953.8 uV at the top, middle and bottom of the swing, -7.7 % | `python3 -m ravic.sizing.attempts reset` |
| 2 | as 1, with a second device on the cascode's gate between the reset node and the cascode, so the cascode's own source keeps its level | 1000.2 / 999.7 / 991.5 uV, -0.9 %; 20 mismatch samples at tt: 5.9 % at 10 mV, 7.6 % at 1 mV | `python3 -m ravic.sizing.attempts split` |
| 3 | CASN held, C_INC : C_INT = 4 : 5, V_TX 0.85 V, V_CAS 1.05 V | equation (3)'s slope 0.615 V/V at tt and 0.536 at slow_hot against 0.8, -23 % and -33 % | `python3 -m ravic.sizing.attempts ratio` |
| 4 | CASN held, 2 : 5 (adopted) | the Results section | `signoff run signoff/ravic_sky130.toml` |

Attempt 1 shows why a reset of CASN fails the INL. Each count pays CASN's charge from its reset level down to where the transfer leaves it, and that end level follows INT through the cascode's drain-induced barrier lowering (about 5 mV over the swing) and through the cascode channel's share of charge on INT's side. With 0.7 fF on CASN this is about 5 aC per count that changes over the swing, 10 % of a 46 aC fine step, and an INL near 6 steps. Attempt 2 moves the reset node below a second device that shields it from INT, which brings the swing dependence down to 0.9 % and the spread at 1000 steps from about 25 % to 7.6 %. It was not carried to sign-off here. It needs a two-level TX line and a bias line for V_R, its fine end could not be calibrated at slow_hot as it stands (no V_GAIN between 0.65 and 1.35 V gives a 1 mV step, `python3 -m ravic.sizing.attempts split --corner slow_hot`), and the threshold of the minimum-size second device then sets the spread. It is the candidate for the spread rows.

Attempt 3 tried a larger C_INC to win headroom at the fine end (next paragraph). The ratio also moves the 30-step setting's start of INC into the transfer's weak-inversion tail, where INC's end level still depends on its start by about exp(-V_ex / n U_T). The step then falls more slowly with V_GAIN than C_INC/C_INT, and the differential form of equation (3) misses by -23 % at tt and -33 % at slow_hot against the row's 20 %. With 2 : 5 the 30-step setting starts 83 mV below the end, and the differential form holds within 14 %.

The cascode's headroom at the 1000-step setting at slow_hot is out of reach with 2 : 5. To add only 2.5 mV in a 5 ns transfer, INC must start deep in the tail, about n U_T ln(n U_T / 2.5 mV), near 0.15 V, above where a 10-step transfer ends. The 10-step setting, at V_GAIN = 0, needs that end near 0.24 V at slow_hot to keep to 10 steps, so at the 1000-step setting INC ends near 0.40 V and leaves M_TX and the cascode 0.22 V at INT = 0.62 V, where the budget of 4 U_T each needs 0.27 V. The bias gives M_TX its 4 U_T (row headroom_mtx_fine, met since the first counter) and the cascode the rest. The row stays open with the three attempts in its out_of_reach key.

## Results

The figures come from one `signoff run signoff/ravic_sky130.toml` on the extracted layout (SIGNOFF OPEN, with drc, lvs, pex and faults passing): its spec/table.md for the rows and `python3 benches/counter_post.py build/signoff/ravic_sky130/spec/counter/CORNER` for the per-corner figures.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| V_GAIN of the 10 / 1000-step setting (V) | 0.0307 / 0.3640 | 0.0006 / 0.3976 | 0.0448 / 0.3486 | |
| inl_10 / inl_100 / inl_1000 (steps) | 0.002 / 0.041 / 0.472 | 0.005 / 0.070 / 1.264 | 0.001 / 0.042 / 0.735 | 2 |
| startup_lost_1000 (steps), counts | -0.176, 7 | -0.163, 9 | -0.235, 8 | |
| steps_coarse (V_GAIN 0 V) | 8.79 | 9.88 | 8.21 | at most 10 |
| steps_fine (V_GAIN 0.405 V) | 3139 | 1155 | 6914 | at least 1000 |
| eq3_error_pct | +7.29 | -3.07 | +13.39 | -20 to +20 |
| headroom_mtx / headroom_cas, 10-step (U_T) | 5.41 / 19.47 | 4.42 / 9.44 | 6.57 / 34.42 | 4 at slow_hot |
| headroom_mtx_fine / headroom_cas_fine (U_T) | 5.29 / 12.42 | 4.14 / 2.71 | 6.61 / 26.20 | 4 at slow_hot |
| inc_wiring_pct | 16.98 | | | 10 |
| step_mv, 40 samples, sigma/mean | 19.1 % | | | 5 % (stretch) |
| step_1000_mv, 40 samples, sigma/mean | 26.1 % | | | 5 % (stretch, ours) |

A negative startup_lost means that the frame's first counts took a little more than the settled staircase, because 16 priming cycles leave CASN a few millivolts under its level. The cascode's fine headroom is the one row of this counter that stays open (C3 of doc/design_review.rst), with INC's wiring (C4). The stretch row gain_fine_stretch (10 000 steps) is missed at every corner. The c_int_halved fault fails eq3 in the same run. The cell is 14.88 um x 11.92 um (177.4 um2), with 66.7 fF of extracted wiring capacitance in all.

### In the pixel

The counter bench now drives the whole pixel (doc/pixel_sky130.md), so signoff judges the counter rows on the extracted pixel, where photons set Q through the SPAD model and the sampler and the pixel's own wiring is included. The figures are from `signoff sim signoff/ravic_sky130.toml counter` on the layout with the repaired photon sampler, run in the working tree just before the commit that carries it, read with `python3 benches/counter_post.py` from its run folders.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| V_GAIN of the 10 / 1000-step setting (V) | 0.0373 / 0.3711 | 0.0079 / 0.3975 | 0.0522 / 0.3566 | |
| inl_1000 (steps) | 0.570 | 1.336 | 0.586 | 2 |
| inl_dark_steps, no photon while priming (steps) | 0.570 | 1.336 | 0.587 | 2 |
| startup_lost_1000 / startup_lost_dark (steps), counts | -0.204 / -0.204, 8 | -0.719 / -0.717, 14 | -0.218 / -0.219, 7 | |
| steps_coarse | 8.56 | 9.68 | 7.97 | at most 10 |
| steps_fine | 2573 | 1200 | 5052 | at least 1000 |
| eq3_error_pct | +7.09 | -3.18 | +13.12 | -20 to +20 |
| headroom_mtx / headroom_cas, 10-step (U_T) | 5.42 / 19.51 | 4.42 / 9.20 | 6.57 / 33.77 | 4 at slow_hot |
| headroom_mtx_fine / headroom_cas_fine (U_T) | 5.30 / 12.46 | 4.16 / 2.82 | 6.61 / 26.64 | 4 at slow_hot |

A frame whose priming cycles see no photon counts like a lit one, to 0.002 steps of INL, because the sampler is set in every priming cycle. On the pixel the steps at the ends of the range are larger than on the counter alone (steps_coarse 8.56 against 8.79 at tt, steps_fine 2573 against 3139), because CNT's wire into the gate logic couples into PD and lowers INC at the end of each count (doc/pixel_sky130.md, Layout). In a run of twelve counts of a primed frame on the extracted pixel at tt, V_GAIN at 0 V and at 0.405 V, the steps were 3.0 % and 18 % larger than on the layout before the priming pull-down, and with CNT's couplings to PD, INC and V_GAIN (0.18 fF in all) taken out of the netlist they came within 0.4 % and 1.2 % of it.

The coarse end at slow_hot is 3 % under its 10 steps.

The bias point comes from `python3 -m ravic.sizing.counter --extracted --dry-run`, which runs the short form at slow_hot on a grid of V_TX and V_CAS and ranks the points by their smallest margin to headroom_mtx, headroom_cas, inl and gain_coarse. It ranked V_TX = 0.92 V, V_CAS = 1.08 V first (smallest margin +2.9 %, with the INL at 1.94 steps) and V_TX = 0.915 V, V_CAS = 1.07 V fourth (+1.2 %, the coarse end at 9.88 steps, the INL at 1.77 steps). We took the fourth. Both coarse figures come out the same in every run of the same layout, while the INL moved between 1.94 and 1.98 steps at the first point with the bench's calibration path, so the wider INL margin is the safer one. The margins are thin either way: at slow_hot the coarse end is 1.2 % under its 10 steps and M_TX's fine headroom 3.8 % over its 4 U_T.

## Spread of the step

Each device's share of the spread was found by moving its threshold (or a MIM's capacitance) by its one-sigma mismatch, one device at a time, at V_GAIN fixed at the tt calibration, on the schematic at tt (`python3 -m ravic.sizing.spread shares`). One sigma follows the kit's model, 3.356 mV / sqrt(W L) for the nfet times its geometry factors, so a minimum NMOS has 55 mV and M_TX 11.2 mV.

| Device | W/L (um) | Sigma | 10 steps | 100 steps | 1000 steps |
|---|---|---|---|---|---|
| M_TX (xmtx) | 0.42/0.8 | 11.20 mV | -3.64 % | -16.12 % | -22.03 % |
| TX gate NMOS (xmtgn) | 0.42/0.15 | 55.45 mV | +0.17 % | -1.05 % | -1.39 % |
| cascode (xmcas) | 0.6/0.5 | 11.17 mV | -0.44 % | -0.63 % | -0.65 % |
| C_INT (xcint) | 2/2 | 0.22 % | -0.21 % | -0.19 % | -0.24 % |
| count switch (xmpdq) | 1/0.15 | 20.41 mV | -0.03 % | -0.15 % | -0.23 % |
| 23 other devices and C_INC | | | 0.13 % or less each | 0.11 % or less | 0.11 % or less |
| root-sum-square | | | 3.68 % | 16.16 % | 22.09 % |
| 40 Monte Carlo samples, sigma/mean | | | 3.66 % | 17.40 % | 25.77 % |

The root-sum-square agrees with the Monte Carlo within 20 % at every setting (+0.4 %, -7.1 % and -14.3 %). At 1000 steps it falls short because the step goes as exp(-V_T / n U_T): a one-sigma rise of the threshold lowers the step less than a fall raises it. Taken as the root-sum-square of ln(1 + change), it gives 25.33 %, within 2 % of the Monte Carlo. With 40 samples the Monte Carlo's own sigma is known to about 11 %.

So M_TX's threshold is almost the whole spread, as in the first counter, and the redesign for CASN's history has not changed it. The spread bench on the extracted layout gives 19.1 % and 26.1 % at 100 and 1000 steps over 40 samples, against 5 % in both stretch rows. A threshold that cancels needs INC's start level set through M_TX itself, as in attempt 2, which gave 7.6 % at 1000 steps.

## History of a count

Every count's charge must be on INT by the time SEL reads it, to within a tenth of a fine step, whether the count came first in the frame, alone, in a burst or long before SEL. tests/test_counter_history.py runs each case as a real frame on the schematic at slow_hot and fast_cold, at the 1000-step setting's V_GAIN: 16 priming cycles under RST_INT, then the counts, then empty cycles. The bar is a tenth of the settled 1000-step step of the short form. The 1000-cycle frames run at reltol 1e-6 with a 1 ns step cap and gmin cut to 1e-15 S, because ngspice's default gmin of 1e-12 S alone takes 0.3 to 0.8 uV a cycle from INT at tt. One case reruns its first 100 empty cycles with the bench's 20 ps cap and agrees within 0.01 uV.

| Case | slow_hot | fast_cold | Bar |
|---|---|---|---|
| INT moved over one empty cycle between the last count and SEL | -0.29 uV | -0.10 uV | 100.0 / 101.6 uV |
| INT moved over 1000 empty cycles between the last count and SEL | -288.7 uV | -101.8 uV | as above; missed at slow_hot, on the bar at fast_cold |
| INT moved over a dark frame of 1000 cycles after RST_INT | -333.6 uV | -122.5 uV | as above, missed |
| a count after 1000 empty cycles against one right after priming | +1.02 uV | +1.89 uV | as above |

CASN no longer carries charge between counts: a count after a long idle is worth the same as one right after the priming cycles, and a count read one cycle later has moved by well under a microvolt. The bar is a tenth of the short form's step at that corner, so it moves a little with the short form: at fast_cold the 1000-cycle case missed by 0.2 uV against a bar of 101.6 uV in the characterisation run and passed against 101.8 uV in the tests of `.ci/run` on commit b3b96c4, after the short form's fine settings were given more warm counts; it is listed as a miss without strict. The long cases miss for another reason (C9 of doc/design_review.rst). When RST_INT falls, the long reset PMOS couples INT 49 mV (slow_hot) to 86 mV (fast_cold) above VDD, and the reset PMOS and the select gate's PMOS, their gates at VDD, then draw INT back in weak inversion. With INT held 40 to 50 mV under VDD it moves only 0.003 to 0.005 uV a cycle. tests/test_counter_empty.py keeps its twenty empty cycles at the top, middle and bottom of the swing, from rest and after a burst of five counts, at slow_hot and tt: every case moves INT by less than 0.12 uV a cycle, where the first counter moved it by 1.3 mV after a burst.

## Characterisation

Since the counter bench drives the whole pixel, the characterisation runs its counter-alone form, in which the counter takes the pixel's place and the bench drives Q (`counter_alone` in ravic/sizing/characterise.py); tests/test_counter_pixel.py checks that eight counts in both forms agree within 0.1 %. Every run uses the cycle of benches/counter_stimulus.sp and the V_GAIN values that the short form calibrates at the same corner, on the schematic, through ravic/sizing/runner.py with one ngspice thread. ravic/sizing/characterise.py reads INT at the read moment (1.9 ns into the cycle after a count) and takes the end of a transfer 9.45 ns into its cycle. The transfer and empty-cycle decks start CASN from VSS and count through the priming cycles while SEL holds INT at the wanted level from the column, so that a run starts where a frame would have left CASN. The figures below are from `python3 -m pytest -q -n 3 -rxX tests/test_counter_long.py tests/test_counter_eq3_hand.py tests/test_counter_headroom.py` (77 passed, 4 listed misses) and tests/test_counter_empty.py and tests/test_counter_history.py, all at the final bias.

**Short form.** benches/counter.sp calibrates V_GAIN for 10, 30, 100 and 1000 steps, measures the step at eleven levels of INT at five settings, and counts a frame from RST_INT at the 10-, 100- and 1000-step settings. It counts the 1000-step frame once more with no photon in its priming cycles, for 80 counts, and counter_post.py joins it to the same settled levels for inl_dark_steps (row inl_dark_priming). Each fine setting's middle level first counts 20 to 60 times from a low CASN (C8), and its calibration trials count 20 times. counter_post.py joins the frame's counts to the settled levels where two counts in a row agree within 10 uV and takes the INL over that staircase. A level's extrapolated settling may be 5 % of its step, at least 50 uV. The steps at the highest V_GAIN are counted one resolution (10 uV) larger, so steps_fine is a lower bound where that step comes near the resolution (fast_cold). If the staircases can't be used, the post prints eq3 alone from the calibration, so a wrong C_INT still shows, and every other row fails as not measured.

**Long form against short form.** benches/counter_long.sp counts a real frame (16 priming cycles, INT from VDD, CASN from VSS) once a cycle until INT is 12 steps below the bottom of the swing, at the 1000-step setting at tt and fast_cold. Its step at each of the short form's levels must match within 10 uV, its INL within 0.5 steps and its steps to full swing within 1 %. All pass. The short form at tolerances ten times tighter with a 5 ps cap moves the steps by less than 10 uV (pass). The deck cut down to the one staircase differs from the full bench by 5.34 uV at level 10, against its bar of 1 uV, and is a listed miss.

**Equation (3) by hand.** At the 10-step setting at tt the hand step is 79.81 mV against a simulated 99.68 mV, +24.9 % against a bar of 15 %, a listed miss (C5): CNT's falling edge leaves INC 29.0 mV below V_GAIN, 11.6 mV of step, and INT falls 5.8 mV more as CAS and TX fall. The differential slope between the 10- and 30-step settings is 0.4032 (+0.8 %), and with C_INT halved 0.7948 (+98.7 %), which fails as it must.

**Headroom.** At slow_hot, with the measured transfer ending within 1 mV of INT = 0.62 V, the 10-step setting gives M_TX 147.5 mV (4.30 U_T) and the cascode 248.8 mV (7.25 U_T). The 1000-step setting gives M_TX 133.4 mV (3.89 U_T) and the cascode 78.6 mV (2.29 U_T), both listed misses on the schematic. On the extracted layout the bench gives M_TX 4.14 U_T there, so row headroom_mtx_fine holds and only the cascode's row is open.

## Cost

Core-seconds are user plus system time on this machine, with other jobs on the other cores, so one figure is good to perhaps 15 %.

| Run | Core-seconds | Command |
|---|---|---|
| `signoff run signoff/ravic_sky130.toml`, whole: counter bench at three corners, spread bench 40 samples, inc bench, drc, lvs, pex and the c_int_halved fault | 1880 (8.6 min on the wall) | `time signoff run signoff/ravic_sky130.toml` |
| short form, one corner, schematic | 150 to 210 | tests and `python3 -m ravic.sizing.spread params` |
| spread bench, one sample | 9 to 12 | signoff's spread runs |
| tests/test_counter_long.py, eq3_hand and headroom together | 1210 (14.3 min on the wall with 3 workers) | the pytest command above |
| tests/test_counter_empty.py, whole file | 337 | `python3 -m pytest -q tests/test_counter_empty.py` |
| tests/test_counter_history.py, whole file | 568 | `python3 -m pytest -q tests/test_counter_history.py` |

The short form costs about twice what it did in the first counter, because the fine settings now count 20 to 60 times before they measure (C8).
