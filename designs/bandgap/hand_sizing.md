# Bandgap reference, hand sizing

The reference is a sub-1 V current-mode bandgap of the Banba kind. Three equal PMOS sources feed
node A, where Q1 and one R2 go to vss, node B, where R1 in series with Q2 and a second R2 go to
vss, and the output branch, where R3 to vss gives vref. An amplifier holds A and B equal, so each
source carries I = VBE1/R2 + ΔVBE/R1 and vref = R3·I holds only resistor ratios. Q1 is one
sky130_fd_pr__pnp_05v5_W3p40L3p40 and Q2 is eight of them, placed around Q1 in a 3×3 array. All
resistors are res_xhigh_po_0p35. We size the core for 1.0 uA a branch and vref = 0.6 V at tt and
27 °C. The amplifier, the PMOS sources and the start-up are not sized here, so they are ideal in
the simulations of this note.

## Core

| device | role | type | size | value at tt, 27 °C |
|---|---|---|---|---|
| Q1 | emitter at A | pnp_05v5_W3p40L3p40 | 1 unit | 463.5 nA, VBE1 659.5 mV |
| Q2 | emitter under R1 | pnp_05v5_W3p40L3p40 | 8 units in parallel | 463.5 nA, 57.9 nA a unit |
| R1 | ΔVBE resistor from B to Q2 | res_xhigh_po_0p35 | l = 15.965 um | 117.54 kOhm |
| R2 | A to vss and B to vss, two equal | res_xhigh_po_0p35 | l = 166.63 um each | 1228.8 kOhm |
| R3 | output to vss | res_xhigh_po_0p35 | l = 81.375 um | 600.0 kOhm |
| sources | three equal currents into A, B and the output | ideal | | 1.000 uA |
| amplifier | holds A and B equal | ideal | | |

Each base and collector is on vss. The kit's pnp has three pins (collector, base, emitter), and
its substrate is tied to the collector inside the model.

## How the figures were made

The hand values are the equations of `cobsizer.bandgap`, fed with a characterisation of the kit's
devices in ngspice on the combined library at tt.

- VBE of one diode-connected W3p40 at seven emitter currents from 25 nA to 1.6 uA, from -40 to
  125 °C in steps of 5 °C, is fitted with the law
  VBE(T, I) = VG·(1 − T/Tr) + VR·T/Tr − η·VT·ln(T/Tr) + n·VT·ln(I/Ir), with Tr at 27 °C and
  Ir = 100 nA. The fit gives VG = 1.1090 V, VR = 619.3 mV, η = 5.652 and n = 1.0129, with a
  worst residual of 55 uV.
- The 0.35 um resistor at l = 20 and 200 um gives 7376.0 Ohm per um of length and an intercept of
  -217 Ohm. Its value moves by 0.027 % at most from -40 to 125 °C, because the combined library's
  temperature coefficient is not applied by ngspice. The lengths are snapped to 0.005 um.

The simulated values come from an ideal-amplifier Banba deck of the kit's pnp and resistors at
these lengths, run by the bandgap equation tests (`pytest -s tests/test_bandgap_equations.py`).
Its three sources are voltage-controlled current sources of 1 uA per volt of a gate line, which a
gain of 1e6 drives from A − B. The deck sweeps the temperature from -40 to 125 °C in steps of
5 °C and takes an operating point at 27 °C. Further copies of the core in the same deck carry
plain resistors with either library's temperature law, an amplifier offset, a finite gain with
the sources' output resistance, or equal forced currents without the amplifier.

## Hand numbers at 27 °C

VT = kT/q = 25.865 mV and ln 8 = 2.0794. Q1 carries only ΔVBE/R1, the PTAT share, while the R2
take VBE1/R2. R2/R1 is set for dvref/dT = 0 at 27 °C, and VBE1's slope is taken along the current
that Q1 really carries (DR17). Q1's current depends on R2/R1 in turn, so the split of the branch
current is found in two passes from half of it.

| figure | equation | inputs | hand value | ideal deck |
|---|---|---|---|---|
| N | chosen | 3×3 array, Q1 in the middle | 8 | |
| ΔVBE | n·VT·ln N | n = 1.0129 | 54.48 mV | 54.45 mV |
| first pass | I1 = I/(1 + VBE1/((R2/R1)·ΔVBE)) | from I1 = 500 nA, slope -1.8910 mV/K, R2/R1 = 10.419, VBE1 = 661.44 mV | 461.82 nA | |
| second pass | the same | from I1 = 461.82 nA, slope -1.8980 mV/K, R2/R1 = 10.457, VBE1 = 659.36 mV | 463.51 nA | 463.36 nA |
| VBE1 slope | d/dT of VBE(T, ΔVBE/R1) | I1 = 463.5 nA | -1.898 mV/K | -1.898 mV/K |
| R1 | ΔVBE/I1 | 54.48 mV, 463.5 nA | 117.54 kOhm | 117.51 kOhm |
| R2 | (R2/R1)·R1 | R2/R1 = 1.8976/0.18151 = 10.455, dΔVBE/dT = ΔVBE/T | 1228.8 kOhm | 1228.8 kOhm |
| R3 | vref/I | 0.6 V, 1.0 uA | 600.0 kOhm | 600.0 kOhm |
| I | VBE1/R2 + ΔVBE/R1 | 659.45 mV, 54.48 mV | 1000.1 nA | 1000.0 nA |
| vref | R3·I | | 600.09 mV | 600.00 mV |

A third pass moves R1 and R2 by 0.02 % and R2/R1 by less than 0.001 %. At a constant 463 nA the
slope of VBE1 would be -1.986 mV/K, and R2/R1 from it would be 4.6 % high. The deck's R1 is
0.03 % under the characterised value, because the resistor's body depends on the voltage of its far end to the
substrate, which sits at VBE2 in the core and at 0 V in the characterisation.

## Temperature ends

| figure | -40 °C, hand | -40 °C, deck | 27 °C, hand | 27 °C, deck | 125 °C, hand | 125 °C, deck |
|---|---|---|---|---|---|---|
| Q1 current I1 | 360.0 nA | 360.2 nA | 463.5 nA | 463.4 nA | 614.8 nA | 615.2 nA |
| VBE1 | 783.36 mV | 783.38 mV | 659.45 mV | 659.44 mV | 467.69 mV | 467.71 mV |
| ΔVBE | 42.32 mV | 42.32 mV | 54.48 mV | 54.45 mV | 72.27 mV | 72.27 mV |
| I | 997.5 nA | 997.7 nA | 1000.1 nA | 1000.0 nA | 995.4 nA | 995.8 nA |
| vref | 598.51 mV | 598.63 mV | 600.09 mV | 600.00 mV | 597.26 mV | 597.44 mV |

The box tempco, (max − min)/(mean·165 °C) over the 5 °C grid, is 28.63 ppm/°C by hand and
25.85 ppm/°C in the deck. The equations are 2.8 ppm/°C high because the fitted law makes ΔVBE
exactly n·VT·ln 8, while the kit's ΔVBE lies up to 0.03 mV under it between 0 and 75 °C, and R3/R1
of 5.1 carries that into vref. vref and I agree within 0.04 % at all three temperatures.

With the slope set to zero at 27 °C, vref peaks there and falls by 1.6 mV to -40 °C and by
2.8 mV to 125 °C (1.4 and 2.6 mV in the deck). Putting the zero at 40 °C (R2/R1 = 10.55) balances
the two ends and brings the hand figure to 22.1 ppm/°C, which leaves more room under the
30 ppm/°C row.

## Resistor law and Ikrum

Every current of the core is a voltage over res_xhigh_po, so Ikrum follows the resistor's
temperature law, which the combined library states but ngspice does not apply (DR19).

| library | tc1 | tc2 | Tnom | R at -40 °C | R at 125 °C |
|---|---|---|---|---|---|
| combined, as stated | -1.47e-3 - 5e-7·2000 = -2.47e-3 /K | 2.7e-6 /K² | 25 °C | +17.2 % | -22.0 % |
| older ngspice library | -1.47e-3 /K | 2.7e-6 /K² | 27 °C | +11.1 % | -11.8 % |
| combined, as ngspice runs it | 0 | 0 | | 0 | 0 |

The Ikrum chain copies the branch current at a gain k of about 0.01 (a PMOS copy of 100 nA and a
10:1 NMOS mirror), set so that Ikrum is 10 nA at 27 °C by hand on the flat law. The hand values
are Ikrum = k·(VBE1/R2(T) + ΔVBE/R1(T)), with Q1 at ΔVBE/R1(T). A chain that mirrors only the R2
current is scaled to 10 nA in the same way. The deck's copies with plain resistors under each law
give the simulated values.

| chain | law | -40 °C, hand | -40 °C, deck | 27 °C, hand | 27 °C, deck | 125 °C, hand | 125 °C, deck |
|---|---|---|---|---|---|---|---|
| copy of I | flat | 9.974 nA | 9.976 nA | 10.000 nA | 9.999 nA | 9.953 nA | 9.957 nA |
| copy of I | combined | 8.488 nA | 8.490 nA | 10.051 nA | 10.048 nA | 12.850 nA | 12.851 nA |
| copy of I | older | 8.965 nA | 8.966 nA | 10.000 nA | 9.997 nA | 11.326 nA | 11.327 nA |
| copy of VBE1/R2 | combined | 10.094 nA | 10.095 nA | 10.052 nA | 10.051 nA | 9.260 nA | 9.260 nA |
| copy of VBE1/R2 | older | 10.667 nA | 10.667 nA | 10.000 nA | 10.000 nA | 8.117 nA | 8.117 nA |

A copy of the branch current spans 8.49 to 12.85 nA at tt under the combined library's stated
law. The resistor corners of ±15 % take it to about 7.4 and 15.1 nA, past the 14 nA edge of the
window. A chain that mirrors only the R2 current stays within 9.26 to 10.10 nA at tt, because
VBE1 and the resistor fall together, and the same corners leave it at about 8.1 to 11.9 nA.

vref holds only ratios, but Q1's current is ΔVBE/R1(T), so the law changes VBE1's slope by
n·VT·tc1 and reaches the tempco through R3/R2.

| sized on | R2/R1 | tempco on the flat law | on the older law | on the combined law |
|---|---|---|---|---|
| flat law (this note) | 10.455 | 28.6 ppm/°C, deck 25.9 | 29.7 ppm/°C, deck 27.1 | 46.0 ppm/°C, deck 45.0 |
| older law | 10.248 | 50.4 ppm/°C | 25.9 ppm/°C | 22.1 ppm/°C |
| combined law, as stated | 10.107 | 68.8 ppm/°C | 40.7 ppm/°C | 18.4 ppm/°C |

The hand figures without a deck value were not simulated. A core sized for the combined
library's stated law therefore reads about 69 ppm/°C in signoff, which runs that library with the
flat law, and a core sized for signoff reads 46 ppm/°C under the stated law.

## Offset, line regulation and start-up

The amplifier's offset Vos adds to ΔVBE. The PTAT current moves by Vos/R1 = 8.51 nA per mV, 1.84 %
of it. The B-side R2 then carries Vos/R2 more than the A side, and VBE1 follows Q1's current into
R2, so vref moves by R3·Vos·(1 + re/R2)·((1 + re/R2)/R1 + 1/R2), with re = n·VT/I1 = 56.5 kOhm.

| figure | equation | inputs | hand value | ideal deck, 1 mV |
|---|---|---|---|---|
| vref per mV of offset | R3·Vos/R1 | R3/R1 = 5.10 | 5.10 mV | |
| vref per mV of offset | R3·Vos·(1 + re/R2)·((1 + re/R2)/R1 + 1/R2) | re/R2 = 0.046 | 6.10 mV | 6.08 mV at 27 °C, 6.08 and 6.09 mV at -40 and 125 °C |

The reference_spread row allows σ/mean of 1 %, 6 mV of vref, so the amplifier's offset σ must stay
under about 1 mV before the resistors' mismatch is counted.

Line regulation follows from the amplifier's gain A, the sources' gm and output resistance ro, and
the core's sense |d(VA − VB)/dI| = (re + R1) ∥ R2 − re ∥ R2 = 98.4 kOhm. A supply step moves each
source by δvdd·(1/ro + s·gm), where s is the share of the step that reaches the sources'
source-gate voltage (1 with the gate line referred to vss, 0 with it referred to vdd), and the loop
divides that by 1 + A·gm·sense.

| gate line | equation | inputs | hand value | deck, A = 2000 |
|---|---|---|---|---|
| referred to vss, s = 1 | (1/ro + gm)/(I·(1 + A·gm·sense)) | A = 2000, gm = 6 uS, ro = 20 MOhm | 0.510 %/V | 0.500 %/V |
| referred to vdd, s = 0 | (1/ro)/(I·(1 + A·gm·sense)) | the same | 0.0042 %/V | 0.0041 %/V |

0.5 %/V with the gate line on vss asks for A = 2047 (66.2 dB). With the line referred to vdd only
the sources' output resistance is left, and at ro = 20 MOhm a gain of 15 would do, as far as the
gate line truly follows vdd.

With equal currents forced into A and B, VA − VB is small until the diodes take most of the
current, and the amplifier's offset can hold the core there (DR16). The hand values use
exponential diodes anchored at the working point, and the deck forces the currents into the kit's
devices.

| figure | -40 °C, hand | -40 °C, deck | 27 °C, hand | 27 °C, deck |
|---|---|---|---|---|
| VA − VB at 40 % of the current | 0.002 mV | 0.011 mV | 4.97 mV | 5.17 mV |
| VA − VB at 50 % | 0.68 mV | 0.83 mV | 30.6 mV | 30.8 mV |
| VA − VB at 60 % | 22.0 mV | 22.3 mV | 33.4 mV | 33.5 mV |
| least share of the current for an offset of 0.1 mV | 46.8 % | 45.8 % | 31.1 % | 30.3 % |
| least share for 0.5 mV | 49.5 % | 49.0 % | 34.6 % | 34.2 % |
| least share for 1 mV | 50.7 % | 50.3 % | 36.1 % | 35.8 % |

A start-up that releases above 60 % of the nominal current at -40 °C leaves 22 mV between A and
B, far above any offset of the pair, so that release point holds for this core.
