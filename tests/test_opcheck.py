import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cobsizer.opcheck import (Comparison, Match, OpcheckError, Transistor, check_rows, is_dummy, joined, listing_row,
                              match_by_name, match_devices, match_extracted, parse_output, probes, read_corners,
                              read_netlist, read_pending, read_sizing, simulated_points, size_notes, table,
                              unused_rows, verdict, worst)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
HELD = ["M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12", "M14", "M15", "M16"]


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def sized():
    return read_sizing(case("opcheck_sizing.json"))[0]


@pytest.fixture
def corners():
    return read_corners(case("opcheck_limits.toml"))


def extracted(sized, name="opcheck_extracted_m10_fingers.spice"):
    return match_extracted(sized, read_netlist(case(name))[1])


def run_opcheck(*args, env=None, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "opcheck", *args], capture_output=True, text=True,
                          env=env or os.environ, cwd=cwd)


def one_line_error(result, text):
    assert result.returncode != 0, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and text in lines[0], result.stderr


# LIMIT
@pytest.mark.parametrize("ratio, miss", [(1.101, True), (0.899, True), (1.099, False), (0.901, False)])
def test_a_deviation_just_past_ten_percent_misses(ratio, miss):
    comparison = Comparison("M10", "gm", "tt_1v80_27", 124e-9, 124e-9 * ratio)

    assert comparison.miss is miss
    assert comparison.deviation == pytest.approx(ratio - 1)


# WORST
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("largest, other, shown", [(9.3e-6, 10.3e-6, "-7.0"), (10.7e-6, 9.7e-6, "+7.0")])
def test_the_worst_deviation_is_the_largest_in_either_order(order, largest, other, shown):
    found = [Comparison("M1", "id", "tt_1v80_27", 10e-6, largest),
             Comparison("M1", "id", "ss_rclow_1v62_m40", 10e-6, other)][::order]
    corners = [{"name": comparison.corner} for comparison in found]
    gm = [Comparison("M1", "gm", comparison.corner, 200e-6, 200e-6) for comparison in found]
    m1 = Transistor("XM1", "sky130_fd_pr__nfet_01v8", ("fold", "in", "vss", "vss"), 17, 0.35, 4)

    lines = table(found + gm, corners, {"M1": Match("M1", [m1])})

    assert worst(found)[("M1", "id")].corner == "tt_1v80_27"
    assert lines[-1].split() == ["worst", "id", shown, "%", "at", "tt_1v80_27,", "gm", "+0.0", "%", "at",
                                 found[0].corner]


# MATCHING BY NAME
def test_schematic_devices_match_by_name(sized):
    matches, dummies, mode = match_devices(sized, read_netlist(case("opcheck_schematic.spice"))[1])

    assert mode == "name" and not dummies
    assert [finger.name for finger in matches["M10"].fingers] == ["XM10"]
    assert size_notes(sized, matches) == []


def test_a_device_missing_from_the_netlist_fails(sized):
    text = "\n".join(line for line in case("opcheck_schematic.spice").splitlines() if not line.startswith("XM10 "))

    with pytest.raises(OpcheckError, match="sizing.json gives M10, which the netlist does not hold"):
        match_devices(sized, read_netlist(text)[1])


def test_a_device_missing_from_the_sizing_fails(sized):
    del sized["M10"]

    with pytest.raises(OpcheckError, match="the netlist holds XM10, which sizing.json does not give"):
        match_devices(sized, read_netlist(case("opcheck_schematic.spice"))[1])


def test_a_size_that_differs_is_noted(sized):
    sized["M2"]["w"] = 16.2

    assert size_notes(sized, match_by_name(sized, read_netlist(case("opcheck_schematic.spice"))[1])) == \
        ["M2 differs from sizing.json: W 15.84 against 16.2"]


# MATCHING BY MODEL AND NETS (DR7)
def test_fingers_of_m10_sum_to_m10_and_the_dummies_are_dropped(sized):
    matches, dummies = extracted(sized)

    m10 = matches["M10"]
    assert sorted(finger.name for finger in m10.fingers) == ["X14", "X15"]
    assert m10.w == pytest.approx(sized["M10"]["w"], rel=0.01)
    assert m10.lengths == (sized["M10"]["l"],)
    assert sorted(dummy.name for dummy in dummies) == ["X16", "X17"]
    assert matches["M1"].w == pytest.approx(sized["M1"]["w"], rel=0.01) and len(matches["M1"].fingers) == 4


def test_capacitors_on_one_net_are_devices_and_not_dummies(sized):
    matches, _ = extracted(sized)

    assert [finger.name for finger in matches["M13"].fingers] == ["X20"]
    assert [finger.name for finger in matches["M18"].fingers] == ["X25"]


def test_m10_missing_from_an_extracted_netlist_fails(sized):
    with pytest.raises(OpcheckError, match="gives M10, whose model and nets the netlist does not hold"):
        extracted(sized, "opcheck_extracted_m10_missing.spice")


def test_an_extracted_netlist_is_matched_by_model_and_nets(sized):
    _, dummies, mode = match_devices(sized, read_netlist(case("opcheck_extracted_m10_fingers.spice"))[1])

    assert mode == "model and nets" and len(dummies) == 2


@pytest.mark.parametrize("nets, dummy", [(("vss", "vss", "vss", "vss"), True), (("ks", "vss", "vss", "vss"), True),
                                         (("vdd", "vdd", "fold", "vdd"), True), (("kg", "vdd", "kg", "kg"), True),
                                         (("x", "x", "vss", "vss"), False), (("vss", "x", "x", "vss"), False)])
def test_dummies_are_off_devices_and_a_diode_is_not_one(nets, dummy):
    assert is_dummy(nets) is dummy


def test_an_extra_diode_in_an_extracted_netlist_fails(sized):
    text = case("opcheck_extracted_m10_fingers.spice").replace(
        ".ends", "X99 vss spare spare vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")

    with pytest.raises(OpcheckError, match=r"the netlist holds X99 \(sky130_fd_pr__nfet_01v8 on vss spare spare vss\)"):
        match_extracted(sized, read_netlist(text)[1])


# NGSPICE OUTPUT
def test_output_of_the_extracted_case_sums_the_fingers(sized, corners):
    matches, _ = extracted(sized)
    slow = [corner for corner in corners if corner["process"] == "ss"]

    values = parse_output(case("opcheck_ngspice_ss.out"), slow, probes(matches, HELD))
    points = simulated_points(values, matches, HELD, slow)

    cold = values["ss_rclow_1v62_m40"]
    fingers = [cold[f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[gm]"] for name in ("x14", "x15")]
    assert points["M10"]["ss_rclow_1v62_m40"]["gm"] == pytest.approx(sum(fingers))
    assert points["M1"]["ss_rchigh_1v62_125"]["id"] == pytest.approx(9.64e-6, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("opcheck_ngspice_garbled.out", "unparsed ngspice line at ss_rchigh_1v62_125"),
    ("opcheck_ngspice_cut_short.out", "0 complete blocks for ss_rchigh_1v62_125"),
    ("opcheck_ngspice_warm.out", "ss_rclow_1v62_m40 ran at 27 °C, not -40 °C"),
    ("opcheck_ngspice_no_x14.out", "no @m.xdut.x14.msky130_fd_pr__nfet_01v8[id] in the ngspice output at "
                                   "ss_rchigh_1v62_125 (and 1 more)"),
])
def test_garbled_output_fails(sized, corners, name, message):
    matches, _ = extracted(sized)
    slow = [corner for corner in corners if corner["process"] == "ss"]

    with pytest.raises(OpcheckError, match=re.escape(message)):
        parse_output(case(name), slow, probes(matches, HELD))


# INPUTS
def test_a_point_without_gm_fails():
    text = case("opcheck_sizing.json").replace('"id": 4.79e-09, "gm": 1.29e-07', '"id": 4.79e-09')

    with pytest.raises(OpcheckError, match="the point of M10 at tt_1v80_27 needs a positive id and gm"):
        read_sizing(text)


def test_an_unknown_corner_fails():
    with pytest.raises(OpcheckError, match="has no corner ff_1v98_125"):
        read_corners(case("opcheck_limits.toml"), ["tt_1v80_27", "ff_1v98_125"])


def test_pnp_and_resistors_are_passed_over_as_devices_without_a_point():
    ports, transistors = read_netlist(case("netlist_bandgap_devices.spice"), "core")

    assert ports == ("a", "b", "vss") and transistors == []


def test_a_transistor_without_length_fails():
    text = case("opcheck_schematic.spice").replace("L=1 W=1 nf=1", "W=1 nf=1", 1)

    with pytest.raises(OpcheckError, match=r"\(XM10\): W and L are both needed"):
        read_netlist(text)


# PENDING ROWS
def pending_comparisons():
    return [Comparison(device, quantity, "tt_1v80_27", 1.0, 1.2)
            for device, quantity in (("M10", "gm"), ("M6", "id"), ("M6", "gm"), ("M1", "id"), ("M4", "gm"))]


def test_pending_rows_list_misses_with_wildcards():
    rows = check_rows(read_pending(case("opcheck_pending")))
    listed = {miss.item(): listing_row(miss.item(), rows) for miss in pending_comparisons()}

    assert [row.key for row in rows] == ["cobsizer:opcheck:csa/M10.gm", "cobsizer:opcheck:csa/M6.*",
                                         "*:opcheck:csa/M1.id", "cobsizer:opcheck:csa/M9.*"]
    assert listed["csa/M10.gm"].key == "cobsizer:opcheck:csa/M10.gm"
    assert listed["csa/M6.id"].key == listed["csa/M6.gm"].key == "cobsizer:opcheck:csa/M6.*"
    assert listed["csa/M1.id"].key == "*:opcheck:csa/M1.id"
    assert listed["csa/M4.gm"] is None
    assert listing_row("csa/M10.id", rows) is None
    assert [row.key for row in unused_rows(rows, list(listed))] == ["cobsizer:opcheck:csa/M9.*"]


def test_an_unlisted_miss_fails_and_an_empty_row_is_reported():
    rows = check_rows(read_pending(case("opcheck_pending")))

    lines, unlisted = verdict(pending_comparisons(), rows, "pending")

    assert unlisted == 1
    assert "miss csa/M4.gm at tt_1v80_27: predicted 1 S, simulated 1.2 S (+20.0 %)" in lines
    assert any(line.startswith("miss csa/M6.gm") and line.endswith("listed in pending as cobsizer:opcheck:csa/M6.*")
               for line in lines)
    assert [line for line in lines if "drop it" in line] == \
        ["opcheck: pending line 7, cobsizer:opcheck:csa/M9.*, lists no miss at the corners run; drop it"]
    assert lines[-1].startswith("opcheck: FAIL")


def test_misses_under_a_catch_all_row_are_open():
    rows = check_rows(read_pending("cobsizer:opcheck:*   predicted gm and ID are not held yet\n"))

    lines, unlisted = verdict(pending_comparisons(), rows, "pending")

    assert unlisted == 0 and lines[-1].startswith("opcheck: OPEN, 5 of 5 figures")


def test_a_pending_row_without_reason_fails():
    with pytest.raises(OpcheckError, match="pending line 2: cobsizer:opcheck:csa/M1.id gives no reason"):
        check_rows(read_pending("# open items\ncobsizer:opcheck:csa/M1.id\n"))


# COMMAND
def case_arguments(tmp_path, pending="opcheck_pending"):
    return ["--sizing", str(CASES / "opcheck_sizing.json"), "--netlist", str(CASES / "opcheck_schematic.spice"),
            "--limits", str(CASES / "opcheck_limits.toml"), "--pending", str(CASES / pending),
            "--corners", "tt_1v80_27", "--out", str(tmp_path / "runs")]


def test_a_failed_ngspice_run_fails_with_one_line(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASES / "ngspice_exits_1", tools / "ngspice")
    (tools / "ngspice").chmod(0o755)

    result = run_opcheck(*case_arguments(tmp_path), env={**os.environ, "PATH": str(tools)})

    one_line_error(result, "ngspice exited with 1 at tt")


def test_a_missing_ngspice_fails_with_one_line(tmp_path):
    result = run_opcheck(*case_arguments(tmp_path), env={**os.environ, "PATH": str(tmp_path)})

    one_line_error(result, "ngspice is not on PATH")


def test_a_missing_pending_file_fails_with_one_line(tmp_path):
    result = run_opcheck(*case_arguments(tmp_path, "opcheck_no_such_pending"))

    one_line_error(result, "cannot read pending file")


def test_opcheck_runs_at_the_sizing_point(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("cobsizer:opcheck:*   every miss of this run is listed\n")

    result = run_opcheck("--corners", "tt_1v80_27", "--pending", str(pending), "--out", str(tmp_path / "runs"),
                         env={**os.environ, "HOME": str(tmp_path)})

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert any(line.startswith("device corner") for line in lines)
    rows = [line.split() for line in lines if line.strip().startswith("tt_1v80_27")]
    assert len(rows) >= 10 and all(row[-1] in ("%", "id", "gm") for row in rows)
    assert lines[-1].startswith(("opcheck: PASS", "opcheck: OPEN"))


# HALVES ON AN EXTRACTED NETLIST
def halved(sized, name):
    """The sizing with NAME drawn as two halves a and b, each with half the width and current."""
    split = {key: value for key, value in sized.items() if key != name}
    whole = sized[name]
    points = {corner: {quantity: value / 2 for quantity, value in point.items()} for corner, point in whole["points"].items()}
    for half in ("a", "b"):
        split[name + half] = dict(whole, w=whole["w"] / 2, points=points)
    return split


def test_halves_are_joined_before_an_extracted_netlist_is_matched(sized):
    with pytest.raises(OpcheckError, match="cannot be told apart"):
        match_extracted(halved(sized, "M10"), read_netlist(case("opcheck_extracted_m10_fingers.spice"))[1])
    joined_sizing = joined(halved(sized, "M10"))
    assert set(joined_sizing) == set(sized)
    assert joined_sizing["M10"]["w"] == pytest.approx(sized["M10"]["w"])
    corner = next(iter(sized["M10"]["points"]))
    assert joined_sizing["M10"]["points"][corner]["gm"] == pytest.approx(sized["M10"]["points"][corner]["gm"])
    matches, _ = extracted(joined_sizing)
    assert matches["M10"].w == pytest.approx(sized["M10"]["w"], rel=0.01)


def test_halves_of_unequal_length_fail(sized):
    split = halved(sized, "M10")
    split["M10b"] = dict(split["M10b"], l=split["M10b"]["l"] * 2)
    with pytest.raises(OpcheckError, match="not their length"):
        joined(split)
