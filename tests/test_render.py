import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cobsizer.blocks import CSA, Block, Port
from cobsizer.render import RenderError, render
from cobsizer.spice import parse_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "designs/csa/sizing.json"
BENCHES = CSA.benches
ABSENT = object()


def render_into(folder, sizing):
    return render(sizing, None, folder / "designs/csa/csa.sch", folder / "benches/csa")


def cli_render(folder, sizing):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "render", "--sizing", str(sizing),
                           "--schematic", str(folder / "csa.sch"), "--benches", str(folder / "benches")],
                          cwd=ROOT, capture_output=True, text=True)


def refused_in_one_line(out, sizing, message):
    (out / "benches").mkdir(parents=True)
    (out / "csa.sch").write_text("previous\n")

    result = cli_render(out, sizing)

    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("cobsizer: render: ") and message in result.stderr
    assert sorted(path.relative_to(out).as_posix() for path in out.rglob("*")) == ["benches", "csa.sch"]
    assert (out / "csa.sch").read_text() == "previous\n"


def edited_sizing(folder, keys, value):
    record = json.loads(SIZING.read_text())
    *parents, last = keys
    table = record
    for key in parents:
        table = table[key]
    if value is ABSENT:
        del table[last]
    else:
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
    refused_in_one_line(tmp_path / "out", sizing, message)


@pytest.mark.parametrize("keys, value, message", [
    (("load",), ABSENT, 'no "load" table'),
    (("load", "cdet"), ABSENT, "no load cdet"),
    (("load", "cdet"), "150f", 'load cdet is "150f", not a positive number'),
    (("load", "cdet"), float("nan"), "load cdet is NaN, not a positive number"),
    (("load", "charge"), -2.5e-16, "load charge is -2.5e-16, not a positive number"),
    (("load", "shaper_tau"), 0, "load shaper_tau is 0, not a positive number"),
    (("load", "cload"), [], "load cload is [], not a list of positive numbers"),
    (("load", "cload"), [1e-14, -5e-14], "load cload is [1e-14, -5e-14], not a list of positive numbers"),
    (("load", "cload"), 5e-14, "load cload is 5e-14, not a list of positive numbers"),
])
def test_a_bad_load_stops_with_one_line_and_writes_nothing(tmp_path, keys, value, message):
    sizing = edited_sizing(tmp_path, keys, value)
    refused_in_one_line(tmp_path / "out", sizing, message)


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


# LOAD

def test_another_detector_capacitance_reaches_every_bench(tmp_path):
    sizing = edited_sizing(tmp_path, ("load", "cdet"), 300e-15)

    render_into(tmp_path, sizing)
    for bench in BENCHES:
        text = (tmp_path / f"benches/csa/{bench}.sp").read_text()
        assert " cdet=300f " in text.splitlines()[1], bench
        assert "Cdet in 0 {cdet}\n" in text, bench
        assert "150f" not in text, bench


def test_the_charge_the_shaper_and_the_heaviest_load_come_from_the_sizing(tmp_path):
    sizing = edited_sizing(tmp_path, ("load",), {"cdet": 150e-15, "cload": [20e-15, 80e-15, 10e-15],
                                                 "charge": 0.5e-15, "shaper_tau": 25e-9})

    render_into(tmp_path, sizing)
    benches = {bench: (tmp_path / f"benches/csa/{bench}.sp").read_text() for bench in BENCHES}
    for bench, text in benches.items():
        assert text.splitlines()[1].endswith(" cdet=150f cload=80f"), bench
        assert "50f" not in text.replace("150f", ""), bench
    for bench in ("step", "noise"):
        assert " q=0.5f " in benches[bench] and "\nlet charge = 0.5f\n" in benches[bench], bench
        assert "0.25f" not in benches[bench], bench
    assert " tau=25n " in benches["noise"] and "50n" not in benches["noise"]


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
                   cwd=tmp_path, env=dict(os.environ, HOME=str(home)), capture_output=True)
    lines = (tmp_path / "netlist/csa.spice").read_text().splitlines()
    assert not any("IS MISSING" in line for line in lines)
    assert sum(line.startswith(".subckt csa ") for line in lines) == 1
    assert f"XM1 fold in vss vss sky130_fd_pr__nfet_01v8 {sizes} m=1" in lines


# PNP AND RES_XHIGH_PO
# Each pnp emitter and each res_xhigh_po width is rendered with the kit's symbol, netlisted by
# xschem through it and read back with its pins and sizes. Pins sit at the symbols' own offsets.
NEW_KINDS = {
    "Q1": ("sky130_fd_pr__pnp_05v5_W0p68L0p68", "pnp_05v5.sym", {}),
    "Q2": ("sky130_fd_pr__pnp_05v5_W3p40L3p40", "pnp_05v5.sym", {}),
    "R1": ("sky130_fd_pr__res_xhigh_po_0p35", "res_xhigh_po_0p35.sym", {"l": 10}),
    "R2": ("sky130_fd_pr__res_xhigh_po_0p69", "res_xhigh_po_0p69.sym", {"l": 20}),
    "R3": ("sky130_fd_pr__res_xhigh_po_1p41", "res_xhigh_po_1p41.sym", {"l": 30}),
    "R4": ("sky130_fd_pr__res_xhigh_po_2p85", "res_xhigh_po_2p85.sym", {"l": 40}),
    "R5": ("sky130_fd_pr__res_xhigh_po_5p73", "res_xhigh_po_5p73.sym", {"l": 50.5}),
}
PINS = {"Q": {"e": (20, -30), "b": (-20, 0), "c": (20, 30)}, "R": {"top": (0, -30), "bottom": (0, 30), "b": (-20, 0)}}


def new_kinds_template(folder):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    labels = 0
    for index, name in enumerate(NEW_KINDS):
        x = 200 * index
        if name.startswith("Q"):
            lines.append(f"C {{sky130_fd_pr/{{{{ {name}.symbol }}}}}} {x} 0 0 0 "
                         f"{{name={name} model={{{{ {name}.model }}}} m=1 spiceprefix=X}}")
            nets = {"e": f"e{index}", "b": "vss", "c": "vss"}
        else:
            lines.append(f"C {{sky130_fd_pr/{{{{ {name}.symbol }}}}}} {x} 0 0 0 "
                         f"{{name={name} L={{{{ {name}.l }}}} model={{{{ {name}.model }}}} spiceprefix=X mult=1}}")
            nets = {"top": f"t{index}", "bottom": f"u{index}", "b": "vss"}
        for pin, net in nets.items():
            dx, dy = PINS[name[0]][pin]
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {dy} 0 0 {{name=l{labels} lab={net}}}")
    lines.append("C {iopin.sym} -200 -100 0 0 {name=p1 lab=vss}")
    (folder / "probe.sch.j2").write_text("\n".join(lines) + "\n")


def test_each_pnp_and_resistor_width_gets_the_kits_symbol_and_netlists_through_it(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    symbols = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/sky130_fd_pr"
    templates = tmp_path / "templates"
    templates.mkdir()
    new_kinds_template(templates)
    devices = {name: {"model": model, **sizes} for name, (model, _, sizes) in NEW_KINDS.items()}
    (tmp_path / "sizing.json").write_text(json.dumps({"devices": devices, "bias": {}}))
    probe = Block("probe", (Port("vss", "ground"),), (), templates)

    render(tmp_path / "sizing.json", None, tmp_path / "probe.sch", tmp_path / "benches", probe)
    schematic = (tmp_path / "probe.sch").read_text()
    for name, (model, symbol, _) in NEW_KINDS.items():
        assert (symbols / symbol).is_file(), symbol
        assert f"C {{sky130_fd_pr/{symbol}}}" in schematic and f"name={name} " in schematic
        assert f"model={model.removeprefix('sky130_fd_pr__')} " in schematic, name

    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    xschemrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "--rcfile", str(xschemrc), "--tcl", "set lvs_netlist 1; set undo_type memory",
                    "-n", "-s", "-q", "-x", "-o", str(tmp_path), "probe.sch"],
                   cwd=tmp_path, env=dict(os.environ, HOME=str(home)), capture_output=True)
    text = (tmp_path / "probe.spice").read_text()
    assert "IS MISSING" not in text
    _, read = parse_subckt(text, "probe")
    found = {device.name: device for device in read}
    assert set(found) == set(NEW_KINDS)
    for index, (name, (model, _, sizes)) in enumerate(NEW_KINDS.items()):
        device = found[name]
        assert device.model == model
        if name.startswith("Q"):
            side = 0.68 if model.endswith("W0p68L0p68") else 3.4
            assert device.kind == "pnp" and device.nets == ["vss", "vss", f"e{index}"]
            assert device.params == {"w": side, "l": side}
        else:
            assert device.kind == "res" and device.nets == [f"u{index}", f"t{index}", "vss"]
            assert device.params == {"w": float(model[-4:].replace("p", ".")), "l": sizes["l"]}
