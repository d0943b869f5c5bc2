import pytest

from benchrun import run_case

BENCH = "benches/csa/step.sp"


def test_long_tail_reports_the_run_length(tmp_path):
    _, figures = run_case("tests/cases/step_tail_40us.sp", BENCH, tmp_path)
    assert figures["return_ns"] >= 2900


def test_undershoot_is_timed_by_its_last_crossing(tmp_path):
    _, figures = run_case("tests/cases/step_undershoot_8pct.sp", BENCH, tmp_path)
    # the undershoot falls from +2 mV at 300 ns to 0 at 1300 ns and leaves the 1.25 mV band at 675 ns
    assert figures["return_ns"] == pytest.approx(675 - 20, abs=1.0)
    assert figures["peak_pct"] == pytest.approx(100.0, abs=0.5)


def test_triangle_edges(tmp_path):
    _, figures = run_case("tests/cases/step_triangle.sp", BENCH, tmp_path)
    # 10-90 % of a 10 ns linear edge, and the 5 % level 25 ns before the end of a 500 ns ramp
    assert figures["rise_ns"] == pytest.approx(8.0, abs=0.3)
    assert figures["return_ns"] == pytest.approx(505 - 20, abs=1.0)
    assert figures["peak_nominal_pct"] == pytest.approx(100.0, abs=0.5)


def test_flat_output_never_passes_the_return_row(tmp_path):
    _, figures = run_case("tests/cases/step_flat.sp", BENCH, tmp_path)
    assert figures.get("return_ns", 3000) >= 1000
    assert figures.get("peak_pct", 0) < 80
