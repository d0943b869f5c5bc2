# CSA, hand sizing

The charge-sensitive amplifier is a single-ended folded cascode with an NMOS input device, a 10 fF
cap_mim_m3_1 feedback capacitor and Krummenacher feedback. It was sized by hand before the sizing
tool existed. v0 met every row of the first specification, and v1 is v0 repaired for supply
rejection (see "Supply rejection" below). This note gives each hand number with its equation and
inputs, and the simulated figure beside it. The design in the flow is now sized by `cobsizer size
csa` on the same topology. It keeps every size of this note but M2 (twelve fingers of 1.35/3 um),
M7 and M8 (1.35 um wide) and the Krummenacher pair, whose devices are now each two 1/1 um halves
drawn common-centroid with two dummies, so the figures below are those of v1.

## Circuit

| device | role | type | W / L / nf (um) | bias at tt |
|---|---|---|---|---|
| M1 | input device | nfet_01v8 | 17 / 0.35 / 4 | 9.4 uA, gm/ID 21 |
| M2 | fold current source | pfet_01v8 | 15.84 / 3 / 11 | 10.9 uA, gm/ID 7.6 |
| M3 | cascode, gate on vss, body on its source | pfet_01v8_hvt | 8 / 0.5 / 2 | 1.5 uA |
| M4 | output current sink | nfet_01v8 | 3 / 8 / 3 | 1.5 uA |
| Cf | feedback capacitor, top plate on `in` | cap_mim_m3_1 | 2.086 x 2.086 | 10.0 fF |
| M5 | ibias diode | nfet_01v8 | 1 / 8 / 1 | 0.5 uA |
| M6 | copy of ibias into M7, two fingers of M5 | nfet_01v8 | 2 / 8 / 2 | 1.0 uA |
| M7 | pbias diode, one finger of M2 | pfet_01v8 | 1.44 / 3 / 1 | 1.0 uA |
| R17 | pbias filter resistor in an n-well on vdd | res_xhigh_po_0p35 | 0.35 x 50 | 369 kOhm |
| M18 | pbias filter capacitor to vdd | pfet_01v8 | 15 / 15 / 1 | 1.46 pF |
| M8, M9 | baseline reference vref | pfet_01v8, nfet_01v8 | 1.44 / 6, 2 / 1 | 0.48 uA, 0.58 V |
| M10, M11 | Krummenacher pair | nfet_01v8 | 1 / 1 / 1 | 4.8 nA each |
| M12 | leakage device | pfet_01v8 | 0.42 / 4 / 1 | 4.8 nA |
| M13 | Cg13, accumulation capacitor, gate on vdd, source, drain and well on kg | pfet_01v8 | 30 / 5 / 6 | 1.18 pF |
| M14 | diode of the slow loop | pfet_01v8 | 0.42 / 4 / 1 | 4.8 nA |
| M15, M16 | Ikrum diode and the tail that feeds the pair | nfet_01v8 | 5 / 4 / 1 | 10 nA |

The detector's holes raise `in` and the output falls by Q/Cf. M11 compares `out` with vref, and
M10 sinks the restoring current from `in`. M11's current change charges Cg13 through the diode
M14, and M12 follows it slowly, so DC leakage is taken by M12 and not by the fast path.

Two choices follow from the kit. The pfet_01v8 threshold is near 1 V, so a PMOS pair with its
gates at the output baseline has no room at 1.62 V and -40 °C. The pair is therefore NMOS, with its
tail sunk by M16 directly from the Ikrum diode, and the output baseline is held at vref, about
0.58 V at tt, so that the tail keeps 0.13 V. For the same reason the gate of the cascode M3 sits on
vss, which puts the fold node one PMOS gate-source voltage above ground and leaves M2 about 0.5 V
at 1.62 V and -40 °C.

The bias mirror multiplies the noise of its reference into M2 by the ratio 11. The pbias node is
therefore filtered by R17 and M18 (pole near 250 kHz against the 3 MHz of the CR-RC shaper). In
the first sizing without any filter the ENC was 394 e- at tt, and the bias devices gave 80 % of
the output noise power. v0 filtered nbias as well, which v1 no longer does (see below).

## Ports and load

| port | direction | use in the testbenches |
|---|---|---|
| in | input | 150 fF detector to ground |
| out | output | `cload`, 50 fF by default and 10 fF for the light-load row, the range of the next stage and its wiring |
| vdd | supply | 1.62 to 1.98 V, AC 1 in the supply testbench |
| vss | supply | ground and substrate |
| ikrum | current input | 10 nA, constant over temperature |
| ibias | current input | 0.5 uA |

Every testbench takes its load from `.param cload=50f`. The core's bandwidth goes as one over the
output capacitance, so 50 fF decides the rise time. An unloaded folded cascode rings, so the light
end of the range is held as well, at 10 fF.

## Supply rejection

The matrix shares its supply, so ripple on vdd reaches every pixel at once, and the discriminator
sees `out` without a shaper. `signoff sim signoff/csa.toml supply` on the extracted v0 cell of
commit 86fee8c gave a worst gain from vdd to `out` of +3.3 dB (ss_rclow_1v62_125, 50 fF) from
1 kHz to 10 MHz, and -7.2, +0.8 and -5.9 dB at 10 kHz, 1 MHz and 10 MHz at tt with 50 fF. Five
paths carried the ripple, and v1 closes each of them.

| path | v0 | v1 | reason |
|---|---|---|---|
| Cg13 held kg against vss while M12 and M14 take their gate-source voltage from vdd, so M12 drove vdd ripple into `in` | M13 nfet 25/5, gate kg, rest on vss | M13 pfet 30/5, six fingers, gate on vdd, source, drain and its own n-well on kg | kg now follows vdd above the slow loop's corner. In accumulation the gate sees nearly Cox·W·L. A pfet with its gate on kg and its channel on vdd sits in weak inversion at M14's gate-source voltage and gives 0.37 to 0.43 pF for the same area |
| body effect and drain junction of M3 on a well at vdd | pfet_01v8, n-well on vdd | pfet_01v8_hvt in its own n-well on its source, fold | gmb3 and the junction at `out` no longer see vdd. The hvt threshold gives back the headroom that the body effect had given, and vref is lowered (M9 2/1 from 1/4), so M3 keeps 0.17 V over its saturation voltage at fs_1v98_125 |
| nbias filter resistor M19, an nfet with its gate on vdd, coupled 5 % of the ripple into ibias and nbias, and so into M6 and M4 | M19, M20 | no nbias filter, M4's gate on ibias | ENC rises by about 5 e- |
| pbias filter resistor M17, an nfet whose channel couples to the substrate, so pbias did not follow vdd above the filter's pole | M17 nfet 0.42/10 | R17 res_xhigh_po_0p35, 50 um, in an n-well on vdd | a resistor has no gate, and its body capacitance goes to vdd |
| current of M2 into fold, gm2 times the pbias error, gds2, and the capacitance from vdd and pbias to fold | 23 fingers 2/2, gm2 149 uS | 11 fingers 1.44/3, gm2 83 uS, the halves' wells kept apart under the fold strap | strong inversion lowers gm2, and fewer drain columns lower the capacitance |

M12 and M14 went from 2/4 to 0.42/4, which cuts M12's drain junction on `in`. Unit devices keep
the mirrors exact: M7 is one finger of M2, M6 two fingers of M5, and M8 has M7's width.

Above about 1 MHz the ripple reaches `out` through the current that vdd drives into fold, which
the cascode passes to the output node. The loop through Cf holds `out` with the admittance
gm1·β + jω·Cout, where β = Cf/(Cf + Cdet + Cgg1 + Cin,wire).

| figure | equation | inputs, tt, 10 MHz, 50 fF | hand value | extracted, tt |
|---|---|---|---|---|
| feedback factor | β = Cf/(Cf + Cdet + Cgg1 + Cin,wire) | 10, 150, 26.8 and 2.3 fF | 0.053 | |
| current into a held fold | (gm2·δpbias + gds2) + jω·Cfold,vdd | 0.16 uS and 6.2 fF, read with fold held at its operating point | 0.42 uA/V | |
| gain from vdd to out | i / (gm1·β + jω·Cout) | gm1 = 200 uS, Cout = 50 + 3.5 fF | -28.5 dB | -25.3 dB |

The hand figure is 3 dB low, because it leaves out the ripple that reaches `in` through M12, kg
and the wiring, whose phase adds. Removing single wiring capacitors from the extracted netlist
showed what each costs at the worst corner: the 1.6 fF from fold to pbias and the 1.5 fF from
fold to vdd take 1.7 and 1.4 dB, while the 0.36 fF from `in` to vdd gives back 1.8 dB, because
its path to `out` is inverted.

Cg13 at its own bias, from the schematic's operating point at each corner:

| corner | vdd - kg | Cg13 |
|---|---|---|
| tt_1v80_27 | 0.838 V | 1.18 pF |
| ss_rclow_1v62_m40, ss_rchigh_1v62_m40 | 0.970 V | 1.22 pF |
| ss_rchigh_1v62_125, ss_rclow_1v62_125 | 0.692 V | 1.12 pF |
| ff_rclow_1v98_m40, ff_rclow_1v62_m40 | 0.936 V | 1.21 pF |
| ff_rchigh_1v62_125, ff_rchigh_1v98_125 | 0.663 V | 1.10 pF |
| sf_1v62_m40 | 1.008 V | 1.23 pF |
| sf_1v98_125 | 0.732 V | 1.14 pF |
| fs_1v62_m40 | 0.898 V | 1.20 pF |
| fs_1v98_125 | 0.622 V | 1.08 pF |

Cox·W·L of the 150 um² gate is 1.25 pF (tox 4.15 nm), so accumulation gives 86 to 98 % of it. The
well of M13 adds 34 fF from kg to vss after extraction, which leaves kg at 0.97 of the ripple on
vdd.

## Hand numbers

Constants: UT = kT/q = 25.86 mV at 27 °C, Q = 0.25 fC, Cf = 10.0 fF. The Krummenacher relations
Rf ≈ 2/gm10 and Lf = 2·Cg13/(gm10·gm12) are those of "Readout Electronics for Pixel Detectors in
Deep Submicron and 3D Technologies", section II.C. The MIM model gives
C = ca (w + dw)(l + dw), with ca = 2.0 fF/um² and dw = 0.15 um at tt.

| figure | equation | inputs | hand value | schematic, tt |
|---|---|---|---|---|
| charge gain | Q/Cf | 0.25 fC, 10.0 fF | 25.0 mV | 23.5 mV (94.0 %) |
| Cf at the cap corners | ca (w + dw)² | ca +11.5 % and -11 %, dw 0.245 and 0.055 um | 12.1 and 8.16 fF | 12.12 and 8.16 fF |
| closed-loop time constant | τr = Cin·Cout/(gm1·Cf) | Cin = 150 + 26.8 + 10 fF, Cout = 50 + 10 + 10 fF, gm1 = 200 uS | 6.5 ns | |
| rise time | 2.2 τr | | 14.4 ns | 12.8 ns |
| Krummenacher gm | gm10 = (Ikrum/2)/(n·UT) | 4.79 nA, n = 1.43 | 130 nS | 129 nS |
| feedback resistance | Rf = 2/gm10 | | 15.4 MOhm | |
| decay | τf = Rf·Cf | | 154 ns | |
| return time | about ln(20)·τf | | 462 ns | 415 ns |
| slow-loop inductance | Lf = 2·Cg13/(gm10·gm12) | Cg13 = 1.18 pF, gm12 = 81 nS | 226 H | |
| slow-loop undershoot | 2·Cf·gm12/(gm10·Cg13) | | 1.1 % of the peak | |
| core gain | gm1·(ro4 ∥ gm3·ro3·(ro1 ∥ ro2)) | gm1 = 200 uS, gds1 = 2.13 uS, gds2 = 0.124 uS, gm3 = 25.3 uS, gds3 = 0.165 uS, gds4 = 45.7 nS | 3320 V/V, 70.4 dB | 69.9 dB |
| power at 1.8 V | vdd·(I2 + I6 + I8 + Ibias + 2·Ikrum) | 10.91, 1.00, 0.48, 0.5 uA, 10 nA | 23.2 uW | 23.2 uW |
| white series ENC | sqrt(e²/8 · en²·Cin²/τ)/q | en² = 4kT·0.8/gm1·(1 + gm2/gm1 + gm4/gm1), gm2 = 83 uS, gm4 = 14.8 uS, τ = 50 ns | 50 e- | |
| parallel ENC | sqrt(e²/8 · 2q·Ip·τ)/q | Ip = I16/2 + I12 = 9.6 nA | 74 e- | |
| ENC without 1/f | quadrature sum | | 90 e- | 123 e- |

The small-signal values (gm, gds, Cgg) are read from one ngspice operating point of the schematic
at tt. vdd carries M12 and M14, which share the tail's current, and the ikrum source, so Ikrum is
counted twice in the power. The pair's tail splits into the input as (i10 − i11 + i16)/2, so its
shot noise there is 2q·I16/2, and M12 adds 2q·I12. The ENC by hand leaves out the 1/f noise of M1
and the bias devices' noise, which the noise testbench includes, and the kit's channel noise of
the weak-inversion devices is not 2qI (a half of M10 gives 2.2 times it, M12 0.47 times), so the
sizing tool reads every drain-current noise from the noise tables instead.

## Loop at tt

The rise, the peak and the return all come from one pulse of three poles: the closed loop's rise
τr, the Krummenacher decay τf = Rf·Cf, and the pole of the pair's common source,
τks = C_ks/(gm10 + gm11), by which the discharge lags the output.

    P(s) = τf·(1 + s·τks)/(τf·τr·τks·s³ + τf·(τr + τks)·s² + τf·s + 1)

The inputs are those of the sizing at tt_1v80_27 for the design in the flow (commit 8d33704):
gm, gds and ID from designs/csa/sizing.json, the capacitances from the tables at the same points
and the wiring from the extraction in designs/csa/choices.toml.

| figure | equation | inputs | value |
|---|---|---|---|
| input capacitance | Cdet + Cgg1 + Cdd10 + Cdd12 + wiring | 150 fF, M1 of three 4.25/0.35 um fingers | 186.7 fF |
| output capacitance | Cload + Cdd3 + Cdd4 + Cgg11 + wiring | 50 fF | 65.0 fF |
| feedback | Cf + in-to-out wiring | 10.0 fF, 0.40 fF | 10.4 fF |
| rise pole | τr = (Cin·Cout + Cf·(Cin + Cout))/(gm1·Cf) | gm1 = 213.5 uS | 6.65 ns |
| pair | gm10 = (I16/2)/(n·UT) | I16 = 9.60 nA, n = 1.454 | 127.6 nS |
| decay | τf = 2·Cf/gm10 | | 163.0 ns |
| common source | τks = C_ks/(2·gm10) | C_ks = Cgs10 + Cgs11 + Cdd16 + wiring = 14.9 fF | 58.6 ns |
| poles | roots of the denominator | | -1/6.61 ns, and -1/122.7 ns ± j·6.15 Mrad/s |

The pulse is the sum of the three poles' exponentials with their residues, evaluated at the
instants that the step testbench measures. The pair's weak-inversion law (its current is the tanh
of the output, and its common source moves with ln cosh of it) is then added to the linear pulse
by `cobsizer.equations.Pulse`. The slow loop's undershoot, 2·Cf·gm12/(gm10·Cg13) = 1.1 % of the
peak, stays inside the 5 % band and adds nothing.

| figure | τr and τf alone | three poles, linear | three poles and the pair's law | extracted cell, tt |
|---|---|---|---|---|
| rise, 10 to 90 % | 11.2 ns | 13.2 ns | 13.4 ns | 13.1 ns |
| return into ±5 % | 497 ns | 346 ns | 364 ns | 384 ns |

The common source's pole is what the two-pole pulse missed. It lags the discharge behind the
output, which slows the leading edge by 2 ns, and it turns the slow pair of poles complex, so the
decay falls with a 123 ns envelope instead of the 163 ns of τf. The pair's law lengthens the
return by 5 %, because both the tanh and the ln cosh of the common source give less current than
the linear pair while the excursion is a third of 2·n·UT. The extracted figures are from
`signoff run signoff/csa.toml` on commit 8d33704.

## Pile-up at tt

A second pulse that arrives before the first has returned starts from the first pulse's residue,
so its peak, measured from the quiescent baseline, is higher than a lone pulse's. After its peak
the pulse falls with the envelope of the slow pole pair of "Loop at tt", τ = 122.7 ns. The second
pulse peaks T after the first one did, when the first has fallen to exp(−T/τ) of its peak, and its
peak grows by that share. At long spacings only the slow loop's undershoot is left, and the second
peak is smaller by it.

| figure | equation | inputs | hand value | extracted, tt |
|---|---|---|---|---|
| growth of the second peak, 300 ns after the first | exp(−T/τ) | T = 300 ns, τ = 122.7 ns | +8.7 % | +9.9 % |
| shortest spacing with the growth within 5 % | T = τ·ln 20 | τ = 122.7 ns | 368 ns | 355 ns |
| highest pulse rate with the growth within 5 % | 1/T | | 2.72 MHz | 2.82 MHz |
| growth at long spacings | −2·Cf·gm12/(gm10·Cg13) | Cf = 10 fF, gm12 = 81 nS, gm10 = 130 nS, Cg13 = 1.18 pF | −1.1 % | −1.1 % at 1200 ns |

The extracted figures come from `make characterise` on commit f5be201, whose pileup testbench sweeps
23 spacings from 100 to 1200 ns and interpolates the edge between 350 and 400 ns. The residue does
not fall as one exponential. Its decay shortens from 133 ns between 100 and 150 ns to 80 ns between
300 and 350 ns, because the slow pair is complex and the pulse turns toward its undershoot. The
slower start leaves the simulated growth at 300 ns 1.2 points above the hand figure, and the faster
fall brings the simulated spacing 13 ns below it. With τf = 163 ns in place of the envelope, the
hand figures would be +15.9 % and 488 ns.

At ff_rchigh_1v62_125, the corner of the longest return, the second peak grows by 26.1 % at
300 ns and stays within 5 % from a spacing of 552 ns (1.81 MHz).

## Ikrum window

The return row sets the lowest Ikrum at ss, 1.62 V, 125 °C with cap high, where Rf·Cf is longest.
Return time goes as 1/Ikrum, so the 778 ns simulated there at 8 nA puts the bound at
8 nA · 778/1000 = 6.2 nA. The peak row sets the highest Ikrum at ss, 1.62 V, -40 °C with cap low,
where Rf·Cf is shortest. The schematic step testbench of v1 gave these points.

| corner | Ikrum | peak | return |
|---|---|---|---|
| ss_rchigh_1v62_125 | 6 nA | 96.4 % | 1028 ns |
| ss_rchigh_1v62_125 | 7 nA | 96.0 % | 885 ns |
| ss_rchigh_1v62_125 | 8 nA | 95.7 % | 778 ns |
| ss_rclow_1v62_m40 | 16 nA | 91.1 % | 184 ns |
| ss_rclow_1v62_m40 | 32 nA | 87.9 % | 180 ns |
| ss_rclow_1v62_m40 | 64 nA | 84.2 % | 139 ns |

The window runs from about 6 nA to beyond 64 nA (v0 ended near 45 nA). We take 10 nA, because the
return row is the nearer edge and the parallel noise grows with Ikrum. With 10 nA the worst return
time is 626 ns, and a tenfold cut of the Ikrum mirror returns in more than 2 us at every corner, so
it is caught. The ballistic deficit is small because the rise is fast, and it is not the binding
edge of this core.

## Schematic results

`signoff sim signoff/csa.toml BENCH --schematic --samples 0` over the 13 corners of the
specification, on the netlist of this note (v1), gave these figures.

| row | limit | least | greatest | corner of the nearest figure |
|---|---|---|---|---|
| open_loop_gain | ≥ 40 dB | 67.1 dB | 70.4 dB | ff_rchigh_1v62_125 |
| peak_output | 80 to 105 % | 91.4 % | 96.2 % | ss_rchigh_1v62_m40 (greatest) |
| rise_time | ≤ 25 ns | 9.4 ns | 17.8 ns | ss_rclow_1v62_125 |
| return_time | ≤ 1000 ns | 288 ns | 626 ns | ss_rchigh_1v62_125 |
| enc | ≤ 200 e- | 110 e- | 144 e- | ff_rchigh_1v62_125 |
| power | ≤ 30 uW | 19.9 uW | 25.9 uW | fs_1v98_125 |
| supply_rejection | ≤ -20 dB, 10 and 50 fF | -33.7 dB | -27.1 dB | ss_rclow_1v62_m40, 50 fF |
| peak_output_light_load | 80 to 105 % at 10 fF | 96.9 % | 101.0 % | ss_rchigh_1v62_m40 |

The schematic has no junction or wiring capacitance, so its supply rejection is 6 dB better than
the extracted cell's, whose worst is -21.0 dB.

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

The results after extraction are in the datasheet and the design notes.
