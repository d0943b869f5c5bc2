import math

import numpy as np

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


def two_pole_pulse(t, tau_r, tau_f):
    """Response to a charge step of a rise pole τr and a decay pole τf, normalised to the
    undecayed step: τf/(τf − τr)·(e^(−t/τf) − e^(−t/τr))."""
    if math.isclose(tau_r, tau_f):
        return t / tau_f * math.exp(-t / tau_f)
    return tau_f / (tau_f - tau_r) * (math.exp(-t / tau_f) - math.exp(-t / tau_r))


def peak_time(tau_r, tau_f):
    """Time of the two-pole pulse's peak, τr·τf/(τf − τr)·ln(τf/τr)."""
    _positive(tau_r=tau_r, tau_f=tau_f)
    if math.isclose(tau_r, tau_f):
        return tau_f
    return tau_r * tau_f / (tau_f - tau_r) * math.log(tau_f / tau_r)


def _crossing(level, low, high, tau_r, tau_f, rising):
    # bisection on a monotonic stretch of the pulse, by count
    for _ in range(200):
        middle = (low + high) / 2
        above = two_pole_pulse(middle, tau_r, tau_f) > level
        if above == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def rise_time_10_90(tau_r, tau_f):
    """10-90 % rise of the two-pole pulse, found on its leading edge."""
    top = peak_time(tau_r, tau_f)
    peak = two_pole_pulse(top, tau_r, tau_f)
    t10 = _crossing(0.1 * peak, 0.0, top, tau_r, tau_f, rising=True)
    t90 = _crossing(0.9 * peak, 0.0, top, tau_r, tau_f, rising=True)
    return t90 - t10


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


def loop_poles(tau_r, tau_f):
    """Time constants τ1 < τ2 of the decay inside the amplifier's loop.

    The Krummenacher current is taken from the input, so the output answers it through the rise
    pole as well, and the pulse's poles solve τf·τr·s² + τf·s + 1 = 0: τ1 + τ2 = τf and
    τ1·τ2 = τr·τf.
    """
    _positive(tau_r=tau_r, tau_f=tau_f)
    discriminant = tau_f ** 2 - 4 * tau_r * tau_f
    if discriminant <= 0:
        raise EquationError(f"the loop rings: τr {tau_r:g} s is over a quarter of τf {tau_f:g} s")
    root = math.sqrt(discriminant)
    return (tau_f - root) / 2, (tau_f + root) / 2


def loop_ballistic_factor(tau_r, tau_f, tau_ks=0.0, points=4000):
    """Peak share of the CSA's pulse, Q/Cf being 1.

    Without a lag of the discharge the pulse is (τf/τ2)·two-pole pulse of the loop poles, whose
    peak is (τf/τ2)·x^(x/(1 − x)) with x = τ1/τ2. When the discharge current lags the output by
    the pole of the pair's common source, τks = C_ks/(gm10 + gm11), the pulse is
    τf·(1 + s·τks)/(τf·τr·τks·s³ + τf·(τr + τks)·s² + τf·s + 1), whose impulse response is taken on
    a fixed grid over eight decay constants.
    """
    _positive(tau_r=tau_r, tau_f=tau_f)
    if not isinstance(tau_ks, (int, float)) or not math.isfinite(tau_ks) or tau_ks < 0:
        raise EquationError(f"tau_ks must be a number not below 0, got {tau_ks!r}")
    if tau_ks == 0 and tau_f > 4 * tau_r:
        tau_1, tau_2 = loop_poles(tau_r, tau_f)
        return tau_f / tau_2 * ballistic_factor(tau_1, tau_2)
    # impulse response from the poles and residues of the three-pole pulse
    numerator = [tau_f * tau_ks, tau_f]
    denominator = [tau_f * tau_r * tau_ks, tau_f * (tau_r + tau_ks), tau_f, 1]
    poles = np.roots(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(np.polyder(denominator), poles)
    time = np.linspace(0, 8 * (tau_f + tau_ks), points + 1)
    response = np.real(np.exp(np.outer(time, poles)) @ residues)
    return float(response.max())


def charge_transfer(gain, cf, c_in):
    """Share of the detector charge that reaches Cf: K0·Cf/(C_in + (1 + K0)·Cf)."""
    _positive(gain=gain, cf=cf, c_in=c_in)
    return gain * cf / (c_in + (1 + gain) * cf)


def peak_share(cf_ref, cf, c_par, gain, c_in, tau_r, tau_f, tau_ks=0.0):
    """Peak as a share of Q/Cf_ref.

    The feedback parasitics c_par add to the design's Cf, the charge transfer loses what the
    finite gain leaves on the input, and the decay takes the ballistic factor of the loop. cf_ref
    and cf are the specified capacitor and the design's, each at the corner run.
    """
    _positive(cf_ref=cf_ref, cf=cf)
    if not isinstance(c_par, (int, float)) or not math.isfinite(c_par) or c_par < 0:
        raise EquationError(f"c_par must be a number not below 0, got {c_par!r}")
    feedback = cf + c_par
    return (cf_ref / feedback * charge_transfer(gain, feedback, c_in)
            * loop_ballistic_factor(tau_r, tau_f, tau_ks))


# RETURN

def decay_time(tau_f, excursion, swing, band=0.05):
    """Time for the Krummenacher decay to bring an excursion into the band.

    The pair gives i = (Ikrum/2)·tanh(v/swing) with swing = 2·n·UT, which is v/Rf for small v and
    the slew limit Ikrum/2 for large ones. Then sinh(v/swing) falls as e^(−t/τf), so the time
    to band·excursion is τf·ln(sinh(excursion/swing)/sinh(band·excursion/swing)).
    """
    _positive(tau_f=tau_f, excursion=excursion, swing=swing, band=band)
    return tau_f * math.log(math.sinh(excursion / swing) / math.sinh(band * excursion / swing))


def slow_loop_undershoot(cf, gm10, gm12, cg13):
    """Undershoot of the slow loop as a share of the peak, about 2·Cf·gm12/(gm10·Cg13) (DR1)."""
    _positive(cf=cf, gm10=gm10, gm12=gm12, cg13=cg13)
    return 2 * cf * gm12 / (gm10 * cg13)


def return_time(tau_r, tau_f, excursion, swing, undershoot, tau_slow, band=0.05):
    """Time from the injection until the output stays within the band around the baseline.

    The fast decay is timed from the peak. An undershoot larger than the band then recovers with
    the slow loop's time constant Cg13/gm12, which adds τslow·ln(undershoot/band).
    """
    _positive(tau_slow=tau_slow)
    if undershoot < 0:
        raise EquationError(f"undershoot must not be negative, got {undershoot:g}")
    time = peak_time(tau_r, tau_f) + decay_time(tau_f, excursion, swing, band)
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

    def peak(self, i_krum):
        return peak_share(self.cf_ref, self.cf, self.c_par, self.gain, self.c_in, self.tau_r(),
                          self.tau_f(i_krum), self.tau_ks(i_krum))

    def return_time(self, i_krum):
        gm10 = self.gm10(i_krum)
        gm12 = gm10 * self.gm12_ratio
        excursion = self.charge / self.cf_ref * self.peak(i_krum)
        swing = 2 * self.slope * thermal_voltage(self.temp_c)
        undershoot = slow_loop_undershoot(self.feedback(), gm10, gm12, self.cg13)
        tau_1, tau_2 = loop_poles(self.tau_r(), self.tau_f(i_krum))
        return return_time(tau_1, tau_2, excursion, swing, undershoot, self.cg13 / gm12)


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
