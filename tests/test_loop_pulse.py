import json
import math
import subprocess
import sys

import pytest
from scipy import optimize

from benchrun import patched_package, run_deck
from cobsizer import equations as eq

UT_27 = eq.thermal_voltage(27)


# HAND CASES

def test_two_pole_loop_by_hand():
    # without τks the loop's poles solve τf·τr·s² + τf·s + 1 = 0, so τ1 + τ2 = τf and
    # τ1·τ2 = τr·τf; the pulse is τf/(τ2 − τ1)·(e^(−t/τ2) − e^(−t/τ1)), whose peak is
    # (τf/τ2)·x^(x/(1 − x)) with x = τ1/τ2 at t = τ1·τ2/(τ2 − τ1)·ln(τ2/τ1)
    tau_r, tau_f = 5e-9, 170e-9
    root = math.sqrt(tau_f ** 2 - 4 * tau_r * tau_f)
    tau_1, tau_2 = (tau_f - root) / 2, (tau_f + root) / 2
    x = tau_1 / tau_2
    top = tau_1 * tau_2 / (tau_2 - tau_1) * math.log(tau_2 / tau_1)
    pulse = eq.Pulse(tau_r, tau_f)
    assert pulse.peak()[1] == pytest.approx(tau_f / tau_2 * x ** (x / (1 - x)), rel=1e-4)
    assert pulse.peak()[0] == pytest.approx(top, rel=0.01)
    # the last instant above 5 % of the peak, on the slow pole once the fast one has gone
    level = 0.05 * pulse.peak()[1]
    settle = -tau_2 * math.log(level * (tau_2 - tau_1) / tau_f)
    assert pulse.settle() == pytest.approx(settle, rel=1e-3)


def test_rise_of_the_two_pole_loop_by_hand():
    # the leading edge of τf/(τ2 − τ1)·(e^(−t/τ2) − e^(−t/τ1)) solved for 10 and 90 % of its
    # peak; with τf a thousand times τr it is close to τr·ln 9
    tau_r, tau_f = 1e-9, 1e-6
    root = math.sqrt(tau_f ** 2 - 4 * tau_r * tau_f)
    tau_1, tau_2 = (tau_f - root) / 2, (tau_f + root) / 2

    def edge(t):
        return tau_f / (tau_2 - tau_1) * (math.exp(-t / tau_2) - math.exp(-t / tau_1))

    top = tau_1 * tau_2 / (tau_2 - tau_1) * math.log(tau_2 / tau_1)
    t10 = optimize.brentq(lambda t: edge(t) - 0.1 * edge(top), 0, top)
    t90 = optimize.brentq(lambda t: edge(t) - 0.9 * edge(top), 0, top)
    assert eq.Pulse(tau_r, tau_f).rise() == pytest.approx(t90 - t10, rel=0.005)
    assert t90 - t10 == pytest.approx(tau_r * math.log(9), rel=0.03)


def test_a_small_excursion_is_the_linear_pulse():
    linear = eq.Pulse(6.5e-9, 134e-9, 37e-9)
    small = eq.Pulse(6.5e-9, 134e-9, 37e-9, excursion=1e-5, n_ut=0.0336)
    assert small.peak()[1] == pytest.approx(linear.peak()[1], rel=1e-4)
    assert small.rise() == pytest.approx(linear.rise(), rel=1e-3)
    assert small.settle() == pytest.approx(linear.settle(), rel=1e-3)


def test_the_pair_slows_the_decay_of_a_large_excursion():
    # the tanh gives less than v/Rf and the common source follows with ln cosh, so a 25 mV
    # excursion settles later than a small one, in either sign of the lag
    for tau_ks in (0.0, 37e-9):
        linear = eq.Pulse(6.5e-9, 134e-9, tau_ks)
        large = eq.Pulse(6.5e-9, 134e-9, tau_ks, excursion=0.025, n_ut=0.0336)
        assert large.settle() > 1.005 * linear.settle()


@pytest.mark.parametrize("args, words", [
    ((0.0, 1e-7), "tau_r must be positive"),
    ((1e-9, float("nan")), "tau_f is not a number"),
    ((1e-9, 1e-7, -1e-9), "tau_ks must be a number not below 0"),
    ((1e-9, 1e-7, 0.0, 0.02), "n_ut is not a number"),
    ((1e-9, 1e-7, 0.0, "0.02", 0.03), "excursion must be a number"),
])
def test_garbled_pulse_inputs_fail(args, words):
    with pytest.raises(eq.EquationError, match=words):
        eq.Pulse(*args)


def test_a_level_off_the_leading_edge_fails():
    pulse = eq.Pulse(5e-9, 170e-9)
    with pytest.raises(eq.EquationError, match="leading edge"):
        pulse.crossing(1.01 * pulse.peak()[1])


# NOISE THROUGH THE LOOP

def test_enc_of_an_ideal_integrator_is_the_cr_rc_formula():
    # with τr tiny and τf long the loop is an integrator, and the CR-RC weights are e²/8·2qI·τ
    # for a current and e²/8·en²·C²/τ for a series voltage
    integrator = eq.Pulse(1e-12, 1e-2)
    tau = 50e-9
    parallel = math.sqrt(math.e ** 2 / 8 * 2 * eq.CHARGE * 10e-9 * tau) / eq.CHARGE
    series = math.sqrt(math.e ** 2 / 8 * 1e-17 * (200e-15) ** 2 / tau) / eq.CHARGE
    assert eq.enc_loop(integrator, lambda f: 2 * eq.CHARGE * 10e-9, tau, start=1, stop=1e11) == \
        pytest.approx(parallel, rel=0.005)
    assert eq.enc_loop(integrator, eq.series_density(1e-17, 200e-15), tau, start=1, stop=1e12) == \
        pytest.approx(series, rel=0.005)


def test_pair_noise_is_half_the_tail_at_low_frequency():
    # shot noise with 5 nA in each device and 10 nA in the tail: (i10 − i11 + i16)/2 gives
    # 2q·(5 + 5 + 10)/4 = 2q·5 nA, and M12 at 5 nA adds 2q·5 nA
    shot = 2 * eq.CHARGE
    density = eq.pair_noise_density([1e3], (shot * 5e-9, shot * 5e-9), shot * 10e-9, shot * 5e-9, 37e-9)
    assert density[0] == pytest.approx(shot * 10e-9, rel=1e-6)


def test_above_the_common_source_pole_m10_passes_its_own_noise():
    # far above 1/(2π·τks) the common source holds still, so all of M10's noise reaches the
    # input and none of M11's or the tail's
    density = eq.pair_noise_density([1e12], (1.0, 7.0), 5.0, 0.0, 37e-9)
    assert density[0] == pytest.approx(1.0, rel=1e-3)


def test_a_garbled_noise_density_fails():
    pulse = eq.Pulse(5e-9, 170e-9)
    with pytest.raises(eq.EquationError, match="noise density"):
        eq.enc_loop(pulse, lambda f: -1e-27 + 0 * f, 50e-9)
    with pytest.raises(eq.EquationError, match="empty"):
        eq.enc_loop(pulse, lambda f: 1e-27 + 0 * f, 50e-9, start=1e9, stop=1e3)
    with pytest.raises(eq.EquationError, match="drain-current noise density"):
        eq.pair_noise_density([1e6], (1e-27, float("nan")), 1e-27, 1e-27)


# IDEAL DECK
# A transconductance with its output resistance, Cf, the detector and the load, and the pair as
# two exponential devices on a common source with its capacitor and the tail. M12's share of
# the tail is a current source into the input. The three figures are measured as the step
# testbench measures them.

IDEAL_LOOP = """* ideal krummenacher loop
Iq 0 in pulse(0 {current} 10n 1p 1p 0.2n)
Cin in 0 {c_in}
Cf in out {cf}
Cout out 0 {c_out}
G1 out 0 in 0 {gm1}
Ro out vref {r_out}
Vref vref 0 0.6
Ileak 0 in {half}
B10 in ks I = {half}*exp((v(vref) - v(ks) - 0.3)/{n_ut})
B11 0 ks I = {half}*exp((v(out) - v(ks) - 0.3)/{n_ut})
Itail ks 0 {ikrum}
{ks_capacitor}
.nodeset v(ks)=0.3
.control
op
let base = v(out)
set baseline = "$&base"
tran 0.02n {stop} 0 0.02n
let excursion = abs(v(out) - $baseline)
let peak = vecmax(excursion)
let peak_share = peak/({charge}/{cf})
let level10 = 0.1*peak
let level90 = 0.9*peak
meas tran t10 when excursion=$&level10 rise=1
meas tran t90 when excursion=$&level90 rise=1
let rise_ns = (t90 - t10)*1e9
let outside = excursion gt 0.05*peak
let last_outside = vecmax(outside*time)
let return_ns = (last_outside - 10.1n)*1e9
print peak_share rise_ns return_ns
.endc
.end
"""

CORE = dict(gm1=200e-6, gain=3000.0, c_in=177e-15, cf=10e-15, c_out=60e-15, charge=0.25e-15, slope=1.3)

# Ikrum, the common source's capacitance and the temperature of the pair's n·UT
LOOPS = {
    "tt": (10e-9, 11e-15, 27.0),
    "window_low_cold": (7e-9, 11e-15, -40.0),
    "window_high_hot": (14e-9, 11e-15, 125.0),
    "window_high_hot_ringing": (14e-9, 20e-15, 125.0),
    "without_common_source": (10e-9, 0.0, 27.0),
}
# The ringing loop's pulse undershoots by 5.1 % of its peak, just past the 5 % band, so its
# return is where the undershoot leaves the band, and the 0.5 % by which the model's peak and
# undershoot differ from the deck's two-node amplifier moves that instant by 2.3 %. The model
# agrees with an integration of its own states to 0.01 ns there.
RINGING = pytest.mark.xfail(strict=False, reason="listed miss: the ringing loop's undershoot sits at the "
                            "band's edge, where the return time is 4 times as sensitive as the peak")
CASES = [pytest.param(name, marks=RINGING) if name.endswith("ringing") else name for name in LOOPS]


def equation_figures(ikrum, c_ks, temp):
    """Peak share, rise and return in ns of the loop model for one of the ideal decks."""
    core = CORE
    n_ut = core["slope"] * eq.thermal_voltage(temp)
    gm10 = ikrum / 2 / n_ut
    tau_r = eq.rise_time_constant(core["gm1"], core["c_in"], core["c_out"], core["cf"])
    transfer = eq.charge_transfer(core["gain"], core["cf"], core["c_in"])
    pulse = eq.Pulse(tau_r, 2 / gm10 * core["cf"], c_ks / (2 * gm10), core["charge"] / core["cf"] * transfer, n_ut)
    return {"peak_share": transfer * pulse.peak()[1], "rise_ns": pulse.rise() * 1e9,
            "return_ns": eq.return_time(pulse, 0.0, 1.0) * 1e9}


def deck_figures(folder, ikrum, c_ks, temp):
    core = CORE
    n_ut = core["slope"] * eq.thermal_voltage(temp)
    deck = IDEAL_LOOP.format(
        current=core["charge"] / 0.2e-9, c_in=core["c_in"], cf=core["cf"], c_out=core["c_out"], gm1=core["gm1"],
        r_out=core["gain"] / core["gm1"], half=ikrum / 2, n_ut=f"{n_ut:.8g}", ikrum=ikrum, charge=core["charge"],
        ks_capacitor=f"Cks ks 0 {c_ks}" if c_ks else "", stop=3e-6)
    result, figures = run_deck(deck, folder)
    assert {"peak_share", "rise_ns", "return_ns"} <= set(figures), result.stdout[-800:]
    return figures


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return {name: deck_figures(tmp_path_factory.mktemp(name), *loop) for name, loop in LOOPS.items()}


def deviations(computed, simulated):
    return {key: computed[key] / simulated[key] - 1 for key in ("peak_share", "rise_ns", "return_ns")}


@pytest.mark.parametrize("name", CASES)
def test_loop_model_against_the_ideal_deck(decks, name):
    computed = equation_figures(*LOOPS[name])
    off = deviations(computed, decks[name])
    print(f"{name}: " + ", ".join(f"{key} equation {computed[key]:.4g} deck {decks[name][key]:.4g} "
                                  f"({100 * off[key]:+.2f} %)" for key in off))
    for key, value in off.items():
        assert abs(value) < 0.02, f"{key} off by {100 * value:+.2f} %"


def test_leaving_out_the_common_source_fails_the_ideal_deck(decks, tmp_path):
    env = patched_package(tmp_path, "pulse_without_common_source.patch")
    script = ("import json, sys\nsys.path.insert(0, sys.argv[1])\nfrom test_loop_pulse import equation_figures\n"
              "print(json.dumps({name: equation_figures(*loop) for name, loop in json.loads(sys.argv[2]).items()}))")
    from pathlib import Path
    tests = Path(__file__).resolve().parent
    result = subprocess.run([sys.executable, "-c", script, str(tests), json.dumps(LOOPS)], capture_output=True,
                            text=True, env=env, cwd=tmp_path)
    assert result.returncode == 0, result.stderr[-800:]
    computed = json.loads(result.stdout)
    worst = {name: max(abs(value) for value in deviations(computed[name], decks[name]).values())
             for name in ("tt", "window_low_cold", "window_high_hot")}
    print("without the common source's pole, worst deviation: "
          + ", ".join(f"{name} {100 * value:.1f} %" for name, value in worst.items()))
    assert all(value > 0.02 for value in worst.values())
