import math

import pytest

from benchrun import run_deck
from cobsizer import equations as eq

# Slope factor of the Krummenacher pair: the schematic's operating point of M10 at tt gives
# gm/ID = 26.9 /V (designs/csa/hand_sizing.md, circuit table), so n = 1/(26.9·UT).
UT_27 = eq.BOLTZMANN * 300.15 / eq.CHARGE
SLOPE = 1 / (26.9 * UT_27)


def deviation(computed, published):
    return f"computed {computed:.4g}, published {published:.4g}, deviation {100 * (computed / published - 1):+.1f} %"


# PUBLISHED ARITHMETIC
# "Readout Electronics for Pixel Detectors in Deep Submicron and 3D Technologies", section II.C.

def test_gain_bandwidth_of_the_published_core():
    hand = 194 * 2.92e6
    computed = eq.gain_bandwidth(194, 2.92e6)
    print("GBW:", deviation(computed, 0.57e9))
    assert computed == pytest.approx(hand, rel=1e-12)


def test_feedback_resistance_at_21_na():
    # weak inversion: gm10 = (Ikrum/2)/(n·UT), so Rf = 2/gm10 = 4·n·UT/Ikrum
    hand = 4 * SLOPE * UT_27 / 21e-9
    computed = eq.feedback_resistance(eq.krummenacher_gm(21e-9, SLOPE, 27))
    print("Rf:", deviation(computed, 6e6))
    assert computed == pytest.approx(hand, rel=1e-9)


def test_feedback_inductance_of_a_2p8_pf_cg13():
    # M12 carries what M11 carries, Ikrum/2, in weak inversion with the same slope factor,
    # so gm12 = gm10 and Lf = 2·Cg13/gm10²
    gm10 = 21e-9 / 2 / (SLOPE * UT_27)
    hand = 2 * 2.8e-12 / gm10 ** 2
    computed = eq.feedback_inductance(2.8e-12, eq.krummenacher_gm(21e-9, SLOPE, 27),
                                      eq.krummenacher_gm(21e-9, SLOPE, 27))
    print("Lf:", deviation(computed, 52.0))
    assert computed == pytest.approx(hand, rel=1e-9)


# HAND CASES

def test_cascode_gain_by_hand():
    # gm1 = 200 uS into 1/(45.7 nS + 1/((25.3/0.165)/(2.13 + 0.124) uS))
    cascode = (25.3 / 0.165) / (2.254e-6)
    hand = 200e-6 / (45.7e-9 + 1 / cascode)
    assert eq.folded_cascode_gain(200e-6, 2.13e-6, 0.124e-6, 25.3e-6, 0.165e-6, 45.7e-9) == pytest.approx(hand)
    assert eq.dominant_pole(hand, 200e-6, 60e-15) == pytest.approx(200e-6 / (2 * math.pi * 60e-15) / hand)


def test_mim_capacitor_of_the_kit():
    # 2.086 um square at tt: ca = 2.0 fF/um², dw = 0.15 um
    assert eq.mim_capacitance(2.086, 2.086, 2.0e-15, 0.15) == pytest.approx(2.0e-15 * 2.236 ** 2)


# PEAK AGAINST IDEAL DECKS

TWO_POLE = """* two separate poles
Iq 0 a pulse(0 {{q/1n}} 10n 10p 10p 0.99n)
Ca a 0 1p
Ra a 0 {{tau_f/1p}}
E1 b 0 a 0 1
Rb b out 1k
Cb out 0 {{tau_r/1k}}
.param q=1p tau_f={tau_f} tau_r={tau_r}
.control
tran 0.01n {stop}
let peak_share = vecmax(v(out))/(1p/1p)
print peak_share
.endc
.end
"""

IDEAL_CSA = """* ideal transconductance with Cf, Rf across it and a lagged discharge
Iq 0 in pulse(0 {{q/1n}} 10n 10p 10p 0.99n)
Cin in 0 {c_in}
Cf in out {cf}
G1 out 0 in 0 {gm1}
Cout out 0 {c_out}
Ro out 0 1g
{lag}G2 in 0 {sense} 0 {{-1/{rf}}}
.param q={q}
.control
tran 0.01n {stop}
let peak_share = vecmin(v(out) - v(out)[0])/(-{q}/{cf})
print peak_share
.endc
.end
"""


@pytest.mark.parametrize("ratio", [0.05, 0.2, 0.5])
def test_ballistic_factor_against_a_two_pole_deck(tmp_path, ratio):
    tau_f = 100e-9
    tau_r = ratio * tau_f
    deck = TWO_POLE.format(tau_f=tau_f, tau_r=tau_r, stop=12 * tau_f)
    result, figures = run_deck(deck, tmp_path)
    assert "peak_share" in figures, result.stdout[-600:]
    assert eq.ballistic_factor(tau_r, tau_f) == pytest.approx(figures["peak_share"], rel=0.01)


@pytest.mark.parametrize("tau_ks", [0.0, 20e-9])
def test_loop_peak_against_an_ideal_csa_deck(tmp_path, tau_ks):
    gm1, c_in, c_out, cf, rf = 200e-6, 177e-15, 60e-15, 10e-15, 15e6
    tau_r = eq.rise_time_constant(gm1, c_in, c_out, cf)
    lag = f"E1 lag0 0 out 0 1\nRl lag0 lag 1k\nCl lag 0 {tau_ks / 1e3}\n" if tau_ks else ""
    deck = IDEAL_CSA.format(c_in=c_in, cf=cf, gm1=gm1, c_out=c_out, rf=rf, q=0.25e-15, lag=lag,
                            sense="lag" if tau_ks else "out", stop=12 * rf * cf)
    result, figures = run_deck(deck, tmp_path)
    assert "peak_share" in figures, result.stdout[-600:]
    # the ideal gm leaves a charge-transfer loss of C_in/(gm·...) that the loop formula leaves out
    computed = eq.charge_transfer(1e9, cf, c_in) * eq.loop_ballistic_factor(tau_r, rf * cf, tau_ks)
    print(f"tau_ks {tau_ks * 1e9:g} ns: deck {figures['peak_share']:.4f}, equation {computed:.4f}")
    assert computed == pytest.approx(figures["peak_share"], rel=0.01)


# IKRUM WINDOW

def corner(name, **changes):
    figures = dict(gm1=200e-6, c_in=177e-15, c_out=60e-15, cf=10e-15, cf_ref=10e-15, c_par=0.4e-15,
                   c_ks=7e-15, gain=3000.0, slope=1.44, temp_c=27.0, cg13=1.2e-12, gm12_ratio=0.63)
    figures.update(changes)
    return eq.Corner(name, **figures)


COLD = dict(temp_c=-40.0, cf=8.16e-15, cf_ref=8.16e-15, gm1=240e-6)
HOT = dict(temp_c=125.0, cf=12.1e-15, cf_ref=12.1e-15, gm1=150e-6)


def test_window_edges_sit_on_the_limits():
    low, high, low_name, high_name = eq.ikrum_window([corner("cold", **COLD)], [corner("hot", **HOT)])
    assert (low_name, high_name) == ("hot", "cold")
    cold, hot = corner("cold", **COLD), corner("hot", **HOT)
    assert cold.peak(high * 0.99) > 0.80 > cold.peak(high * 1.01)
    assert hot.return_time(low * 0.99) > 1000e-9 > hot.return_time(low * 1.01)


def test_window_takes_the_narrowest_corner_in_either_order():
    # a smaller gm1 slows the rise and lowers the peak; a larger Cf lengthens the decay
    colder = corner("colder", **dict(COLD, gm1=150e-6))
    hotter = corner("hotter", **dict(HOT, cf=13e-15))
    first = eq.ikrum_window([corner("cold", **COLD), colder], [corner("hot", **HOT), hotter])
    second = eq.ikrum_window([colder, corner("cold", **COLD)], [hotter, corner("hot", **HOT)])
    assert first == second
    assert first[2:] == ("hotter", "colder")


def test_window_just_past_each_limit():
    cold, hot = corner("cold", **COLD), corner("hot", **HOT)
    low, high, _, _ = eq.ikrum_window([cold], [hot])
    # a return limit that puts the low edge just below, then just above, the high edge
    assert eq.ikrum_window([cold], [hot], return_max=hot.return_time(high * 0.99))[0] < high
    with pytest.raises(eq.EquationError, match="no Ikrum window"):
        eq.ikrum_window([cold], [hot], return_max=hot.return_time(high * 1.01))
    # a peak limit that puts the high edge just above, then just below, the low edge
    assert eq.ikrum_window([cold], [hot], peak_min=cold.peak(low * 1.01))[1] > low
    with pytest.raises(eq.EquationError, match="no Ikrum window"):
        eq.ikrum_window([cold], [hot], peak_min=cold.peak(low * 0.99))
    with pytest.raises(eq.EquationError, match="peak misses"):
        eq.ikrum_window([cold], [hot], peak_min=cold.peak(0.5e-9) * 1.001)
    with pytest.raises(eq.EquationError, match="return time misses"):
        eq.ikrum_window([cold], [hot], return_max=20e-9)


@pytest.mark.parametrize("changes", [dict(gm1=float("nan")), dict(c_in=-1e-15), dict(slope="1.4"),
                                     dict(c_ks=-1e-15), dict(temp_c=-300.0)])
def test_garbled_corner_figures_fail(changes):
    with pytest.raises(eq.EquationError):
        corner("bad", **changes)


def test_a_missing_figure_fails():
    figures = dict(gm1=200e-6)
    with pytest.raises(eq.EquationError, match="missing"):
        eq.Corner("short", **figures)


# WINDOW COMMAND

def window(*args):
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "window", *args], cwd=root,
                          capture_output=True, text=True)


def test_window_command_prints_both_edges():
    result = window("tests/cases/window_core.toml")
    assert result.returncode == 0, result.stderr
    assert "Ikrum window 6.65 to 32.36 nA" in result.stdout
    assert "ss_rchigh_1v62_125" in result.stdout and "ss_rclow_1v62_m40" in result.stdout


@pytest.mark.parametrize("case, words", [
    ("tests/cases/window_unknown_field.toml", "unknown spare"),
    ("tests/cases/window_garbled.toml", "not TOML"),
    ("tests/cases/no_such_core.toml", "cannot read"),
])
def test_window_command_fails_with_one_line(case, words):
    result = window(case)
    assert result.returncode != 0
    assert words in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


# MIM PARAMETERS OF THE KIT

def test_cf_at_the_cap_corners_from_the_kit():
    from cobsizer import kit
    # kit notes: ca moves by +11.5 % and -11 %, dw to 0.245 and 0.055 um, so 2.086 um gives
    # 12.1 and 8.16 fF, and 10.0 fF at nominal
    found = {cap: eq.mim_capacitance(2.086, 2.086, *kit.mim_parameters(cap)) for cap in ("nom", "low", "high")}
    assert found["nom"] == pytest.approx(10.0e-15, rel=0.002)
    assert found["low"] == pytest.approx(8.16e-15, rel=0.002)
    assert found["high"] == pytest.approx(12.12e-15, rel=0.002)


def test_mim_parameters_refuse_a_wrong_corner_or_kit():
    from cobsizer import kit
    with pytest.raises(kit.KitError, match="cap corner"):
        kit.mim_parameters("typical")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.mim_parameters("nom", kit_name="nokit")
