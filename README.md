# cobsizer

cobsizer designs the charge-sensitive amplifier (CSA) of a photon-counting pixel on SKY130 with
the 1.8 V devices, from 1.62 to 1.98 V and -40 to 125 °C. The CSA is a single-ended folded cascode
with an NMOS input device, a 10 fF cap_mim_m3_1 feedback capacitor Cf and Krummenacher feedback,
whose tail current Ikrum will come from a sub-1 V bandgap beside the matrix. The block is sized by
the Python package `cobsizer` from gm/ID tables over every corner at once, rendered into the xschem
schematic and the testbenches, laid out from a Magic Tcl script and signed off after extraction.
The topology is v1 of the hand sizing note (designs/csa/hand_sizing.md), which repaired v0 for
supply rejection: the slow loop's capacitor Cg13 is an accumulation-mode pfet on vdd, the cascode
M3 sits in a well on its own source, the pbias filter is a poly resistor over a well on vdd, and
the nbias filter is gone.

## Flow

Each step is a make target, and `make` runs them in this order. The times are those of one run on
2 cores (`taskset -c 0,1`).

| step | command | what it writes | time |
|---|---|---|---|
| tables | `make tables` | gm/ID tables of nfet_01v8 and pfet_01v8 at five process corners and three temperatures, build/tables | 200 s |
| sizing | `make size` | every device's size and every row's prediction at the 13 corners, designs/csa/sizing.json | 56 s |
| rendering | `make render` | the schematic designs/csa/csa.sch and the testbenches benches/csa/*.sp | under 1 s |
| netlist | `make netlist` | designs/csa/csa.spice from the schematic, with xschem | under 1 s |
| layout | `make layout` | build/gds/csa.gds from designs/csa/layout/csa.tcl, with Magic | 2 s |
| layout check | `make check-layout` | M1's guard ring, the pair's common centroid and the input's shield, checked on the GDS | 2 s |
| views | `make views` | the LEF lef/csa.lef and the compiled Verilog-A model build/va/csa.osdi | 1 s |
| sign-off | `make signoff` | DRC, LVS, extraction, every testbench at the 13 corners and the planted faults, build/signoff/csa | 563 s |
| characterisation | `make characterise` | the baseline, linear range, pile-up and plots of the extracted cell, build/datasheet and designs/csa/plots | 223 s |
| datasheet | `make datasheet` | designs/csa/datasheet.md from the sign-off and the characterisation | 2 s |

`make opcheck` holds every transistor's ID and gm at each corner against the sizing, `make model`
characterises the extracted cell for the Verilog-A model, and `make corners` runs the step, noise,
loop and supply testbenches at all 135 crossings of the ranges, outside CI. `make devices` runs
`cobsizer characterise bandgap`, which gives VBE of both pnp_05v5 sizes and the value of
res_xhigh_po at the 13 corners for the bandgap, the second block, whose sizing is not built yet.

## Blocks

Each block is described once in cobsizer/blocks.py: its cell, its ports, its testbenches, its
template folder and its sizing module. The CSA is the one block that is sized, laid out and signed
off. The bandgap is described, its devices are characterised (`make devices`) and its design
equations are in cobsizer/bandgap.py, with the worked example in designs/bandgap/hand_sizing.md.

When the tool was made general for the second block, the CSA's results did not move. With every
change but the tables' move to the shared ngspice runner, `make size`, `make render` and `make
netlist` (xschem run again) gave designs/csa/sizing.json, designs/csa/csa.sch, benches/csa/*.sp
and designs/csa/csa.spice byte for byte as committed (`git diff --exit-code`, and the sha256 of
each against `git show HEAD`). The tables then moved to the runner, which changes the generator's
hash in their headers, so `make tables` built them again: every array of the five corners came
out bit for bit the same (`np.array_equal` against the old files), and sizing.json changed in its
five table digests only.

## Prerequisites

The machine must hold these before the first command: GNU make, python3 (3.11 or newer) with its
venv module, ngspice, xschem, Magic, Netgen, KLayout, OpenVAF, the SKY130 PDK with its sky130A kit
under `$PDK_ROOT`, and `signoff`, the sign-off command. `make` checks them before any work and
stops with one line that names the first one missing. It then builds the project's own Python
environment in build/venv (numpy, scipy, jinja2, pandas, matplotlib, klayout and pytest from PyPI,
and this package), so nothing has to be installed by hand.

## Commands

| command | what it does |
|---|---|
| `make` | the main job, every step of the flow above |
| `make test` | the transistor tables, pytest, the operating-point check, the layout check, then `signoff run signoff/csa.toml`, then the open items of signoff/pending |

`.ci/run` adds only Debian's packages that make needs and xschem's folder in HOME, makes the
netlist and the layout from source and calls `make test`. On 2 cores, in a fresh clone of commit
1eff8a1 with an empty HOME, it took 1272 s: 47 s for the Python environment and 1222 s for `make
test`, of which 501 s were pytest (322 passed and 3 listed misses) and the rest the sign-off with
186 ngspice runs.

## Tools

`signoff` runs DRC, LVS, extraction and every testbench over the corners of
signoff/csa.limits.toml and plants the faults of signoff/csa.toml. Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is printed at the end of `make test`.

## Ports

| port | direction | description |
|---|---|---|
| in | input | detector node, 150 fF to ground in the testbenches |
| out | output | CSA output, loaded with 10 to 50 fF, `cload` in the testbenches (50 fF by default) |
| vdd | supply | 1.62 to 1.98 V, shared by the matrix |
| vss | supply | ground and substrate |
| ikrum | current input | Krummenacher tail current, 10 nA, from an ideal source in the testbenches, signed off from 7 to 14 nA |
| ibias | current input | core bias current, 0.5 uA, from an ideal source in the testbenches |

## Results

The last sign-off ended with SIGNOFF PASS. Its figures, every row of the specification with its
worst corner, the prediction beside it, and the figures a user of the block asks for are in the
datasheet, designs/csa/datasheet.md. How each result was reached, with the run behind each
figure, is in the design notes, designs/csa/design_notes.md, and the hand numbers are in the hand
sizing note, designs/csa/hand_sizing.md. The design review is in doc/design_review.rst.
