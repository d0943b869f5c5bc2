import os
import shutil
import subprocess
from pathlib import Path

import pytest

from cobsizer.blocks import CSA
from cobsizer.spice import parse_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST_SOURCES = ("Makefile", "designs/csa/csa.sch", "designs/csa/csa.sym")
PORTS = ["in", "out", "vdd", "vss", "ikrum", "ibias"]


@pytest.fixture
def environment(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    return dict(os.environ, HOME=str(home))


def checkout(root, schematic=None):
    for name in NETLIST_SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, root / name)
    if schematic:
        shutil.copyfile(schematic, root / "designs/csa/csa.sch")
    return root


def make_netlist(root, environment):
    return subprocess.run(["make", "-s", "netlist"], cwd=root, env=environment, capture_output=True, text=True)


# DR5
def test_netlist_is_the_same_from_any_checkout_path(tmp_path, environment):
    netlists = []
    for place in ("first", "second/deeper"):
        root = checkout(tmp_path / place)
        result = make_netlist(root, environment)
        assert result.returncode == 0, result.stderr
        netlists.append((root / "designs/csa/csa.spice").read_bytes())

    assert netlists[0] == netlists[1]
    text = netlists[0].decode()
    assert str(tmp_path) not in text
    assert sum(line.split()[:2] == [".subckt", "csa"] for line in text.splitlines()) == 1


def test_netlist_fails_on_a_missing_symbol(tmp_path, environment):
    root = checkout(tmp_path, CASES / "missing_symbol.sch")
    result = make_netlist(root, environment)

    assert result.returncode != 0
    assert "IS MISSING" in result.stdout
    assert "missing symbol" in result.stderr
    assert not (root / "designs/csa/csa.spice").exists()


# SYMBOL
def test_symbol_pins_follow_the_subckt_ports(tmp_path, environment):
    xschemrc = Path(environment["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "--rcfile", str(xschemrc), "-n", "-s", "-q", "-x", "-o", str(tmp_path),
                    "tests/cases/csa_symbol_bench.sch"], cwd=ROOT, env=environment, capture_output=True)
    text = (tmp_path / "csa_symbol_bench.spice").read_text()
    assert "IS MISSING" not in text

    instance = next(line.split() for line in text.splitlines() if line.startswith("x1 "))
    bench_ports, _ = parse_subckt(text, "csa")
    design_ports, _ = parse_subckt((ROOT / "designs/csa/csa.spice").read_text(), "csa")
    assert instance[-1] == "csa"
    assert bench_ports == design_ports == PORTS == list(CSA.port_names)
    assert instance[1:-1] == [f"pin_{port}" for port in PORTS]
