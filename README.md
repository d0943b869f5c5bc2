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

The results after extraction are filled in from the last sign-off run.
