import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cobsizer import cli, kit
from cobsizer.devices import (RESISTOR, TRANSISTORS, DeviceError, check_flat, combined_law, corner_laws, deck,
                              older_law, parse_output, read_laws, sheet_resistance)
from cobsizer.equations import thermal_voltage

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
CORNERS = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]

# The grid of the recorded runs in tests/cases/devices_*.txt
TEMPERATURES = (-40, 27, 125)
CURRENTS_UA = (0.1, 1)
LENGTHS = (10, 100)
GRID = ["--temps", *map(str, TEMPERATURES), "--currents-ua", *map(str, CURRENTS_UA), "--lengths", *map(str, LENGTHS)]


def characterise(out, *args, env=None):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "characterise", "bandgap", "--out", str(out), *args],
                          capture_output=True, text=True, env=env or os.environ, cwd=ROOT)


def one_line_error(result, text):
    assert result.returncode != 0, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and text in lines[0], result.stderr


def parse(case):
    return parse_output((CASES / case).read_text(), TEMPERATURES, [current * 1e-6 for current in CURRENTS_UA],
                        LENGTHS)


@pytest.fixture(scope="session")
def corners_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("devices")
    env = {key: value for key, value in os.environ.items() if key != "HOME"}
    result = characterise(out, *GRID, env=env)
    assert result.returncode == 0, result.stderr
    return out, json.loads((out / "bandgap.json").read_text())


# RECORDED NGSPICE OUTPUT

def test_recorded_run_gives_vbe_and_the_resistor():
    parsed = parse("devices_tt.txt")
    assert parsed["temperature_c"] == list(TEMPERATURES)
    large = [row[0] * 1e3 for row in parsed["vbe_v"]["sky130_fd_pr__pnp_05v5_W3p40L3p40"]]
    assert large == pytest.approx([757.33, 619.31, 404.57], abs=0.01)
    assert parsed["resistance_ohm"][1] == pytest.approx([73546.4, 737380.7], rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("devices_garbled.txt", "garbled ngspice line at 27 °C: v(emitter_1_0) = 6.193092v(emitter_1_1)"),
    ("devices_cut_short.txt", "ngspice printed 2 of 3 temperatures"),
    ("devices_no_points.txt", "ngspice printed 0 of 3 temperatures"),
    ("devices_warm.txt", "ngspice ran at 27 °C where -40 °C was asked"),
])
def test_a_bad_recorded_run_fails_with_one_line(case, message):
    with pytest.raises(DeviceError) as error:
        parse(case)
    assert message in str(error.value) and "\n" not in str(error.value)


# COMMAND ON A STAND-IN NGSPICE
# These run the command in the test's own process, so that the package is imported once.

def command(capsys, out, *args):
    """The exit line of the command, or None when it passes, and what it printed."""
    try:
        cli.main(["characterise", "bandgap", "--out", str(out), *args])
    except SystemExit as error:
        return str(error.code), capsys.readouterr().out
    return None, capsys.readouterr().out


def assert_one_line(message, text):
    assert message and "\n" not in message and text in message, message


def stand_in(monkeypatch, tmp_path, script, replay=None):
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASES / script, tools / "ngspice")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    if replay:
        monkeypatch.setenv("DEVICES_REPLAY", str(CASES / replay))


def last_good(tmp_path):
    out = tmp_path / "devices"
    out.mkdir()
    (out / "bandgap.json").write_text("last good\n")
    return out


@pytest.mark.parametrize("case, message", [
    ("devices_garbled.txt", "tt_1v80_27: garbled ngspice line at 27 °C"),
    ("devices_cut_short.txt", "tt_1v80_27: ngspice printed 2 of 3 temperatures"),
    ("devices_no_points.txt", "tt_1v80_27: ngspice printed 0 of 3 temperatures"),
    ("devices_warm.txt", "tt_1v80_27: ngspice ran at 27 °C where -40 °C was asked"),
])
def test_a_bad_run_fails_the_command_with_one_line_and_writes_nothing(monkeypatch, capsys, tmp_path, case, message):
    out = last_good(tmp_path)
    stand_in(monkeypatch, tmp_path, "devices_ngspice_replay", case)
    failure, _ = command(capsys, out, "--limits", str(CASES / "devices_limits.toml"), *GRID)
    assert_one_line(failure, message)
    assert (out / "bandgap.json").read_text() == "last good\n"


def test_the_recorded_run_passes_the_command(monkeypatch, capsys, tmp_path):
    stand_in(monkeypatch, tmp_path, "devices_ngspice_replay", "devices_tt.txt")
    failure, printed = command(capsys, tmp_path / "devices", "--limits", str(CASES / "devices_limits.toml"), *GRID)
    assert failure is None
    assert "characterise bandgap: 1 corner in" in printed
    record = json.loads((tmp_path / "devices/bandgap.json").read_text())
    assert list(record["corners"]) == ["tt_1v80_27"]


def test_a_failed_ngspice_run_fails_with_one_line(monkeypatch, capsys, tmp_path):
    out = last_good(tmp_path)
    stand_in(monkeypatch, tmp_path, "ngspice_exits_1")
    failure, _ = command(capsys, out, "--limits", str(CASES / "devices_limits.toml"), *GRID)
    assert_one_line(failure, "tt_1v80_27: ngspice exited with 1")
    assert (out / "bandgap.json").read_text() == "last good\n"


def test_a_missing_ngspice_fails_with_one_line(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    failure, _ = command(capsys, tmp_path / "devices", *GRID)
    assert_one_line(failure, "ngspice is not on PATH")


def test_a_temperature_off_the_range_fails_with_one_line(capsys, tmp_path):
    failure, _ = command(capsys, tmp_path / "devices", "--temps", "-40", "400")
    assert_one_line(failure, "the temperatures must lie from -60 to 175 °C")


# The made-up kit runs as a command of its own, for its exit status and the line on stderr.
def test_a_kit_that_is_not_there_fails_with_one_line(tmp_path):
    result = characterise(tmp_path / "devices", "--kit", "nokit", *GRID)
    one_line_error(result, "kit nokit is not sky130A")
    assert not (tmp_path / "devices").exists()


# DECK

def test_the_deck_sets_each_temperature_after_its_reset():
    corner = {"name": "tt_1v80_27", "process": "tt", "res": "nom", "cap": "nom"}
    lines = deck(corner, kit.kit_root(), TEMPERATURES, (1e-7, 1e-6), LENGTHS).splitlines()
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert [lines[index + 1] for index in resets] == [f"option temp={temp}" for temp in TEMPERATURES]
    assert sum(line.startswith(".include") and "models_bjt.spice" in line for line in lines) == 1
    assert "Xemitter_1_0 0 0 emitter_1_0 sky130_fd_pr__pnp_05v5_W3p40L3p40" in lines


# TEMPERATURE LAWS

def test_the_laws_are_read_from_the_kit():
    root = kit.kit_root()
    laws = read_laws(root)
    combined, older = laws["combined"], laws["older"]
    assert (combined["tc1_constant"], combined["tc1_per_sheet_ohm"], combined["tc2"], combined["tnom"]) == (
        -1.47e-3, -5e-7, 2.7e-6, 25)
    assert (older["tc1"], older["tc2"], older["tnom"]) == (-1.47e-3, 2.7e-6, 27)
    at = {res: corner_laws(root, {"res": res}, laws)["combined"] for res in ("low", "nom", "high")}
    assert {res: at[res]["sheet_ohm"] for res in at} == {"low": 1700, "nom": 2000, "high": 2300}
    assert at["nom"]["tc1"] == pytest.approx(-2.47e-3)


def test_a_law_that_is_not_stated_fails_with_one_line():
    body = ".subckt sky130_fd_pr__res_xhigh_po r0 r1 sub\nrbody t1 t2 r = {rbody}\n.ends\n"
    with pytest.raises(DeviceError, match="states no law of the form"):
        combined_law(body, "models_resistors.spice")
    with pytest.raises(DeviceError, match="defines no subcircuit sky130_fd_pr__res_xhigh_po__base"):
        older_law(body, "base.model.spice")
    base = ".subckt sky130_fd_pr__res_xhigh_po__base r1 r2 b\nrbody ra r2 r = {rbody}\n+ tc2 = 2.7e-6\n.ends\n"
    with pytest.raises(DeviceError, match="states no tc1 and tc2 on the rbody instance"):
        older_law(base, "base.model.spice")
    with pytest.raises(DeviceError, match="gives no sw_sky130_fd_pr__res_xhigh_po_rs"):
        sheet_resistance(".param sw_sky130_fd_pr__res_xhigh_po_rs = 2000\n", "parameters_res_nom.spice")


def test_a_resistor_that_ngspice_moves_over_temperature_fails():
    check_flat([[100.0], [100.9]], [10])
    with pytest.raises(DeviceError, match="by 17.0% over temperature"):
        check_flat([[117.0], [100.0]], [10])


# REAL RUN AT THE CORNERS

def test_the_command_runs_once_at_each_corner(corners_run):
    out, record = corners_run
    assert list(record["corners"]) == CORNERS and len(CORNERS) == 13
    assert sorted(path.name for path in out.glob("run_*")) == sorted(f"run_{name}" for name in CORNERS)
    for name in CORNERS:
        folder = out / f"run_{name}"
        assert (folder / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"
        assert (folder / "ngspice.out").read_text().count("Compatibility modes selected: hs") == 1
        assert record["corners"][name]["temperature_c"] == list(TEMPERATURES)
    assert "libs.tech/combined/continuous/models_bjt.spice" in record["header"]["models"]


# The kit notes give 757, 619 and 405 mV at 100 nA, and the difference between 1 uA and 100 nA must
# be VT·ln(10) within the emission and series effects of the model.
def test_vbe_at_tt_follows_the_kit_notes(corners_run):
    _, record = corners_run
    large = record["corners"]["tt_1v80_27"]["vbe_v"]["sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    assert [row[0] * 1e3 for row in large] == pytest.approx([757, 619, 405], abs=1.5)
    for row, temp in zip(large, TEMPERATURES):
        assert (row[1] - row[0]) / (thermal_voltage(temp) * math.log(10)) == pytest.approx(1, abs=0.03)
    small = record["corners"]["tt_1v80_27"]["vbe_v"]["sky130_fd_pr__pnp_05v5_W0p68L0p68"]
    assert all(s[0] > l[0] for s, l in zip(small, large))


# DR19
def test_dr19_flat_reading_and_the_law_by_hand(corners_run):
    _, record = corners_run
    corner = record["corners"]["tt_1v80_27"]
    flat = [row[0] for row in corner["resistor_ohm"]["ngspice"]]
    assert max(flat) / min(flat) - 1 < 1e-3

    # R(T) = R_ngspice(T)·(1 + tc1·(T - tnom) + tc2·(T - tnom)²), tc1 = -1.47e-3 - 5e-7·2000 and tnom 25
    # for the combined library, tc1 = -1.47e-3 and tnom 27 for the older one
    combined = [row[0] for row in corner["resistor_ohm"]["combined_law"]]
    assert combined[0] == pytest.approx(flat[0] * (1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2), rel=1e-9)
    assert combined[2] == pytest.approx(flat[2] * (1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2), rel=1e-9)
    assert combined[0] / combined[1] - 1 == pytest.approx(0.178, abs=0.001)
    assert combined[2] / combined[1] - 1 == pytest.approx(-0.216, abs=0.001)
    older = [row[0] for row in corner["resistor_ohm"]["older_law"]]
    assert older[0] == pytest.approx(flat[0] * (1 + 1.47e-3 * 67 + 2.7e-6 * 67 ** 2), rel=1e-9)
    assert older[2] == pytest.approx(flat[2] * (1 - 1.47e-3 * 98 + 2.7e-6 * 98 ** 2), rel=1e-9)
    assert older[1] == flat[1]


def test_the_resistor_corners_move_the_sheet_by_15_percent(corners_run):
    _, record = corners_run
    nominal = record["corners"]["tt_1v80_27"]["resistor_ohm"]["ngspice"][1][1]
    for name, corner in record["corners"].items():
        ratio = corner["resistor_ohm"]["ngspice"][1][1] / nominal
        expected = {"low": 0.85, "nom": 1.0, "high": 1.15}[corner["res"]]
        assert ratio == pytest.approx(expected, abs=0.003), name
    assert record["header"]["resistor"]["device"] == RESISTOR
    assert record["header"]["transistors"] == list(TRANSISTORS)
