# Gated counter pixel on SKY130

The pixel `gated_counter_pixel` counts the photons that reach its SPAD inside a gate window. It builds the window itself from two rising edges, SEG_OPEN and SEG_CLOSE, which the segment driver brings along the segment line, so the window's width survives a slow line. A photon whose SPAD edge comes while the window is open sets the sampler's output Q, and the charge counter (doc/counter_sky130.md) then moves one step of charge from INT. The schematic is circuits/gated_counter_pixel.spice with the sizes of the [gated_counter_pixel] table of sizing/sky130.toml; the counter is its subcircuit Xcnt. The layout is drawn by ravic/cells/gated_counter_pixel.py as one flat cell.

## Datasheet

| Item | Value |
|---|---|
| Supply | 1.8 V (tt), 1.62 V at 125 C (slow_hot), 1.98 V at -40 C (fast_cold) |
| Cell | 22.56 um x 23.61 um (532.6 um2), one flat cell |
| Full swing of INT | 1.0 V, from VDD down |
| Capacitors | C_INC two and C_INT five MIM units of 2 um x 2 um (cap_mim_m3_1), 2 : 5 |
| Devices | nfet_01v8 and pfet_01v8, 64 transistors (27 in the counter, 37 in the gate logic) |
| V_GAIN | 0 to 0.405 V, from 10 to 1000 steps to full swing |

The range covers 10 to 1000 steps at the three corners of the datasheet. It does not at ss with 1.62 V at -40 C, where V_GAIN = 0 gives more than 10 steps, nor at ff with 1.98 V at 125 C, where no V_GAIN up to 0.405 V gives 1000.

V_GAIN must come from a source of 100 Ohm or less. At slow_hot the count pull-down has not settled when CNT ends, so the fine step follows V_GAIN's source, and through 1 kOhm a 1000-step frame misses the inl row.

The figures below are the specification's rows and the project's own on the extracted pixel at its three corners, from the `signoff run signoff/ravic_sky130.toml` of `.ci/run` on a clean clone at commit 0ff6a07, which carries the repaired sampler (its spec/table.md and spec/values.csv). A figure of two values is at the 10-step and the 1000-step setting.

| Row | Limit | tt | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|
| inl | at most 2 steps | 0.57 | 1.34 | 0.59 | met |
| inl_dark_priming (1000 steps, no photon while priming) | at most 2 steps | 0.57 | 1.34 | 0.59 | met |
| gain_coarse (steps to full swing, lowest V_GAIN) | at most 10 | 8.56 | 9.68 | 7.97 | met |
| gain_fine (steps to full swing, highest V_GAIN) | at least 1000 | 2573 | 1200 | 5052 | met |
| eq3 (differential form) | -20 % to 20 % | +7.09 % | -3.18 % | +13.12 % | met |
| headroom_mtx / headroom_cas, 10 steps | at least 4 U_T | | 4.42 / 9.20 | | met |
| headroom_mtx_fine, 1000 steps | at least 4 U_T | | 4.16 | | met |
| headroom_cas_fine, 1000 steps | at least 4 U_T | | 2.82 | | missed, out of reach (three attempts in doc/attempts) |
| photon_open_inside | 0.9 to 1.1 | 1.0001 / 1.0086 | 1.0006 / 1.0064 | 1.0000 / 1.0088 | met |
| photon_close_inside | 0.9 to 1.1 | 1.0002 / 1.0086 | 1.0004 / 0.9873 | 1.0001 / 1.0088 | met |
| photon_open_outside | -0.1 to 0.1 | -2.9e-7 / -3.8e-5 | 4.5e-6 / 1.1e-5 | 3.0e-7 / 4.1e-5 | met |
| photon_close_outside | -0.1 to 0.1 | -2.9e-7 / -3.8e-5 | 4.5e-6 / 1.1e-5 | 3.0e-7 / 4.1e-5 | met |
| photon rows, 20 mismatch samples at tt | as above | inside 1.0001 to 1.0120, outside -5.2e-5 to -2.7e-7 | | | met |
| photon outside rows, 20 samples at slow_hot and fast_cold (own rows) | -0.1 to 0.1 | | 3.7e-6 to 1.6e-5 | 2.8e-7 to 3.2e-4 | met |
| photon inside and mid-window rows, 20 samples at slow_hot and fast_cold (own rows) | 0.9 to 1.1 | | 0.933 to 1.022 | 0.9999 to 1.1042 | missed in fast_cold samples 9 and 19 at 1000 steps, open in signoff/pending |
| photon_mid_mc_slow_cold, 20 samples at ss, 1.62 V and -40 C, 10-step setting (own row) | 0.9 to 1.1 | | 0.999 to 1.006 at -40 C | | met |
| photon_return | 0 | 0 | 0 | 0 | met |
| pixel_width / pixel_height | at most 25 um | 22.56 / 23.61 | | | met |
| inc_wiring | at most 10 % | 17.0 % (layout) | | | missed, open in signoff/pending |
| step_spread_stretch, 100 steps, 40 samples at tt | at most 5 % (stretch) | 18.4 % | | | missed (stretch) |
| step_1000_stretch, 1000 steps, 40 samples at tt | at most 5 % (stretch) | 25.7 % | | | missed (stretch) |
| gain_fine_stretch | at least 10000 (stretch) | 2573 | 1200 | 5052 | missed (stretch) |
| gate_fwhm, skew, skew_mc_stretch, step_neighbours | | | | | not measured: the row and the V_GAIN network are not built |

The mismatch samples are drawn device by device in the netlist's order, so every change of the pixel's devices changes the sample that each seed draws. With 40 samples a sigma/mean is known to about 11 %. On the layout before the priming pull-down the two spread figures were 17.4 % and 24.5 %, and on the one between it and the sampler's repair 13.5 % and 18.7 % (the signoff run of `.ci/run` at 887665f).

Beyond the rows, the studies below give these figures on the extracted pixel. Each section names its run. The readout, empty-cycle and spread studies ran on the layout before the priming pull-down and the sampler's repair and were not run again. Those two changes left the wiring of INT and CASN as it was and added 0.04 fF to INC's (Layout). The sampler window's bisection is of the current layout.

| Study | Figure | Criterion | Result |
|---|---|---|---|
| Readout by charge, 11 levels over the swing (Readout) | largest deviation of the read charge from a line, slow_hot / tt / fast_cold | 0.5 fine step | 0.195 / 0.133 / 0.151 step |
| Empty cycles after counting, 11 levels, 1000 steps (Empty cycles through the swing) | largest movement of INT in one cycle, slow_hot / fast_cold | 0.1 step (design review O1) | +0.076 / -0.0015 step |
| Step spread, 40 samples at tt (Spread of the step) | sigma/mean at 10 / 100 / 1000 steps | 5 % (stretch at 100 and 1000) | 4.2 % / 18.6 % / 26.1 % |
| Sampler's pass-fail edges (Sampler window) | distance from WIN's edges at each corner, 20 seeds at slow_hot | 60 ps | met at every corner and in all 20 seeds at slow_hot |
| Guard rings (Layout) | analog transistors in a closed ring on their rail, within 1.5 um on two opposite sides | `make check-guard` | 18 of 18 |

## Ports

| Port | Direction | Function |
|---|---|---|
| SEG_OPEN, SEG_CLOSE | in | the two edges from the segment line, on met4 strips across the cell |
| SPAD | in | SPAD output, rising on a photon and held until the SPAD is reset |
| RST_INC | in | precharges INC and resets the sampler, every cycle |
| CNT | in | count pulse |
| TX | in | transfer pulse at V_TX |
| RST_INT | in | resets INT to VDD at the start of a frame; the frame's first 16 cycles count with it high, and it sets the sampler during CNT in each of them |
| V_GAIN | bias | level a counted photon pulls INC to |
| CAS | in | cascode pulse at V_CAS (replaces the DC bias V_CAS of the plan) |
| SEL | in | row select, joins INT to COL |
| COL | inout | column line |
| VDD, VSS | supply | core supply, 1.8 V |

WIN and Q are labelled in the top cell so that the benches can probe them, and so are the counter's INC, INT and CASN.

## Gate logic

### Window generator

Each edge passes two inverters, SEG_OPEN to OB and OD, SEG_CLOSE to CB and CD. WIN = OPEN and not CLOSE is made in one more stage on each path: a transmission gate passes OD to WIN while CLOSE is low (gates CB and CD), and an NMOS pulls WIN down as soon as CD rises. So both paths are three stages deep, the first two of the same inverters, and the width of WIN equals the width between the two edges at the pixel's ports less the difference of two matched paths. The two input inverters are the only load the pixel puts on the segment lines, so they stay at 0.42 um and 0.84 um. The second inverters' PMOS (1.68 um) and the transmission gate (0.84 um and 1.68 um) are wide enough that WIN follows OD to the full supply within a 300 ps window at the slow corners and under mismatch. The matched delay's long first inverter loads WIN, and with half this drive WIN peaked at 1.25 V to 1.5 V in some samples at slow_hot and at ss with -40 C, too low for WD to set the latch.

Because WIN is OPEN and not CLOSE, the order of the return matters. If SEG_CLOSE fell first, WIN would open again until SEG_OPEN fell. The benches let SEG_OPEN fall at 6 ns and SEG_CLOSE at 7 ns, and the photon bench checks a photon between the two.

### Photon sampler

A flip-flop of the kit needs more set-up at slow_hot than the photon rows allow, so the sampler is a pulse-set latch. The SPAD's rising edge makes a short pulse P = SPAD and not SPAD three inverters later (SB, D1 to D3 and a NOR). P and WD, the window delayed by two inverters, drive a stack of two NMOS that pulls QB low, and Q = NOR(QB, RST_INC) with an inverter of Q keeping QB. The keeper's PMOS is long (1 um), so the set stack overcomes it, and its NMOS is of minimum length, so that once Q starts to rise it pulls QB down. With the long NMOS of the same keeper, a sample at ss and -40 C held QB near 0.5 V for over a nanosecond while Q crept up, and its count pull-down came too late. A photon counts if P overlaps WD by enough to flip the latch. A photon before the window leaves its pulse behind it, so the SPAD output that is still high when the window opens does nothing. Q holds until RST_INC.

While RST_INT primes a frame, two NMOS in series, gated by RST_INT and CNT, also pull QB low, so Q rises with CNT in every priming cycle and falls at the next RST_INC, as in a counted cycle, whether or not a photon came. Q's kicks on CASN (Layout) are then part of every priming count as of every later one, and the priming brings CASN to its counting level in every pixel. RST_INT falls 1 ns into the frame's first cycle, before its CNT, so the pull-down sets nothing once the frame counts photons.

The delay WIN to WD is the matched delay. It is set so that the sampler's decision falls on WIN's 50 % points: a longer WIN to WD delay moves both pass-fail edges later, a wider pulse moves the opening edge earlier, and a stronger set stack widens the pass window at both ends.

## Layout

The cell is 22.56 um x 23.61 um, inside the 25 um x 25 um budget. The counter sits at the bottom exactly as it is drawn alone, MIM array and wiring included. The gate logic lies in two guarded bands above it, its PMOS in an n+ ring on VDD that shares the counter's top rail and its NMOS in a p+ ring on VSS whose top side is the cell's top rail. The sampler's chains sit in the inner rows next to the latch, each PMOS under its NMOS, and the outer rows hold the OPEN and CLOSE input pairs, one chain each, with the CLOSE path's wiring the mirror of the OPEN path's about their shared supply column. The outer NMOS row also holds the priming pull-down above the latch, and CNT and RST_INT reach it from the counter on met2 through the PMOS band. The two segment lines cross the cell on met4 strips 1 um wide above the gate logic, where there is no MIM and no other met4 of the pixel.

The pixel's router treats CASN as a quiet net like INC and INT, so no gate-logic net runs beside any of the three, and Q reaches the counter across INC's drop only (0.045 fF). The counter's own Q wire still runs beside CASN for about 12 rows (0.55 fF), which kicks the held CASN by about 150 mV on each edge of Q. Every counted cycle sees the same kicks, the priming cycles included, so they are part of every step. The counter rows are measured on the extracted pixel, and row inl_dark_priming holds a frame whose priming cycles see no photon to the inl row's limit.

CNT leaves the counter on met1 between the terminals of XMPDC, the count switch on V_GAIN, and couples 0.11 fF into PD, the node between the two count switches. CNT's falling edge therefore pulls INC a little further down at the end of every count. This is part of the step, which the V_GAIN calibration takes in.

The wiring figures below are the capacitors of each net in build/extracted/gated_counter_pixel.spice from `signoff extract signoff/ravic_sky130.toml gated_counter_pixel` of the layout with the repaired sampler, and the couplings from the same file and build/extracted/charge_counter.spice. The segment lines' gate loads come from the netlist of commit ac4aa04 with its wiring capacitors taken out, at tt; the input pair is unchanged since.

| Net | Wiring (extracted, fF) |
|---|---|
| SEG_OPEN, SEG_CLOSE (strip included) | 6.1 each |
| Q | 9.8 |
| SB, D1, D2, D3 | 3.3, 2.1, 4.3, 2.5 |
| P, QB, PS | 3.9, 2.6, 0.2 |
| WIN, WB, WD | 2.4, 1.8, 1.7 |
| CNT, RST_INT | 6.7, 8.1 |

Each segment line sees 1.5 fF of gate at 0 V and 1.2 fF at 1.8 V from the input inverters (2.8 fF near mid-supply, with the Miller effect), and about 8 fF with the pixel's wiring and strip, against the plan's estimate of 2 fF a pixel. The two strips couple by 1.9 fF.

### Guard rings

Every analog transistor of the counter sits in a closed tap ring: the five analog NMOS (XMSLN, XMCAS, XMTX, XMPDQ, XMPDC) in a p+ ring on VSS, and the four analog PMOS (XMSLP, XMRST, XMCC, XMPRE) in an n+ ring on VDD inside the same n-well. The project's own check, `make check-guard` (ravic/checks/guard.py), holds every built layout of every kit to that rule. It flattens the cell, extracts its transistors and nets with klayout.db from the kit's layers and labels, and calls a transistor analog when a source, drain or gate lies on one of the nets its cell module lists (INC, INT, CASN, COL and V_GAIN). Each analog transistor must lie in a hole of a closed tap ring of its body's type, the ring must be on VSS (p+) or VDD (n+, inside the PMOS's own well), and the ring must run within GUARD_REACH of the transistor's diffusion on two opposite sides. GUARD_REACH is our own rule, 1.5 um on SKY130, a tenth of LU.2's reach to any tap. Every transistor of the schematic that touches one of those nets must be found in the layout, matched by kind, length and the nets the layout names, and a finding names it.

`make check-guard` at commit 80c5d21 found all 18 analog transistors of the two cells guarded. The nearest rings lie 0.30 um to 0.78 um below and 1.09 um above each transistor's diffusion, so the worst of the two vertical sides is 1.09 um against 1.5 um. tests/faults/guard_ring_deleted.patch leaves the p+ ring out of the counter's generator. With it, DRC and LVS still pass (`signoff run --only drc,lvs` on a patched copy), since the substrate is tied by the logic rows' taps, and only the guard check fails, naming XMSLN, XMCAS, XMTX, XMPDQ and XMPDC in both cells. The fault is a [[fault]] of signoff/ravic_sky130.toml. tests/test_guard_check.py draws its cases from tests/cases/guard/cases.toml with the project's transistor and ring primitives: a clean ring, a ring at GUARD_REACH and one grid step beyond it, a gap one grid step wide, a ring on the wrong net, a missing ring, a ring of the wrong type, an n+ ring outside the PMOS's well, and two nested rings in both orders. The gaps it reports equal the drawn spaces to the nanometre.

## Benches

### SPAD model

benches/spad.sp is the stated behavioural SPAD of the benches. It is never part of a signed-off cell.

| Element | Value |
|---|---|
| Capacitance on the output node | 20 fF |
| Photon switch to VDD, closed for 0.5 ns from the photon's time | 1 kOhm on, 1 GOhm off |
| Reset switch to VSS, closed 0.3 ns to 1.3 ns into every cycle (RST_INC is high) | 1 kOhm on, 1 GOhm off |

The output rises with a 20 ps time constant and crosses VDD/2 about 14 ps after the photon's time, which is the time the benches give.

### Segment driver stand-in

Until the row exists, SEG_OPEN and SEG_CLOSE come from a stand-in (benches/pixel_cycle.sp and benches/photon.sp): linear edges of 250 ps from 10 % to 90 %, which is the slowest edge the segment driver will be allowed to deliver at its last pixel, with the window 300 ps between the two 50 % points (2.2 ns and 2.5 ns into the cycle). The pixel needs at least 300 ps between the 50 % points of SEG_OPEN and SEG_CLOSE at its ports, with edges of 250 ps or faster. A narrower window is not characterised over corners and mismatch.

### Photon bench

benches/photon.sp times every photon from the 50 % crossings of SEG_OPEN and SEG_CLOSE at the ports plus the window generator's own delay at that corner (d_open to WIN's rising edge, d_close to its falling edge). Those delays are written by `python3 -m ravic.sizing.photon params` from the extracted pixel into benches/photon_params.sp, and tests/test_photon.py checks them against a fresh measurement within 1 ps. A photon 100 ps after WIN opens and 100 ps before it closes must count one full step, and one 100 ps before it opens and 100 ps after it closes none. The full step comes from a cycle in which Q is preset by an initial condition and no photon arrives, so the figure does not depend on WIN. The bench runs at the 10-step and 1000-step settings with INT near the bottom of its swing. A cycle of its own has a photon halfway between the falling edges of SEG_OPEN and SEG_CLOSE and prints return_q = 1 if WIN or Q rose before the next RST_INC.

The counter bench (benches/counter.sp) and the spread bench run the whole pixel, with a photon 0.4 ns after SEG_OPEN's 50 % point in every counted cycle, at least 70 ps inside WIN at every corner. The counter bench also counts one 1000-step frame with no photon in its 16 priming cycles, for row inl_dark_priming. An earlier photon time, 0.26 ns, lay before WIN's opening edge at slow_hot once the window generator's delays had doubled after extraction, and the counter bench counted nothing there.

## Photon figures

From the `signoff run` of the datasheet's table (`.ci/run` at 0ff6a07), on the extracted pixel. Each figure is the counted step over a full step; the first value is at the 10-step setting and the second at the 1000-step setting, with INT at 0.95 of the swing down. mid_inside is a photon at the middle of WIN.

| Run | open_inside | close_inside | mid_inside | open_outside | close_outside | return_q |
|---|---|---|---|---|---|---|
| tt | 1.0001 / 1.0086 | 1.0002 / 1.0086 | 1.0002 / 1.0086 | -2.9e-7 / -3.8e-5 | -2.9e-7 / -3.8e-5 | 0 |
| slow_hot | 1.0006 / 1.0064 | 1.0004 / 0.9873 | 1.0005 / 0.9998 | 4.5e-6 / 1.1e-5 | 4.5e-6 / 1.1e-5 | 0 |
| fast_cold | 1.0000 / 1.0088 | 1.0001 / 1.0088 | 1.0000 / 1.0088 | 3.0e-7 / 4.1e-5 | 3.0e-7 / 4.1e-5 | 0 |
| 20 samples at tt, range | 1.0002 to 1.0004 / 1.0049 to 1.0120 | the same | 1.0001 to 1.0120 | -3.1e-7 to -2.7e-7 / -5.2e-5 to -2.3e-5 | the same | 0 |
| 20 samples at slow_hot, range, inside and mid | 0.933 to 1.022 | | | 3.7e-6 to 1.6e-5 | | 0 |
| 20 samples at fast_cold, range, inside and mid | 0.9999 to 1.1042 | | | 2.8e-7 to 3.2e-4 | | 0 |
| 20 samples at ss, 1.62 V, -40 C, 10-step setting | 0.999 to 1.007 | 0.999 to 1.006 | 0.999 to 1.006 | -5.9e-5 to -7.6e-7 | -5.9e-5 to 0.997, samples 10 and 11 over 0.1 | 0 |

Every locked row holds (0.9 to 1.1 inside, -0.1 to 0.1 outside, return_q 0). Every sample at the three corners counts a photon inside WIN and none outside, and every sample at ss with -40 C counts one at WIN's middle. At ss with -40 C, which no outside row covers, samples 10 and 11 also count a photon 100 ps after WIN's nominal closing edge (0.995 and 0.997 of a step): in a run of those two samples WIN fell 44 ps and 65 ps after its nominal closing edge, because of the window generator's own mismatch, which leaves the sampler too little margin. At fast_cold's 1000-step setting under mismatch six samples read 1.04 to 1.104 for every photon inside WIN, at either edge and at the middle alike. V_GAIN is held at tt's 1000-step calibration, and in those samples the full step at fast_cold is only 0.12 mV to 0.18 mV, where the 10 uV to 16 uV by which a counted photon moves INT more than the bench's preset cycle becomes a tenth of it. Samples 9 and 19, with full steps of 0.136 mV and 0.153 mV, read 1.1002 and 1.1042 and miss the own rows' 1.1; the samples with a step of 0.63 mV or more read 1.025 or less. At tt the 1000-step counts lie up to 1.2 % above the full step. Q's edges kick CASN by about 150 mV on the extracted pixel (design review P4), and a cycle with Q preset has no rising edge of Q, so the bench runs the preset cycle from INT and CASN matched to the first inside case 4.7 ns into its cycle, after CNT has pulled INC down; the cause of the remaining difference was not traced. The slow_hot close_inside case is sampled late (P3).

## Sampler window

The sampler's pass-fail edges were found two ways on the extracted pixel. `python3 -m ravic.sizing.photon window` bisects the photon time at which Q stops or starts being set, to 1 ps, against the WIN edges of the same run, so that a mismatch sample is judged against its own window. `python3 -m ravic.sizing.photon sweep` counts a photon in a cycle of its own every 10 ps over 150 ps either side of each WIN edge, at the 10-step setting, and gives the counted fraction of a full step. tests/test_photon_sweep.py checks that the two agree within one step of the sweep on the schematic at tt.

The bisection rows are from the layout with the repaired sampler (`python3 -m ravic.sizing.photon window` on its `signoff extract`, run in the working tree before the commit that carries the repair). The sweep rows are from the layout before the priming pull-down and the repair (the sweep committed at 80d476d), and the sweep was not run again.

| Run | Opening edge | Closing edge |
|---|---|---|
| bisection, tt | -20.2 ps | +26.1 ps |
| bisection, slow_hot | -3.2 ps | +35.4 ps |
| bisection, fast_cold | -34.9 ps | +2.1 ps |
| sweep, tt / slow_hot / fast_cold (80d476d) | +5 / +18 / -25 ps | +25 / -12 / +5 ps |
| sweep, 20 samples at tt (80d476d) | -15 to +15 ps | +5 to +45 ps |
| bisection, 20 seeds at slow_hot | -17.9 to +20.8 ps, all within 60 ps | +6.2 to +59.5 ps, all within 60 ps |

A positive figure means photons are counted from that many ps after WIN's opening edge, or up to that many ps after its closing edge. The sweep's fraction steps from 0 to 1 within one 10 ps step at every corner and sample, so its crossing is good to 5 ps. Over the 20 seeds at slow_hot (`python3 -m ravic.sizing.photon window --corner slow_hot --seed N`, N = 1 to 20), the opening edge lies at -0.2 ps with a sigma of 9.7 ps and the closing edge at +29.7 ps with a sigma of 12.9 ps. Every seed sets Q and lies within the budget of 60 ps, but the closing edge's mean plus three sigma, 68 ps, lies beyond it. A seed's draw follows the netlist's device order, so these seeds are other samples than those of the layouts before. The plot below has the counted fraction at each corner in colour and the 20 samples at tt in grey (doc/pixel_sweep_sky130.csv has the points).

![Counted fraction against photon arrival](pixel_sweep_sky130.svg)

A photon late in the window is sampled late at slow_hot. On the layout before the priming pull-down and the sampler's repair, for one 100 ps before WIN closes, Q crossed VDD/2 at 3.22 ns, 0.32 ns after CNT rises, so the count pull-down had 1.6 ns of the 1.9 ns pulse (design review P3); this was not measured again.

## Readout

The pixel has no source follower. SEL closes the select gate (XMSLN and XMSLP, gates SEL and SEL_B) between INT and COL, and INT is read by charge. The column converter (a later release) holds COL at a fixed level with a charge amplifier, so INT hands its charge to the amplifier's feedback capacitor and ends at the column's level, whatever level it started from.

### Readout bench

benches/readout.sp runs the pixel with INT preset by an initial condition and the counter idle. RST_INC, CNT, TX, CAS and RST_INT stay low, and so do the segment lines and SPAD, with Q starting low. SEL then rises and INT is read into the column charge amplifier stand-in, which is a bench element and no part of the pixel.

| Element of the column charge amplifier stand-in | Value |
|---|---|
| Amplifier | ideal VCVS of gain 1e6, referred to V_COL |
| V_COL | VDD - swing/2 (mid-swing, 1.12 V at slow_hot) |
| Feedback capacitor C_F | 100 fF |
| Reset | switch across C_F (100 Ohm), opened 1 ns into the run |
| Column line | 1 pF to VSS |
| SEL | rises at 2 ns with 0.1 ns edges and stays high for 100 ns |

With V_COL at mid-swing no level lies more than half the swing from the column, which halves the largest charge to read and the largest step the select gate has to settle, compared with a column at either end of the swing. C_F of 100 fF keeps the amplifier's output within 0.35 V of V_COL at every corner. COL ends the output's change divided by the gain away from V_COL, and the charge of that error stays on the column line instead of C_F. At a gain of 1e6 it is under 1 % of a fine step's charge.

The read charge Q is C_F times the output's fall from just before SEL rises to the end of SEL, so it is positive for INT above V_COL. The residue is V(INT) - V_COL at the end of SEL. A fine step is the swing over 1000 (1 mV). The readout passes when no level of the straight-line fit of Q against V_INT lies more than 0.5 fine step from the line (the deviation divided by the slope), and when every level ends within 0.1 fine step of V_COL. The settling time in the table is the time from just before SEL rises until INT stays within 0.1 fine step of V_COL.

`python3 -m ravic.sizing.readout --corner slow_hot,tt,fast_cold --levels 11` extracts the pixel with signoff and runs 11 levels evenly spaced from VDD - swing to VDD at each corner, each level in its own folder under build/readout/ and three at a time. It writes doc/readout_sky130.csv and doc/readout_sky130.svg and exits with status 1 if a corner fails either criterion. Each run checks that INT still sits within 0.1 mV of its preset when SEL rises. That check caught a first version of the deck with gmin at 1e-15 S, whose operating point at fast_cold failed over to ngspice's transient operating point and lost INT's initial condition, so the deck keeps the default gmin.

### Readout figures

From `python3 -m ravic.sizing.readout --corner slow_hot,tt,fast_cold --levels 11` on 2026-12-20 at commit c62d523, on build/extracted/gated_counter_pixel.spice (`signoff extract signoff/ravic_sky130.toml gated_counter_pixel`).

| Corner | Slope (fF) | C_INT by hand (fF) | Worst deviation (fine steps) | Worst residue (fine steps) | Slowest settling (ns) | Q at V_COL (fC) |
|---|---|---|---|---|---|---|
| slow_hot | 63.71 | 62.45 | +0.195 at 1.62 V | -0.0006 at 0.62 V | 54.2 at 0.62 V | -0.35 |
| tt | 53.62 | 52.48 | +0.133 at 1.80 V | -0.0004 at 0.80 V | 29.2 at 0.80 V | -0.45 |
| fast_cold | 44.86 | 43.84 | +0.151 at 1.98 V | -0.0003 at 0.98 V | 14.2 at 0.98 V | -0.61 |

Every corner passes both criteria, and the whole swing is read at slow_hot. INT settles slowest at the bottom of the swing at slow_hot, 54 ns after SEL rises against the 100 ns that SEL is held. The read charge bends up in the top 0.1 V of the swing. At slow_hot the charge per volt between neighbouring levels is 63.69 to 63.70 fF from 0.62 V to 1.22 V and 63.83 fF between 1.52 V and 1.62 V, so the worst deviation lies at VDD at every corner. The cause was not traced. The fit's charge at V_COL, where INT has nothing to give, is the charge that the edges of SEL and SEL_B put on the column through the select gate (-0.35 fC at slow_hot, 5.5 fine steps of charge, and 13.5 fine steps at fast_cold). It is the same at every level to within the deviations above, so it is an offset that the column converter must take out.

![Read charge and deviation from the line against V_INT](readout_sky130.svg)

The hand value of C_INT is five 2 um x 2 um MIM units of the [charge_counter] table at ca (w + dw)(l + dw), plus the wiring that the extracted netlist puts on INT (6.70 fF) less its 0.45 fF to COL, which SEL shorts so that it carries no charge to the amplifier. At the kit's nominal MIM (2 fF/um2, dw 0.15 um) that is 46.22 fF + 6.26 fF = 52.48 fF. slow_hot runs the kit's high MIM corner (2.23 fF/um2, dw 0.245 um) and fast_cold its low one (1.78 fF/um2, dw 0.055 um), which give 62.45 fF and 43.84 fF. The fitted slopes lie 2.0 % to 2.3 % above these, since the hand value leaves out the junction and overlap capacitance of the four devices on INT. Against the nominal hand value the slow_hot slope is 21.4 % high, because of its MIM corner.

tests/test_readout.py runs the top and the bottom of the swing at slow_hot on the extracted pixel (3.3 core-seconds) and checks that both are read to within 0.1 fine step and settle inside SEL. The slope through the two agrees with the hand value at slow_hot's MIM within 10 % and with the nominal one within 35 %, and either limit fails for a halved or doubled C_INT. It also agrees with the committed table within 1 %. The rest of the file checks the measurement on committed cases in tests/cases/readout.

The full command took 60 core-seconds for 33 runs, about 1.8 core-seconds a run.

## Spread of the step

M_TX's threshold sets almost the whole spread of the step (doc/counter_sky130.md), and signoff's spread bench measures it at the 100- and 1000-step settings only. We ran the same bench over mismatch samples at all three settings on the extracted pixel with `python3 -m ravic.sizing.spread study --jobs 3 --samples 40`, at tt, on 2026-12-20 at commit cb9c8cb (the command itself uncommitted in the working tree). The netlist is build/extracted/gated_counter_pixel.spice from `signoff extract signoff/ravic_sky130.toml gated_counter_pixel`, identical apart from its title line to the one of signoff's last spread run. V_GAIN is held at the values in benches/spread_params.sp for 100 and 1000 steps. For 10 steps it is set to the short form's calibration on the same netlist, made at the start of the study. The deck is benches/spread.sp with a 10-step frame added in front, whose step is the mean of the four counts after the first one (the 100- and 1000-step frames average counts 11 to 14, as in the bench).

Each sample is one ngspice run with the kit's mismatch switched on (MC_MM_SWITCH = 1) and `.option seed=N`. This header comes from ravic/sizing/runner.py and is the same one signoff writes for its spread samples. Signoff uses seeds 1 to 40, so the study uses seeds 41 to 80, which gives an independent second draw. Every frame prints M_TX's drawn threshold shift, and a sample whose shift differs between its three frames is refused. As a check of the mechanism, we ran the study's deck once at seed 1. It gave 14.7405 mV and 1.79812 mV against 14.7432 mV and 1.79791 mV in signoff's sample 1, so both draw the same devices.

| Setting | V_GAIN (V) | Nominal step (mV) | Mean step (mV) | sigma/mean, seeds 41 to 80 | signoff, seeds 1 to 40 | Limit |
|---|---|---|---|---|---|---|
| 10 steps | 0.030269 | 99.671 | 98.376 | 4.16 % | | none |
| 100 steps | 0.265681 | 10.041 | 9.582 | 18.59 % | 17.38 % (step_spread_stretch) | 5 % (stretch) |
| 1000 steps | 0.362699 | 1.0109 | 0.9640 | 26.11 % | 24.49 % (step_1000_stretch) | 5 % (stretch) |

The signoff figures come from the values.csv of the `signoff run signoff/ravic_sky130.toml` that wrote build/signoff/ravic_sky130 on 2026-12-20 (12:24 UTC), on the same extracted netlist.

The study lies 7.0 % above signoff at 100 steps and 6.6 % above it at 1000 steps. With 40 samples one sigma/mean is known to about 11 % (one sigma, 1/sqrt(2 x 39)), so the ratio of two independent draws scatters by about 16 %. Both figures are well inside the bound that tests/test_spread.py applies, three times that scatter, which lets a ratio of 1.62 pass and fails a factor of 2. At 10 steps the study's 4.16 % can be compared with the root-sum-square of the one-sigma shifts in doc/counter_sky130.md, 3.68 %. That figure was found on the counter's schematic alone, not on the extracted pixel. The ratio, 1.13, is inside the same bound.

The 10-step setting stays under 5 %, while 100 and 1000 steps miss the stretch limit by factors of 3.7 and 5.2. M_TX's draw explains most of the spread. The logarithm of the step follows M_TX's drawn shift with a correlation of -0.976, -0.960 and -0.967 at 10, 100 and 1000 steps. The fitted slopes, -0.34 %, -1.50 % and -2.06 % per mV, give -3.8 %, -16.8 % and -23.1 % for M_TX's one sigma of 11.2 mV. These are close to M_TX's share on the schematic (-3.64 %, -16.12 % and -22.03 %). The mean step lies 1.3 % to 4.6 % under the nominal one, because M_TX's draws over these seeds average +2.7 mV (0.24 sigma). The 1000-step samples run from 0.47 mV to 1.60 mV, which is -52 % to +66 % of their mean. That skew is expected, since in weak inversion the step goes as exp(-V_T / n U_T).

![Step spread over 40 mismatch samples against the stretch limit](spread_sky130.svg)

The plot has sigma/mean at each setting in blue and every sample's step over the mean, less one, in grey. The 5 % line is the limit on sigma/mean. doc/spread_sky130.csv holds the nominal run, every sample's three steps and M_TX's drawn shift, the means and sigma/mean. `python3 -m ravic.sizing.spread plot` redraws the plot from that table.

tests/test_spread.py reads committed sample lists in tests/cases/spread/. A sigma/mean of 4.99 % passes, and 5.01 % fails at either end of the range of settings, where it must also be picked as the widest. A list that is short (39 samples), garbled, has a seed twice or a sample without its step fails, and so does a summary row that does not follow from the samples. The same file checks that sigma_over_mean, applied to signoff's 40 samples (tests/cases/spread/signoff_samples.csv, copied from its run logs), gives signoff's own 0.173772 and 0.244851. It also checks that doc/spread_sky130.csv agrees with those two figures and with the 10-step root-sum-square. None of these tests simulates.

The short form at the start took 756 core-seconds. The 41 runs (the nominal run and 40 samples) took 3211 core-seconds, about 78 a run. The whole study took 31 minutes on the wall with three jobs, with signoff and other workers' runs on the other cores.

## Empty cycles through the swing

A cycle with no photon must leave INT where it is (design review O1). We check this on the extracted pixel with benches/pixel_empty.sp, which runs the whole pixel (window generator, sampler and counter) with SEG_OPEN and SEG_CLOSE toggling in every cycle as in benches/pixel_cycle.sp. In the counted cycles a switch of the bench fires the SPAD model 2.6 ns into the cycle, as the counter bench does, and in the empty cycles the SPAD never fires. `python3 -m ravic.sizing.drift` runs the bench at 11 levels of INT from VDD down to VDD - 1.0 V at slow_hot and fast_cold, two runs at a time, each in its own folder under build/drift/.

Each run starts INT by initial condition about 27 mV above its level and CASN at V_CAS - 0.85 V (the short form's casn_low), counts 30 photons to bring CASN to its counting level, and then runs 20 empty cycles. INT is read 1.9 ns into every cycle, where SEL reads it, and the movement of a cycle is the difference of two reads in fine steps of 1 mV (swing/1000). V_GAIN is the short form's calibration of the 1000-step setting (benches/counter.sp) on the extracted pixel at the same corner, run in build/drift/short_<corner>.

| Corner | V_GAIN, 1000-step setting |
|---|---|
| slow_hot | 0.391337 V |
| fast_cold | 0.348071 V |

We did not prime through SEL as benches/counter_empty.sp does on the counter alone. On the extracted pixel CASN is kicked about 45 mV down when SEL falls, and at tt the first count after that was 2.8 steps and the sixth still 1.25 steps. The bench keeps gmin at its default of 1e-12 S. With gmin cut to 1e-15 S, as counter_empty.sp has it, the operating point fails at fast_cold and the transient operating point that ngspice falls back on ignores the initial conditions. The default gmin draws a few pA from INT, under 0.001 step a cycle.

### Results

From `python3 -m ravic.sizing.drift --corner slow_hot fast_cold --levels 11 --jobs 2` on build/extracted/gated_counter_pixel.spice, run on 2026-12-20 at commit 8be2dfe with the study's own files not yet committed. doc/drift_sky130.csv holds every cycle of every run.

| Corner | INT at the first empty cycle | First empty cycle | Largest of cycles 2 to 20 | Mean over 20 cycles | Q in empty cycles, peak |
|---|---|---|---|---|---|
| slow_hot | 1.587 V to 0.615 V | +0.0745 to +0.0760 step | -0.0015 to +0.0002 step | +0.0024 to +0.0038 step | 0.127 V |
| fast_cold | 1.964 V to 0.992 V | -0.0015 to -0.0007 step | -0.0009 to 0.0000 step | -0.0009 to 0.0000 step | 0.0075 V |

Every cycle at every level moves INT by less than 0.1 step, so O1's criterion is met at both corners. The margin is small at slow_hot, where the first empty cycle after a count lifts INT by about 0.076 step at every level, three quarters of the limit. The later cycles move INT by under 0.0015 step, most of it downward at the top of the swing. In a run of the same bench from mid-swing at slow_hot with three empty cycles (build/drift/first_cycle_slow_hot), INT at the start of the first empty cycle lay 7.7 mV below its value at the read and was still recovering from the end of the counted cycle's transfer, against 0.06 mV in the second empty cycle. Read at 9.5 ns instead of 1.9 ns, the same first cycle moves +0.044 step. The cause of the recovery was not traced further.

![Movement of INT in empty cycles](drift_sky130.svg)

The left panel has every empty cycle against the limits of 0.1 step, with the first cycle after the counts as a ring. The right panel enlarges cycles 2 to 20. The line is the mean of cycles 2 to 20.

### Scale and sign

The last of the 30 counted cycles of each run is compared with the short form's step at the same INT, taken between the short form's two nearest levels. They agree within -0.6 % to +0.8 % in all 22 runs (slow_hot -0.9699 to -0.9836 step against 0.9620 to 0.9832, fast_cold -1.0080 to -1.0138 step against 1.0139 to 1.0185), and Q was set in every counted cycle and stayed low in every empty one. The study fails a run whose last count is more than 10 % from the short form. tests/test_drift.py runs the bench once at tt from mid-swing with 12 counts and the V_GAIN of benches/spread_params.sp, which the short form calibrated to 1 mV at mid-swing. The last count there is -0.952 step and the empty cycle after it +0.005 step.

## Planted fault

tests/faults/close_shorted_to_open.patch rewires the window generator's CLOSE path input (the gates of XMCAN and XMCAP) from SEG_CLOSE to SEG_OPEN, in the schematic and in the layout generator alike, so that LVS still matches. SEG_CLOSE keeps its strip and via stack as a load. Both paths then follow the same edge and WIN never opens, so the [[fault]] entry of signoff/ravic_sky130.toml must fail photon_open_inside with a figure near 0. Because the photons are timed from the ports and the characterised delays, the run still has a photon time and gives a number rather than a voided run. In `.ci/run` at commit 80d476d the faulted, extracted pixel gave open_inside between 1.0e-6 and 2.1e-6 at the 10-step setting and between -3.2e-5 and -2.2e-5 at the 1000-step setting over the three corners, so the fault is caught. tests/test_photon_bench.py runs the bench on the schematic with WIN tied low and sees figures within 0.1 of 0 as well.

## Cost

Core-seconds of one run on one core, user plus system time, with other jobs on the other cores.

| Bench | Runs per `signoff run` | Core-seconds per run | Command |
|---|---|---|---|
| photon, extracted pixel | 3 corners, 20 samples at tt, 20 each at slow_hot, fast_cold and ss with -40 C, and 3 in the close_shorted_to_open fault | 24 with four photons a setting, before the mid-window photon added a cycle (not measured since) | `signoff sim signoff/ravic_sky130.toml photon --corner tt --samples 0 -j 1` |
| counter, extracted pixel | 3 corners, and 3 in the c_int_halved fault | 1025 at tt, with seven other ngspice runs on the machine (752 before the dark-primed frame's 96 cycles were added, with fewer) | `python3 -m ravic.sizing.spread params --netlist build/extracted/gated_counter_pixel.spice` (the short form at tt) |
| spread, extracted pixel | 40 samples at tt | 56 | `signoff sim signoff/ravic_sky130.toml spread --samples 2 -j 1` (111 core-seconds for two) |
| photon sweep study | not in signoff | about 120 a corner or sample | `python3 -m ravic.sizing.photon sweep` |
| spread study, extracted pixel | not in signoff | about 78 a sample, and 756 for the short form's calibration | `python3 -m ravic.sizing.spread study --jobs 3 --samples 40` (3211 core-seconds for 41 runs) |
| drift study, pixel_empty.sp, 30 counted and 20 empty cycles | not in signoff | 32 to 44 at slow_hot, 42 to 51 at fast_cold, and 656 and 799 for the short form's calibration | `python3 -m ravic.sizing.drift --corner slow_hot fast_cold --levels 11 --jobs 2` |
| readout, extracted pixel | not in signoff | 1.8 a level | `python3 -m ravic.sizing.readout --corner slow_hot,tt,fast_cold --levels 11` (60 core-seconds for 33 runs) |

The counter bench now costs about four times what it did on the counter alone (design review P6), because every cycle switches the gate logic's 35 transistors as well. `.ci/run` on a clean clone at commit 80d476d took 10574 core-seconds, 45 minutes on the wall, against 4276 core-seconds before the pixel.
