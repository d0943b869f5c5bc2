import math

import pytest

from benchrun import run_bench_on_cell

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def test_enc_of_a_series_resistor(tmp_path):
    _, figures = run_bench_on_cell("benches/csa/noise.sp", "tests/cases/ideal_csa_noisy_input.spice", tmp_path)
    # CR-RC series noise: ENC^2 = e^2/8 * en^2 * Ct^2 / tau, with Ct = Cdet + Cf
    en2 = 4 * BOLTZMANN * 300.15 * 10e3
    total_capacitance = 150e-15 + 10e-15
    enc = math.sqrt(math.e**2 / 8 * en2 * total_capacitance**2 / 50e-9) / CHARGE
    assert figures["enc_e"] == pytest.approx(enc, rel=0.03)


def test_gain_and_unity_frequency_of_a_single_pole(tmp_path):
    _, figures = run_bench_on_cell("benches/csa/loop.sp", "tests/cases/ideal_amp_60db.spice", tmp_path)
    # 1 mS into 1 MOhm, with 1.5915 pF plus the bench's 50 fF load
    pole_hz = 1 / (2 * math.pi * 1e6 * (1.5915e-12 + 50e-15))
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.05)
    assert figures["gbw_mhz"] == pytest.approx(1000 * pole_hz / 1e6, rel=0.01)


def test_leakage_shift_of_a_transimpedance(tmp_path):
    _, figures = run_bench_on_cell("benches/csa/leak.sp", "tests/cases/ideal_transimpedance_1meg.spice", tmp_path)
    assert figures["shift_mv"] == pytest.approx(5.0, rel=0.01)


def test_broken_cell_prints_no_figures(tmp_path):
    result, figures = run_bench_on_cell("benches/csa/noise.sp", "tests/cases/netlist_three_nets.spice", tmp_path)
    assert "enc_e" not in figures
