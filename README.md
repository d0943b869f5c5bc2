# cobsizer

cobsizer designs the charge-sensitive amplifier (CSA) of a photon-counting pixel on SKY130 with
the 1.8 V devices, from 1.62 to 1.98 V and -40 to 125 °C. The CSA is a single-ended folded cascode
with an NMOS input device, a 10 fF cap_mim_m3_1 feedback capacitor Cf and Krummenacher feedback,
whose tail current Ikrum will come from a sub-1 V bandgap beside the matrix. The v0 block is sized
by hand (designs/csa/hand_sizing.md), drawn in xschem, laid out from a Magic Tcl script and signed
off after extraction. The Python package `cobsizer` will size it from gm/ID tables; today it gives
the layout script its device sizes.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: netlist from the schematic, layout, views, and `signoff run signoff/csa.toml` |
| `make test` | pytest, then `signoff run signoff/csa.toml`, then the open items of signoff/pending |

`.ci/run` installs what it uses, makes the netlist and the layout from source and calls `make test`.

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`, and
Python 3.11 with numpy, scipy, jinja2 and pandas. It also needs `signoff`, the sign-off command
installed on the machine, which runs DRC, LVS, extraction and every testbench over the corners of
signoff/csa.limits.toml and plants the faults of signoff/csa.toml. Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is printed at the end of `make test`.

## Ports

| port | direction | description |
|---|---|---|
| in | input | detector node, 150 fF to ground in the testbenches |
| out | output | CSA output, loaded with 50 fF in the testbenches (the largest load allowed) |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |
| ikrum | current input | Krummenacher tail current, 10 nA, from an ideal source in the testbenches |
| ibias | current input | core bias current, 0.5 uA, from an ideal source in the testbenches |

## Results

The figures below come from `signoff run signoff/csa.toml` on the design of commit 81a5447, on
the netlist extracted by Magic with wiring capacitance, at the 13 corners of the specification.
The run ended with SIGNOFF PASS. Magic's full DRC and the KLayout deck found no violation, LVS
matched 21 devices and 6 ports, and the cell measures 65.9 by 77.4 um (5097 um² in the LVS
figure) with 259 fF of wiring.

| row | limit | worst | corner | tt_1v80_27 | best |
|---|---|---|---|---|---|
| open_loop_gain | ≥ 40 dB | 68.1 dB | ss_rchigh_1v62_125 | 70.1 dB | 71.0 dB |
| peak_output | 80 to 105 % | 88.1 % | ss_rclow_1v62_125 | 91.0 % | 93.3 % |
| rise_time | ≤ 25 ns | 18.7 ns | ss_rclow_1v62_125 | 12.9 ns | 9.6 ns |
| return_time | ≤ 1000 ns | 602 ns | ff_rchigh_1v62_125 | 403 ns | 284 ns |
| enc | ≤ 200 e- | 147 e- | ff_rchigh_1v62_125 | 127 e- | 114 e- |
| power | ≤ 30 uW | 26.0 uW | ff_rchigh_1v98_125 | 23.3 uW | 20.6 uW |
| peak_output_mismatch | 80 to 105 %, 10 samples | 90.2 % | tt_1v80_27 | | 91.6 % |
| return_time_mismatch | ≤ 1000 ns, 10 samples | 420 ns | tt_1v80_27 | | 391 ns |
| return_time_ikrum_low | ≤ 1000 ns at 8.5 nA | 704 ns | ff_rchigh_1v62_125 | | 331 ns |
| peak_output_ikrum_high | 80 to 105 % at 11.5 nA | 87.5 % | ss_rclow_1v62_125 | | 93.0 % |

The stretch rows gate nothing. The spread of the return time over 30 samples is 0.028 (limit
0.05) and is met. The peak against a fixed 25 mV runs from 76 to 109 %, because the MIM capacitor
itself moves by +21 and -18 % over the cap corners. The baseline moves by 36 to 52 mV for 5 nA of
leakage (limit 10 mV), because Rf of a 10 nA Krummenacher pair is near 15 MOhm.

Both planted faults are caught. Cf doubled gives a peak of 46 to 50 %, and the Ikrum mirror cut
tenfold gives return times from 2126 ns to the 3000 ns run length.

`make corners` ran the step, noise and loop testbenches on the same extracted netlist at all 135
crossings of process, passive corner, supply and temperature. Every binding row held. The worst
figures there were 87.7 % peak (ff_rclow_1v62_125), 18.9 ns rise (fs_rclow_1v62_125), 604 ns return
(sf_rchigh_1v80_125), 147 e- ENC and 67.3 dB gain, so the 13 corners are within 0.4 points and
0.2 ns of the worst crossing.

We checked the wiring resistance once with `parasitics = "rc"` on the layout of commit bc8c683.
The worst rise time grew from 19.7 to 20.3 ns and the peak moved from 89.7 to 89.6 %. The sign-off
keeps capacitance only, because each testbench then stays within its CPU budget.

On 2 cores (`taskset -c 0,1`), `.ci/run` in a fresh clone with an empty HOME took 122 s on commit
9fb60fe, of which 112 s went to `make test`, and ran 134 ngspice runs in the sign-off.

## Views

| view | file | made by | checked by |
|---|---|---|---|
| schematic | designs/csa/csa.sch | drawn in xschem | LVS against its netlist |
| netlist | designs/csa/csa.spice | `make netlist` | .ci/run makes it again and compares; tests/test_netlist.py at two paths |
| symbol | designs/csa/csa.sym | drawn | tests/test_netlist.py netlists a testbench through it and compares the port order |
| layout | build/gds/csa.gds | `make layout` from designs/csa/layout/csa.tcl | signoff's drc, lvs and pex |
| LEF | lef/csa.lef | `make views` with Magic | signoff's lef and rebuilt |
| Verilog-A | designs/csa/csa.va, compiled to build/va/csa.osdi | `make views` with OpenVAF | tests/test_veriloga.py, the step testbench at tt on the model and on the extracted cell |

The Verilog-A model holds the core as one transconductance with its output pole, Cf with the
extracted in-to-out coupling, the Krummenacher pair as a tanh of the output excursion behind the
pole of its common source, and the slow loop of the diode, Cg13 and the leakage device. Its
constants come from the tt operating point of the schematic. At tt it gave 91.3 % peak, 11.9 ns
rise and 389 ns return against 91.0 %, 12.9 ns and 403 ns of the extracted cell (the test allows
5, 20 and 20 %). It is not a corner model, because its Cf does not follow the cap corners.
