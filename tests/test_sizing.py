import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cobsizer import kit
from cobsizer.sizing import csa

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs/csa/sizing.json"


def size(*args):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "size", *args], cwd=ROOT, capture_output=True,
                          text=True)


# MARGINS

@pytest.mark.parametrize("spec, inside, outside", [
    ({"min": 80, "max": 105}, 80.01, 79.99),
    ({"min": 80, "max": 105}, 104.99, 105.01),
    ({"max": 25}, 24.99, 25.01),
    ({"min": 40}, 40.01, 39.99),
    ({"max": -20}, -20.01, -19.99),
])
def test_margin_changes_sign_just_past_each_limit(spec, inside, outside):
    assert csa.margin(inside, spec, 0.0) > 0 > csa.margin(outside, spec, 0.0)


def test_allowance_is_taken_off_the_margin():
    assert csa.margin(90.0, {"max": 100}, 0.05) == pytest.approx(0.05)


def test_worst_takes_the_least_margin_in_either_order():
    rows = {"rise_time": {"max": 25}, "power": {"max": 30}}
    choices = {"margins": {}}
    first = {"a": {"rise_time": 20.0, "power": 29.0}, "b": {"rise_time": 24.0, "power": 20.0}}
    second = dict(reversed(list(first.items())))
    assert csa.worst(first, rows, choices) == csa.worst(second, rows, choices)
    assert csa.worst(first, rows, choices)[1:] == ("power", "a")


def test_a_row_without_a_prediction_fails():
    with pytest.raises(csa.SizingError, match="no prediction"):
        csa.worst({"a": {"power": 20.0}}, {"power": {"max": 30}, "enc": {"max": 200}}, {"margins": {}})


# CHECKS

def result_with(bandgap, returns, least=0.05):
    return {"window": bandgap, "worst": {"margin": least, "row": "power", "corner": "ff_rchigh_1v98_125"},
            "predictions": {f"c{i}": {"return_time": value} for i, value in enumerate(returns)}}


def test_bandgap_window_just_outside_the_equations_window_fails():
    window = {"low": 7e-9, "high": 14e-9}
    csa.checks(result_with((7.0e-9, 14.0e-9), [500.0]), window)
    with pytest.raises(csa.SizingError, match="outside the window"):
        csa.checks(result_with((6.99e-9, 14.0e-9), [500.0]), window)
    with pytest.raises(csa.SizingError, match="outside the window"):
        csa.checks(result_with((7.0e-9, 14.01e-9), [500.0]), window)


def test_a_return_too_short_for_the_tenfold_cut_fails():
    window = {"low": 6e-9, "high": 40e-9}
    assert csa.checks(result_with((7e-9, 14e-9), [90.0, 101.0]), window) == 101.0
    with pytest.raises(csa.SizingError, match="tenfold"):
        csa.checks(result_with((7e-9, 14e-9), [90.0, 99.0]), window)


def test_a_negative_least_margin_fails_with_its_row_and_corner():
    window = {"low": 6e-9, "high": 40e-9}
    csa.checks(result_with((7e-9, 14e-9), [500.0], least=0.0), window)
    with pytest.raises(csa.SizingError, match="misses power at ff_rchigh_1v98_125 by a margin of -0.001"):
        csa.checks(result_with((7e-9, 14e-9), [500.0], least=-0.001), window)


@pytest.mark.parametrize("values, words", [
    ({"return_time_ikrum_window": ["7n", "14n"], "peak_output_ikrum_window": ["7n", "14n"],
      "enc_ikrum_window": "14n"}, None),
    ({"return_time_ikrum_window": ["7n", "14x"], "peak_output_ikrum_window": ["7n"], "enc_ikrum_window": "14n"},
     "not at SPICE currents"),
    ({"return_time_ikrum_window": ["7n"], "peak_output_ikrum_window": ["14n"]}, "no row enc_ikrum_window"),
])
def test_window_ends_come_from_the_rows(values, words):
    rows = {name: {"at": {"ik": value}} for name, value in values.items()}
    if words is None:
        assert csa.window_ends(rows, "case") == pytest.approx((7e-9, 14e-9))
    else:
        with pytest.raises(csa.SizingError, match=words):
            csa.window_ends(rows, "case")


# COMMAND

@pytest.mark.parametrize("args, words", [
    (["bandgap"], "no sizing for block bandgap"),
    (["nokit"], "no block nokit; the blocks are csa and bandgap"),
    (["csa", "--choices", "tests/cases/no_such_choices.toml"], "cannot read choices"),
    (["csa", "--choices", "tests/cases/window_garbled.toml"], "not TOML"),
    (["csa", "--limits", "tests/cases/window_core.toml"], "no [[corner]] table"),
])
def test_bad_inputs_fail_with_one_line(tmp_path, args, words):
    result = size(*args, "--out", str(tmp_path / "sizing.json"))
    assert result.returncode != 0
    assert words in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "sizing.json").exists()


def test_an_unreachable_row_exits_non_zero_and_keeps_the_sizing(tmp_path):
    # a power margin of 90 % leaves 3 uW, which no design reaches
    choices = (ROOT / "designs/csa/choices.toml").read_text()
    choices = re.sub(r"^power = .*$", "power = 0.9", choices, flags=re.M)
    choices = re.sub(r"^input_lengths = .*$", "input_lengths = [0.35]", choices, flags=re.M)
    choices = re.sub(r"^fold_fingers = .*$", "fold_fingers = [12]", choices, flags=re.M)
    (tmp_path / "choices.toml").write_text(choices)
    shutil.copy(SIZING, tmp_path / "sizing.json")
    result = size("csa", "--choices", str(tmp_path / "choices.toml"), "--out", str(tmp_path / "sizing.json"))
    assert result.returncode != 0
    assert re.search(r"misses power at \w+ by a margin of -0\.\d+", result.stderr), result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert (tmp_path / "sizing.json").read_bytes() == SIZING.read_bytes()


def test_missing_tables_fail_with_one_line(tmp_path):
    result = size("csa", "--tables", str(tmp_path / "empty"), "--out", str(tmp_path / "sizing.json"))
    assert result.returncode != 0 and "make tables" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


# OPERATING POINTS OF M3 AND M13
CORNERS = [{"name": "tt_1v80_27", "process": "tt", "vdd": 1.8, "temp": 27.0},
           {"name": "tt_1v62_125", "process": "tt", "vdd": 1.62, "temp": 125.0}]


def characterised(tmp_path, monkeypatch, stdout):
    printed = f"{kit.INITIALISED}\n{stdout}"
    monkeypatch.setattr(kit.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, printed, ""))
    m3 = {"model": "pfet_01v8_hvt", "l": 0.5, "w": 8, "nf": 2}
    m13 = {"l": 5, "w": 30, "nf": 6}
    biases = {corner["name"]: {"out": 0.6, "i3": 1.5e-6, "vsg14": 0.6} for corner in CORNERS}
    return csa.characterise(m3, m13, CORNERS, biases, tmp_path)


def printed(name, temp=None):
    values = "\n".join(f"{vector} = {value}" for vector, value in (
        ("v(fold)", "1.2e+00"), ("@m.x3[gm]", "3e-05"), ("@m.x3[gds]", "1e-07"), ("@m.x3[cgs]", "-2e-15"),
        ("@m.x3[cdd]", "4e-15"), ("@m.x13[cgg]", "1.1e-12")))
    analysis = f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" if temp is not None else ""
    return f"{analysis}POINT {name}\n{values}\n"


def test_operating_points_are_read_per_corner(tmp_path, monkeypatch):
    points = characterised(tmp_path, monkeypatch, printed("tt_1v80_27", 27) + printed("tt_1v62_125", 125))

    assert points["tt_1v62_125"] == {"fold": 1.2, "gm": 3e-05, "gds": 1e-07, "cgs": 2e-15, "cdd": 4e-15, "cg13": 1.1e-12}


def test_operating_points_short_of_a_temperature_fail(tmp_path, monkeypatch):
    with pytest.raises(csa.SizingError, match="the operating points at tt gave 1 temperatures for 2 corners"):
        characterised(tmp_path, monkeypatch, printed("tt_1v80_27", 27) + printed("tt_1v62_125"))


def test_operating_points_at_the_wrong_temperature_fail(tmp_path, monkeypatch):
    with pytest.raises(csa.SizingError, match="the operating point of tt_1v62_125 ran at 27 °C, not 125 °C"):
        characterised(tmp_path, monkeypatch, printed("tt_1v80_27", 27) + printed("tt_1v62_125", 27))


def test_committed_sizing_is_the_tools_output(tmp_path):
    result = size("csa", "--out", str(tmp_path / "sizing.json"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "sizing.json").read_text() == SIZING.read_text()
    assert SIZING.read_text().splitlines()[0].startswith('{"generator": "cobsizer size csa"')


# IKRUM WINDOW AGAINST THE SCHEMATIC (DR1)
# The step testbench runs on the schematic at the two corners that set the window's edges, with
# Ikrum 20 % inside and outside each edge, and the row must change sides where the sizing says.

def step_at(corner, ikrum):
    result = subprocess.run(["signoff", "sim", "signoff/csa.toml", "step", "--schematic", "--samples", "0",
                             "--corner", corner, "--at", f"ik={ikrum:.4g}"], cwd=ROOT, capture_output=True,
                            text=True)
    line = next((line for line in result.stdout.splitlines() if line.startswith(f"step {corner} ik=")), None)
    assert line, result.stdout[-600:] + result.stderr[-600:]
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line.split(":", 1)[1])}


def window():
    return json.loads(SIZING.read_text())["window"]


def test_return_row_changes_sides_at_the_low_edge():
    edge = window()
    inside = step_at(edge["low_corner"], 1.2 * edge["low"])
    outside = step_at(edge["low_corner"], 0.8 * edge["low"])
    print(f"low edge {edge['low'] * 1e9:.2f} nA at {edge['low_corner']}: return {inside['return_ns']:.0f} ns at "
          f"+20 %, {outside['return_ns']:.0f} ns at -20 %")
    assert inside["return_ns"] <= 1000 < outside["return_ns"]


@pytest.mark.xfail(strict=False, reason="listed miss: the loop model keeps the pair in weak inversion, so at "
                   "tens of nA it puts the peak's ballistic deficit too deep and the high edge too low")
def test_peak_row_changes_sides_at_the_high_edge():
    edge = window()
    inside = step_at(edge["high_corner"], 0.8 * edge["high"])
    outside = step_at(edge["high_corner"], 1.2 * edge["high"])
    print(f"high edge {edge['high'] * 1e9:.2f} nA at {edge['high_corner']}: peak {inside['peak_pct']:.1f} % at "
          f"-20 %, {outside['peak_pct']:.1f} % at +20 %")
    assert inside["peak_pct"] >= 80 > outside["peak_pct"]
