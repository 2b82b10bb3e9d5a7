# RAVIC

RAVIC is the pixel electronics of a time-gated SPAD imager row: a gated analog counter pixel, the segment and row drivers that carry the gate edges along a 15 mm row, and a trim SRAM. One Python generator, the package `ravic`, draws every cell from a kit description and a sizing file, on SKY130 and later on SG13G2. The design is described in doc/ and in the project's architecture notes, and doc/design_review.rst keeps the review table.

The blocks built so far are on SKY130: the charge-transfer counter (`charge_counter`, doc/counter_sky130.md) and the gated counter pixel around it (`gated_counter_pixel`, doc/pixel_sky130.md), which adds the window generator and the photon sampler. Both are signed off as cells; the benches run the whole pixel.

## Two commands

    make        # installs what is missing, builds every layout and netlist into build/, runs signoff on every configuration
    make test   # runs the tests (pytest, one worker per core with pytest-xdist)

`make build` builds without signoff, and `make schematics` writes only the schematic netlists. `make check-guard` runs the project's own guard ring check on every built layout of every kit: each analog transistor of a cell (one with a terminal on a net its cell module lists in ANALOG_NETS) must lie in a closed p+ ring on VSS (NMOS) or a closed n+ ring on VDD in its own n-well (PMOS), with the ring within the kit's GUARD_REACH of its diffusion on two opposite sides. `make` runs it before signoff.

## Tools the project needs

- `signoff`, the sign-off command installed on the machine. It runs the kit's DRC and LVS, extracts parasitics and runs the benches in benches/ on the extracted netlists at the corners of the locked limits in signoff/*.limits.toml. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and `SIGNOFF FAIL` means that something failed that is not listed.
- ngspice, Magic, netgen and KLayout, with the SKY130 process kit under $PDK_ROOT (/opt/pdk).
- Python 3.11 with klayout, gdstk, numpy, scipy, optuna, pytest and pytest-xdist (pyproject.toml). Every package named there is served by PyPI, so none is replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| ravic/kits | one module per kit: layers, drawing rules, device names, supply and swing |
| ravic/layout | primitives: transistor with fingers, via stack, guard ring, routed strap, MIM unit and array, inverter with a PMOS-to-NMOS strength knob, matched pair |
| ravic/cells | the cells, drawn from the primitives and the sizing file |
| ravic/sizing | the batch ngspice runner and the sizing studies |
| ravic/checks | the project's own layout checks (the guard ring rule) |
| circuits | hand-written SPICE subcircuits, sizes filled in from sizing/ |
| sizing | sizing files, one per kit |
| benches | ngspice decks and their post-processing scripts |
| signoff | configurations, locked limits and the pending list |
| doc | datasheets, studies and the design review table |
| tests | pytest, with tests/cases, tests/fixtures and tests/faults |

## Studies

| Command | What it writes or prints |
|---|---|
| `python3 -m ravic.sizing.photon params` | benches/photon_params.sp, the window generator's delays at each corner, from the extracted pixel |
| `python3 -m ravic.sizing.photon window [--corner C] [--seed N]` | the sampler's pass-fail edges against WIN's, by bisection |
| `python3 -m ravic.sizing.photon sweep` | doc/pixel_sweep_sky130.csv and .svg, the counted fraction across each WIN edge at every corner and over 20 samples |
| `python3 -m ravic.sizing.spread params --netlist build/extracted/gated_counter_pixel.spice` | benches/spread_params.sp, the spread bench's V_GAIN |
| `python3 -m ravic.sizing.spread shares` | each counter device's share of the step's spread |
| `python3 -m ravic.sizing.spread study [--jobs N] [--samples 40]` | doc/spread_sky130.csv and .svg, the step's spread at the 10-, 100- and 1000-step settings over mismatch samples on the extracted pixel; `... spread plot` redraws the plot |
| `python3 -m ravic.sizing.counter --extracted --dry-run` | the counter's bias grid |
| `python3 -m ravic.sizing.drift [--corner C ...] [--levels N] [--jobs N]` | doc/drift_sky130.csv and .svg, INT's movement in twenty empty cycles after counting, at levels through the swing on the extracted pixel |
| `python3 -m ravic.sizing.readout [--corner C,...] [--levels N]` | doc/readout_sky130.csv and .svg, INT read by charge through SEL over the full swing |

The generated parameter files must be made again whenever the pixel's layout or bias changes; tests/test_photon.py and tests/test_spread.py fail until they are.

The locked files in signoff/ are copies of the project's limits and are never edited. signoff/pending lists every row of the specification that is not met or not built yet, with its reason, and CI prints it.
