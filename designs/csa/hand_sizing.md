# CSA v0, hand sizing

The v0 charge-sensitive amplifier is a single-ended folded cascode with an NMOS input device, a
10 fF cap_mim_m3_1 feedback capacitor and Krummenacher feedback. It was sized by hand before the
sizing tool exists. This note gives each hand number with its equation and inputs, and the
simulated figure beside it.

## Circuit

| device | role | type | W / L / nf (um) | bias at tt |
|---|---|---|---|---|
| M1 | input device | nfet | 17 / 0.35 / 4 | 9.9 uA, gm/ID 21 |
| M2 | fold current source | pfet | 46 / 2 / 23 | 11.4 uA |
| M3 | cascode, gate on vss | pfet | 8 / 0.5 / 2 | 1.5 uA |
| M4 | output current sink | nfet | 3 / 8 / 3 | 1.5 uA |
| Cf | feedback capacitor, top plate on `in` | cap_mim_m3_1 | 2.086 x 2.086 | 10.0 fF |
| M5, M6 | ibias diode and its copy into M7 | nfet | 1 / 8 / 1 | 0.5 uA |
| M7 | pbias diode | pfet | 2 / 2 / 1 | 0.5 uA |
| M17, M18 | pbias filter, triode resistor and MOS capacitor | nfet, pfet | 0.42 / 10, 15 / 15 | 280 kOhm, 1.24 pF |
| M19, M20 | nbias filter, triode resistor and MOS capacitor | nfet | 0.42 / 10, 15 / 15 | 300 kOhm, 1.60 pF |
| M8, M9 | baseline reference vref | pfet, nfet | 2 / 2, 1 / 4 | 0.5 uA |
| M10, M11 | Krummenacher pair | nfet | 1 / 1 / 1 | 5 nA each |
| M12 | leakage device | pfet | 2 / 4 / 1 | 5 nA |
| M13 | filter capacitance Cg13 | nfet | 25 / 5 / 5 | 0.93 pF |
| M14 | diode of the slow loop | pfet | 2 / 4 / 1 | 5 nA |
| M15, M16 | Ikrum diode and the tail that feeds the pair | nfet | 5 / 4 / 1 | 10 nA |

The detector's holes raise `in` and the output falls by Q/Cf. M11 compares `out` with vref, and
M10 sinks the restoring current from `in`. M11's current change charges Cg13 through the diode
M14, and M12 follows it slowly, so DC leakage is taken by M12 and not by the fast path.

Two choices follow from the kit. The pfet_01v8 threshold is near 1 V, so a PMOS pair with its
gates at the output baseline has no room at 1.62 V and -40 °C. The pair is therefore NMOS, with its
tail sunk by M16 directly from the Ikrum diode, and the output baseline is held at vref, about
0.68 V, so that the tail keeps 0.2 V. For the same reason the gate of the cascode M3 sits on vss,
which puts the fold node one PMOS gate-source voltage above ground and leaves M2 about 0.5 V.

The bias mirror multiplies the noise of its 0.5 uA reference by the ratio 23 into M2. The pbias and
nbias nodes are therefore filtered (pole near 300 kHz against the 3 MHz of the CR-RC shaper). In
the first sizing without the filters the ENC was 394 e- at tt, and the bias devices gave 80 % of
the output noise power.

## Ports and load

| port | direction | use in the testbenches |
|---|---|---|
| in | input | 150 fF detector to ground |
| out | output | 50 fF load to ground, the largest load the next stage and its wiring may put on `out` |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |
| ikrum | current input | 10 nA, constant over temperature |
| ibias | current input | 0.5 uA |

Every testbench places the 50 fF on `out`, because the core's bandwidth goes as one over the output
capacitance and a bench with `out` open would pass a block that is too slow with its next stage.

## Hand numbers

Constants: UT = kT/q = 25.86 mV at 27 °C, Q = 0.25 fC, Cf = 10.0 fF. The Krummenacher relations
Rf ≈ 2/gm10 and Lf = 2·Cg13/(gm10·gm12) are those of "Readout Electronics for Pixel Detectors in
Deep Submicron and 3D Technologies", section II.C. The MIM model gives
C = ca (w + dw)(l + dw), with ca = 2.0 fF/um² and dw = 0.15 um at tt.

| figure | equation | inputs | hand value | schematic, tt |
|---|---|---|---|---|
| charge gain | Q/Cf | 0.25 fC, 10.0 fF | 25.0 mV | 23.5 mV (94.0 %) |
| Cf at the cap corners | ca (w + dw)² | ca +11.5 % and -11 %, dw 0.245 and 0.055 um | 12.1 and 8.16 fF | 12.12 and 8.16 fF |
| closed-loop time constant | τr = Cin·Cout/(gm1·Cf) | Cin = 150 + 27 + 10 fF, Cout = 50 + 10 + 10 fF, gm1 = 210 uS | 6.2 ns | |
| rise time | 2.2 τr | | 13.7 ns | 11.8 ns |
| Krummenacher gm | gm10 = (Ikrum/2)/(n·UT) | 5 nA, n = 1.43 | 135 nS | 132 nS |
| feedback resistance | Rf = 2/gm10 | | 14.8 MOhm | |
| decay | τf = Rf·Cf | | 148 ns | |
| return time | about ln(20)·τf | | 444 ns | 414 ns |
| slow-loop inductance | Lf = 2·Cg13/(gm10·gm12) | Cg13 = 0.93 pF, gm12 = 84 nS | 168 H | |
| slow-loop undershoot | 2·Cf·gm12/(gm10·Cg13) | | 1.4 % of the peak | |
| core gain | gm1·(ro4 ∥ gm3·ro3·(ro1 ∥ ro2)) | gm1 = 210 uS, gds1 = 2.20 uS, gds2 = 0.198 uS, gm3 = 26.2 uS, gds3 = 0.249 uS, gds4 = 43.1 nS | 3190 V/V, 70.1 dB | 70.1 dB |
| power at 1.8 V | vdd·(I2 + I6 + I8 + Ibias + 3·Ikrum) | 11.43, 0.5, 0.5, 0.5 uA, 10 nA | 23.3 uW | 23.3 uW |
| white series ENC | sqrt(e²/8 · en²·Cin²/τ)/q | en² = 4kT·0.8/gm1·(1 + gm2/gm1 + gm4/gm1), gm2 = 149 uS, gm4 = 14.8 uS, τ = 50 ns | 53 e- | |
| parallel ENC | sqrt(e²/8 · 2q·Ip·τ)/q | Ip = I10 + I12 + I16/4 = 12.5 nA | 85 e- | |
| ENC without 1/f | quadrature sum | | 100 e- | 124 e- |

The small-signal values (gm, gds, Cgg) are read from one ngspice operating point of the schematic
at tt. The ENC by hand leaves out the 1/f noise of M1 and the filtered bias noise, which the noise
testbench includes.

## Ikrum window

The return row sets the lowest Ikrum at ss, 1.62 V, 125 °C with cap high, where Rf·Cf is longest.
Return time goes as 1/Ikrum, so the 760 ns simulated there at 8 nA puts the bound at
8 nA · 760/1000 = 6.1 nA. The peak row sets the highest Ikrum at ss, 1.62 V, -40 °C with cap low,
where Rf·Cf is shortest. The schematic step testbench gave these points.

| corner | Ikrum | peak | return |
|---|---|---|---|
| ss_rchigh_1v62_125 | 6 nA | 96.0 % | 1001 ns |
| ss_rchigh_1v62_125 | 7 nA | 95.6 % | 864 ns |
| ss_rchigh_1v62_125 | 8 nA | 95.1 % | 760 ns |
| ss_rclow_1v62_m40 | 16 nA | 88.4 % | 187 ns |
| ss_rclow_1v62_m40 | 32 nA | 83.3 % | 94 ns |
| ss_rclow_1v62_m40 | 64 nA | 77.3 % | 107 ns |

The window runs from about 6 to 45 nA. We take 10 nA, because the return row is the nearer edge
and the parallel noise grows with Ikrum. With 10 nA the worst return time is 613 ns, and a tenfold
cut of the Ikrum mirror returns in more than 3 us at every corner, so it is caught. The ballistic
deficit is small because the rise is fast, and it is not the binding edge of this core.

## Schematic results

`signoff sim signoff/csa.toml BENCH --schematic --samples 0` over the 13 corners of the
specification, on the netlist of this note, gave these figures.

| row | limit | least | greatest | corner of the nearest figure |
|---|---|---|---|---|
| open_loop_gain | ≥ 40 dB | 68.1 dB | 71.0 dB | ss_rchigh_1v62_125 |
| peak_output | 80 to 105 % | 91.4 % | 96.0 % | ss_rclow_1v62_125 (least) |
| rise_time | ≤ 25 ns | 8.8 ns | 16.6 ns | ss_rclow_1v62_125 |
| return_time | ≤ 1000 ns | 292 ns | 612 ns | ss_rchigh_1v62_125 |
| enc | ≤ 200 e- | 111 e- | 144 e- | ff_rchigh_1v62_125 |
| power | ≤ 30 uW | 19.5 uW | 27.0 uW | sf_1v98_125 |

M1 was first drawn 24/0.5 um. Its gate capacitance of 53 fF was a quarter of the input
capacitance, and the first extracted run gave a rise time of 24.7 ns. At 17/0.35 um the gate
capacitance is 27 fF for the same gm/ID. The rise time fell by 13 %, and the ENC fell as well,
because the smaller input capacitance outweighs the higher 1/f noise of the smaller gate.

## Layout lessons

The first layout passed, but with 81.7 % peak and 24.7 ns rise at ss_rclow_1v62_125. Three nets
decide the margins after extraction.

- Coupling from `in` to `out` adds to Cf directly. 0.94 fF cost 8 points of peak at the low cap
  corner, where Cf is 8.16 fF. The MIM cell alone carries 0.55 fF of it when its top-plate contact
  covers the plate, and 0.35 fF with a 30 % contact.
- Every fF on `out` adds to the 50 fF load. The first layout put 20 fF there.
- The common source `ks` of the Krummenacher pair adds a pole Cks/(gm10 + gm11) to the fast
  feedback. With 14 fF of wiring (a 60 ns pole) the output undershot by 6.5 % and the return time at
  ss_rclow_1v62_125 grew from 400 to 674 ns. Up to about 10 fF the pole only delays the discharge
  and raises the peak.

The results after extraction are in the README.
