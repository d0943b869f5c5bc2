import math

import numpy as np
import pytest
from scipy import optimize

from benchrun import kit_header, run_deck
from cobsizer import bandgap as bg
from cobsizer.equations import BOLTZMANN, CHARGE, EquationError

UT_27 = BOLTZMANN * 300.15 / CHARGE
LN8 = math.log(8)


def deviation(computed, published):
    return f"computed {computed:.4g}, published {published:.4g}, deviation {100 * (computed / published - 1):+.1f} %"


def synthetic(ideality=1.0):
    # an emitter with a round bandgap, VBE of 0.62 V at 27 °C and 100 nA, and xti 4
    return bg.EmitterLaw(1.2, 0.62, 4.0, ideality)


# CORE BY HAND

def test_delta_vbe_of_eight_to_one():
    # UT = k·300.15/q = 25.865 mV at 27 °C, ln 8 = 2.0794, so 53.78 mV. The kit notes read
    # 54.6 mV on the pnp at 100 nA, whose ideality at the emitter is above 1
    hand = UT_27 * LN8
    assert bg.delta_vbe(27, 8) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(53.785e-3, rel=1e-4)
    assert bg.delta_vbe(27, 8, 1.013) == pytest.approx(1.013 * hand, rel=1e-12)
    print("dVBE 8:1 at 27 °C:", deviation(bg.delta_vbe(27, 8, 1.013), 54.6e-3))


def test_delta_vbe_just_past_its_limits():
    assert bg.delta_vbe(27, 2) == pytest.approx(UT_27 * math.log(2))
    for units in (1, 0, 8.0, True, "8"):
        with pytest.raises(EquationError, match="n_units"):
            bg.delta_vbe(27, units)
    with pytest.raises(EquationError):
        bg.delta_vbe(-273.15, 8)
    with pytest.raises(EquationError):
        bg.delta_vbe(27, 8, 0.0)


def test_branch_current_and_vref_by_hand():
    # 0.6595 V over 1.2288 MOhm is 536.7 nA, 54.5 mV over 117.5 kOhm is 463.8 nA, 1.0005 uA
    # in all; 600 kOhm times 1 uA is 0.6 V
    hand = 0.6595 / 1.2288e6 + 54.5e-3 / 117.5e3
    assert hand == pytest.approx(1.0005e-6, rel=1e-4)
    assert bg.branch_current(0.6595, 54.5e-3, 117.5e3, 1.2288e6) == pytest.approx(hand, rel=1e-12)
    assert bg.reference_voltage(600e3, 1e-6) == pytest.approx(0.6, rel=1e-12)


@pytest.mark.parametrize("arguments", [(float("nan"), 54.5e-3, 117.5e3, 1.2288e6), (0.66, -54.5e-3, 117.5e3, 1.2288e6),
                                       (0.66, 54.5e-3, "117.5k", 1.2288e6), (0.66, 54.5e-3, 117.5e3, 0.0)])
def test_branch_current_refuses_garbled_inputs(arguments):
    with pytest.raises(EquationError):
        bg.branch_current(*arguments)


def test_reference_voltage_refuses_a_negative_resistor():
    with pytest.raises(EquationError, match="r3 must be positive"):
        bg.reference_voltage(-600e3, 1e-6)


# BOX TEMPCO

def test_box_tempco_by_hand():
    # (0.600 - 0.597)/(0.598333·165) = 30.39 ppm/°C
    temps, values = [-40, 27, 125], [0.598, 0.600, 0.597]
    hand = 0.003 / (np.mean(values) * 165)
    assert hand * 1e6 == pytest.approx(30.39, abs=0.01)
    assert bg.box_tempco(temps, values) == pytest.approx(hand, rel=1e-12)


def test_box_tempco_takes_the_extremes_in_any_order():
    temps, values = [-40, 0, 27, 80, 125], [0.597, 0.599, 0.600, 0.5995, 0.5985]
    forward = bg.box_tempco(temps, values)
    assert bg.box_tempco(temps[::-1], values[::-1]) == pytest.approx(forward, rel=1e-12)
    order = [3, 0, 4, 2, 1]
    assert bg.box_tempco([temps[i] for i in order], [values[i] for i in order]) == pytest.approx(forward, rel=1e-12)
    assert forward == pytest.approx(0.003 / (np.mean(values) * 165), rel=1e-12)


@pytest.mark.parametrize("temps, values, words", [
    ([27], [0.6], "two or more"),
    ([-40, 125], [0.6], "two or more"),
    ([27, 27], [0.6, 0.61], "spans no temperature"),
    ([-40, 125], [-0.6, 0.59], "mean must be positive"),
    ([-40, 125], [0.6, float("nan")], "not a number"),
])
def test_box_tempco_just_past_its_limits(temps, values, words):
    with pytest.raises(EquationError, match=words):
        bg.box_tempco(temps, values)


def test_box_tempco_of_the_least_span():
    # two samples 1 K apart are a curve, and 0.6 and 0.6006 give 0.0006/(0.6003·1) = 999.5 ppm/K
    assert bg.box_tempco([27, 28], [0.6, 0.6006]) == pytest.approx(0.0006 / 0.6003, rel=1e-12)


# RESISTOR LAW

def test_resistor_law_of_the_combined_library():
    # tc1 = -1.47e-3 - 5e-7·2000 = -2.47e-3, tc2 = 2.7e-6, Tnom = 25 °C
    # -40 °C gives 1 + 0.160550 + 0.0114075 = 1.1719575, 125 °C 1 - 0.247 + 0.027 = 0.780
    assert bg.COMBINED_LAW.tc1 == pytest.approx(-2.47e-3, rel=1e-12)
    assert bg.COMBINED_LAW.factor(-40) == pytest.approx(1.1719575, rel=1e-12)
    assert bg.COMBINED_LAW.factor(125) == pytest.approx(0.780, rel=1e-12)
    assert bg.resistor_value(100e3, 125, -2.47e-3, 2.7e-6, 25) == pytest.approx(78e3, rel=1e-12)
    print(f"combined law: {100 * (bg.COMBINED_LAW.factor(-40) - 1):+.1f} % at -40 °C (DR19 +17 %), "
          f"{100 * (bg.COMBINED_LAW.factor(125) - 1):+.1f} % at 125 °C (DR19 -22 %)")


def test_resistor_law_of_the_older_library():
    # tc1 = -1.47e-3 on the instance, tc2 = 2.7e-6, and ngspice's Tnom of 27 °C
    # -40 °C gives 1 + 0.09849 + 0.0121203 = 1.1106103, 125 °C 1 - 0.14406 + 0.0259308 = 0.8818708
    assert bg.OLDER_LAW.factor(-40) == pytest.approx(1.1106103, rel=1e-12)
    assert bg.OLDER_LAW.factor(125) == pytest.approx(0.8818708, rel=1e-12)
    assert bg.FLAT_LAW.factor(-40) == bg.FLAT_LAW.factor(125) == 1.0


def test_resistor_law_just_past_its_limit():
    # tc1 = -1e-2 from 25 °C leaves 0.001 of the resistor at 124.9 °C and nothing at 125 °C
    assert bg.resistor_value(1e5, 124.9, -1e-2, 0.0, 25) == pytest.approx(100.0, rel=1e-9)
    with pytest.raises(EquationError, match="takes the resistor"):
        bg.resistor_value(1e5, 125, -1e-2, 0.0, 25)
    with pytest.raises(EquationError):
        bg.resistor_value(1e5, 27, "-2.47e-3", 0.0, 25)
    with pytest.raises(EquationError):
        bg.ResistorLaw(float("nan"), 0.0, 25)


# EMITTER LAW

def test_emitter_law_by_hand():
    # 125 °C and 1 uA: T/Tr = 398.15/300.15 = 1.326503, UT = 34.3105 mV,
    # 1.2·(1 - 1.326503) + 0.62·1.326503 - 4·UT·ln(1.326503) + UT·ln(10)
    # = -0.391804 + 0.822432 - 0.038778 + 0.079002 = 0.470852 V
    ratio = 398.15 / 300.15
    ut = BOLTZMANN * 398.15 / CHARGE
    hand = 1.2 * (1 - ratio) + 0.62 * ratio - 4 * ut * math.log(ratio) + ut * math.log(10)
    assert hand == pytest.approx(0.470852, abs=1e-6)
    assert synthetic().vbe(125, 1e-6) == pytest.approx(hand, rel=1e-12)
    assert synthetic().vbe(27, 100e-9) == pytest.approx(0.62, rel=1e-12)


def test_emitter_law_fit_returns_its_law():
    law = synthetic(1.013)
    samples = [(temp, current, law.vbe(temp, current)) for temp in (-40, 27, 125) for current in (50e-9, 500e-9)]
    fitted = bg.EmitterLaw.fit(reversed(samples))
    for name in ("vg", "vr", "eta", "ideality"):
        assert getattr(fitted, name) == pytest.approx(getattr(law, name), rel=1e-9)
    assert fitted.residual < 1e-12


@pytest.mark.parametrize("samples, words", [
    ([(temp, current, 0.6) for temp in (-40, 125) for current in (50e-9, 500e-9)], "2 temperatures"),
    ([(temp, 100e-9, 0.6) for temp in (-40, 27, 125)], "1 currents"),
    ([(27, 100e-9)], "is \\(temperature, current, VBE\\)"),
    ([(27, -100e-9, 0.6)], "current must be positive"),
    ([(27, 100e-9, float("nan"))], "vbe is not a number"),
])
def test_emitter_law_fit_refuses_thin_or_garbled_samples(samples, words):
    with pytest.raises(EquationError, match=words):
        bg.EmitterLaw.fit(samples)


# SIZING

def test_slope_along_the_ptat_current_by_hand():
    # along I1(T) = I1·T/Tr the law's slope at Tr is
    # (VR - VG)/Tr - η·k/q + n·(k/q)·(ln(I1/Ir) + 1)
    # = -1.932367e-3 - 3.44687e-4 + 8.61733e-5·(ln 5 + 1) = -2.052188e-3 V/K at I1 = 500 nA
    kq = BOLTZMANN / CHARGE
    hand = (0.62 - 1.2) / 300.15 - 4 * kq + kq * (math.log(5) + 1)
    assert hand == pytest.approx(-2.0522e-3, rel=1e-4)
    r1 = UT_27 * LN8 / 500e-9
    assert bg.ptat_slope(synthetic(), 27, r1, 8) == pytest.approx(hand, rel=1e-6)
    # the constant-current slope lacks n·k/q, which DR17 found steeper on the kit
    constant = (synthetic().vbe(27.5, 500e-9) - synthetic().vbe(26.5, 500e-9))
    assert constant == pytest.approx(hand - kq, rel=1e-6)


def test_resistor_ratio_by_hand():
    # -(dVBE1/dT)/(dΔVBE/dT) = 2.052188e-3/(8.61733e-5·ln 8) = 11.453
    kq = BOLTZMANN / CHARGE
    hand = -((0.62 - 1.2) / 300.15 - 4 * kq + kq * (math.log(5) + 1)) / (kq * LN8)
    assert hand == pytest.approx(11.453, abs=1e-3)
    assert bg.resistor_ratio(synthetic(), 27, 500e-9, 8) == pytest.approx(hand, rel=1e-6)


def test_size_core_by_hand_in_one_pass():
    # from I1 = 0.5 uA: R2/R1 = 11.453, VBE1 = 0.62 + UT·ln 5 = 0.661628 V, ΔVBE = 53.785 mV,
    # so I1 = 1 uA/(1 + 0.661628/(11.453·0.053785)) = 0.48214 uA, R1 = ΔVBE/I1 = 111.55 kOhm,
    # R2/R1 again at 0.48214 uA, and R3 = 0.6 V/1 uA
    kq = BOLTZMANN / CHARGE
    delta = UT_27 * LN8

    def ratio(ptat):
        return -((0.62 - 1.2) / 300.15 - 4 * kq + kq * (math.log(ptat / 100e-9) + 1)) / (kq * LN8)

    ptat = 1e-6 / (1 + (0.62 + UT_27 * math.log(5)) / (ratio(500e-9) * delta))
    assert ptat == pytest.approx(0.48214e-6, rel=1e-4)
    r1, r2, r3, found = bg.size_core(synthetic(), 8, 1e-6, 0.6, passes=1)
    assert found == pytest.approx(ptat, rel=1e-6)
    assert r1 == pytest.approx(delta / ptat, rel=1e-6)
    assert r2 == pytest.approx(ratio(ptat) * delta / ptat, rel=1e-6)
    assert r3 == pytest.approx(600e3, rel=1e-12)


def test_size_core_settles_in_two_passes():
    two = bg.size_core(synthetic(1.013), 8, 1e-6, 0.6)
    three = bg.size_core(synthetic(1.013), 8, 1e-6, 0.6, passes=3)
    print(f"R2/R1 after two passes {two[1] / two[0]:.5f}, after three {three[1] / three[0]:.5f}")
    assert two[1] / two[0] == pytest.approx(three[1] / three[0], rel=1e-4)
    core = bg.Core(synthetic(1.013), 8, *two[:3])
    assert core.current(27) == pytest.approx(1e-6, rel=1e-4)
    assert core.vref(27) == pytest.approx(0.6, rel=1e-4)
    slope = (core.vref(27.5) - core.vref(26.5))
    assert abs(slope) < 1e-6


def test_size_core_at_a_law_puts_the_values_at_its_nominal_temperature():
    # at the combined law R(27 °C) = R(25 °C)·(1 - 2.47e-3·2 + 2.7e-6·4)
    r1, r2, r3, ptat = bg.size_core(synthetic(), 8, 1e-6, 0.6, law=bg.COMBINED_LAW)
    core = bg.Core(synthetic(), 8, r1, r2, r3, bg.COMBINED_LAW)
    assert r3 * (1 - 2 * 2.47e-3 + 4 * 2.7e-6) == pytest.approx(600e3, rel=1e-12)
    assert core.ptat_current(27) == pytest.approx(ptat, rel=1e-12)
    assert core.vref(27.5) - core.vref(26.5) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("changes, words", [(dict(passes=0), "passes"), (dict(n_units=1), "n_units"),
                                            (dict(current=0.0), "current must be positive"),
                                            (dict(vref=float("inf")), "vref is not a number")])
def test_size_core_just_past_its_limits(changes, words):
    arguments = dict(emitter=synthetic(), n_units=8, current=1e-6, vref=0.6)
    arguments.update(changes)
    with pytest.raises(EquationError, match=words):
        bg.size_core(**arguments)


def test_a_vbe_that_rises_with_temperature_has_no_ratio():
    # an emitter with VG under VR gains VBE as it warms
    with pytest.raises(EquationError, match="does not fall"):
        bg.resistor_ratio(bg.EmitterLaw(0.5, 0.62, 0.0, 1.0), 27, 500e-9, 8)


# IKRUM

def test_ikrum_at_the_combined_law_by_hand():
    # 125 °C: the resistors are at 0.78 of their 25 °C values, so Q1 carries
    # ΔVBE(125)/(0.78·R1), and Ikrum = gain·(VBE1/(0.78·R2) + ΔVBE/(0.78·R1))
    law = synthetic()
    r1, r2, r3 = 110e3, 1.25e6, 600e3
    core = bg.Core(law, 8, r1, r2, r3, bg.COMBINED_LAW)
    delta = BOLTZMANN * 398.15 / CHARGE * LN8
    ptat = delta / (0.78 * r1)
    hand = 0.01 * (law.vbe(125, ptat) / (0.78 * r2) + delta / (0.78 * r1))
    assert core.ikrum(125, 0.01, 0.01) == pytest.approx(hand, rel=1e-12)
    assert core.ikrum(125, 0.02, 0.0) == pytest.approx(0.02 * law.vbe(125, ptat) / (0.78 * r2), rel=1e-12)
    # vref keeps only the ratio R3/R2 and R3/R1, but Q1's current follows R1's law
    flat = bg.Core(law, 8, r1, r2, r3)
    assert core.vref(125) != pytest.approx(flat.vref(125), rel=1e-4)


@pytest.mark.parametrize("gains", [(-0.01, 0.01), (0.0, 0.0), (float("nan"), 0.01)])
def test_ikrum_refuses_garbled_gains(gains):
    with pytest.raises(EquationError):
        bg.Core(synthetic(), 8, 110e3, 1.25e6, 600e3).ikrum(27, *gains)


# OFFSET

def test_offset_by_hand():
    # 1 mV over R1 = 117.5 kOhm is 8.51 nA, 1.859 % of a PTAT current of 53.785 mV/R1
    assert bg.offset_ptat_shift(1e-3, 117.5e3) == pytest.approx(1e-3 / 117.5e3, rel=1e-12)
    assert bg.offset_ptat_shift(1e-3, 117.5e3) / (UT_27 * LN8 / 117.5e3) == pytest.approx(0.01859, rel=1e-3)
    assert bg.offset_ptat_shift(-1e-3, 117.5e3) == pytest.approx(-1e-3 / 117.5e3, rel=1e-12)
    # re = 25.865 mV/463.5 nA = 55.80 kOhm, re/R2 = 0.04541 at R2 = 1.2288 MOhm:
    # 600k·1 mV·1.04541·(1.04541/117.5k + 1/1.2288M) = 6.09 mV, where R3·Vos/R1 gives 5.11 mV
    re = UT_27 / 463.5e-9
    hand = 600e3 * 1e-3 * (1 + re / 1.2288e6) * ((1 + re / 1.2288e6) / 117.5e3 + 1 / 1.2288e6)
    assert hand == pytest.approx(6.09e-3, rel=2e-3)
    assert bg.offset_reference_shift(1e-3, 117.5e3, 1.2288e6, 600e3, 463.5e-9, 27) == pytest.approx(hand, rel=1e-12)
    # with R2 far above re and R1 it is R3·Vos/R1
    assert bg.offset_reference_shift(1e-3, 117.5e3, 1e15, 600e3, 463.5e-9, 27) == pytest.approx(
        600e3 * 1e-3 / 117.5e3, rel=1e-9)


@pytest.mark.parametrize("arguments", [("1m", 117.5e3), (float("nan"), 117.5e3), (1e-3, -117.5e3)])
def test_offset_refuses_garbled_inputs(arguments):
    with pytest.raises(EquationError):
        bg.offset_ptat_shift(*arguments)


# LINE REGULATION

def test_core_sense_by_hand():
    # re = 55.80 kOhm, (re + R1) ∥ R2 = 173.30k ∥ 1228.8k = 151.88k, re ∥ R2 = 53.38k
    re = UT_27 / 463.5e-9
    hand = (re + 117.5e3) * 1.2288e6 / (re + 117.5e3 + 1.2288e6) - re * 1.2288e6 / (re + 1.2288e6)
    assert hand == pytest.approx(98.5e3, rel=1e-3)
    assert bg.core_sense(463.5e-9, 117.5e3, 1.2288e6, 27) == pytest.approx(hand, rel=1e-12)


def test_line_regulation_by_hand():
    # gate line on vss: (1/20 MOhm + 6 uS)/(1 uA·(1 + 2000·6 uS·98.5 kOhm)) = 6.05e-6/1.183e-3
    # = 0.511 %/V, the plan's 0.5 %/V at about 66 dB
    hand = (1 / 20e6 + 6e-6) / (1e-6 * (1 + 2000 * 6e-6 * 98.5e3))
    assert hand == pytest.approx(5.11e-3, rel=2e-3)
    assert bg.line_regulation(2000, 20e6, 6e-6, 1e-6, 98.5e3, 1.0) == pytest.approx(hand, rel=1e-12)
    at_66_db = bg.line_regulation(10 ** 3.3, 20e6, 6e-6, 1e-6, 98.5e3, 1.0)
    print("line regulation in %/V at 66 dB:", deviation(100 * at_66_db, 0.5))
    # gate line referred to vdd: only the sources' output resistance is left
    referred = (1 / 20e6) / (1e-6 * (1 + 2000 * 6e-6 * 98.5e3))
    assert bg.line_regulation(2000, 20e6, 6e-6, 1e-6, 98.5e3, 0) == pytest.approx(referred, rel=1e-12)


@pytest.mark.parametrize("share", [-0.01, 1.01, float("nan")])
def test_line_regulation_just_past_the_gate_share(share):
    with pytest.raises(EquationError, match="gate_share"):
        bg.line_regulation(2000, 20e6, 6e-6, 1e-6, 98.5e3, share)


# START-UP

def test_forced_difference_without_r2_by_hand():
    # with R2 open the diodes take all of the forced current r·I1, so
    # VA - VB = UT·ln 8 - r·I1·R1 = UT·ln 8·(1 - r): 26.89 mV at half the current
    ptat = 500e-9
    r1 = UT_27 * LN8 / ptat
    assert bg.forced_difference(0.5, ptat, 0.66, r1, 1e15, 8, 27) == pytest.approx(UT_27 * LN8 / 2, rel=1e-6)
    assert bg.forced_difference(0.9, ptat, 0.66, r1, 1e15, 8, 27) == pytest.approx(UT_27 * LN8 * 0.1, rel=1e-5)


def test_forced_difference_against_a_second_solution():
    # each node solved for its voltage by Brent's method: A holds V/R2 + I1·exp((V - VBE1)/UT),
    # B the same with Q2's current through R1
    ptat, vbe, r2, forced = 463.5e-9, 0.66, 1.2288e6, 0.55
    r1 = UT_27 * LN8 / ptat
    current = forced * (ptat + vbe / r2)

    def q2(voltage):
        return optimize.brentq(lambda i: UT_27 * math.log(i / (8 * ptat)) + vbe + i * r1 - voltage, 1e-40, 1e-3,
                               xtol=1e-30, rtol=1e-15)

    va = optimize.brentq(lambda v: v / r2 + ptat * math.exp((v - vbe) / UT_27) - current, 0, 1, xtol=1e-15)
    vb = optimize.brentq(lambda v: v / r2 + q2(v) - current, 0, 1, xtol=1e-15)
    assert bg.forced_difference(forced, ptat, vbe, r1, r2, 8, 27) == pytest.approx(va - vb, abs=1e-9)
    assert bg.forced_difference(1.0, ptat, vbe, r1, r2, 8, 27) == pytest.approx(0, abs=1e-9)


def test_release_ratio_returns_the_share_of_its_offset():
    ptat, vbe, r2 = 360e-9, 0.783, 1.2288e6
    r1 = BOLTZMANN * 233.15 / CHARGE * LN8 / ptat
    offset = bg.forced_difference(0.48, ptat, vbe, r1, r2, 8, -40)
    assert bg.release_ratio(offset, ptat, vbe, r1, r2, 8, -40) == pytest.approx(0.48, abs=1e-6)
    assert bg.release_ratio(offset * 1.5, ptat, vbe, r1, r2, 8, -40) > 0.48


def test_release_ratio_just_past_the_peak():
    ptat, vbe, r2 = 360e-9, 0.783, 1.2288e6
    r1 = BOLTZMANN * 233.15 / CHARGE * LN8 / ptat
    grid = [bg.forced_difference(index / 200, ptat, vbe, r1, r2, 8, -40) for index in range(1, 200)]
    peak = max(grid)
    assert bg.release_ratio(peak * 0.999, ptat, vbe, r1, r2, 8, -40) < (grid.index(peak) + 1) / 200
    with pytest.raises(EquationError, match="peaks at"):
        bg.release_ratio(peak * 1.001, ptat, vbe, r1, r2, 8, -40)
    # without R2 there is no dead band, and the difference is largest at the least current
    with pytest.raises(EquationError, match="already"):
        bg.release_ratio(1e-3, ptat, vbe, r1, 1e15, 8, -40)
    with pytest.raises(EquationError, match="offset must be positive"):
        bg.release_ratio(0.0, ptat, vbe, r1, r2, 8, -40)


@pytest.mark.parametrize("changes", [dict(ratio=0.0), dict(ptat_current=-1e-7), dict(r2=float("nan")), dict(n_units=1)])
def test_forced_difference_refuses_garbled_inputs(changes):
    arguments = dict(ratio=0.5, ptat_current=463.5e-9, vbe=0.66, r1=116e3, r2=1.2288e6, n_units=8, temp_c=27)
    arguments.update(changes)
    with pytest.raises(EquationError):
        bg.forced_difference(**arguments)


# IDEAL BANBA DECK
# The pnp and the resistor are characterised in one run, the core is sized from that
# characterisation alone, and a second run holds the sized core with the kit's devices under an
# ideal amplifier. Its copies differ only in what is asked of them.

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
UNITS = 8
CURRENT, VREF = 1e-6, 0.6
CURRENTS = (25e-9, 50e-9, 100e-9, 200e-9, 400e-9, 800e-9, 1.6e-6)
LENGTHS = (20, 200)
GRID = 0.005
SPEC_TEMPS = np.arange(-40, 126, 5)
ENDS = (-40, 27, 125)
LINE = dict(gain=2000, gm=6e-6, ro=20e6)
OFFSET = 1e-3
DEAD_BAND = {(27, 0.4): 0.5e-3, (-40, 0.5): 0.07e-3}


def characterisation_deck():
    lines = [kit_header("* pnp and res_xhigh_po characterisation")]
    for index, current in enumerate(CURRENTS):
        lines.append(f"I{index} 0 e{index} dc {current}\nXQ{index} 0 0 e{index} {PNP}")
    for index, length in enumerate(LENGTHS):
        lines.append(f"Vr{index} r{index} 0 dc 0.5\nXR{index} r{index} 0 0 {RESISTOR} l={length}")
    vectors = [f"v(e{index})" for index in range(len(CURRENTS))] + [f"i(vr{index})" for index in range(len(LENGTHS))]
    lines.append(".control\ndc temp -40 125 5\nset wr_singlescale\nset wr_vecnames\n"
                 f"wrdata characterisation.txt {' '.join(vectors)}\n.endc\n.end\n")
    return "\n".join(lines)


def resistor(name, top, bottom, value, length, kind):
    if kind == "kit":
        return f"X{name} {top} {bottom} 0 {RESISTOR} l={length}"
    return f"{name} {top} {bottom} {value} r{kind}"


def core_copy(tag, sizes, kind="kit"):
    # A with Q1, B with R1 and Q2, two R2, and R3 under the output source, each branch sensed
    (r1, l1), (r2, l2), (r3, l3) = sizes
    lines = [f"Vq{tag} a{tag} q1{tag} 0", f"XQ1{tag} 0 0 q1{tag} {PNP}",
             f"Vr{tag} b{tag} r1{tag} 0", resistor(f"R1{tag}", f"r1{tag}", f"q2{tag}", r1, l1, kind)]
    lines += [f"XQ2{tag}{unit} 0 0 q2{tag} {PNP}" for unit in range(UNITS)]
    lines += [resistor(f"R2a{tag}", f"a{tag}", "0", r2, l2, kind), resistor(f"R2b{tag}", f"b{tag}", "0", r2, l2, kind),
              f"Vo{tag} o{tag} r3{tag} 0", resistor(f"R3{tag}", f"r3{tag}", "0", r3, l3, kind)]
    return lines


def ideal_amplifier(tag, current, vos=0.0):
    # The sources give 1 uA per volt of the gate line, which a gain of 1e6 drives from A - B
    # around a bias at the expected current. The line is held above 70 % of that current, an
    # ideal start-up, because the loop also holds at zero and at small negative currents.
    bias = current / 1e-6
    return [f"V{tag}os b{tag} s{tag} dc {vos}",
            f"B{tag} g{tag} 0 v = max(1e6*(v(a{tag})-v(s{tag})) + {bias}, {0.7 * bias})"] + [
        f"G{tag}{node} 0 {node}{tag} g{tag} 0 1e-6" for node in "abo"]


def finite_amplifier(tag, share, current):
    # vsg = A·(VA - VB) + share·vdd + bias, each source gm·vsg with ro from vdd to its drain
    bias = (current - (1.8 - VREF) / LINE["ro"]) / LINE["gm"] - share * 1.8
    floor = 0.7 * current / LINE["gm"]
    lines = [f"B{tag} g{tag} 0 v = max({LINE['gain']}*(v(a{tag})-v(b{tag})) + {share}*v(vdd) + {bias}, {floor})"]
    for node in "abo":
        lines += [f"G{tag}{node} 0 {node}{tag} g{tag} 0 {LINE['gm']}", f"R{tag}{node} vdd {node}{tag} {LINE['ro']}"]
    return lines


def forced_copy(tag, sizes, nominal):
    lines = core_copy(tag, sizes)
    lines = [line for line in lines if not line.startswith((f"Vo{tag}", f"XR3{tag}"))]
    return lines + [f"G{tag}{node} 0 {node}{tag} ctl 0 {nominal}" for node in "ab"]


def banba_deck(sizes, core):
    nominal = core.current(27)
    values = [(value, None) for value, _ in sizes]
    lines = [kit_header("* ideal-amplifier Banba core of the kit's pnp and res_xhigh_po"),
             "Vdd vdd 0 {vdd}", "Vctl ctl 0 dc 0.5",
             f".model rcombined r tc1={bg.COMBINED_LAW.tc1} tc2={bg.COMBINED_LAW.tc2} tnom={bg.COMBINED_LAW.tnom_c}",
             f".model rolder r tc1={bg.OLDER_LAW.tc1} tc2={bg.OLDER_LAW.tc2} tnom={bg.OLDER_LAW.tnom_c}",
             ".options reltol=1e-6"]
    lines += core_copy("k", sizes) + ideal_amplifier("k", nominal)
    lines += core_copy("c", values, "combined") + ideal_amplifier("c", nominal)
    lines += core_copy("d", values, "older") + ideal_amplifier("d", nominal)
    lines += core_copy("v", sizes) + ideal_amplifier("v", nominal, OFFSET)
    lines += core_copy("s", sizes) + finite_amplifier("s", 1, nominal)
    lines += core_copy("t", sizes) + finite_amplifier("t", 0, nominal)
    lines += forced_copy("m", sizes, core.current(-40)) + forced_copy("w", sizes, nominal)
    figures = (("v", "a"), ("v", "b"), ("v", "q2"), ("v", "o"), ("i", "q"), ("i", "r"), ("i", "o"))
    vectors = {f"{quantity}_{name}{tag}": f"v({name}{tag})" if quantity == "v" else f"i(v{name}{tag})"
               for tag in "kcdv" for quantity, name in figures}
    swept = " ".join(vectors.values())
    point = "\n".join(f"let {figure} = {vector}\nprint {figure}" for figure, vector in vectors.items())
    lines.append(f"""
.control
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata temperature.txt {swept}
reset
option temp=27
op
{point}
reset
option temp=27
dc vdd 1.62 1.98 0.18
wrdata supply.txt v(os) v(ot)
reset
option temp=-40
dc vctl 0.2 1.0 0.01
wrdata cold.txt v(am) v(bm)
reset
option temp=27
dc vctl 0.2 1.0 0.01
wrdata warm.txt v(aw) v(bw)
.endc
.end
""")
    return "\n".join(lines)


def read_columns(path):
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


@pytest.fixture(scope="module")
def banba(tmp_path_factory):
    folder = tmp_path_factory.mktemp("banba")
    result, _ = run_deck(characterisation_deck(), folder / "characterisation")
    table = folder / "characterisation/characterisation.txt"
    assert table.exists(), result.stdout[-800:] + result.stderr[-800:]
    columns = read_columns(table)
    temps = columns["temp-sweep"]
    samples = [(float(temp), current, float(vbe)) for index, current in enumerate(CURRENTS)
               for temp, vbe in zip(temps, columns[f"v(e{index})"])]
    emitter = bg.EmitterLaw.fit(samples)

    # R(l) of the 0.35 um resistor is a straight line through two lengths. The combined library
    # holds it flat, so the sweep's 25 °C point stands for 27 °C.
    resistances = [0.5 / np.abs(columns[f"i(vr{index})"]) for index in range(len(LENGTHS))]
    at_25 = int(np.argmin(np.abs(temps - 25)))
    short, long = (values[at_25] for values in resistances)
    per_um = (long - short) / (LENGTHS[1] - LENGTHS[0])
    heads = short - per_um * LENGTHS[0]
    spread = [float(np.ptp(values) / values.mean()) for values in resistances]

    r1, r2, r3, _ = bg.size_core(emitter, UNITS, CURRENT, VREF)
    sizes = []
    for value in (r1, r2, r3):
        length = round((value - heads) / per_um / GRID) * GRID
        sizes.append((heads + per_um * length, round(length, 3)))
    core = bg.Core(emitter, UNITS, *(value for value, _ in sizes))

    result, point = run_deck(banba_deck(sizes, core), folder / "banba")
    assert "v_ok" in point, result.stdout[-1500:] + result.stderr[-1500:]
    runs = {"point": point}
    for name in ("temperature", "supply", "cold", "warm"):
        path = folder / f"banba/{name}.txt"
        assert path.exists(), result.stdout[-1500:] + result.stderr[-1500:]
        runs[name] = read_columns(path)
    return dict(emitter=emitter, core=core, sizes=sizes, per_um=per_um, heads=heads, spread=spread, runs=runs)


def at(run, temp, vector):
    index = int(np.argmin(np.abs(run["temp-sweep"] - temp)))
    assert run["temp-sweep"][index] == pytest.approx(temp), f"no point at {temp} °C"
    return float(run[vector][index])


def deck_tempco(run, vector):
    temps = run["temp-sweep"]
    chosen = np.isin(np.round(temps), SPEC_TEMPS)
    return bg.box_tempco(temps[chosen], run[vector][chosen])




def deck_figure(runs, tag, figure, temp):
    # the operating point at 27 °C, the temperature sweep elsewhere
    if temp == 27:
        return abs(runs["point"][f"{figure}{tag}"])
    quantity, name = figure.split("_")
    vector = f"v({name}{tag})" if quantity == "v" else f"i(v{name}{tag})"
    return abs(at(runs["temperature"], temp, vector))


def test_vref_and_current_follow_the_deck(banba):
    core, runs = banba["core"], banba["runs"]
    print("\nsizes:", ", ".join(f"{value / 1e3:.2f} kOhm at l = {length} um" for value, length in banba["sizes"]),
          f"({banba['per_um']:.1f} Ohm/um, intercept {banba['heads']:.0f} Ohm)")
    print(f"emitter law: VG {banba['emitter'].vg:.4f} V, VBE {banba['emitter'].vr * 1e3:.1f} mV at 27 °C and "
          f"100 nA, eta {banba['emitter'].eta:.3f}, n {banba['emitter'].ideality:.4f}, worst residual "
          f"{banba['emitter'].residual * 1e6:.0f} uV")
    print("resistor over -40 to 125 °C in the combined library:",
          ", ".join(f"{100 * spread:.3f} % at l = {length} um" for spread, length in zip(banba["spread"], LENGTHS)))
    point = {name: abs(value) for name, value in runs["point"].items()}
    resistors = ((point["v_bk"] - point["v_q2k"]) / point["i_rk"], point["v_ak"] / (point["i_ok"] - point["i_qk"]),
                 point["v_ok"] / point["i_ok"])
    print("27 °C: " + ", ".join(f"{name} deck {value / 1e3:.2f} kOhm"
                                for name, value in zip(("R1", "R2", "R3"), resistors))
          + f"; VBE1 deck {point['v_ak'] * 1e3:.3f} mV, equations {core.vbe(27) * 1e3:.3f} mV; dVBE deck "
          f"{(point['v_ak'] - point['v_q2k']) * 1e3:.3f} mV, equations {core.delta(27) * 1e3:.3f} mV; Q1 deck "
          f"{point['i_qk'] * 1e9:.2f} nA, equations {core.ptat_current(27) * 1e9:.2f} nA")
    for temp in ENDS:
        vref, current = deck_figure(runs, "k", "v_o", temp), deck_figure(runs, "k", "i_o", temp)
        print(f"{temp:4d} °C: vref deck {vref * 1e3:.3f} mV, equations {core.vref(temp) * 1e3:.3f} mV "
              f"({100 * (core.vref(temp) / vref - 1):+.3f} %); current deck {current * 1e9:.2f} nA, equations "
              f"{core.current(temp) * 1e9:.2f} nA ({100 * (core.current(temp) / current - 1):+.3f} %)")
        assert core.vref(temp) == pytest.approx(vref, rel=0.01)
        assert core.current(temp) == pytest.approx(current, rel=0.01)


def test_tempco_follows_the_deck(banba):
    core, runs = banba["core"], banba["runs"]
    deck = deck_tempco(runs["temperature"], "v(ok)")
    computed = core.tempco(SPEC_TEMPS)
    print(f"\nbox tempco: deck {deck * 1e6:.2f} ppm/°C, equations {computed * 1e6:.2f} ppm/°C, "
          f"difference {(computed - deck) * 1e6:+.2f} ppm/°C")
    assert abs(computed - deck) < 5e-6


def test_slope_along_q1_follows_the_deck(banba):
    # the deck's VBE1 from 25 to 30 °C against the law's slope along Q1's current at 27.5 °C
    core, runs = banba["core"], banba["runs"]
    temperature = runs["temperature"]
    deck = (at(temperature, 30, "v(ak)") - at(temperature, 25, "v(ak)")) / 5
    along = bg.ptat_slope(banba["emitter"], 27.5, core.r1, UNITS)
    ptat = core.ptat_current(27)
    constant = banba["emitter"].vbe(28, ptat) - banba["emitter"].vbe(27, ptat)
    print(f"\nVBE1 slope at 27 °C: deck {deck * 1e3:.4f} mV/K, along Q1's current {along * 1e3:.4f} mV/K, "
          f"at a constant {ptat * 1e9:.0f} nA {constant * 1e3:.4f} mV/K (DR17: -1.67 and -1.80 mV/K)")
    assert along == pytest.approx(deck, rel=0.01)


def test_ikrum_follows_the_deck_at_both_laws(banba):
    core, runs = banba["core"], banba["runs"]
    gain = 10e-9 / core.current(27)
    print(f"\nIkrum as a copy of the branch current, {gain:.6f} of it, 10 nA at 27 °C on the flat law")
    for tag, law, name in (("c", bg.COMBINED_LAW, "combined"), ("d", bg.OLDER_LAW, "older")):
        lawful = bg.Core(core.emitter, UNITS, core.r1, core.r2, core.r3, law)
        for temp in ENDS:
            deck = gain * deck_figure(runs, tag, "i_o", temp)
            computed = lawful.ikrum(temp, gain, gain)
            vref = deck_figure(runs, tag, "v_o", temp)
            print(f"{name:8s} {temp:4d} °C: Ikrum deck {deck * 1e9:.3f} nA, equations {computed * 1e9:.3f} nA "
                  f"({100 * (computed / deck - 1):+.3f} %), vref deck {vref * 1e3:.2f} mV")
            assert computed == pytest.approx(deck, rel=0.01)
        # a chain that mirrors only the R2 current, scaled to 10 nA at 27 °C on the flat law
        share = 10e-9 / (core.vbe(27) / core.r2)
        for temp in ENDS:
            deck = share * (deck_figure(runs, tag, "i_o", temp) - deck_figure(runs, tag, "i_q", temp))
            computed = lawful.ikrum(temp, share, 0.0)
            print(f"{name:8s} {temp:4d} °C: Ikrum of VBE1/R2 alone deck {deck * 1e9:.3f} nA, equations "
                  f"{computed * 1e9:.3f} nA ({100 * (computed / deck - 1):+.3f} %)")
            assert computed == pytest.approx(deck, rel=0.01)
        deck = deck_tempco(runs["temperature"], f"v(o{tag})")
        computed = lawful.tempco(SPEC_TEMPS)
        print(f"{name:8s} box tempco: deck {deck * 1e6:.2f} ppm/°C, equations {computed * 1e6:.2f} ppm/°C")
        assert abs(computed - deck) < 5e-6


def test_offset_follows_the_deck(banba):
    core, runs = banba["core"], banba["runs"]
    for temp in ENDS:
        deck = deck_figure(runs, "v", "v_o", temp) - deck_figure(runs, "k", "v_o", temp)
        r1, r2, r3 = core.resistors(temp)
        computed = bg.offset_reference_shift(OFFSET, r1, r2, r3, core.ptat_current(temp), temp,
                                             banba["emitter"].ideality)
        print(f"{temp:4d} °C: vref moves by {deck * 1e3:.3f} mV for 1 mV of offset in the deck, "
              f"{computed * 1e3:.3f} mV by the equation, {r3 * OFFSET / r1 * 1e3:.3f} mV as R3·Vos/R1")
        assert computed == pytest.approx(deck, rel=0.03)


def test_line_regulation_follows_the_deck(banba):
    core, supply = banba["core"], banba["runs"]["supply"]
    for tag, share in (("s", 1), ("t", 0)):
        vref = supply[f"v(o{tag})"]
        deck = abs(vref[2] - vref[0]) / (vref[1] * 0.36)
        current = vref[1] / core.r3
        computed = bg.line_regulation(LINE["gain"], LINE["ro"], LINE["gm"], current, core.sense(27), share)
        print(f"gate share {share}: line regulation deck {deck * 100:.5f} %/V, equation {computed * 100:.5f} %/V "
              f"({100 * (computed / deck - 1):+.1f} %)")
        assert computed == pytest.approx(deck, rel=0.05)


@pytest.mark.parametrize("run, tag, temp", [("cold", "m", -40), ("warm", "w", 27)])
def test_release_point_follows_the_deck(banba, run, tag, temp):
    core, forced = banba["core"], banba["runs"][run]
    ratios = forced["v-sweep"]
    difference = forced[f"v(a{tag})"] - forced[f"v(b{tag})"]
    for ratio in (0.4, 0.5, 0.6):
        deck = float(np.interp(ratio, ratios, difference))
        published = DEAD_BAND.get((temp, ratio))
        print(f"{temp:4d} °C, {ratio:.0%} of the current: VA - VB deck {deck * 1e3:.4f} mV, equation "
              f"{core.forced_difference(ratio, temp) * 1e3:.4f} mV"
              + (f", {published * 1e3:g} mV in DR16's circuit" if published else ""))
    rising = int(np.argmax(difference))
    for offset in (0.1e-3, 0.5e-3, 1e-3):
        deck = float(np.interp(offset, difference[:rising + 1], ratios[:rising + 1]))
        computed = core.release_ratio(offset, temp)
        print(f"{temp:4d} °C, offset {offset * 1e3:g} mV: release above {deck:.4f} of the current in the deck, "
              f"{computed:.4f} by the equation")
        assert computed == pytest.approx(deck, abs=0.02)
