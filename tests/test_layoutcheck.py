import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import cobsizer.layoutcheck as layout_check
from cases.layoutcheck_cases import write

ROOT = Path(__file__).resolve().parent.parent
REAL_GDS = ROOT / "build/gds/csa.gds"
CHECKS = ["guard ring", "common centroid", "shield"]
AROUND_M1 = "(-1.000, -1.000; 2.200, 2.400) um"
M1_DIFFUSION = "(0.000, 0.000; 1.200, 0.800) um"
OTHER_DIFFUSION = "(5.000, 0.000; 6.200, 0.800) um"
OUTER_LEFT = "M10 at (12.500, 0.000; 13.500, 0.500) um"
OUTER_RIGHT = "M10 at (17.000, 0.000; 18.000, 0.500) um"
DUMMIES = "(9.900, 0.000; 10.900, 0.500) um and (19.600, 0.000; 20.600, 0.500) um"
INPUT_WIRE = "the met2 stretch (0.450, 1.035; 23.805, 4.650) um"


def layoutcheck(path, *args):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "layoutcheck", str(path), *args], cwd=ROOT,
                          capture_output=True, text=True)


def one_line(result):
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert len(lines) == 1, result.stdout + result.stderr
    return lines[0]


# Every check prints one line in its order, and the exit status is non-zero when any line fails.
def line_of(result, check):
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert [line.split(":")[0] for line in lines] == CHECKS, result.stdout + result.stderr
    assert (result.returncode == 0) == all(": ok, " in line for line in lines), result.stdout
    return lines[CHECKS.index(check)]


def passes(result, check="guard ring"):
    line = line_of(result, check)
    assert line.startswith(f"{check}: ok, "), line
    return line


def fails(result, check="guard ring"):
    line = line_of(result, check)
    assert line.startswith(f"{check}: FAIL, "), line
    return line


def layout_fails(result):
    line = one_line(result)
    assert result.returncode != 0, line
    assert line.startswith("layout: FAIL, ")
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
    line = layout_fails(layoutcheck(tmp_path / "none.gds"))

    assert line.endswith("none.gds: no such file")


@pytest.mark.parametrize("content", [b"", b"not a layout\n", "truncated"])
def test_a_garbled_file_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "truncated":
        content = write("closed", tmp_path / "closed.gds").read_bytes()[:400]
    path.write_bytes(content)

    line = layout_fails(layoutcheck(path))

    assert "garbled.gds as a layout" in line


def test_a_layout_without_the_in_label_fails(case):
    line = layout_fails(case("no_in_label"))

    assert "no label in on the label layers" in line


def test_an_in_label_off_its_metal_fails(case):
    line = layout_fails(case("in_off_metal"))

    assert line.endswith("the label in at (0.600, 0.600) um is on no met1")


def test_an_in_net_without_an_nfet_gate_fails(case):
    line = fails(case("in_not_on_gate"))

    assert line.endswith("no nfet gate is on the net in labelled at (-2.840, 0.160) um")


def test_a_missing_top_cell_fails(tmp_path):
    line = layout_fails(layoutcheck(write("closed", tmp_path / "closed.gds"), "--cell", "nokit"))

    assert line.endswith("holds no cell nokit")


# WHOLE LAYOUT
def test_the_reference_layout_passes_every_check(case):
    result = case("closed")
    lines = result.stdout.strip().splitlines()

    assert result.returncode == 0, result.stdout + result.stderr
    assert [line.split(",")[0] for line in lines] == [f"{check}: ok" for check in CHECKS]


# COMMON CENTROID
@pytest.mark.parametrize("name, order", [("closed", "A B B A"), ("baab", "B A A B")])
def test_the_pair_in_either_order_passes(case, name, order):
    line = passes(case(name), "common centroid")

    assert line == (f"common centroid: ok, M10 and M11 centred at (15.250, 0.250) um and (15.250, 0.250) um in "
                    f"the row {order}, halves of W 0.500 um and L 1.000 um, dummies on vss at {DUMMIES}")


@pytest.mark.parametrize("name, apart", [
    ("centroid_x_abba_over", "M10 at (15.305, 0.250) um and M11 at (15.250, 0.250) um are 0.055 um apart in x"),
    ("centroid_x_baab_over", "M10 at (15.250, 0.250) um and M11 at (15.305, 0.250) um are 0.055 um apart in x"),
    ("centroid_y_abba_over", "M10 at (15.250, 0.305) um and M11 at (15.250, 0.250) um are 0.055 um apart in y"),
    ("centroid_y_baab_over", "M10 at (15.250, 0.250) um and M11 at (15.250, 0.305) um are 0.055 um apart in y"),
])
def test_centroids_just_over_the_limit_apart_fail(case, name, apart):
    line = fails(case(name), "common centroid")

    assert line == f"common centroid: FAIL, the centroids of {apart}"


@pytest.mark.parametrize("name, centres", [
    ("centroid_x_abba_under", "(15.295, 0.250) um and (15.250, 0.250) um"),
    ("centroid_x_baab_under", "(15.250, 0.250) um and (15.295, 0.250) um"),
    ("centroid_y_abba_under", "(15.250, 0.295) um and (15.250, 0.250) um"),
    ("centroid_y_baab_under", "(15.250, 0.250) um and (15.250, 0.295) um"),
])
def test_centroids_just_under_the_limit_apart_pass(case, name, centres):
    line = passes(case(name), "common centroid")

    assert f"M10 and M11 centred at {centres}" in line


def test_a_missing_left_dummy_fails_on_the_next_gate(case):
    line = fails(case("no_dummy_left"), "common centroid")

    assert line == ("common centroid: FAIL, the gate at the left end of the row at (5.450, 0.000; 5.750, 0.800) um, "
                    f"next to {OUTER_LEFT}, is on the net bias, not on vss and has W 0.800 um and L 0.300 um, "
                    "not the W 0.500 um and L 1.000 um of M10")


def test_a_missing_right_dummy_fails(case):
    line = fails(case("no_dummy_right"), "common centroid")

    assert line == f"common centroid: FAIL, no dummy stands at the right end of the row, beyond {OUTER_RIGHT}"


def test_a_gate_beyond_the_dummy_is_not_taken_for_it(case):
    line = passes(case("gate_beyond_right"), "common centroid")

    assert line.endswith(f"dummies on vss at {DUMMIES}")


def test_dummies_off_vss_fail(case):
    line = fails(case("dummy_off_vss"), "common centroid")

    assert f"(19.600, 0.000; 20.600, 0.500) um, next to {OUTER_RIGHT}, is on the net bias, not on vss" in line
    assert f"(9.900, 0.000; 10.900, 0.500) um, next to {OUTER_LEFT}, is on the net bias, not on vss" in line


def test_dummies_one_grid_step_narrower_fail(case):
    line = fails(case("dummy_narrow"), "common centroid")

    assert line.endswith(f"(19.600, 0.000; 20.600, 0.495) um, next to {OUTER_RIGHT}, has W 0.495 um and L 1.000 um, "
                         "not the W 0.500 um and L 1.000 um of M10")


def test_halves_of_unequal_width_fail(case):
    line = fails(case("halves_unequal_width"), "common centroid")

    assert line.startswith("common centroid: FAIL, the halves of M10 differ, W 0.500 um and L 1.000 um at "
                           "(12.500, 0.000; 13.500, 0.500) um against W 0.505 um and L 1.000 um at "
                           "(17.000, 0.000; 18.000, 0.505) um")


def test_halves_of_unequal_length_fail(case):
    line = fails(case("halves_unequal_length"), "common centroid")

    assert line == ("common centroid: FAIL, the halves of M11 differ, W 0.500 um and L 1.000 um at "
                    "(14.000, 0.000; 15.000, 0.500) um against W 0.500 um and L 1.005 um at "
                    "(15.500, 0.000; 16.505, 0.500) um")


def test_a_layout_without_the_pair_fails_in_one_line(case):
    result = case("no_pair")
    line = fails(result, "common centroid")

    assert line == "common centroid: FAIL, no net labelled vref or out on li or metal, so M10 and M11 cannot be found"
    assert result.stdout.count("common centroid") == 1


def test_pair_labels_on_no_gate_fail(case):
    line = fails(case("pair_labels_off_gates"), "common centroid")

    assert line == "common centroid: FAIL, no nfet gate is on the net out, so M11 cannot be found"


def test_a_half_off_vref_fails_on_the_count_of_halves(case):
    line = fails(case("half_off_vref"), "common centroid")

    assert line == ("common centroid: FAIL, M10 has 1 gate at (12.500, 0.000; 13.500, 0.500) um, while the "
                    "A B B A row needs two halves of each")


# SHIELD
@pytest.mark.parametrize("name, share", [
    ("closed", "100.00"),
    ("floating", "100.00"),
    ("shield_late", "99.98"),
    ("shield_short", "99.98"),
    ("shield_notch_under", "90.02"),
    ("shield_sides", "100.00"),
    ("shield_below", "100.00"),
])
def test_a_shielded_input_passes(case, name, share):
    line = passes(case(name), "shield")

    assert line == (f"shield: ok, 1 stretch of 25.000 um, the least shielded at {share} %, {share} % of the input "
                    "net shielded")


@pytest.mark.parametrize("name, share, gap", [
    ("shield_notch_over", "89.98", "(10.000, 4.350; 12.505, 4.650) um"),
    ("shield_sides_apart", "11.52", "(1.250, 4.350; 23.370, 4.650) um"),
    ("shield_one_side", "11.52", "(1.250, 4.350; 23.370, 4.650) um"),
    ("no_shield", "0.56", "(0.450, 4.350; 23.370, 4.650) um"),
])
def test_an_input_shielded_under_90_percent_fails(case, name, share, gap):
    line = fails(case(name), "shield")

    assert line == (f"shield: FAIL, {INPUT_WIRE} is shielded over {share} % of its 25.000 um, the longest "
                    f"unshielded piece is at {gap}, {share} % of the input net shielded")


@pytest.mark.parametrize("name, gap", [
    ("shield_notches_long_first", "(10.000, 4.350; 11.500, 4.650) um"),
    ("shield_notches_long_second", "(15.000, 4.350; 16.500, 4.650) um"),
])
def test_the_longest_unshielded_piece_is_reported_in_either_order(case, name, gap):
    line = fails(case(name), "shield")

    assert f"the longest unshielded piece is at {gap}" in line


@pytest.mark.parametrize("name, stretch, net", [
    ("stub_worse", "the met4 stretch (23.495, 4.340; 24.615, 7.585) um is shielded over 50.00 % of its 2.000 um",
     "87.02"),
    ("wire_worse", f"{INPUT_WIRE} is shielded over 89.98 % of its 25.000 um", "90.35"),
])
def test_the_least_shielded_stretch_is_reported_on_either_layer(case, name, stretch, net):
    line = fails(case(name), "shield")

    assert line.startswith(f"shield: FAIL, {stretch}")
    assert line.endswith(f"{net} % of the input net shielded")


@pytest.mark.xfail(strict=False, reason="listed miss: the check asks for vss within 0.5 um on each side, not for vss "
                   "as the nearest metal, so a wire of another net between the input and its vss rail passes")
def test_a_wire_of_another_net_between_the_input_and_its_rail_fails(case):
    fails(case("shield_net_between"), "shield")


def test_an_input_without_metal_beyond_its_ends_fails(case):
    line = fails(case("no_wire"), "shield")

    assert line == ("shield: FAIL, in has no metal on met1 to met4 beyond 1 um of its device contacts and Cf's plate, "
                    "so its shield cannot be measured")


def test_a_layout_without_vss_fails(case):
    line = fails(case("no_vss"), "shield")

    assert line == "shield: FAIL, no net labelled vss on li or metal, so nothing can shield in"


# CRASH
def test_a_check_that_crashes_fails(tmp_path, monkeypatch):
    def crash(extraction):
        raise RuntimeError("no shapes")

    monkeypatch.setattr(layout_check, "CHECKS", [("guard ring", crash)])

    lines, passed = layout_check.run(str(write("closed", tmp_path / "closed.gds")))

    assert not passed
    assert lines == ["guard ring: FAIL, the check stopped: RuntimeError: no shapes"]


def test_the_other_checks_run_after_a_crash(tmp_path, monkeypatch):
    def crash(extraction):
        raise RuntimeError("no shapes")

    checks = dict(layout_check.CHECKS)
    monkeypatch.setattr(layout_check, "CHECKS", [("guard ring", checks["guard ring"]), ("common centroid", crash),
                                                 ("shield", checks["shield"])])

    lines, passed = layout_check.run(str(write("closed", tmp_path / "closed.gds")))

    assert not passed
    assert [line.split(",")[0] for line in lines] == ["guard ring: ok", "common centroid: FAIL", "shield: ok"]
    assert lines[1] == "common centroid: FAIL, the check stopped: RuntimeError: no shapes"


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

    assert lines and all(line.split(":")[0] in (*CHECKS, "layout") for line in lines), result.stderr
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
