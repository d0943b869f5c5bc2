import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import cobsizer.layoutcheck as layout_check
from cases.layoutcheck_cases import write

ROOT = Path(__file__).resolve().parent.parent
REAL_GDS = ROOT / "build/gds/csa.gds"
AROUND_M1 = "(-1.000, -1.000; 2.200, 2.400) um"
M1_DIFFUSION = "(0.000, 0.000; 1.200, 0.800) um"
OTHER_DIFFUSION = "(5.000, 0.000; 6.200, 0.800) um"


def layoutcheck(path, *args):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "layoutcheck", str(path), *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def one_line(result):
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert len(lines) == 1, result.stdout + result.stderr
    return lines[0]


def passes(result):
    line = one_line(result)
    assert result.returncode == 0, line
    assert line.startswith("guard ring: ok, ")
    return line


def fails(result, check="guard ring"):
    line = one_line(result)
    assert result.returncode != 0, line
    assert line.startswith(f"{check}: FAIL, ")
    return line


@pytest.fixture
def case(tmp_path):
    return lambda name: layoutcheck(write(name, tmp_path / f"{name}.gds"))


# CLOSED RING
def test_a_closed_ring_around_the_input_device_passes(case):
    line = passes(case("closed"))

    assert line == f"guard ring: ok, the p+ tap ring {AROUND_M1} on vss holds M1 alone"


# GAP OF ONE GRID STEP
@pytest.mark.parametrize("name, gap", [
    ("gap_left", "(-1.000, 0.700; -0.700, 0.705) um"),
    ("gap_right", "(1.900, 0.700; 2.200, 0.705) um"),
    ("implant_gap", "(1.900, 0.700; 2.200, 0.705) um"),
])
def test_a_ring_open_by_one_grid_step_fails_on_either_side(case, name, gap):
    line = fails(case(name))

    assert f"no closed p+ tap ring holds M1's diffusion {M1_DIFFUSION}" in line
    assert line.endswith(f"the p+ tap {AROUND_M1} around it is open at {gap}")


# TIE TO VSS
def test_a_closed_ring_off_vss_fails(case):
    line = fails(case("floating"))

    assert line.endswith(f"the p+ tap ring {AROUND_M1} around M1 is on no labelled net, not on vss")


# OTHER DEVICES
def test_a_ring_around_another_device_fails(case):
    line = fails(case("around_other"))

    assert line == f"guard ring: FAIL, no closed p+ tap ring holds M1's diffusion {M1_DIFFUSION}"


@pytest.mark.parametrize("name", ["around_both", "around_both_pfet"])
def test_a_ring_holding_m1_and_another_device_fails(case, name):
    line = fails(case(name))

    assert line.endswith(f"holds the diffusion of another device at {OTHER_DIFFUSION}")


# EDGES OF THE RING
def test_m1_touching_the_inner_edge_passes(case):
    passes(case("m1_touching_ring"))


def test_m1_one_grid_step_under_the_ring_fails(case):
    line = fails(case("m1_under_ring"))

    assert line.endswith("covers it at (0.000, 0.000; 0.005, 0.800) um")


def test_another_device_touching_the_outer_edge_passes(case):
    passes(case("other_touching_ring"))


def test_another_device_one_grid_step_under_the_ring_fails(case):
    line = fails(case("other_under_ring"))

    assert line.endswith("holds the diffusion of another device at (2.195, 0.000; 3.395, 0.800) um")


# INNERMOST RING
@pytest.mark.parametrize("name", ["nested_inner_first", "nested_outer_first"])
def test_the_innermost_ring_is_reported_in_either_drawing_order(case, name):
    line = fails(case(name))

    assert line.endswith(f"the p+ tap ring {AROUND_M1} around M1 is on no labelled net, not on vss")


@pytest.mark.parametrize("name", ["nested_good_inner_first", "nested_good_outer_first"])
def test_a_good_inner_ring_passes_inside_a_ring_around_the_cell(case, name):
    line = passes(case(name))

    assert AROUND_M1 in line


# INPUTS
def test_a_missing_file_fails(tmp_path):
    line = fails(layoutcheck(tmp_path / "none.gds"), "layout")

    assert line.endswith("none.gds: no such file")


@pytest.mark.parametrize("content", [b"", b"not a layout\n", "truncated"])
def test_a_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        content = write("closed", tmp_path / "closed.gds").read_bytes()[:400]
    path.write_bytes(content)

    line = fails(layoutcheck(path), "layout")

    assert "garbled.gds as a layout" in line


def test_a_layout_without_the_in_label_fails(case):
    line = fails(case("no_in_label"), "layout")

    assert "no label in on the label layers" in line


def test_an_in_label_off_its_metal_fails(case):
    line = fails(case("in_off_metal"), "layout")

    assert line.endswith("the label in at (0.600, 0.600) um is on no met1")


def test_an_in_net_without_an_nfet_gate_fails(case):
    line = fails(case("in_not_on_gate"))

    assert line.endswith("no nfet gate is on the net in labelled at (-2.840, 0.160) um")


def test_a_missing_top_cell_fails(tmp_path):
    line = fails(layoutcheck(write("closed", tmp_path / "closed.gds"), "--cell", "nokit"), "layout")

    assert line.endswith("holds no cell nokit")


# CRASH
def test_a_check_that_crashes_fails(tmp_path, monkeypatch):
    def crash(extraction):
        raise RuntimeError("no shapes")

    monkeypatch.setattr(layout_check, "CHECKS", [("guard ring", crash)])

    lines, passed = layout_check.run(str(write("closed", tmp_path / "closed.gds")))

    assert not passed
    assert lines == ["guard ring: FAIL, the check stopped: RuntimeError: no shapes"]


# REAL LAYOUT
# Whether the real layout passes is decided by the layout script. Here it is only run, and shown.
def real_gds():
    if not REAL_GDS.exists():
        pytest.skip("build/gds/csa.gds is not built; make layout builds it")
    return REAL_GDS


def test_the_real_layout_prints_one_line_per_check():
    result = layoutcheck(real_gds())
    lines = result.stdout.strip().splitlines()
    print("\n".join(lines))

    assert lines and all(line.split(":")[0] in ("guard ring", "layout") for line in lines), result.stderr
    assert (result.returncode == 0) == all(": ok, " in line for line in lines)


def test_the_real_layout_fails_without_the_ring_around_m1(tmp_path):
    path = real_gds()
    try:
        _, diffusion = layout_check.Extraction(str(path), "csa").input_device()
    except (layout_check.LayoutError, layout_check.CheckFailed) as error:
        pytest.skip(f"the real layout has no M1 whose ring could be taken away ({error})")

    # Every tap shape within 3 um of M1's diffusion is taken away, whichever cell drew it.
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("csa")
    layout.flatten(top.cell_index(), -1, True)
    tap = top.shapes(layout.find_layer(65, 44))
    margin = int(round(3 / layout.dbu))
    window = db.Region(diffusion.bbox().enlarged(margin, margin))
    kept = db.Region(tap).merged().not_interacting(window)
    tap.clear()
    tap.insert(kept)
    stripped = tmp_path / "csa_without_ring.gds"
    layout.write(str(stripped))

    line = fails(layoutcheck(stripped))
    print(line)
