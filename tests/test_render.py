import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cobsizer.render import BENCHES, RenderError, render

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "designs/csa/sizing.json"


def render_into(folder, sizing):
    return render(sizing, None, folder / "designs/csa/csa.sch", folder / "benches/csa")


def cli_render(folder, sizing):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "render", "--sizing", str(sizing),
                           "--schematic", str(folder / "csa.sch"), "--benches", str(folder / "benches")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def edited_sizing(folder, keys, value):
    record = json.loads(SIZING.read_text())
    *parents, last = keys
    table = record
    for key in parents:
        table = table[key]
    table[last] = value
    path = folder / "sizing.json"
    path.write_text(json.dumps(record))
    return path


# COMMITTED VIEWS

def test_rendering_reproduces_the_committed_schematic_and_testbenches(tmp_path):
    render_into(tmp_path, SIZING)

    assert (tmp_path / "designs/csa/csa.sch").read_bytes() == (ROOT / "designs/csa/csa.sch").read_bytes()
    for bench in BENCHES:
        rendered = (tmp_path / f"benches/csa/{bench}.sp").read_bytes()
        assert rendered == (ROOT / f"benches/csa/{bench}.sp").read_bytes(), bench


def test_every_output_names_its_generator_on_the_first_line(tmp_path):
    render_into(tmp_path, SIZING)

    first = (tmp_path / "designs/csa/csa.sch").read_text().splitlines()[0]
    assert first.startswith("v {xschem version=") and 'generator="cobsizer render"' in first
    for bench in BENCHES:
        title = (tmp_path / f"benches/csa/{bench}.sp").read_text().splitlines()[0]
        assert title.startswith("* csa ") and title.endswith(", rendered by cobsizer render")


# BAD SIZING

@pytest.mark.parametrize("case, message", [
    (None, "cannot read"),
    ("render_garbled.json", "not JSON"),
    ("render_missing_device.json", "no M7"),
    ("render_negative_width.json", "M1 w is -17, not a positive number"),
])
def test_a_bad_sizing_stops_with_one_line_and_writes_nothing(tmp_path, case, message):
    sizing = CASES / case if case else tmp_path / "absent.json"
    out = tmp_path / "out"
    (out / "benches").mkdir(parents=True)
    (out / "csa.sch").write_text("previous\n")

    result = cli_render(out, sizing)

    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("cobsizer: render: ") and message in result.stderr
    assert sorted(path.relative_to(out).as_posix() for path in out.rglob("*")) == ["benches", "csa.sch"]
    assert (out / "csa.sch").read_text() == "previous\n"


@pytest.mark.parametrize("keys, value, message", [
    (("devices", "M1", "w"), 0, "M1 w is 0, not a positive number"),
    (("devices", "M1", "nf"), 0, "M1 nf is 0, not a positive whole number"),
    (("devices", "M1", "nf"), 1.5, "M1 nf is 1.5, not a positive whole number"),
    (("devices", "R17", "l"), "50", "R17 l is \"50\", not a positive number"),
    (("devices", "M1", "model"), "sky130_fd_pr__cap_mim_m3_1", "M1 cannot take the model"),
    (("bias", "ikrum"), 0, "bias ikrum is 0, not a positive number"),
])
def test_a_size_just_past_its_limit_is_refused(tmp_path, keys, value, message):
    sizing = edited_sizing(tmp_path, keys, value)

    with pytest.raises(RenderError, match=message):
        render_into(tmp_path / "out", sizing)
    assert not (tmp_path / "out").exists()


def test_a_width_just_above_zero_is_rendered(tmp_path):
    sizing = edited_sizing(tmp_path, ("devices", "M1", "w"), 0.001)

    render_into(tmp_path, sizing)
    assert " W=0.001 " in (tmp_path / "designs/csa/csa.sch").read_text()


# NETLIST

def test_a_changed_width_reaches_the_schematic_and_the_netlist(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    record = json.loads(SIZING.read_text())
    m1 = record["devices"]["M1"]
    width = m1["w"] + 1.25
    sizing = edited_sizing(tmp_path, ("devices", "M1", "w"), width)
    render_into(tmp_path, sizing)
    shutil.copyfile(ROOT / "designs/csa/csa.sym", tmp_path / "designs/csa/csa.sym")

    sizes = f"L={m1['l']:.12g} W={width:.12g} nf={m1['nf']}"
    assert f"{{name=M1 {sizes} mult=1 model=nfet_01v8 spiceprefix=X}}" in (tmp_path / "designs/csa/csa.sch").read_text()

    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    (tmp_path / "netlist").mkdir()
    xschemrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "--rcfile", str(xschemrc), "--tcl", "set lvs_netlist 1; set undo_type memory",
                    "-n", "-s", "-q", "-x", "-o", str(tmp_path / "netlist"), "designs/csa/csa.sch"],
                   cwd=tmp_path, env=dict(os.environ, HOME=str(home)), capture_output=True, timeout=120)
    lines = (tmp_path / "netlist/csa.spice").read_text().splitlines()
    assert not any("IS MISSING" in line for line in lines)
    assert sum(line.startswith(".subckt csa ") for line in lines) == 1
    assert f"XM1 fold in vss vss sky130_fd_pr__nfet_01v8 {sizes} m=1" in lines
