import cmath
import math

import pytest

from benchrun import run_bench_on_cell

BENCH = "benches/csa/supply.sp"
LOAD = 50e-15


def tank_gain_db(frequency, series, parallel, inductance, capacitance):
    """vdd to out of a series resistor into a parallel RLC tank that also carries the bench's load."""
    omega = 2 * math.pi * frequency
    admittance = 1 / parallel + 1 / (1j * omega * inductance) + 1j * omega * (capacitance + LOAD)
    tank = 1 / admittance
    return 20 * math.log10(abs(tank / (series + tank)))


def worst_in_band_db(series, parallel, inductance, capacitance, top):
    """Worst gain from 1 kHz to TOP, on a grid of 2000 points a decade."""
    points = int(2000 * math.log10(top / 1e3)) + 1
    frequencies = [1e3 * 10 ** (index / 2000) for index in range(points)] + [top]
    return max(tank_gain_db(f, series, parallel, inductance, capacitance) for f in frequencies)


def test_flat_divider_reads_minus_20_db(tmp_path):
    _, figures = run_bench_on_cell(BENCH, "tests/cases/supply_divider_20db.spice", tmp_path)
    assert figures["psr_db"] == pytest.approx(-20.0, abs=0.1)
    assert figures["psr_wide_db"] == pytest.approx(-20.0, abs=0.1)


@pytest.mark.parametrize("case, series, parallel, inductance", [
    ("supply_peak_inside.spice", 60e3, 6.7e3, 14e-6),
    ("supply_peak_outside.spice", 54e3, 6e3, 11.5e-6),
])
def test_band_edge_from_both_sides(tmp_path, case, series, parallel, inductance):
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * (20e-12 + LOAD)))
    expected = worst_in_band_db(series, parallel, inductance, 20e-12, 10e6)
    peak = tank_gain_db(resonance, series, parallel, inductance, 20e-12)
    _, figures = run_bench_on_cell(BENCH, f"tests/cases/{case}", tmp_path)
    print(f"{case}: resonance {resonance / 1e6:.3f} MHz, peak {peak:.2f} dB, "
          f"worst to 10 MHz by hand {expected:.2f} dB, bench {figures['psr_db']:.2f} dB")
    assert figures["psr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["psr_wide_db"] == pytest.approx(peak, abs=0.5)


def test_undriven_output_prints_no_figure(tmp_path):
    result, figures = run_bench_on_cell(BENCH, "tests/cases/supply_out_floating.spice", tmp_path)
    assert "psr_db" not in figures
    assert "psr_wide_db" not in figures
    assert "out is not driven" in result.stdout
