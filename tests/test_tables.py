import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benchrun import kit_header, patched_package, run_deck, without_home
from cobsizer.kit import KitError
from cobsizer.lookup import Tables, rising_run, vgs_at_gm_id
from cobsizer.tables import DEVICES, TableError, check_grid, check_temperature, is_current, read_header, read_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LENGTHS = ("0.15", "0.35", "1")


def run_tables(out, *args, env=None, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "cobsizer.cli", "tables", "--out", str(out), *args],
                          capture_output=True, text=True, env=env or os.environ, cwd=cwd)


def one_line_error(result, text):
    assert result.returncode != 0, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and text in lines[0], result.stderr


def op_figures(deck_body, corner, temp, folder):
    result, figures = run_deck(kit_header("table check", corner, temp) + deck_body + "\n.end\n", folder)
    assert result.returncode == 0, result.stdout[-800:] + result.stderr[-800:]
    return figures


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    result = run_tables(out, "--corners", "tt", "ss", "--lengths", *LENGTHS, env=without_home())
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="session")
def tables(built):
    return Tables(built)


# FIGURES AGAINST A SECOND SIMULATION
# gm/ID and gds/ID from central differences of ID, fT from the gate and drain currents at 1 MHz,
# where |id/ig| = gm/(2 pi f cgg), and the drain capacitances from the currents of an AC drain.
@pytest.mark.parametrize("device, length, vds, gm_id", [("nfet", 0.35, 1.0, 21), ("pfet", 1, 0.9, 12)])
def test_figures_follow_a_second_simulation(tables, tmp_path, device, length, vds, gm_id):
    point = tables.point(device, "tt", 27, length, vds, 0, gm_id=gm_id)
    sign = 1 if device == "nfet" else -1
    vgs = point["vgs"]
    body = f"""vg g 0 {sign * vgs} ac 1
vd d 0 {sign * vds}
X1 d g 0 0 {DEVICES[device]} L={length} W=5 nf=1
.control
op
let id_0 = abs(i(vd))
print id_0
alter vg dc={sign * (vgs + 0.002)}
op
let id_gate_up = abs(i(vd))
print id_gate_up
alter vg dc={sign * (vgs - 0.002)}
op
let id_gate_down = abs(i(vd))
print id_gate_down
alter vg dc={sign * vgs}
alter vd dc={sign * (vds + 0.005)}
op
let id_drain_up = abs(i(vd))
print id_drain_up
alter vd dc={sign * (vds - 0.005)}
op
let id_drain_down = abs(i(vd))
print id_drain_down
alter vd dc={sign * vds}
ac lin 1 1e6 1e6
let current_gain = abs(i(vd)) / abs(i(vg))
print current_gain
alter vg ac=0
alter vd ac=1
ac lin 1 1e6 1e6
let drain_capacitance = abs(imag(i(vd))) / (2 * pi * 1e6)
let gate_drain_capacitance = abs(imag(i(vg))) / (2 * pi * 1e6)
print drain_capacitance gate_drain_capacitance
.endc"""
    figures = op_figures(body, "tt", 27, tmp_path)
    current = figures["id_0"]
    simulated = {"id_w": current / 5,
                 "gm_id": (figures["id_gate_up"] - figures["id_gate_down"]) / 0.004 / current,
                 "gds_id": (figures["id_drain_up"] - figures["id_drain_down"]) / 0.010 / current,
                 "ft": 1e6 * figures["current_gain"],
                 "cdd_w": figures["drain_capacitance"] / 5,
                 "cgd_w": figures["gate_drain_capacitance"] / 5}
    for name, value in simulated.items():
        print(f"{device} {name}: table {point[name]:.4g}, second simulation {value:.4g}")
    assert point["id_w"] == pytest.approx(simulated["id_w"], rel=0.01)
    assert point["gm_id"] == pytest.approx(simulated["gm_id"], rel=0.01)
    assert point["gds_id"] == pytest.approx(simulated["gds_id"], rel=0.02)
    assert point["ft"] == pytest.approx(simulated["ft"], rel=0.02)
    assert point["cdd_w"] == pytest.approx(simulated["cdd_w"], rel=0.02)
    assert point["cgd_w"] == pytest.approx(simulated["cgd_w"], rel=0.02)


# DR2
def test_dr2_ceilings_of_the_review_case(tables):
    ceilings = [tables.ceiling("nfet", "tt", temp, 1, 0.6) for temp in (-40, 27, 125)]
    print("highest gm/ID at -40, 27 and 125 °C:", [round(c, 2) for c in ceilings], "review: 35.3 27.4 20.6")
    assert ceilings == pytest.approx([35.3, 27.4, 20.6], abs=0.1)


def test_dr2_gm_id_above_the_ceiling_at_125_raises(tables):
    with pytest.raises(TableError, match="ceiling 20.6") as error:
        tables.point("nfet", "tt", 125, 1, 0.6, 0, gm_id=25)
    assert "\n" not in str(error.value)
    ceiling = tables.ceiling("nfet", "tt", 125, 1, 0.6)
    with pytest.raises(TableError):
        tables.point("nfet", "tt", 125, 1, 0.6, 0, gm_id=ceiling + 0.01)
    assert tables.point("nfet", "tt", 125, 1, 0.6, 0, gm_id=ceiling - 0.01)["gm_id"] == pytest.approx(ceiling - 0.01)


def test_dr2_corner_gm_is_predicted_from_id_w(tables, tmp_path):
    # M1 is sized at gm/ID 21, M10 at its 4.8 nA per um, both at tt and 27 °C, on the table's 5 um width.
    m1 = tables.point("nfet", "tt", 27, 0.35, 1.0, 0, gm_id=21)
    m10_gm_id = tables.point("nfet", "tt", 27, 1, 0.5, 0.13, id_w=4.8e-9)["gm_id"]
    m10 = tables.point("nfet", "tt", 27, 1, 0.5, 0.13, gm_id=m10_gm_id)
    devices = {"m1": (0.35, 1.0, 0, m1), "m10": (1, 0.5, 0.13, m10)}

    # Each device is held at its current and VDS by a gate servo.
    lines = []
    for name, (length, vds, vsb, sized) in devices.items():
        lines += [f"i{name} 0 d{name} {sized['id_w'] * 5}", f"vr{name} r{name} 0 {vds}", f"vb{name} 0 b{name} {vsb}",
                  f"e{name} g{name} 0 d{name} r{name} 1e5",
                  f"x{name} d{name} g{name} 0 b{name} {DEVICES['nfet']} L={length} W=5 nf=1"]
    lines += [".control", "op"]
    lines += [f"let gm_{name} = @m.x{name}.m{DEVICES['nfet']}[gm]\nprint gm_{name}" for name in devices]
    figures = op_figures("\n".join(lines + [".endc"]), "ss", 125, tmp_path)

    for name, (length, vds, vsb, sized) in devices.items():
        predicted = tables.point("nfet", "ss", 125, length, vds, vsb, id_w=sized["id_w"])
        kept_gm_id = sized["gm_id"] * sized["id_w"] * 5
        print(f"{name}: gm at ss 125 °C {predicted['gm_w'] * 5:.4g} S from ID/W, {figures[f'gm_{name}']:.4g} S "
              f"simulated, {kept_gm_id:.4g} S if gm/ID {sized['gm_id']:.1f} were kept")
        assert predicted["gm_w"] * 5 == pytest.approx(figures[f"gm_{name}"], rel=0.02)


def test_lowest_ceiling_in_either_order(tables):
    ceilings = {(corner, temp): tables.ceiling("nfet", corner, temp, 0.35, 1.0) for corner in ("tt", "ss")
                for temp in (-40, 27, 125)}
    lowest = min(ceilings.values())
    forward = tables.lowest_ceiling("nfet", 0.35, 1.0, corners=("tt", "ss"), temps=(-40, 27, 125))
    backward = tables.lowest_ceiling("nfet", 0.35, 1.0, corners=("ss", "tt"), temps=(125, 27, -40))
    assert forward == backward
    assert forward[0] == lowest and ceilings[forward[1:]] == lowest and forward[2] == 125
    assert len(set(ceilings.values())) == len(ceilings)


def test_keys_with_humps_in_either_order():
    vgs = np.arange(6.0)
    assert vgs_at_gm_id(vgs, np.array([1, 3, 2, 4, 3, 2]), 2.5) == pytest.approx(4.5)
    assert vgs_at_gm_id(vgs, np.array([1, 4, 2, 3, 2, 1]), 2.5) == pytest.approx(3.5)
    assert vgs_at_gm_id(vgs, np.array([1, 4, 2, 3, 2, 1]), 3.5) == pytest.approx(1.25)
    assert vgs_at_gm_id(vgs, np.array([1, 4, 2, 3, 2, 1]), 0.5) is None
    assert vgs_at_gm_id(vgs, np.array([1, 4, 2, 3, 2, 1]), 1) == 5
    assert vgs_at_gm_id(vgs, np.array([1, 4, 2, 3, 2, 1]), 4.1) is None
    assert rising_run(vgs, np.array([1, 2, 3, 2, 4, 5]))[1].tolist() == [1, 2, 3]
    assert rising_run(vgs, np.array([1, 5, 4, 6, 7, 8]))[1].tolist() == [1, 5]


# DR4
def test_dr4_each_temperature_matches_a_single_temperature_deck(tables, tmp_path):
    currents = []
    for temp in (-40, 27, 125):
        body = f"""vg g 0 0.4
vd d 0 0.6
X1 d g 0 0 {DEVICES['nfet']} L=1 W=5 nf=1
.control
op
let id_single = @m.x1.m{DEVICES['nfet']}[id]
print id_single
.endc"""
        single = op_figures(body, "tt", temp, tmp_path / str(temp))["id_single"]
        table = tables.point("nfet", "tt", temp, 1, 0.6, 0, vgs=0.4)["id_w"] * 5
        print(f"{temp} °C: table {table:.4g} A, .temp deck {single:.4g} A")
        assert table == pytest.approx(single, rel=0.005)
        currents.append(table)
    assert currents[0] * 5 < currents[1] < currents[2] / 5


def test_dr4_temperature_set_before_the_reset_fails_the_build(tmp_path):
    env = patched_package(tmp_path, "temperature_before_reset.patch")
    result = run_tables(tmp_path / "tables", "--corners", "tt", "--lengths", "1", env=env, cwd=tmp_path)
    one_line_error(result, "ngspice ran at 27 °C where the grid asks for -40 °C")
    assert not (tmp_path / "tables/tt.npz").exists()


def test_temperature_check_just_past_its_tolerance():
    check_temperature(np.array([27.0, 27.0009]), 27, "case")
    with pytest.raises(TableError, match="27.0011"):
        check_temperature(np.array([27.0, 27.0011]), 27, "case")
    with pytest.raises(TableError, match="none"):
        check_temperature(None, 27, "case")


def test_grid_check_just_past_its_tolerance():
    grid = np.array([0.0, 0.01])
    check_grid({"v(g)": grid + 0.9e-6}, "v(g)", grid, "case")
    for values in (grid + 1.1e-6, grid[:1], None):
        with pytest.raises(TableError, match="does not follow the grid"):
            check_grid({"v(g)": values} if values is not None else {}, "v(g)", grid, "case")


# DR7
def test_dr7_two_fingers_match_the_table_built_without_home(tables, tmp_path):
    body = f"""vg g 0 0.4
vd d 0 0.6
X1 d g 0 0 {DEVICES['nfet']} L=0.15 W=10 nf=2
.control
op
let id_fingers = @m.x1.m{DEVICES['nfet']}[id]
print id_fingers
.endc"""
    fingers = op_figures(body, "tt", 27, tmp_path)["id_fingers"]
    table = tables.point("nfet", "tt", 27, 0.15, 0.6, 0, vgs=0.4)["id_w"] * 10
    print(f"W 10 um nf 2: {fingers:.4g} A, nf 1 table times 10 um: {table:.4g} A")
    assert table == pytest.approx(fingers, rel=0.01)


def test_dr7_run_without_the_kit_initialisation_fails_the_build(tmp_path):
    env = patched_package(tmp_path, "spice_init_without_hsa.patch")
    result = run_tables(tmp_path / "tables", "--corners", "tt", "--temps", "27", "--lengths", "0.15", env=env, cwd=tmp_path)
    one_line_error(result, "ngspice did not take the kit's initialisation")


# DR8
def test_dr8_noise_point_matches_a_fresh_noise_deck(tables, tmp_path):
    id_w = tables.point("nfet", "tt", 27, 1, 0.9, 0, vgs=0.5)["id_w"]
    table = tables.noise("nfet", "tt", 27, 1, id_w)
    body = f"""vg g 0 0.5 ac 1
vd d 0 0.9
vsense d nd 0
X1 nd g 0 0 {DEVICES['nfet']} L=1 W=5 nf=1
H1 out 0 vsense 1
.control
noise v(out) vg dec 1 1e3 1e9
setplot previous
let sid_1k = onoise_spectrum[0] ^ 2
let sid_1meg = onoise_spectrum[3] ^ 2
let sid_1g = onoise_spectrum[6] ^ 2
print sid_1k sid_1meg sid_1g
.endc"""
    figures = op_figures(body, "tt", 27, tmp_path)
    for name, frequency in (("sid_1k", 1e3), ("sid_1meg", 1e6), ("sid_1g", 1e9)):
        print(f"{frequency:g} Hz: table {table[frequency] * 5:.4g} A^2/Hz, fresh deck {figures[name]:.4g} A^2/Hz")
        assert table[frequency] * 5 == pytest.approx(figures[name], rel=0.01)


# LIMITS OF A QUERY
def test_queries_just_past_each_limit(tables):
    query = dict(device="nfet", corner="tt", temp=27, length=1)
    top = tables.point(**query, vds=0.6, vsb=0, vgs=1.98)["id_w"]
    bottom = tables.point(**query, vds=0.6, vsb=0, vgs=0)["id_w"]
    cases = [dict(vds=1.981, vsb=0, vgs=0.5), dict(vds=0.024, vsb=0, vgs=0.5), dict(vds=0.6, vsb=0.601, vgs=0.5),
             dict(vds=0.6, vsb=-0.001, vgs=0.5), dict(vds=0.6, vsb=0, vgs=1.981), dict(vds=0.6, vsb=0, vgs=-0.001),
             dict(vds=0.6, vsb=0, id_w=top * 1.001), dict(vds=0.6, vsb=0, id_w=bottom * 0.999)]
    for case in cases:
        with pytest.raises(TableError) as error:
            tables.point(**query, **case)
        assert "\n" not in str(error.value)
    for case in (dict(vds=1.98, vsb=0.6, vgs=1.98), dict(vds=0.025, vsb=0, vgs=0), dict(vds=0.6, vsb=0, id_w=top)):
        tables.point(**query, **case)
    for wrong in (dict(temp=26), dict(length=0.36), dict(device="nmos"), dict(corner="xx")):
        with pytest.raises(TableError):
            tables.point(**{**query, **wrong}, vds=0.6, vgs=0.5)
    with pytest.raises(TableError, match="no table"):
        tables.point(**{**query, "corner": "ff"}, vds=0.6, vgs=0.5)
    with pytest.raises(TableError, match="exactly one"):
        tables.point(**query, vds=0.6, vgs=0.5, id_w=1e-6)
    noise_top = tables.point(**query, vds=0.9, vsb=0, vgs=1.8)["id_w"]
    with pytest.raises(TableError, match="noise table"):
        tables.noise("nfet", "tt", 27, 1, noise_top * 1.001)


# TABLE FILES
def test_stale_or_garbled_tables_are_refused(built, tmp_path):
    for name in ("tt.npz", "tt_noise.npz"):
        shutil.copy(built / name, tmp_path / name)
    head = read_header(tmp_path / "tt.npz")
    assert is_current(tmp_path, "tt", head)

    with np.load(tmp_path / "tt_noise.npz") as table:
        arrays = dict(table)
    stale = {**head, "models": {**head["models"], "libs.tech/combined/sky130.lib.spice": "0" * 64}}
    arrays["header"] = json.dumps(stale)
    np.savez(tmp_path / "tt_noise.npz", **arrays)
    assert not is_current(tmp_path, "tt", head)
    with pytest.raises(TableError, match="does not belong"):
        Tables(tmp_path).point("nfet", "tt", 27, 1, 0.6, vgs=0.5)

    with np.load(tmp_path / "tt.npz") as table:
        arrays = dict(table)
    arrays["header"] = json.dumps(stale)
    np.savez(tmp_path / "tt.npz", **arrays)
    with pytest.raises(TableError, match="built with another model files"):
        Tables(tmp_path).point("nfet", "tt", 27, 1, 0.6, vgs=0.5)

    (tmp_path / "tt.npz").write_bytes((built / "tt.npz").read_bytes()[:1000])
    with pytest.raises(TableError, match="not a readable table"):
        Tables(tmp_path).point("nfet", "tt", 27, 1, 0.6, vgs=0.5)
    with pytest.raises(KitError, match="nokit"):
        Tables(tmp_path, kit_name="nokit")


def test_garbled_raw_files_are_refused():
    with pytest.raises(TableError, match="cut short"):
        read_raw(CASES / "tables_raw_cut_short.txt")
    with pytest.raises(TableError, match="no variable or point count"):
        read_raw(CASES / "tables_raw_no_count.txt")
    with pytest.raises(TableError, match="cannot read"):
        read_raw(CASES / "missing.raw")


# COMMAND ERRORS
@pytest.mark.parametrize("args, text", [
    (("--kit", "nokit"), "kit nokit is not sky130A"),
    (("--lengths", "0.3"), "L 0.3 is not on the grid"),
    (("--temps", "26"), "temperature 26 is not on the grid"),
    (("--corners", "xx"), "corner xx is not one of"),
])
def test_wrong_arguments_fail_with_one_line(tmp_path, args, text):
    one_line_error(run_tables(tmp_path, *args), text)


def test_missing_kit_or_ngspice_fails_with_one_line(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    one_line_error(run_tables(tmp_path, env=env), "PDK_ROOT is not set")
    one_line_error(run_tables(tmp_path, env={**os.environ, "PDK_ROOT": str(tmp_path)}), "no libs.tech/combined")
    one_line_error(run_tables(tmp_path, env={**os.environ, "PATH": str(tmp_path)}), "ngspice is not on PATH")


def test_failed_ngspice_run_fails_with_one_line(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    shutil.copy(CASES / "ngspice_exits_1", bin_folder / "ngspice")
    (bin_folder / "ngspice").chmod(0o755)
    env = {**os.environ, "PATH": f"{bin_folder}{os.pathsep}{os.environ['PATH']}"}
    one_line_error(run_tables(tmp_path / "tables", "--corners", "tt", "--lengths", "1", env=env), "ngspice exited with 1")
