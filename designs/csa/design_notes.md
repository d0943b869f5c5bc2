# CSA, design notes

The charge-sensitive amplifier is a single-ended folded cascode with an NMOS input device, a 10 fF
cap_mim_m3_1 feedback capacitor Cf and Krummenacher feedback, sized by `cobsizer size csa`, laid
out from designs/csa/layout/csa.tcl and signed off after extraction. These notes keep the results
of the runs behind each change, how the sizing tool and its tables work, the layout and the design
equations. The datasheet (designs/csa/datasheet.md) holds the figures of the current sign-off, and
the hand sizing note (designs/csa/hand_sizing.md) the hand numbers of v0 and v1 and the tt hand
check of the loop. Each figure here names the run that made it.

## Results

The figures below come from `signoff run signoff/csa.toml` on commit f7f7ff7 (the CSA re-sized on
the loop model, with M1 in three fingers), on the netlist extracted by Magic with wiring
capacitance, at the 13 corners of the specification. The run ended with SIGNOFF PASS. Magic's
full DRC and the KLayout deck found no violation, LVS matched 23 devices and 6 ports, and the cell
measures 56.6 by 49.0 um (2770 um² in the LVS figure) with 261 fF of wiring.

| row | limit | worst | corner | tt_1v80_27 | best |
|---|---|---|---|---|---|
| open_loop_gain | ≥ 40 dB | 67.6 dB | ff_rchigh_1v62_125 | 70.3 dB | 70.7 dB |
| peak_output | 80 to 105 % | 88.3 % | ss_rclow_1v62_125 | 91.2 % | 93.5 % |
| rise_time | ≤ 25 ns | 18.9 ns | ss_rclow_1v62_125 | 13.1 ns | 9.9 ns |
| return_time | ≤ 1000 ns | 586 ns | ff_rchigh_1v62_125 | 384 ns | 270 ns |
| enc | ≤ 200 e- | 149 e- | ss_rclow_1v62_125 | 130 e- | 118 e- |
| power | ≤ 30 uW | 27.9 uW | ff_rchigh_1v98_125 | 25.0 uW | 22.0 uW |
| peak_output_mismatch | 80 to 105 %, 10 samples | 91.0 % | tt_1v80_27 | | 91.7 % |
| return_time_mismatch | ≤ 1000 ns, 10 samples | 403 ns | tt_1v80_27 | | 374 ns |
| supply_rejection | ≤ -20 dB, 10 and 50 fF | -21.4 dB | ss_rclow_1v62_125, 10 fF | -24.8 dB (10 fF), -25.4 dB (50 fF) | -26.0 dB |
| peak_output_light_load | 80 to 105 % at 10 fF | 98.7 % | ss_rchigh_1v62_m40 | 95.8 % | 92.7 % |
| return_time_ikrum_window | ≤ 1000 ns at 7 and 14 nA | 831 ns | ff_rchigh_1v62_125, 7 nA | 547 ns (7 nA), 276 ns (14 nA) | 196 ns |
| peak_output_ikrum_window | 80 to 105 % at 7 and 14 nA | 86.7 % | ss_rclow_1v62_125, 14 nA | 92.2 % (7 nA), 90.0 % (14 nA) | 94.2 % |
| enc_ikrum_window | ≤ 200 e- at 14 nA | 161 e- | ss_rclow_1v62_125 | 140 e- | 127 e- |

The three window rows hold the CSA at both ends of the Ikrum that the bandgap will feed, 7 and
14 nA. The bandgap's Ikrum is a voltage over res_xhigh_po, which moves by ±15 % over the combined
library's resistor corners, and the library states a temperature law that ngspice drops, so the
window is wider than the 8.5 to 11.5 nA that the project held before.

Against the hand-sized v1 (commit e786c82: -21.0 dB supply rejection, 19.9 ns rise, 25.9 uW), the
tool gave M2 twelve fingers instead of eleven, which on commit 5a139fa gained 1.0 dB of supply
rejection and 1.3 ns of rise for 2.0 uW of the power row's margin. Splitting the pair and packing
the cell then gave the rise time and the supply rejection back (see Layout below). On the loop model the
tool then took M1 from four fingers to three (12.75 um). Against commit c2a6539 the rise time
fell from 19.9 to 18.9 ns, the supply rejection rose from -21.2 to -21.4 dB, the worst peak from
87.8 to 88.3 % and the ENC from 148.3 to 149.3 e-. The supply rejection of v0 was +3.3 dB at
ss_rclow_1v62_125 with 50 fF (`signoff sim signoff/csa.toml supply` on the extracted cell of
commit 86fee8c), and its light-load peak 99.2 %. What carried the ripple, and what each fix
gives, is in the hand sizing note.

The stretch rows gate nothing. The spread of the return time over 30 samples is 0.031 (limit
0.05) and is met. The gain from vdd to `out` up to 100 MHz reaches -10.8 dB at sf_1v62_m40 with
10 fF, because the loop peaks near 30 MHz at the light load. The peak against a fixed 25 mV runs
from 76 to 109 %, because the MIM capacitor itself moves by +21 and -18 % over the cap corners.
The baseline moves by 35 to 52 mV for 5 nA of leakage (limit 10 mV), because Rf of a 10 nA
Krummenacher pair is near 15 MOhm.

The planted faults are caught. Cf doubled gives a peak of 46 to 50 %, the Ikrum mirror cut
tenfold gives return times from 2108 ns to the 3000 ns run length, and the deleted guard ring
fails the layout check (see Layout below).

`make corners` ran the step, noise, loop and supply testbenches on the extracted cell of commit
f7f7ff7 at all 135 crossings of process, passive corner, supply and temperature (20 minutes on
6 cores while CI ran on the other two). Every binding row held. The worst figures there were
87.5 % peak (sf_rclow_1v62_125), 19.0 ns rise (fs_rclow_1v62_125), 589 ns return
(sf_rchigh_1v62_125), 150 e- ENC (fs_rclow_1v62_125), 67.6 dB gain, 27.9 uW, -21.2 dB supply
rejection (sf_rclow_1v62_125, 10 fF), and at the bandgap's window 835 ns return at 7 nA
(sf_rchigh_1v62_125), 85.9 % peak and 162 e- at 14 nA (sf_rclow_1v62_125). The 13 corners are
within 0.8 points, 0.2 ns, 3 ns, 0.6 e- and 0.2 dB of the worst crossing. Of the stretch rows,
the gain from vdd up to 100 MHz reaches -10.4 dB (sf_rclow_1v62_m40, 10 fF) and the peak against
25 mV runs from 76.1 to 109.6 %.

We checked the wiring resistance once with `parasitics = "rc"` on the v0 layout of commit bc8c683.
The worst rise time grew from 19.7 to 20.3 ns and the peak moved from 89.7 to 89.6 %. The sign-off
keeps capacitance only, because each testbench then stays within its CPU budget.

On 2 cores (`taskset -c 0,1`), `.ci/run` in a fresh clone of commit 0eb95e5 with an empty HOME
took 1521 s, of which 61 s went to the Python environment and 1455 s to `make test` (709 s of
pytest, 262 passed and 3 listed misses, then the sign-off), and ran 186 ngspice runs in the
sign-off. `make corners` ran on the other six cores at the same time, and the tables alone took
260 s of it.

## Sizing

`cobsizer size csa` reads the locked limits, the project's rows of signoff/csa.toml, the tables
and designs/csa/choices.toml, and writes designs/csa/sizing.json: every device's W, L and nf, its
predicted ID, gm, gds, VDS and region at each corner, the bias currents, the detector, charge and
loads that the testbenches take, every row's prediction at each of the 13 corners, the Ikrum
window and the hashes of its inputs.

- The bias devices follow from the choices: mirrors are built of unit fingers (M2 of M7, M4 and M6
  of M5), M7's finger is sized for M2's gm/ID of 7.5 at the sizing point, and each corner's
  currents come from the tables through the mirrors at their own VDS.
- The devices the tables do not hold, the hvt cascode M3 and Cg13 in accumulation, are read from
  one ngspice operating point per corner. Cg13 gets as many 5/5 um fingers as keep it above
  1 pF at every corner (1.12 to 1.24 pF with six).
- Every row comes from one loop model (see Design equations): the peak, the rise and the return
  from one pulse of three poles with the pair's weak-inversion law, and the ENC from the same
  pulse's transfer with every drain-current noise read from the noise tables over frequency.
- The search tries each input length (0.35 and 0.5 um), each M2 finger count (9 to 13) and every
  count of M1's 4.25 um fingers that keeps M1's gm/ID at the sizing point between 16 and 22, and
  keeps the design with the largest least margin over all rows and corners. Every other corner is
  predicted from the fixed device's ID/W (DR2). The rows move in steps with M1's fingers, so the
  counts are enumerated. A scalar search on gm/ID, which the tool used before, stalled on those
  steps and left a design of smaller margin.
- Each row keeps a share of its limit in hand (choices.toml, margins): the prediction's miss on
  the optimistic side at the row's worst corner of the sign-off, rounded up, with the figure each
  covers written beside it.
- It checks that the bandgap's window, 7 to 14 nA from the rows return_time_ikrum_window and
  peak_output_ikrum_window, lies inside the Ikrum window that the equations give (5.87 to
  35.3 nA), and that the longest return is over 100 ns, so that the tenfold cut is caught.
- When the best design misses a row after its margin, the command stops with the row, the corner
  and the margin on one line, exits non-zero and writes nothing over the committed sizing.

`time taskset -c 0,1 make size` took 56 s, of which 18 s are the five operating-point runs of M3
and M13 and the rest the 83 designs of the search. It chose L 0.35 um and three fingers for M1
(gm/ID 20.6 at the sizing point), and twelve fingers of 1.35/3 um for M2. The least margin, 3.1 %,
is the supply rejection at ss_rclow_1v62_m40.

The prediction against the sign-off of the same design (commit f7f7ff7), at each row's worst
corner of the sign-off:

| row | sign-off, worst | corner | prediction there | deviation |
|---|---|---|---|---|
| open_loop_gain | 67.62 dB | ff_rchigh_1v62_125 | 68.00 dB | +0.38 dB |
| peak_output | 88.31 % | ss_rclow_1v62_125 | 91.25 % | +3.3 % |
| rise_time | 18.87 ns | ss_rclow_1v62_125 | 18.99 ns | +0.6 % |
| return_time | 586.2 ns | ff_rchigh_1v62_125 | 582.3 ns | -0.7 % |
| enc | 149.3 e- | ss_rclow_1v62_125 | 153.9 e- | +3.1 % |
| power | 27.87 uW | ff_rchigh_1v98_125 | 27.80 uW | -0.3 % |
| peak_output_mismatch | 90.95 %, sample 8 | tt_1v80_27 | 93.25 %, no mismatch | +2.5 % |
| return_time_mismatch | 403.0 ns, sample 1 | tt_1v80_27 | 363.7 ns, no mismatch | -9.8 % |
| supply_rejection | -21.37 dB | ss_rclow_1v62_125, 10 fF | -26.75 dB | 5.4 dB low, a listed miss |
| peak_output_light_load | 98.73 % | ss_rchigh_1v62_m40 | 95.66 % | -3.1 % |
| return_time_ikrum_window | 831.0 ns | ff_rchigh_1v62_125, 7 nA | 835.8 ns | +0.6 % |
| peak_output_ikrum_window | 86.75 % | ss_rclow_1v62_125, 14 nA | 89.7 % | +3.4 % |
| enc_ikrum_window | 161.5 e- | ss_rclow_1v62_125, 14 nA | 168.5 e- | +4.3 % |

Every row but the supply rejection is within the 10 % (1 dB for the gain) that we aim for. Before
the loop model, the same comparison (commit 5a139fa) put the rise time 23 % short, the return
time 26 % long and the ENC 8 % short.

- The supply rejection counts only gds2 and the capacitance from vdd and pbias to the fold node
  at 10 MHz, against the loop's admittance at the output. It leaves out the paths through the
  input node and the loop's peaking at 10 fF, which the extracted cell has. The margin of 0.27
  covers the 5.4 dB.
- The return time over the mismatch samples is compared with a prediction that has no mismatch.
  The nominal run at tt, 384.5 ns, is 5.4 % above the prediction, and the longest sample adds
  another 4.8 %.
- The peak is predicted 3.3 % high at ss_rclow_1v62_125, where the rise is predicted within
  0.6 %, and 3.4 % high at 14 nA there. We have not separated the cause. The light-load peak is
  predicted 3.1 % low, because the loop model holds no fold pole, and at 10 fF the extracted
  loop peaks (the wideband supply row sees it near 30 MHz).

`cobsizer opcheck` simulates the schematic at the 13 corners and holds each transistor's ID and gm
against the sizing within 10 %. Of 442 figures (17 transistors, the pair in halves, at 13
corners; `make opcheck` on commit 8d33704), four miss: gm of M4, M5 and M6 (1 um fingers at L
8 um) by 10 to 12 % at -40 °C, because the tables hold a 5 um device. They are listed in
signoff/pending. The check also runs on an extracted netlist, matching devices by type and
terminal nets and summing their fingers (DR7). The halves of the pair (M10a and M10b, M11a and
M11b) share model and nets there, so their fingers cannot be told apart, and the check joins them
first into M10 and M11, adding their widths and predictions. On the extracted cell of commit
f5be201 (`cobsizer opcheck --netlist` on the sign-off's netlist), 6 of 390 figures of 15
transistors miss, the same gm of M4, M5 and M6 at -40 °C, all listed.

## Transistor tables

`make tables` runs `cobsizer tables`, which builds one table file per process corner (tt, ss, ff,
sf, fs) of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 at -40, 27 and 125 °C, from one
ngspice process per corner that loads the kit once and loops over L, VSB and temperature. The
files go to build/tables and are never committed.

| axis | points |
|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2, 3, 4, 6 and 8 um, the lower edge of every bin |
| VGS | 0 to 1.98 V in 10 mV steps |
| VDS | 0 to 0.3 V in 25 mV steps, 0.35 to 1.95 V in 50 mV steps, and 1.98 V |
| VSB | 0, 0.2, 0.4 and 0.6 V |
| width | 5 um, one finger; currents, conductances and capacitances are stored per um |
| noise | drain-current density from 1 kHz to 1 GHz at VDS 0.9 V and VSB 0, VGS 0.2 to 1.8 V in 50 mV steps |

Each point holds ID, gm, gds, gmb, vth, vdsat, cgg, cgs, cgd and cdd, the capacitances as the
terminals see them with the overlaps. Each file carries a header with the model files' hashes, the
grid, the ngspice version and the generator's hash; a table whose header does not match is built
again by `make tables` and refused by the lookup. Each sweep records the temperature that ngspice
ran at and the build stops if it differs from the grid (DR4). The five files take 475 MB.

The generator's hash is that of cobsizer/tables.py, and sizing.json keeps its first 16 digits for
each corner. Any edit of that file therefore builds the tables again and moves those digits in
sizing.json, even where the tables come out the same. When the table runs moved to the shared
ngspice runner, every array of the five corners came out bit for bit as before, and sizing.json
changed in those five digests only.

Every ngspice run of the tool, the tables, the operating points of the sizing, `cobsizer opcheck`,
`cobsizer model` and `cobsizer characterise bandgap`, goes through `kit.run_ngspice`. It writes the kit's initialisation
(`set ngbehavior=hsa`, `set num_threads=1`) into the run folder, runs `ngspice -b` there with no
input and HOME pointed at the folder, keeps ngspice.out and ngspice.err beside the deck, and stops
with one line in the caller's error when ngspice exits non-zero or did not take the initialisation.

`cobsizer.lookup.Tables.point` reads a device at a corner, temperature, grid length, VDS and VSB,
keyed on gm/ID, ID/W or VGS, and returns the point per um of W with gm/ID, gds/ID and fT. A query
off the grid raises with one line and never extrapolates (DR2).

`time taskset -c 0,1 make tables` from an empty build/tables took 191 s (of the 5 minutes the
budget gives), with 360 s of CPU. `python -m cobsizer.benchmark_tables --corner tt --temp 27`
built the same corner and temperature once with the loops inside one ngspice run (26.5 s) and once
with one ngspice start per L and VSB, as the gm/ID starter kit's sweep does (289.5 s): a ratio of
10.9, with identical currents.

The tables hold one width. A 1 um nfet carries 6 % less current per um than the 5 um table at
VGS 0.4 V, so devices as narrow as M10 are predicted a few percent off.

## Layout

The CSA is laid out by designs/csa/layout/csa.tcl, which holds the CSA's placement data and
floorplan, over the shared library designs/layout/library.tcl (namespace `layout`, its
dimensions in one ruleset dict). Building a block is a call of `layout::build`, and the
Makefile's netlist, layout and LEF rules are pattern rules over `BLOCKS`. Devices come from
Magic's sky130 generators with sizes read from the netlist.

- The input device M1 is drawn without the generator's own tap ring. Its sources are strapped to
  vss in metal1, and it stands alone in the project's closed p+ substrate ring, drawn by one call
  of `layout::guard_ring` and tied to vss. The gate, the drains and the source strap cross the
  ring in metal, and the ring is never broken.
- The Krummenacher pair is split into halves, M10a, M11a, M11b and M10b, drawn A B B A in one row
  at one 1.85 um pitch with the dummies MD1 and MD2 at its ends, every finger in one orientation,
  inside its own p+ ring. The four sources share one metal2 ks strap, both M11 gates rise once to
  the output bus, and each M10 half takes its gate to vref in metal4. Each half keeps the 1 um
  finger of the unsplit pair, so each device is now 2 um wide: a 0.5 um finger carries its
  current at 7 to 10 % less gm, which lengthens the return time by as much.
- The input net runs between vss metal1 lines 0.48 um away on both sides, under a narrow vss
  metal2 cover that breaks only for Cf's via stack, the ks and kg crossings and M12's drain, and
  the metal4 riser to Cf has a vss metal4 strip on each side.
- A row device's gate via sits at the right end of its gate bar and steps left along it, a track
  at a time, while its stub would meet another net's stub in the same channel. With M1 in three
  fingers the core moved 0.64 um to the left, and M13's gate stub would have met M16's body tap in
  the channel below the core. The via now stands one track in, and the outline is unchanged.
- R17 is folded into five 10 um segments in series, M18 stands at the left of the rows above the
  core, and M14 shares M13's row.

LVS reports 23 devices and 6 ports matched. Before netgen compares, the halves of each device are
merged into one device of W 2 um on both sides and the shorted dummies (every terminal on vss)
are dropped, so netgen itself compares 19 devices.

`make check-layout` runs `cobsizer layoutcheck` (KLayout Python) on build/gds/csa.gds. It finds
the devices from the layout by their nets and prints one line per check:

| check | what must hold | this layout |
|---|---|---|
| guard ring | a closed p+ tap ring on the net labelled vss holds M1's diffusion and no other device's | ok |
| common centroid | the gate-area centroids of M10 and M11 coincide within 0.05 um, the halves are equal in W and L, and a dummy of the same W and L stands at each end of the row | both at (38.065, 0.600) um |
| shield | every stretch of `in` metal, but the last 1 um at a device contact and Cf's plate, has vss metal beside it on both sides within 0.5 um or vss below or above it, over at least 90 % of its length | 97.03 % on the worst stretch |

The shield check asks for vss metal within 0.5 um on each side, not for vss as the nearest metal:
a wire of another net drawn between the input and its vss rail passes it. That case
(shield_net_between in tests/cases/layoutcheck_cases.py) is a listed miss of the tests.

The fault guard_ring_deleted deletes the ring's call, and the check fails on it with
`guard ring: FAIL`, while DRC and LVS still pass on that copy.

### Pins

The LEF's pins lie on the cell's edge. The supplies run as full-height metal4 straps that reach
the bottom and the top, so a column of tiles joins them by abutment; the signal and bias ports
face the right-hand neighbour, which the tile plan will give to the discriminator.

| pin | layer | side |
|---|---|---|
| in | metal1 | right |
| out | metal2 | right |
| ibias | metal3 | right |
| ikrum | metal3 | right |
| vdd | metal4 | bottom and top |
| vss | metal4 | bottom and top |

### Floorplan

The cell went from 59.05 by 71.77 um (4238 um²) to 56.60 by 48.95 um (2770 um²). Measured as 1 um
tiles with nothing drawn, 25 % of it is empty (47 % before). The device groups, boxes with
their rings and wells:

| group | area | share of the cell |
|---|---|---|
| input device M1 and its ring | 26.4 um² (30.7 um² with four fingers) | 1.0 % |
| fold source M2 | 136.6 um² | 4.9 % |
| cascode M3 and sink M4 | 89.8 um² | 3.2 % |
| Cf | 9.8 um² | 0.4 % |
| pair, dummies and tail | 118.0 um² | 4.3 % |
| slow loop M12 to M14 | 255.5 um² | 9.2 % |
| bias devices M5 to M9 | 126.7 um² | 4.6 % |
| pbias filter R17 and M18 | 380.1 um² | 13.7 % |

The rest is wiring, channels and the spacing that the wells and rings need.

### What the pair, the shield and the packing cost

Against the design before them (commit 96a7ce6), each from a whole `signoff run`:

| row | before | after |
|---|---|---|
| open_loop_gain | 67.72 dB | 67.72 dB |
| peak_output | 88.14 % | 87.77 % |
| rise_time | 18.66 ns | 19.92 ns |
| return_time | 613.75 ns | 586.75 ns |
| enc | 143.07 e- | 148.32 e- |
| power | 27.87 uW | 27.87 uW |
| peak_output_mismatch | 90.64 % | 90.11 % |
| return_time_mismatch | 417.75 ns | 401.25 ns |
| supply_rejection | -22.03 dB | -21.24 dB |
| peak_output_light_load | 99.20 % | 97.97 % |
| return_time_ikrum_low | 719.25 ns | 688.00 ns |
| peak_output_ikrum_high | 87.58 % | 87.12 % |
| return_time_spread, 30 samples | 0.025 | 0.031 |
| output baseline, σ over 10 samples | 6.52 mV | 6.34 mV |
| output baseline, σ over 30 samples | 8.23 mV | 6.42 mV |

The rise time lost 1.26 ns, 5 points of its margin: 0.45 ns from the doubled pair (two 1 um
halves each), about 0.25 ns from the shield's capacitance on `in`, about 0.3 ns from carrying
`in` and `out` to the right edge, and the rest from longer wiring. The floorplan step alone cost
0.29 ns, 1.2 points, against the one point we aimed for. The supply rejection lost 0.79 dB, of
which the doubled pair took about 0.6 dB. The ENC rose with the input's capacitance to vss.
The kit's mismatch has no gradient, so the common centroid's gain cannot show in simulation.
The samples draw their random numbers per device, so the halves and the dummies give every
sample a new draw, and the changes of the mismatch rows and the spreads mix the split's effect
with that new draw; we have not separated the two.

The extracted coupling of `in` to every other net, from build/signoff/csa/netlists/csa.spice of
the same two runs:

| net | before | after |
|---|---|---|
| vss | 2.24 fF | 7.62 fF |
| fold | 0.60 fF | 0.58 fF |
| out | 0.42 fF | 0.40 fF |
| vdd | 0.36 fF | 0.32 fF |
| kg | 0.20 fF | 0.13 fF |
| ks | 0.09 fF | 0.19 fF |
| vref | 0.06 fF | 0.11 fF |
| ibias | 0.02 fF | 0.01 fF |
| ikrum | | 0.01 fF |

The shield turns the input's coupling to the other nets into capacitance to vss: about 2.3 fF on
the core's wire and 2.7 fF on the 14.7 um extension that carries `in` to the right edge.

## Design equations

`cobsizer.equations` holds the CSA's design equations as pure functions in SI units: the folded
cascode's gain, dominant pole, fold pole and GBW, the Krummenacher Rf, Lf and slew limit, the
closed-loop rise pole, the charge transfer, the loop's pulse, the slow loop's undershoot, the ENC
through the loop, the noise that the pair puts into the input, and the Ikrum window, which
`cobsizer window CORE.toml` prints for a core given by its figures at the corners.

One loop model serves every row. `Pulse` is the CSA's output for a charge step, with three poles:
the closed loop's rise τr, the Krummenacher decay τf = Rf·Cf, and the pole of the pair's common
source τks = C_ks/(gm10 + gm11), by which the discharge lags the output. With the excursion given,
the pair is two weak-inversion devices on a common source, whose differential current is the tanh
of the output and whose common source moves with ln cosh of it. The nonlinear part is added to
the exact linear solution by Picard iteration on a fixed grid, in at most 12 passes. The peak, the
10 to 90 % rise and the return into ±5 % are read from that one pulse, and the ENC takes the
pulse's small-signal transfer and a CR-RC shaper over the noise testbench's own frequency grid.
The hand check at tt is in the hand sizing note, section "Loop at tt".

The published arithmetic of "Readout Electronics for Pixel Detectors in Deep Submicron and 3D
Technologies", section II.C, against the functions, as `python -m pytest -s -k
"gain_bandwidth_of or 21_na or 2p8" tests/test_equations.py` printed it:

| figure | inputs | computed | published | deviation |
|---|---|---|---|---|
| GBW = \|K0\|·f0 | 194 V/V, 2.92 MHz | 566.5 MHz | 0.57 GHz | -0.6 % |
| Rf = 2/gm10 | Ikrum 21 nA, n = 1.44, UT = 25.87 mV | 7.08 MOhm | 6 MOhm | +18.0 % |
| Lf = 2·Cg13/(gm10·gm12) | Cg13 2.8 pF, gm12 = gm10 | 70.2 H | 52 H | +35.0 % |

The slope factor is our pair's at tt (gm/ID of M10 is 26.9 /V), not the published 90 nm
process's, which the published Rf puts near 1.22. Each function is asserted against the hand
calculation written in its test, and the published figures are printed, never asserted.

The pulse against an ideal deck (tests/test_loop_pulse.py): a transconductance of 200 uS with its
output resistance, Cf, 177 fF on the input and 60 fF on the output, and the pair as two
exponential devices on a common source with its capacitor and the tail, measured as the step
testbench measures. `python -m pytest -s tests/test_loop_pulse.py` on commit f7f7ff7 printed:

| case | Ikrum, C_ks, temperature | peak | rise | return |
|---|---|---|---|---|
| tt | 10 nA, 11 fF, 27 °C | -0.55 % | +0.49 % | -0.79 % |
| window_low_cold | 7 nA, 11 fF, -40 °C | -0.54 % | +0.52 % | -0.80 % |
| window_high_hot | 14 nA, 11 fF, 125 °C | -0.55 % | +0.49 % | -0.79 % |
| without_common_source | 10 nA, none, 27 °C | -0.62 % | +0.46 % | -0.59 % |
| window_high_hot_ringing | 14 nA, 20 fF, 125 °C | -0.54 % | +0.49 % | +2.27 %, a listed miss |

The test allows 2 %. In the ringing case the pulse undershoots by 5.1 % of its peak, just past the
5 % band, so its return is where the undershoot leaves the band, and the 0.5 % by which the peak
and the undershoot differ from the deck's two-node amplifier move that instant by 2.3 %. The
model agrees there with an integration of its own states by scipy's LSODA to 0.01 ns. The planted
patch tests/faults/pulse_without_common_source.patch drops τks from the pulse, as the rise and
return predictions did before, and the same decks then miss by 27 to 31 %.

Held against the schematic at tt (`python -m pytest -s tests/test_equations_csa.py` on commit
f7f7ff7), with the operating point's gm, gds and capacitances as inputs and the noise tables'
densities at the operating point's currents:

| figure | equation | testbench | deviation |
|---|---|---|---|
| core gain | 70.85 dB | 70.27 dB (loop) | +0.8 % |
| unity-gain frequency with the fold pole | 376 MHz | 294 MHz (loop) | +27.8 % |
| rise time | 10.7 ns | 11.7 ns (step) | -8.9 % |
| return time | 385 ns | 396 ns (step) | -2.9 % |
| peak | 95.9 % | 95.2 % (step) | +0.8 % |
| ENC | 128.4 e- | 125.0 e- (noise) | +2.7 % |
| ENC of the pair, its tail and M12 alone | 85.3 e- | 81.2 e- (noise, per device) | +5.1 % |

The test's schematic carries no wiring, so its figures are not the sizing's. The fold node carries
more capacitance than the three devices that the fold pole counts, which leaves the unity-gain
frequency high (the test allows 30 %). The pair's noise is held against the noise testbench with
only the channel noise of M10, M11, M15, M16 and M12 kept (ngspice's per-generator summary,
`noise ... 1`). The kit's channel noise of these weak-inversion devices is not 2qI (a half of M10
gives 2.2 times it, M16 1.6 times and M12 0.47 times), so the equation takes their densities from
the noise tables and splits the tail's and the devices' noise at the common source, where M10
passes i10·(1 − x) − (i11 − i16)·x into the input with x = 1/(2·(1 + s·τks)).

## Views

| view | file | made by | checked by |
|---|---|---|---|
| sizing | designs/csa/sizing.json | `make size` | tests/test_sizing.py sizes again and compares; `make opcheck` holds it against ngspice |
| schematic | designs/csa/csa.sch | `make render` from a template drawn in xschem | tests/test_render.py renders again and compares; LVS against its netlist |
| testbenches | benches/csa/*.sp | `make render` | tests/test_render.py |
| netlist | designs/csa/csa.spice | `make netlist` | .ci/run makes it again and compares; tests/test_netlist.py at two paths |
| symbol | designs/csa/csa.sym | drawn | tests/test_netlist.py netlists a testbench through it and compares the port order |
| layout | build/gds/csa.gds | `make layout` from designs/csa/layout/csa.tcl and designs/layout/library.tcl | signoff's drc, lvs and pex; `make check-layout` |
| LEF | lef/csa.lef | `make views` with Magic | signoff's lef and rebuilt |
| Verilog-A | designs/csa/csa.va with the corner table designs/csa/csa_corners.va, compiled to build/va/csa.osdi | `make model` characterises the extracted cell, `make views` compiles with OpenVAF | tests/test_veriloga.py, the step and noise testbenches on the model and on the extracted cell at three corners |
| characterisation | build/datasheet/characterisation.json and the plots in designs/csa/plots | `make characterise` | tests/test_characterise.py on recorded output and synthetic sweeps |
| datasheet | designs/csa/datasheet.md | `make datasheet` from the sign-off and the characterisation | tests/test_datasheet.py writes it again from tests/cases/datasheet and compares |

Each block is described once in cobsizer/blocks.py, with its cell, its ports in the order of its
.subckt line and their kinds, its testbenches, its template folder and its sizing module. The
command line, the renderer, the operating-point check, the crossings and the layout check read
that description, so the CSA is one entry and the bandgap another, which names no sizing module
and no layout checks yet. The five testbench templates of the CSA share their first lines through
the macro of cobsizer/templates/preamble.sp.j2 (the parameters, the supply, the bias currents,
Cdet, Cload, the stimulus and the cell), and the cell's line takes its nets from the description.

The Verilog-A model holds the cell at each of the 13 corners for charges within the datasheet's
linear range, selected by the instance parameter `corner` (csa_va.spice passes `.param
csa_corner`). Its nodes are in, out and the fold node, the pair's common source and the slow loop's
kg, with the linear conductances of M1, the fold and the cascode and the capacitance between every
pair of the five nodes, as `cobsizer model csa` measures them on the extracted cell at 1 kHz and 20
MHz. The pair is two exponential devices on a common source, the slow loop M14's diode and the
leakage device M12, and the bias pins are nodes with their own capacitance. The noise is M1's white
and 1/f noise at its gate and the drain-current noise of M2, M4, M5, M10, M11, M12, M15 and M16,
each fitted as white plus 1/f. The model was made corner-aware in three steps, each from a
comparison with the cell: one transconductance left the rise 16 to 21 % long, so the fold node
became a node; the return then came out 7 to 9 % short until the 3 fF from out to the common source
was held; and the ENC was 6 to 7 % high until the bias pins filtered the noise of M5 and M15.

Against the extracted cell of commit f5be201 (`python -m pytest -s tests/test_veriloga.py`):

| corner | peak | rise | return | ENC |
|---|---|---|---|---|
| tt_1v80_27 | +0.6 % | -0.7 % | -1.1 % | -0.9 % |
| ss_rclow_1v62_125, worst peak | +0.9 % | -1.1 % | +0.3 % | -1.5 % |
| ff_rchigh_1v62_125, worst return | +0.9 % | -0.7 % | +0.9 % | -1.3 % |

The test allows 5 % on the peak, 10 % on the rise and the return and 15 % on the ENC. The model is
a view for the tile's simulations, not the block; it holds no supply rejection. Its core is linear,
so above the linear range it fails to hold the cell: its peak runs high and out falls below vss.
