import math

import numpy as np

from cobsizer.equations import BOLTZMANN, CHARGE, KELVIN, EquationError, _positive, thermal_voltage

REFERENCE_TEMP_C = 27.0


def _number(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise EquationError(f"{name} is not a number: {value!r}")


def _units(n_units):
    if not isinstance(n_units, int) or isinstance(n_units, bool) or n_units < 2:
        raise EquationError(f"n_units must be a whole number of emitters from 2, got {n_units!r}")


# CORE

def delta_vbe(temp_c, n_units, ideality=1.0):
    """ΔVBE = n·VT·ln(N) between one emitter and N in parallel at the same total current.

    The two emitters of the Banba core carry equal currents, so Q2's current density is 1/N of
    Q1's ("A CMOS Bandgap Reference Circuit with Sub-1-V Operation"). The ideality n is 1 for an
    ideal junction. The kit's pnp fits about 1.013 at its emitter, because the emitter current
    holds the base current, whose recombination part has an ideality of 1.64 in the model.
    """
    _units(n_units)
    _positive(ideality=ideality)
    return ideality * thermal_voltage(temp_c) * math.log(n_units)


def branch_current(vbe, delta, r1, r2):
    """Current of each PMOS source, I = VBE1/R2 + ΔVBE/R1.

    The amplifier holds A and B equal, so the two R2 carry VBE1/R2 each, and R1 carries ΔVBE,
    which sets Q1's and Q2's current ("A CMOS Bandgap Reference Circuit with Sub-1-V
    Operation").
    """
    _positive(vbe=vbe, delta=delta, r1=r1, r2=r2)
    return vbe / r2 + delta / r1


def reference_voltage(r3, current):
    """vref = R3·I, the output source's copy of the branch current into R3."""
    _positive(r3=r3, current=current)
    return r3 * current


def box_tempco(temps_c, values):
    """Box-method temperature coefficient in 1/K of a curve sampled at temps_c.

    (max − min)/(mean·(Tmax − Tmin)), the tempco row's definition over -40 to 125 °C.
    """
    temps = np.asarray(temps_c, dtype=float)
    samples = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != samples.shape or len(temps) < 2:
        raise EquationError(f"the curve needs two or more samples and one temperature each, got "
                            f"{temps.shape} temperatures and {samples.shape} values")
    if not np.all(np.isfinite(temps)) or not np.all(np.isfinite(samples)):
        raise EquationError("the curve holds a value that is not a number")
    span = temps.max() - temps.min()
    mean = samples.mean()
    if span <= 0:
        raise EquationError(f"the curve spans no temperature, all samples at {temps[0]:g} °C")
    if mean <= 0:
        raise EquationError(f"the curve's mean must be positive, got {mean:g}")
    return float((samples.max() - samples.min()) / (mean * span))


# RESISTOR LAW

def resistor_value(resistance, temp_c, tc1, tc2, tnom_c):
    """R(T) = R(Tnom)·(1 + tc1·(T − Tnom) + tc2·(T − Tnom)²), the kit's resistor law (DR19)."""
    _positive(resistance=resistance)
    _number(tc1=tc1, tc2=tc2, tnom_c=tnom_c)
    thermal_voltage(temp_c)
    step = temp_c - tnom_c
    factor = 1 + tc1 * step + tc2 * step ** 2
    if factor <= 0:
        raise EquationError(f"the law tc1 {tc1:g}/K, tc2 {tc2:g}/K² takes the resistor to "
                            f"{factor:.3g} of its value at {temp_c:g} °C")
    return resistance * factor


class ResistorLaw:
    """Temperature law of res_xhigh_po: tc1, tc2 and the temperature at which R is given."""

    def __init__(self, tc1, tc2, tnom_c):
        _number(tc1=tc1, tc2=tc2, tnom_c=tnom_c)
        self.tc1, self.tc2, self.tnom_c = tc1, tc2, tnom_c

    def value(self, resistance, temp_c):
        return resistor_value(resistance, temp_c, self.tc1, self.tc2, self.tnom_c)

    def factor(self, temp_c):
        return self.value(1.0, temp_c)


# The combined library states tc1 = -1.47e-3 - 5e-7·Rs at Rs = 2000 Ohm/sq on a model that
# ngspice ignores, so a deck of that library runs the flat law. The older library names no
# Tnom, so ngspice's 27 °C applies to it.
FLAT_LAW = ResistorLaw(0.0, 0.0, REFERENCE_TEMP_C)
COMBINED_LAW = ResistorLaw(-1.47e-3 - 5e-7 * 2000, 2.7e-6, 25.0)
OLDER_LAW = ResistorLaw(-1.47e-3, 2.7e-6, REFERENCE_TEMP_C)


# EMITTER

class EmitterLaw:
    """VBE of one diode-connected emitter as a function of temperature and emitter current.

        VBE(T, I) = VG·(1 − T/Tr) + VR·T/Tr − η·VT·ln(T/Tr) + n·VT·ln(I/Ir)

    with T in kelvin, Tr at 27 °C and Ir the reference current, so VR is VBE at Tr and Ir, VG
    the extrapolated bandgap, η the saturation current's temperature exponent and n the
    ideality ("Accurate Analysis of Temperature Effects in IC-VBE Characteristics with
    Application to Bandgap Reference Sources"). The form is linear in VG, VR, η and n, so a
    least-squares fit to simulated samples is one solve, and it holds the kit's W3p40 to
    about 0.06 mV from 25 nA to 1.6 uA over -40 to 125 °C.

    The law makes ΔVBE exactly n·VT·ln(N). The kit's ΔVBE of 8:1 near 50 and 400 nA lies up to
    0.03 mV under it in the middle of the range, and R3/R1 of about 5 carries that into vref,
    so a tempco predicted from the law reads about 3 ppm/°C above a simulation's.
    """

    def __init__(self, vg, vr, eta, ideality, reference_current=100e-9):
        _positive(vg=vg, vr=vr, ideality=ideality, reference_current=reference_current)
        _number(eta=eta)
        self.vg, self.vr, self.eta, self.ideality = vg, vr, eta, ideality
        self.reference_current = reference_current
        self.residual = None

    @staticmethod
    def _columns(temp_c, current, reference_current):
        kelvin = temp_c + KELVIN
        scale = kelvin / (REFERENCE_TEMP_C + KELVIN)
        vt = BOLTZMANN * kelvin / CHARGE
        return [1 - scale, scale, -vt * math.log(scale), vt * math.log(current / reference_current)]

    @classmethod
    def fit(cls, samples, reference_current=100e-9):
        """Least-squares law through samples of (temperature in °C, emitter current, VBE).

        The samples must span three temperatures or more and two currents or more, because each
        of the four terms needs its own direction.
        """
        _positive(reference_current=reference_current)
        samples = list(samples)
        rows, measured = [], []
        for sample in samples:
            if len(sample) != 3:
                raise EquationError(f"a VBE sample is (temperature, current, VBE), got {sample!r}")
            temp_c, current, vbe = sample
            thermal_voltage(temp_c)
            _positive(current=current, vbe=vbe)
            rows.append(cls._columns(temp_c, current, reference_current))
            measured.append(vbe)
        temps = {sample[0] for sample in samples}
        currents = {sample[1] for sample in samples}
        if len(temps) < 3 or len(currents) < 2:
            raise EquationError(f"the VBE samples span {len(temps)} temperatures and {len(currents)} "
                                f"currents; the fit needs 3 and 2 at least")
        solution, *_ = np.linalg.lstsq(np.array(rows), np.array(measured), rcond=None)
        law = cls(*(float(value) for value in solution), reference_current=reference_current)
        law.residual = float(np.max(np.abs(np.array(rows) @ solution - measured)))
        return law

    def vbe(self, temp_c, current):
        thermal_voltage(temp_c)
        _positive(current=current)
        terms = self._columns(temp_c, current, self.reference_current)
        return self.vg * terms[0] + self.vr * terms[1] + self.eta * terms[2] + self.ideality * terms[3]

    def delta(self, temp_c, n_units):
        """ΔVBE of one emitter against N at the same current; the law makes it independent of
        the current."""
        return delta_vbe(temp_c, n_units, self.ideality)


# SIZING

def ptat_slope(emitter, temp_c, r1, n_units, law=FLAT_LAW, step=0.5):
    """dVBE1/dT along the current Q1 really carries, ΔVBE/R1(T), by a central difference; r1
    is given at the law's nominal temperature.

    A constant-current slope is steeper, because the PTAT current raises VBE1 as it grows
    (DR17).
    """
    _positive(r1=r1, step=step)

    def along(temp):
        return emitter.vbe(temp, emitter.delta(temp, n_units) / law.value(r1, temp))

    return (along(temp_c + step) - along(temp_c - step)) / (2 * step)


def resistor_ratio(emitter, temp_c, ptat_current, n_units, law=FLAT_LAW):
    """R2/R1 for dvref/dT = 0 at temp_c, with Q1 at ptat_current there.

    vref = (R3/R2)·VBE1 + (R3/R1)·ΔVBE when the three resistors share one law, so the slope
    vanishes for R2/R1 = −(dVBE1/dT)/(dΔVBE/dT), VBE1 taken along Q1's own current.

    Q1's current is ΔVBE/R1(T), so the resistor's law reaches VBE1's slope by n·VT·tc1. At the
    combined library's stated tc1 this moves R2/R1 by about 3 %. At N = 8 and 1 uA a core sized
    on the flat law reads 29 ppm/°C on it and 46 ppm/°C under the stated law.
    """
    _positive(ptat_current=ptat_current)
    delta = emitter.delta(temp_c, n_units)
    slope = ptat_slope(emitter, temp_c, delta / ptat_current / law.factor(temp_c), n_units, law)
    rise = delta / (temp_c + KELVIN)
    if slope >= 0:
        raise EquationError(f"VBE1 does not fall with temperature at {temp_c:g} °C ({slope * 1e3:.3g} mV/K)")
    return -slope / rise


def size_core(emitter, n_units, current, vref, law=FLAT_LAW, temp_c=REFERENCE_TEMP_C, passes=2):
    """R1, R2, R3 and Q1's current for a branch current and vref with dvref/dT = 0 at temp_c.

    Q1's share of the branch current depends on R2/R1, and the slope that sets R2/R1 depends
    on Q1's current, so the split is found in passes, from half of the branch current (DR17).
    Each pass takes I1 = I/(1 + VBE1/((R2/R1)·ΔVBE)). Returns (r1, r2, r3, ptat_current) at
    the law's nominal temperature.
    """
    _units(n_units)
    _positive(current=current, vref=vref)
    if not isinstance(passes, int) or isinstance(passes, bool) or passes < 1:
        raise EquationError(f"passes must be a whole number from 1, got {passes!r}")
    ptat = current / 2
    for _ in range(passes):
        ratio = resistor_ratio(emitter, temp_c, ptat, n_units, law)
        delta = emitter.delta(temp_c, n_units)
        ptat = current / (1 + emitter.vbe(temp_c, ptat) / (ratio * delta))
    ratio = resistor_ratio(emitter, temp_c, ptat, n_units, law)
    r1 = emitter.delta(temp_c, n_units) / ptat / law.factor(temp_c)
    return r1, ratio * r1, vref / current / law.factor(temp_c), ptat


class Core:
    """The Banba core of an emitter law, N, R1, R2 and R3 at the resistor law's nominal
    temperature, and the resistor law, evaluated at any temperature."""

    def __init__(self, emitter, n_units, r1, r2, r3, law=FLAT_LAW):
        _units(n_units)
        _positive(r1=r1, r2=r2, r3=r3)
        self.emitter, self.n_units, self.law = emitter, n_units, law
        self.r1, self.r2, self.r3 = r1, r2, r3

    def resistors(self, temp_c):
        return tuple(self.law.value(value, temp_c) for value in (self.r1, self.r2, self.r3))

    def delta(self, temp_c):
        return self.emitter.delta(temp_c, self.n_units)

    def ptat_current(self, temp_c):
        return self.delta(temp_c) / self.law.value(self.r1, temp_c)

    def vbe(self, temp_c):
        return self.emitter.vbe(temp_c, self.ptat_current(temp_c))

    def current(self, temp_c):
        r1, r2, _ = self.resistors(temp_c)
        return branch_current(self.vbe(temp_c), self.delta(temp_c), r1, r2)

    def vref(self, temp_c):
        return reference_voltage(self.law.value(self.r3, temp_c), self.current(temp_c))

    def tempco(self, temps_c):
        return box_tempco(temps_c, [self.vref(float(temp)) for temp in temps_c])

    def ikrum(self, temp_c, ctat_gain, ptat_gain):
        """Ikrum of an output chain that mirrors the core's CTAT share VBE1/R2 by ctat_gain and
        its PTAT share ΔVBE/R1 by ptat_gain; a copy of the branch current has equal gains.

        Both shares are voltages over res_xhigh_po, so Ikrum follows the resistor law, while
        vref holds resistor ratios and meets the law only through Q1's current (DR19).
        """
        _number(ctat_gain=ctat_gain, ptat_gain=ptat_gain)
        if ctat_gain < 0 or ptat_gain < 0 or ctat_gain + ptat_gain == 0:
            raise EquationError(f"the chain's gains must be non-negative and not both 0, got "
                                f"{ctat_gain:g} and {ptat_gain:g}")
        r1, r2, _ = self.resistors(temp_c)
        return ctat_gain * self.vbe(temp_c) / r2 + ptat_gain * self.delta(temp_c) / r1

    def sense(self, temp_c):
        r1, r2, _ = self.resistors(temp_c)
        return core_sense(self.ptat_current(temp_c), r1, r2, temp_c, self.emitter.ideality)

    def forced_difference(self, ratio, temp_c):
        r1, r2, _ = self.resistors(temp_c)
        return forced_difference(ratio, self.ptat_current(temp_c), self.vbe(temp_c), r1, r2,
                                 self.n_units, temp_c, self.emitter.ideality)

    def release_ratio(self, offset, temp_c):
        r1, r2, _ = self.resistors(temp_c)
        return release_ratio(offset, self.ptat_current(temp_c), self.vbe(temp_c), r1, r2,
                             self.n_units, temp_c, self.emitter.ideality)


# OFFSET

def offset_ptat_shift(vos, r1):
    """Move of the PTAT current for an amplifier offset vos that adds to ΔVBE, Vos/R1 (DR22).

    Relative to the PTAT current ΔVBE/R1 it is Vos/ΔVBE, about 1.9 % per mV at N = 8. vos is
    signed.
    """
    _number(vos=vos)
    _positive(r1=r1)
    return vos / r1


def offset_reference_shift(vos, r1, r2, r3, ptat_current, temp_c, ideality=1.0):
    """Move of vref for an amplifier offset vos that adds to ΔVBE, to first order in vos.

    The amplifier holds B at VA + vos, so B's R2 takes vos/R2 more than A's and Q2 carries
    vos/R2 less than Q1. With re = n·VT/I1 the loop around R1 gives
    R1·δI2 = vos + re·(δI1 − δI2), hence δI2 = vos·(1 + re/R2)/R1 and δI1 = δI2 + vos/R2.
    The source current grows by δI1·(1 + re/R2), because VBE1 moves by re·δI1 into R2, so

        δvref = R3·vos·(1 + re/R2)·((1 + re/R2)/R1 + 1/R2)

    which is R3·Vos/R1 when re and R1 are small against R2 (DR22); at N = 8 and 1 uA the
    corrections add about a fifth.
    """
    _number(vos=vos)
    _positive(r1=r1, r2=r2, r3=r3, ptat_current=ptat_current, ideality=ideality)
    re = ideality * thermal_voltage(temp_c) / ptat_current
    return r3 * vos * (1 + re / r2) * ((1 + re / r2) / r1 + 1 / r2)


# LINE REGULATION

def core_sense(ptat_current, r1, r2, temp_c, ideality=1.0):
    """|d(VA − VB)/dI| of the core for equal currents I forced into A and B, in ohms.

    A sees Q1's re = n·VT/I1 in parallel with R2, B sees re + R1 in parallel with R2, so the
    difference falls by ((re + R1) ∥ R2 − re ∥ R2) per ampere; this is the transresistance
    that the amplifier's gain multiplies in the loop.
    """
    _positive(ptat_current=ptat_current, r1=r1, r2=r2, ideality=ideality)
    re = ideality * thermal_voltage(temp_c) / ptat_current
    return (re + r1) * r2 / (re + r1 + r2) - re * r2 / (re + r2)


def line_regulation(gain, r_out, gm, current, sense, gate_share):
    """Relative change of vref per volt of supply, in 1/V.

    Each PMOS source carries I = gm·vsg + (vdd − vd)/ro. A supply step δvdd, with the
    amplifier's input held, moves vsg by gate_share·δvdd (0 when the gate line is referred to
    vdd, 1 when it is referred to vss) and each source by δvdd·(1/ro + gate_share·gm), since
    the drains at VA, VB and vref stay put. The loop returns gm·A·sense of every current error
    through the gate line, so the core's current moves by

        δI = δvdd·(1/ro + gate_share·gm)/(1 + A·gm·sense)

    The output source shares the gate and sees the same δvdd across it, so it moves by the
    same δI, and vref = R3·I moves by δI/I of itself. Terms of R/ro are left out.
    """
    _positive(gain=gain, r_out=r_out, gm=gm, current=current, sense=sense)
    _number(gate_share=gate_share)
    if not 0 <= gate_share <= 1:
        raise EquationError(f"gate_share must lie from 0 to 1, got {gate_share:g}")
    return (1 / r_out + gate_share * gm) / (current * (1 + gain * gm * sense))


# START-UP

def _bisect(residual, low, high, steps):
    # residual rises from below 0 at low to above 0 at high
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if residual(middle) > 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def forced_difference(ratio, ptat_current, vbe, r1, r2, n_units, temp_c, ideality=1.0):
    """VA − VB with equal currents ratio·I0 forced into A and B, I0 the nominal branch current.

    The diodes follow I = Is·exp(V/(n·VT)), Q1 with Is = I1·exp(−VBE1/(n·VT)) from the nominal
    point and Q2 with N·Is, and R1 is taken to carry I1·R1 = n·VT·ln(N) there, so the
    difference is 0 at the nominal point. Below it Q2's larger area lets B's path through R1
    conduct at a lower voltage than Q1, so VA − VB is positive, and where the current goes
    mostly through the R2 the difference is small. That is the dead band, where the amplifier's offset can hold
    the core (DR16). Each node is solved by bisection on its diode current, with a count.
    """
    _units(n_units)
    _positive(ratio=ratio, ptat_current=ptat_current, vbe=vbe, r1=r1, r2=r2, ideality=ideality)
    n_vt = ideality * thermal_voltage(temp_c)
    forced = ratio * (ptat_current + vbe / r2)

    def node_a(diode):
        return n_vt * math.log(diode / ptat_current) + vbe

    def node_b(diode):
        return n_vt * math.log(diode / (n_units * ptat_current)) + vbe + diode * r1

    lowest = forced * 1e-30
    diode_a = _bisect(lambda diode: node_a(diode) / r2 + diode - forced, lowest, forced, 200)
    diode_b = _bisect(lambda diode: node_b(diode) / r2 + diode - forced, lowest, forced, 200)
    return node_a(diode_a) - node_b(diode_b)


def release_ratio(offset, ptat_current, vbe, r1, r2, n_units, temp_c, ideality=1.0, points=200, steps=60):
    """Least share of the nominal current at which the forced VA − VB reaches the offset.

    Below it the difference is smaller than the amplifier's offset and the core can stay at a
    low current once the start-up lets go, so the start-up must release above this share
    (DR16). The shares from 0 to 1 are scanned on a grid of points, and the first crossing is
    refined by bisection with a count of steps. Raises when the difference never reaches the
    offset.
    """
    _positive(offset=offset)
    if not isinstance(points, int) or not isinstance(steps, int) or points < 2 or steps < 1:
        raise EquationError(f"points and steps must be whole numbers from 2 and 1, got {points!r}, {steps!r}")

    def difference(ratio):
        return forced_difference(ratio, ptat_current, vbe, r1, r2, n_units, temp_c, ideality)

    grid = [index / points for index in range(1, points)]
    below = grid[0]
    if difference(below) >= offset:
        raise EquationError(f"the difference is {difference(below) * 1e3:.3g} mV already at "
                            f"{below:.3g} of the current, above the offset")
    largest = 0.0
    for ratio in grid[1:]:
        value = difference(ratio)
        largest = max(largest, value)
        if value >= offset:
            low, high = below, ratio
            for _ in range(steps):
                middle = (low + high) / 2
                if difference(middle) >= offset:
                    high = middle
                else:
                    low = middle
            return (low + high) / 2
        below = ratio
    raise EquationError(f"the forced difference peaks at {largest * 1e3:.3g} mV, under the "
                        f"offset of {offset * 1e3:.3g} mV")
