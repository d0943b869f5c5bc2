import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchrun import run_deck
from cobsizer import kit, opcheck
from cobsizer.model import kit_lines, netlist_digest, read_corners, read_table, table_digest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "designs/csa/csa_corners.va"
SCHEMATIC = ROOT / "designs/csa/csa.spice"
LIMITS = ROOT / "signoff/csa.limits.toml"
SIZING = ROOT / "designs/csa/sizing.json"

# The typical corner, and those of the worst peak and the worst return on the extracted cell.
CORNERS = ("tt_1v80_27", "ss_rclow_1v62_125", "ff_rchigh_1v62_125")
TOLERANCES = {"peak_pct": 0.05, "rise_ns": 0.10, "return_ns": 0.10, "enc_e": 0.15}
GM_TOLERANCE = 0.02
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
RESULT = re.compile(r"^(step|noise) (\S+): (.*)$", re.M)


def run_model_command(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "model", "csa", *args], capture_output=True,
                          text=True, cwd=cwd)


def one_line_error(result, text):
    assert result.returncode != 0, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and text in lines[0], result.stderr


# CELL
# One signoff sim gives the extracted cell's figures at the three corners and the netlist that it
# extracted, which is copied at once, because any signoff run empties the folders under build.

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "sim", "signoff/csa.toml", "step", "noise", "--corner", ",".join(CORNERS),
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    assert "Extracted netlists" in result.stdout, result.stdout[-800:] + result.stderr[-800:]
    figures = {}
    for bench, corner, values in RESULT.findall(result.stdout):
        figures.setdefault(corner, {}).update({name: float(value) for name, value in FIGURE.findall(values)})
    runs = re.search(r"runs in (\S+)", result.stdout)
    assert runs, result.stdout[-800:]
    copy = tmp_path_factory.mktemp("extracted") / "csa.spice"
    shutil.copy(ROOT / runs.group(1) / "step" / CORNERS[0] / "cells.spice", copy)
    return figures, copy


# MODEL

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    path = tmp_path_factory.mktemp("va") / "csa.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "designs/csa/csa.va"), "-o", str(path)], capture_output=True,
                            text=True)
    assert result.returncode == 0 and path.is_file(), result.stdout[-800:] + result.stderr[-800:]
    return path


def model_deck(bench, corner, index):
    title, _, body = (ROOT / "benches/csa" / f"{bench}.sp").read_text().partition("\n")
    header = [title, *kit_lines(kit.kit_root(), corner), f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}",
              f".param csa_corner={index}", f".include {ROOT / 'designs/csa/csa_va.spice'}"]
    return "\n".join(header) + "\n" + body


@pytest.fixture(scope="module")
def model(osdi, tmp_path_factory):
    corners = {corner["name"]: corner for corner in read_corners(LIMITS)}
    table = read_table(TABLE)
    folder = tmp_path_factory.mktemp("model")
    figures = {}
    for name in CORNERS:
        figures[name] = {}
        for bench in ("step", "noise"):
            result, printed = run_deck(model_deck(bench, corners[name], table[name]["index"]),
                                       folder / f"{bench}_{name}", init=[f"osdi {osdi}"])
            assert result.returncode == 0, result.stdout[-800:] + result.stderr[-800:]
            figures[name].update(printed)
    return figures


# THE TABLE

def test_the_table_is_the_characterisation_of_the_extracted_cell(extracted, tmp_path):
    _, netlist = extracted
    assert table_digest(TABLE) == netlist_digest(netlist.read_text())[:16], \
        "designs/csa/csa_corners.va comes from another netlist; make model characterises the present one"
    result = run_model_command("--netlist", str(netlist), "--out", str(tmp_path / "table.va"),
                               "--work", str(tmp_path / "work"))
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    generated = (tmp_path / "table.va").read_text().splitlines()
    committed = TABLE.read_text().splitlines()
    differing = [(number, new, old) for number, (new, old) in enumerate(zip(generated, committed), 1) if new != old]
    assert len(generated) == len(committed) and not differing, \
        f"designs/csa/csa_corners.va differs from its characterisation, first at {differing[:1]}"


def test_gm_of_m1_at_tt_follows_the_schematic(tmp_path):
    sized, bias = opcheck.read_sizing(SIZING.read_text())
    corners = opcheck.read_corners(LIMITS.read_text(), ["tt_1v80_27"])
    matches, _, _ = opcheck.match_devices(sized, opcheck.read_netlist(SCHEMATIC.read_text())[1])
    values = opcheck.simulate(corners, SCHEMATIC, bias, opcheck.probes(matches, ["M1"]), tmp_path)
    schematic = opcheck.simulated_points(values, matches, ["M1"], corners)["M1"]["tt_1v80_27"]["gm"]
    characterised = read_table(TABLE)["tt_1v80_27"]["parameters"]["gm_input"]
    print(f"gm of M1 at tt: {characterised * 1e6:.2f} uS in the table, {schematic * 1e6:.2f} uS on the schematic")
    assert characterised == pytest.approx(schematic, rel=GM_TOLERANCE)


def test_every_corner_of_the_limits_has_its_row():
    table = read_table(TABLE)
    names = [corner["name"] for corner in read_corners(LIMITS)]
    assert {name: table[name]["index"] for name in names} == {name: index for index, name in enumerate(names)}


# THE MODEL AGAINST THE EXTRACTED CELL

@pytest.mark.parametrize("figure", TOLERANCES)
@pytest.mark.parametrize("corner", CORNERS)
def test_the_model_follows_the_extracted_cell(corner, figure, extracted, model):
    cell = extracted[0][corner][figure]
    modelled = model[corner][figure]
    print(f"{corner} {figure}: model {modelled:g}, extracted {cell:g}, {(modelled / cell - 1) * 100:+.1f} %")
    assert modelled == pytest.approx(cell, rel=TOLERANCES[figure])


def test_a_corner_outside_the_table_stops_the_model(osdi, tmp_path):
    corner = read_corners(LIMITS)[0]
    result, figures = run_deck(model_deck("step", corner, len(read_table(TABLE))), tmp_path, init=[f"osdi {osdi}"])
    assert result.returncode != 0 and "peak_pct" not in figures
    assert "is not one of the 13 in the table" in result.stdout + result.stderr


def test_a_run_at_another_temperature_stops_the_model(osdi, tmp_path):
    corner = {**read_corners(LIMITS)[0], "temp": 60.0}
    result, figures = run_deck(model_deck("step", corner, 0), tmp_path, init=[f"osdi {osdi}"])
    assert result.returncode != 0 and "peak_pct" not in figures
    assert "characterised at 27 C, the run is at 60 C" in result.stdout + result.stderr


# THE COMMAND

def test_a_missing_netlist_fails_with_one_line(tmp_path):
    result = run_model_command("--netlist", str(tmp_path / "csa.spice"), "--out", str(tmp_path / "table.va"))
    one_line_error(result, "cannot read netlist")
    assert not (tmp_path / "table.va").exists()


def test_a_netlist_without_m12_fails_with_one_line(tmp_path):
    netlist = tmp_path / "csa.spice"
    netlist.write_text("".join(line for line in SCHEMATIC.read_text().splitlines(keepends=True)
                               if not line.startswith("XM12 ")))
    result = run_model_command("--netlist", str(netlist), "--out", str(tmp_path / "table.va"))
    one_line_error(result, "M12, which the netlist does not hold")


@pytest.mark.parametrize("old, new, text", [
    ("L=0.35 W=12.75", "L=0.35 W=12.7.5", "'12.7.5' is not a number in um"),
    (".ends", "Cw1 in out 0.4x\n.ends", "'0.4x' is not a value"),
])
def test_a_garbled_value_fails_with_one_line(tmp_path, old, new, text):
    netlist = tmp_path / "csa.spice"
    source = SCHEMATIC.read_text()
    assert old in source
    netlist.write_text(source.replace(old, new, 1))
    result = run_model_command("--netlist", str(netlist), "--out", str(tmp_path / "table.va"))
    one_line_error(result, text)
