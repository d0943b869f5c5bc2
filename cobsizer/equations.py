import math

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class EquationError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise EquationError(f"{name} is not a number: {value!r}")
        if value <= 0:
            raise EquationError(f"{name} must be positive, got {value:g}")


def thermal_voltage(temp_c):
    """kT/q in V at a temperature in degrees Celsius."""
    if not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c) or temp_c <= -KELVIN:
        raise EquationError(f"temperature is not a temperature: {temp_c!r}")
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# FOLDED CASCODE

def folded_cascode_gain(gm1, gds1, gds2, gm3, gds3, gds4):
    """DC gain |K0| of the folded cascode, gm1 times the output resistance.

    The output node sees the sink M4 in parallel with the cascode M3, which multiplies the
    resistance of the fold node (M1 and M2 in parallel) by gm3/gds3. The core is the one of
    "Readout Electronics for Pixel Detectors in Deep Submicron and 3D Technologies", section II.C.
    """
    _positive(gm1=gm1, gds1=gds1, gds2=gds2, gm3=gm3, gds3=gds3, gds4=gds4)
    cascode = (gm3 / gds3) / (gds1 + gds2)
    output = 1 / (gds4 + 1 / cascode)
    return gm1 * output


def dominant_pole(gain, gm1, c_out):
    """Dominant pole f0 in Hz of the core: its output resistance |K0|/gm1 against C_out."""
    _positive(gain=gain, gm1=gm1, c_out=c_out)
    return gm1 / (2 * math.pi * gain * c_out)


def fold_pole(gm3, c_fold):
    """Second pole in Hz, at the fold node: the cascode's source admittance gm3 against the
    node's capacitance."""
    _positive(gm3=gm3, c_fold=c_fold)
    return gm3 / (2 * math.pi * c_fold)


def unity_gain_frequency(gain, f0, f2):
    """Frequency in Hz where |K0/((1 + j·f/f0)·(1 + j·f/f2))| falls to 1.

    With f2 far above GBW it is GBW itself; a fold pole near GBW pulls it down.
    """
    _positive(gain=gain, f0=f0, f2=f2)
    # |A|² = 1 is a quadratic in f²
    a = 1 / (f0 ** 2 * f2 ** 2)
    b = 1 / f0 ** 2 + 1 / f2 ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def gain_bandwidth(gain, f0):
    """GBW = |K0|·f0, "Readout Electronics for Pixel Detectors in Deep Submicron and 3D
    Technologies", section II.C."""
    _positive(gain=gain, f0=f0)
    return gain * f0


# KRUMMENACHER FEEDBACK

def krummenacher_gm(i_krum, slope, temp_c):
    """gm10 = (Ikrum/2)/(n·UT) of a pair device in weak inversion, each device carrying half of
    the tail."""
    _positive(i_krum=i_krum, slope=slope)
    return i_krum / 2 / (slope * thermal_voltage(temp_c))


def feedback_resistance(gm10):
    """Rf ≈ 2/gm10, "Readout Electronics for Pixel Detectors in Deep Submicron and 3D
    Technologies", section II.C."""
    _positive(gm10=gm10)
    return 2 / gm10


def feedback_inductance(cg13, gm10, gm12):
    """Lf = 2·Cg13/(gm10·gm12), equation (1) of "Readout Electronics for Pixel Detectors in Deep
    Submicron and 3D Technologies", section II.C."""
    _positive(cg13=cg13, gm10=gm10, gm12=gm12)
    return 2 * cg13 / (gm10 * gm12)


def slew_rate(i_krum, cf):
    """Largest discharge slope in V/s: the pair steers at most Ikrum/2 out of Cf."""
    _positive(i_krum=i_krum, cf=cf)
    return i_krum / 2 / cf


# RISE

def rise_time_constant(gm1, c_in, c_out, cf):
    """Closed-loop time constant of a transconductance gm1 with Cf from output to input.

    c_in is the input node's capacitance to ground (detector, input device, wiring) and c_out
    the output's (load and wiring), both without Cf. Solving the two nodes with an ideal gm gives
    τr = (C_in·C_out + Cf·(C_in + C_out))/(gm1·Cf).
    """
    _positive(gm1=gm1, c_in=c_in, c_out=c_out, cf=cf)
    return (c_in * c_out + cf * (c_in + c_out)) / (gm1 * cf)


# LOOP
# One model of the CSA's pulse serves the peak, the rise, the return and the noise.

def _product(columns, matrix):
    """COLUMNS (time by state) times MATRIX transposed, column by column, because BLAS threads
    only spin on a product this narrow."""
    return np.stack([sum(columns[:, j] * matrix[i, j] for j in range(matrix.shape[1]))
                     for i in range(matrix.shape[0])], axis=1)


class Pulse:
    """Output of the CSA for a charge step, as a share of the undecayed step.

    The amplifier closes its loop through Cf with the rise pole τr. The Krummenacher current is
    taken from the input, so it passes the rise pole as well, and it lags the output by the pole
    of the pair's common source, τks = C_ks/(gm10 + gm11). In small signal the pulse is

        P(s) = τf·(1 + s·τks)/(τf·τr·τks·s³ + τf·(τr + τks)·s² + τf·s + 1)

    with τf = Rf·Cf, and the states are the step left on Cf (w), the output (u) and the common
    source (k):

        w' = 2·k/τf    u' = (w − u)/τr    k' = −(u + 2·k)/(2·τks)

    With an excursion and the pair's n·UT given, the pair is two weak-inversion devices on a
    common source: w' = −(2·n·UT/τf)·(e^(−k/n·UT) − 1) and
    k' = (n·UT/(2·τks))·(e^(−k/n·UT) + e^(−(u + k)/n·UT) − 2), whose differential current is the
    tanh of the output and whose common source moves with ln cosh of it. Without τks the pair
    is the tanh alone, w' = −(2·n·UT/τf)·tanh(u/(2·n·UT)). The nonlinear part is added by
    Picard iteration over the exact linear propagator on a fixed grid, so each search on the
    pulse has a count and no tolerance in seconds.
    """

    POINTS = 1500
    MOST_POINTS = 100000
    ITERATIONS = 12

    def __init__(self, tau_r, tau_f, tau_ks=0.0, excursion=0.0, n_ut=None):
        _positive(tau_r=tau_r, tau_f=tau_f)
        for name, value in (("tau_ks", tau_ks), ("excursion", excursion)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise EquationError(f"{name} must be a number not below 0, got {value!r}")
        if excursion > 0:
            _positive(n_ut=n_ut)
        self.tau_r, self.tau_f, self.tau_ks = tau_r, tau_f, tau_ks
        if tau_ks == 0:
            self.numerator = [tau_f]
            self.denominator = [tau_f * tau_r, tau_f, 1.0]
            self.matrix = np.array([[0, -1 / tau_f], [1 / tau_r, -1 / tau_r]])
        else:
            self.numerator = [tau_f * tau_ks, tau_f]
            self.denominator = [tau_f * tau_r * tau_ks, tau_f * (tau_r + tau_ks), tau_f, 1.0]
            self.matrix = np.array([[0, 0, 2 / tau_f], [1 / tau_r, -1 / tau_r, 0],
                                    [0, -1 / (2 * tau_ks), -1 / tau_ks]])
        poles = np.roots(self.denominator)
        if np.any(poles.real >= 0):
            raise EquationError("the loop's pulse has a pole that does not decay")
        self.slowest = float(-1 / poles.real.max())
        # the grid holds the rise with ten steps to τr at least
        horizon = 10 * self.slowest + 20 * tau_r
        count = min(max(self.POINTS, math.ceil(10 * horizon / tau_r)), self.MOST_POINTS)
        self.time = np.linspace(0, horizon, count + 1)
        self.output = self._solve(excursion, n_ut)

    # WAVEFORM

    def _solve(self, excursion, n_ut):
        eigenvalues, vectors = np.linalg.eig(self.matrix)
        inverse = np.linalg.inv(vectors)
        start = np.zeros(len(eigenvalues))
        start[0] = 1.0
        modes = np.exp(np.outer(self.time, eigenvalues)) * (inverse @ start)
        linear = np.real(_product(modes, vectors))
        if excursion == 0:
            return linear[:, 1]

        # each mode integrates its share of the nonlinear rate, held linear between grid points
        step = self.time[1]
        decay = np.exp(eigenvalues * step)
        late = (decay - 1 - eigenvalues * step) / (eigenvalues ** 2 * step)
        early = (decay - 1) / eigenvalues - late
        scale = n_ut / excursion
        # only the pair's rates are nonlinear, and they read only the output and the common source
        read = [1] if self.tau_ks == 0 else [1, 2]
        states = {index: linear[:, index] for index in read}
        for _ in range(self.ITERATIONS):
            rates = self._nonlinear_rate(states, scale)
            correction = []
            for mode in range(len(eigenvalues)):
                share = sum(rate * inverse[mode, index] for index, rate in rates.items())
                correction.append(signal.lfilter([late[mode], early[mode]], [1, -decay[mode]], share))
            updated = {index: linear[:, index] + np.real(sum(part * vectors[index, mode]
                                                             for mode, part in enumerate(correction)))
                       for index in read}
            change = np.max(np.abs(updated[1] - states[1]))
            states = updated
            if change < 1e-5:
                return states[1]
        raise EquationError(f"the loop's pulse does not settle in {self.ITERATIONS} iterations at an "
                            f"excursion of {excursion / n_ut:.3g} n·UT")

    def _nonlinear_rate(self, states, scale):
        """What the pair adds to the linear rates, in units of the excursion per second, for the
        states that it moves."""
        u = states[1]
        if self.tau_ks == 0:
            half = 2 * scale
            return {0: -(half * np.tanh(u / half) - u) / self.tau_f}
        k = states[2]
        source = np.exp(-k / scale)
        return {0: -(2 * scale * (source - 1) + 2 * k) / self.tau_f,
                2: (scale * (source + np.exp(-(u + k) / scale) - 2) + u + 2 * k) / (2 * self.tau_ks)}

    # FIGURES

    def peak(self):
        """Time and value of the largest output, refined by a parabola through the grid's
        largest point and its neighbours."""
        index = int(np.argmax(self.output))
        if 0 < index < len(self.output) - 1:
            before, top, after = self.output[index - 1:index + 2]
            curvature = before - 2 * top + after
            if curvature < 0:
                shift = (before - after) / (2 * curvature)
                return (self.time[index] + shift * self.time[1],
                        float(top - (before - after) * shift / 4))
        return self.time[index], float(self.output[index])

    def _between(self, index, level):
        # linear interpolation of the instant at which the output crosses LEVEL after INDEX
        low, high = self.output[index], self.output[index + 1]
        return self.time[index] + (level - low) / (high - low) * self.time[1]

    def crossing(self, level):
        """First instant on the leading edge at which the output reaches LEVEL."""
        _, peak = self.peak()
        if not 0 < level <= peak:
            raise EquationError(f"level {level:g} is not on the leading edge of a pulse of {peak:g}")
        index = int(np.argmax(self.output >= level))
        return self._between(max(index - 1, 0), level)

    def rise(self):
        """10 to 90 % of the peak on the leading edge."""
        _, peak = self.peak()
        return self.crossing(0.9 * peak) - self.crossing(0.1 * peak)

    def settle(self, band=0.05):
        """Last instant at which the output lies outside ±band of its peak, an undershoot of
        the pulse included."""
        _positive(band=band)
        _, peak = self.peak()
        level = band * peak
        outside = np.abs(self.output) > level
        if outside[-1]:
            raise EquationError(f"the pulse is still outside the band at {self.time[-1]:g} s")
        index = int(np.nonzero(outside)[0].max())
        sign = 1 if self.output[index] > 0 else -1
        return self._between(index, sign * level)

    # SMALL SIGNAL

    def transfer(self, frequency):
        """P(j·2π·f), the small-signal pulse's Laplace transform on the imaginary axis."""
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return np.polyval(self.numerator, s) / np.polyval(self.denominator, s)

    def shaped_peak(self, tau):
        """Largest output of a CR-RC shaper of time constant τ behind the small-signal pulse.

        Each pole p of the pulse, with its residue r, gives
        r·a·((e^(p·t) − e^(−a·t))/k − a·(e^(p·t) − e^(−a·t)·(1 + k·t))/k²) behind the shaper's
        impulse response a·(1 − a·t)·e^(−a·t), with a = 1/τ and k = a + p.
        """
        _positive(tau=tau)
        poles = np.roots(self.denominator)
        residues = np.polyval(self.numerator, poles) / np.polyval(np.polyder(self.denominator), poles)
        rate = 1 / tau
        time = np.linspace(0, self.peak()[0] + 20 * tau, 4001)[:, None]
        k = rate + poles
        # a pole on the shaper's own would divide by zero, and moving it by a millionth changes nothing
        k = np.where(np.abs(k) < 1e-6 * rate, 1e-6 * rate, k)
        own, shaper = np.exp(poles * time), np.exp(-rate * time)
        terms = rate * ((own - shaper) / k - rate * (own - shaper * (1 + k * time)) / k ** 2)
        response = np.abs(np.real(sum(terms[:, index] * residue for index, residue in enumerate(residues))))
        index = int(np.argmax(response))
        if 0 < index < len(response) - 1:
            before, top, after = response[index - 1:index + 2]
            curvature = before - 2 * top + after
            if curvature < 0:
                return float(top - (before - after) ** 2 / (8 * curvature))
        return float(response[index])


# PEAK

def mim_capacitance(w_um, l_um, ca, dw_um):
    """C = ca·(w + dw)·(l + dw), the kit's model of sky130_fd_pr__cap_mim_m3_1 (ca in F/um²)."""
    _positive(w_um=w_um, l_um=l_um, ca=ca)
    return ca * (w_um + dw_um) * (l_um + dw_um)


def ballistic_factor(tau_r, tau_f):
    """Peak of the two-pole pulse, x^(x/(1 − x)) with x = τr/τf: the share of the step that the
    decay leaves at the peak (the ballistic deficit of DR1)."""
    _positive(tau_r=tau_r, tau_f=tau_f)
    x = tau_r / tau_f
    if math.isclose(x, 1.0):
        return 1 / math.e
    return x ** (x / (1 - x))


def loop_ballistic_factor(tau_r, tau_f, tau_ks=0.0):
    """Peak share of the CSA's small-signal pulse, Q/Cf being 1."""
    return Pulse(tau_r, tau_f, tau_ks).peak()[1]


def charge_transfer(gain, cf, c_in):
    """Share of the detector charge that reaches Cf: K0·Cf/(C_in + (1 + K0)·Cf)."""
    _positive(gain=gain, cf=cf, c_in=c_in)
    return gain * cf / (c_in + (1 + gain) * cf)


def peak_share(cf_ref, cf, c_par, gain, c_in, pulse):
    """Peak as a share of Q/Cf_ref.

    The feedback parasitics c_par add to the design's Cf, the charge transfer loses what the
    finite gain leaves on the input, and the decay takes the peak of the loop's pulse. cf_ref
    and cf are the specified capacitor and the design's, each at the corner run.
    """
    _positive(cf_ref=cf_ref, cf=cf)
    if not isinstance(c_par, (int, float)) or not math.isfinite(c_par) or c_par < 0:
        raise EquationError(f"c_par must be a number not below 0, got {c_par!r}")
    feedback = cf + c_par
    return cf_ref / feedback * charge_transfer(gain, feedback, c_in) * pulse.peak()[1]


# RETURN

def slow_loop_undershoot(cf, gm10, gm12, cg13):
    """Undershoot of the slow loop as a share of the peak, about 2·Cf·gm12/(gm10·Cg13) (DR1)."""
    _positive(cf=cf, gm10=gm10, gm12=gm12, cg13=cg13)
    return 2 * cf * gm12 / (gm10 * cg13)


def return_time(pulse, undershoot, tau_slow, band=0.05):
    """Time from the injection until the output stays within the band around the baseline.

    The pulse settles into the band at pulse.settle(band), the pair's large-signal law included.
    An undershoot of the slow loop larger than the band then recovers with its time constant
    Cg13/gm12, which adds τslow·ln(undershoot/band).
    """
    _positive(tau_slow=tau_slow, band=band)
    if undershoot < 0:
        raise EquationError(f"undershoot must not be negative, got {undershoot:g}")
    time = pulse.settle(band)
    if undershoot > band:
        time += tau_slow * math.log(undershoot / band)
    return time


# NOISE
# CR-RC shaping with equal time constants τ weighs white series noise by e²/8 per τ, white
# parallel noise by e²/8 times τ, and 1/f series noise by e²/2.

def enc_series(noise_density, c_total, tau):
    """ENC in electrons of a white series voltage noise density en² (V²/Hz)."""
    _positive(noise_density=noise_density, c_total=c_total, tau=tau)
    return math.sqrt(math.e ** 2 / 8 * noise_density * c_total ** 2 / tau) / CHARGE


def enc_parallel(current, tau):
    """ENC in electrons of the shot noise 2·q·I of a current at the input."""
    _positive(current=current, tau=tau)
    return math.sqrt(math.e ** 2 / 8 * 2 * CHARGE * current * tau) / CHARGE


def enc_flicker(coefficient, c_total):
    """ENC in electrons of a 1/f series noise en²(f) = coefficient/f (V²)."""
    _positive(coefficient=coefficient, c_total=c_total)
    return math.sqrt(math.e ** 2 / 2 * coefficient * c_total ** 2) / CHARGE


def channel_noise(gm, temp_c, gamma=2 / 3):
    """Input-referred white noise 4·k·T·γ/gm of a MOS device in V²/Hz."""
    _positive(gm=gm, gamma=gamma)
    return 4 * BOLTZMANN * (temp_c + KELVIN) * gamma / gm


def enc_total(*parts):
    """Quadrature sum of ENC contributions."""
    for part in parts:
        if not isinstance(part, (int, float)) or not math.isfinite(part) or part < 0:
            raise EquationError(f"an ENC part is not a non-negative number: {part!r}")
    return math.sqrt(sum(part ** 2 for part in parts))


def pair_noise_density(frequency, pair, tail, leak, tau_ks=0.0):
    """Current-noise density in A²/Hz that the Krummenacher pair, its tail and the leakage device
    put into the input, at each frequency.

    PAIR holds the drain-current densities of M10 and M11, TAIL that of the tail M16 with its
    mirror's, LEAK that of M12, each a number or an array over the frequencies. The common source
    takes the sum i10 + i11 − i16 into the admittance 2·gm10 + s·C_ks, so M10 passes
    i10·(1 − x) − (i11 − i16)·x into the input with x = 1/(2·(1 + s·τks)). At low frequency this is
    (i10 − i11 + i16)/2, whose density is 2·q·I16/2 for shot noise with I16/2 in each device. M12
    adds its own.
    """
    if not isinstance(tau_ks, (int, float)) or not math.isfinite(tau_ks) or tau_ks < 0:
        raise EquationError(f"tau_ks must be a number not below 0, got {tau_ks!r}")
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    share = 1 / (2 * (1 + s * tau_ks))
    m10, m11 = pair
    parts = [np.asarray(value, dtype=float) * np.ones(s.shape) for value in (m10, m11, tail, leak)]
    if any(not np.all(np.isfinite(part)) or np.any(part < 0) for part in parts):
        raise EquationError("a drain-current noise density is not a non-negative number")
    m10, m11, tail, leak = parts
    return np.abs(1 - share) ** 2 * m10 + np.abs(share) ** 2 * (m11 + tail) + leak


def enc_loop(pulse, density, tau, start=1e3, stop=1e9, per_decade=50):
    """ENC in electrons of a current noise density at the input, density(f) in A²/Hz, through
    the CSA's pulse and a CR-RC shaper of time constant τ.

    The noise is integrated on the noise testbench's grid, and divided by the shaper's peak for
    one electron. Cf cancels. A series voltage noise en² at the input device's gate enters as
    the current density en²·(2π·f·C_total)².
    """
    _positive(tau=tau, start=start, stop=stop)
    if stop <= start:
        raise EquationError(f"the noise band {start:g} to {stop:g} Hz is empty")
    count = int(round(per_decade * math.log10(stop / start))) + 1
    frequency = np.logspace(math.log10(start), math.log10(stop), count)
    s = 2j * math.pi * frequency
    gain = np.abs(pulse.transfer(frequency) * s * tau / (1 + s * tau) ** 2) ** 2
    values = np.asarray(density(frequency), dtype=float) * np.ones_like(frequency)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise EquationError("the noise density is not a non-negative number at every frequency")
    power = float(np.sum((values[1:] * gain[1:] + values[:-1] * gain[:-1]) / 2 * np.diff(frequency)))
    return math.sqrt(power) / (CHARGE * pulse.shaped_peak(tau))


def series_density(voltage, c_total):
    """Input current density of a series voltage noise at the input device's gate, VOLTAGE in
    V²/Hz as a number or a function of the frequency: voltage·(2π·f·C_total)²."""
    _positive(c_total=c_total)
    if callable(voltage):
        return lambda f: voltage(f) * (2 * math.pi * np.asarray(f) * c_total) ** 2
    if not isinstance(voltage, (int, float)) or not math.isfinite(voltage) or voltage < 0:
        raise EquationError(f"the series noise must be a number not below 0, got {voltage!r}")
    return lambda f: voltage * (2 * math.pi * np.asarray(f) * c_total) ** 2


# IKRUM WINDOW

FIELDS = ("gm1", "c_in", "c_out", "cf", "cf_ref", "c_par", "c_ks", "gain", "slope", "temp_c", "cg13",
          "gm12_ratio")


class Corner:
    """Small-signal figures of the core at one corner, which the window needs.

    gm1; the input and output capacitances without Cf; the design's Cf and the specified Cf_ref
    at this corner's cap setting; the feedback parasitics; the capacitance of the pair's common
    source; the core gain; the slope factor of the pair; the temperature; Cg13; and gm12/gm10,
    which is about the ratio of the pair's slope factor to the leakage device's, because both
    carry half of Ikrum in weak inversion.
    """

    def __init__(self, name, charge=0.25e-15, **figures):
        missing = [field for field in FIELDS if field not in figures]
        unknown = [field for field in figures if field not in FIELDS]
        if missing or unknown:
            raise EquationError(f"corner {name}: missing {' '.join(missing) or 'nothing'}, "
                                f"unknown {' '.join(unknown) or 'nothing'}")
        _positive(**{key: value for key, value in figures.items() if key not in ("c_par", "c_ks", "temp_c")},
                  charge=charge)
        for key in ("c_par", "c_ks"):
            value = figures[key]
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise EquationError(f"corner {name}: {key} must be a number not below 0, got {value!r}")
        thermal_voltage(figures["temp_c"])
        self.name = name
        self.charge = charge
        self._pulses = {}
        for key, value in figures.items():
            setattr(self, key, value)

    def feedback(self):
        return self.cf + self.c_par

    def tau_r(self):
        return rise_time_constant(self.gm1, self.c_in, self.c_out, self.feedback())

    def gm10(self, i_krum):
        return krummenacher_gm(i_krum, self.slope, self.temp_c)

    def tau_f(self, i_krum):
        return feedback_resistance(self.gm10(i_krum)) * self.feedback()

    def tau_ks(self, i_krum):
        return self.c_ks / (2 * self.gm10(i_krum))

    def ringing_ikrum(self):
        """Ikrum above which τf falls under 4·τr and the loop's pulse rings."""
        return self.slope * thermal_voltage(self.temp_c) * self.feedback() / self.tau_r()

    def step(self):
        """The undecayed output step in V, Q/(Cf + C_par) times the charge transfer."""
        feedback = self.feedback()
        return self.charge / feedback * charge_transfer(self.gain, feedback, self.c_in)

    def pulse(self, i_krum):
        if i_krum not in self._pulses:
            self._pulses[i_krum] = Pulse(self.tau_r(), self.tau_f(i_krum), self.tau_ks(i_krum), self.step(),
                                         self.slope * thermal_voltage(self.temp_c))
        return self._pulses[i_krum]

    def peak(self, i_krum):
        return peak_share(self.cf_ref, self.cf, self.c_par, self.gain, self.c_in, self.pulse(i_krum))

    def rise_time(self, i_krum):
        return self.pulse(i_krum).rise()

    def return_time(self, i_krum):
        gm10 = self.gm10(i_krum)
        gm12 = gm10 * self.gm12_ratio
        undershoot = slow_loop_undershoot(self.feedback(), gm10, gm12, self.cg13)
        return return_time(self.pulse(i_krum), undershoot, self.cg13 / gm12)


def _edge(function, limit, low, high, falling):
    # bisection on a log scale between low and high, by count
    for _ in range(50):
        middle = math.sqrt(low * high)
        if (function(middle) > limit) == falling:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def ikrum_window(peak_corners, return_corners, peak_min=0.80, return_max=1000e-9,
                 search=(0.5e-9, 100e-9)):
    """Lowest and highest Ikrum that keep the return and the peak rows.

    The peak falls as Ikrum grows, because Rf·Cf shortens, so the peak corners (cold, cap low)
    give the highest Ikrum; the return time falls as Ikrum grows, so the return corners (hot,
    cap high) give the lowest. Over several corners the window is the narrowest. Returns
    (low, high, low corner, high corner) and raises when the window is empty. The search stops
    short of the Ikrum at which a corner's loop rings, and an edge beyond it is returned as that
    end.
    """
    if not peak_corners or not return_corners:
        raise EquationError("the window needs at least one peak corner and one return corner")
    start, stop = search
    _positive(start=start, stop=stop)
    stop = min([stop] + [0.9 * corner.ringing_ikrum() for corner in peak_corners + return_corners])
    if stop <= start:
        raise EquationError(f"the loop rings from {stop / 0.9 * 1e9:.3g} nA, below the search start")
    highs = []
    for corner in peak_corners:
        if corner.peak(start) < peak_min:
            raise EquationError(f"{corner.name}: the peak misses {peak_min:.0%} even at "
                                f"{start * 1e9:g} nA")
        if corner.peak(stop) >= peak_min:
            highs.append((stop, corner.name))
        else:
            highs.append((_edge(corner.peak, peak_min, start, stop, falling=True), corner.name))
    lows = []
    for corner in return_corners:
        if corner.return_time(stop) > return_max:
            raise EquationError(f"{corner.name}: the return time misses {return_max * 1e9:g} ns even "
                                f"at {stop * 1e9:g} nA")
        if corner.return_time(start) <= return_max:
            lows.append((start, corner.name))
        else:
            lows.append((_edge(corner.return_time, return_max, start, stop, falling=True), corner.name))
    high, high_name = min(highs)
    low, low_name = max(lows)
    if low > high:
        raise EquationError(f"no Ikrum window: the return row needs {low * 1e9:.2f} nA at {low_name} "
                            f"and the peak row allows {high * 1e9:.2f} nA at {high_name}")
    return low, high, low_name, high_name
