import subprocess
import sys
from pathlib import Path

import pytest

from cobsizer.layout_params import tcl_dict
from cobsizer.spice import NetlistError, parse_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def cli(*args):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", *args], cwd=ROOT, capture_output=True, text=True)


def test_design_netlist_gives_every_device():
    text = (ROOT / "designs/csa/csa.spice").read_text()
    ports, devices = parse_subckt(text, "csa")
    assert ports == ["in", "out", "vdd", "vss", "ikrum", "ibias"]
    names = {device.name for device in devices}
    assert {"M1", "M10a", "M10b", "M11a", "M11b", "MD1", "MD2", "M12", "M13", "Cf"} <= names
    cf = next(device for device in devices if device.name == "Cf")
    assert cf.nets == ["in", "out"]


def test_finger_width_and_nets():
    text = (CASES / "netlist_continued.spice").read_text()
    out = tcl_dict(text, "csa")
    assert "M1 {type nfet w 24 l 0.5 nf 4 finger_w 6 model nfet_01v8 d fold g in s vss b vss}" in out
    assert "Cf {type mim w 2.086 l 2.086 top in bottom out}" in out


@pytest.mark.parametrize("case, words", [
    ("netlist_garbled.spice", "not a number"),
    ("netlist_mult.spice", "repeat the instance"),
    ("netlist_other_model.spice", "not a device"),
    ("netlist_three_nets.spice", "needs 4 nets"),
    ("netlist_no_ends.spice", "no .ends"),
])
def test_bad_netlists_fail_with_one_line(case, words):
    result = cli("layout-params", str(CASES / case))
    assert result.returncode != 0
    assert words in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stdout == ""


# PNP AND RES_XHIGH_PO
def test_each_pnp_emitter_and_resistor_width_is_read_with_its_pins_and_sizes():
    ports, devices = parse_subckt((CASES / "netlist_bandgap_devices.spice").read_text(), "core")
    found = {device.name: device for device in devices}

    assert ports == ["a", "b", "vss"]
    assert [(found[name].kind, found[name].nets, found[name].params) for name in ("Q1", "Q2")] == [
        ("pnp", ["vss", "vss", "a"], {"w": 0.68, "l": 0.68}), ("pnp", ["vss", "vss", "b"], {"w": 3.4, "l": 3.4})]
    widths = {"R1": 0.35, "R2": 0.69, "R3": 1.41, "R4": 2.85, "R5": 5.73}
    lengths = {"R1": 10, "R2": 20, "R3": 30, "R4": 40, "R5": 50.5}
    for name, width in widths.items():
        assert found[name].kind == "res" and found[name].nets[2] == "vss"
        assert found[name].params == {"w": width, "l": lengths[name]}


def test_pnp_and_resistors_reach_the_layout_with_their_terminals():
    out = tcl_dict((CASES / "netlist_bandgap_devices.spice").read_text(), "core")
    assert "Q2 {type pnp w 3.4 l 3.4 model pnp_05v5_W3p40L3p40 c vss b vss e b}" in out
    assert "R5 {type res w 5.73 l 50.5 model res_xhigh_po_5p73 r0 n4 r1 b sub vss}" in out


@pytest.mark.parametrize("case, words", [
    ("netlist_pnp_four_pins.spice", "a pnp needs 3 nets (c b e), found 4"),
    ("netlist_pnp_unknown_emitter.spice", "W1p00L1p00 is no emitter size of the kit's pnp, which comes in 0.68 and"),
    ("netlist_res_unknown_width.spice", "1p00 is no width of the kit's res_xhigh_po, which comes in 0.35, 0.69, 1.41"),
])
def test_a_bad_pnp_or_resistor_fails_with_one_line(case, words):
    result = cli("layout-params", str(CASES / case), "--cell", "core")
    assert result.returncode != 0
    assert words in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stdout == ""


def test_missing_cell_and_missing_file():
    result = cli("layout-params", str(CASES / "netlist_continued.spice"), "--cell", "nokit")
    assert result.returncode != 0 and "no .subckt nokit" in result.stderr
    result = cli("layout-params", str(CASES / "no_such_file.spice"))
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_units_are_read():
    with pytest.raises(NetlistError):
        parse_subckt(".subckt csa a\nXM1 a a a a sky130_fd_pr__nfet_01v8 L=1u W=1\n.ends\n", "csa")
