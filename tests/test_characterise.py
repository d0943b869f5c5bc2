import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cobsizer.characterise import (CALLS, CONFIG_NAME, GENERATOR, CharacteriseError, Call, Load, Panel, Spread,
                                   at_options, datasheet_config, deck_parameters, deck_path, find_runs, linear_range,
                                   parse_output, pileup, read_load, read_table, write_plot)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "csa.limits.toml"
CORNERS = [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]
LOAD = Load({"q": "0.25f", "cdet": "150f", "cload": "50f", "tau": "50n", "ib": "0.5u", "ik": "10n"},
            ("10f", "50f"), 0.25e-15, 50e-15, 50e-9)


def defined_parameters(text):
    names = set()
    for line in text.splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() in (".param", ".csparam"):
            names.update(re.findall(r"(\w+)\s*=", words[1]))
    return names


def one_line(error):
    message = str(error.value)
    assert message and "\n" not in message
    return message


# OUTPUT OF SIGNOFF SIM

def test_sample_output_gives_the_baseline_at_every_corner():
    runs = parse_output((CASES / "characterise_step.txt").read_text(), "step")
    step = find_runs(runs, CORNERS, ("baseline_v", "peak_pct"))
    assert len(step) == 13
    assert step["tt_1v80_27"].figures["baseline_v"] == pytest.approx(0.57955)
    assert step["fs_1v62_m40"].figures["baseline_v"] == pytest.approx(0.66161)
    assert step["tt_1v80_27"].at == {"cdet": "150f", "cload": "50f", "ib": "0.5u", "ik": "10n", "q": "0.25f"}
    assert step["tt_1v80_27"].folder() == "tt_1v80_27_cdet_150f_cload_50f_ib_0.5u_ik_10n_q_0.25f"

    spread = find_runs(runs, ["tt_1v80_27"], ("baseline_v",), mismatch=True)["tt_1v80_27"]
    assert spread.figures["baseline_v"] == Spread(0.5748, 0.58691, 0.00398)
    assert spread.folder(3) == "tt_1v80_27_cdet_150f_cload_50f_ib_0.5u_ik_10n_q_0.25f_sample_3"


def test_sample_output_of_a_sweep():
    runs = parse_output((CASES / "characterise_pileup.txt").read_text(), "pileup")
    found = find_runs(runs, ["tt_1v80_27", "ff_rchigh_1v62_125"], ("lone_mv", "points"))
    assert found["ff_rchigh_1v62_125"].figures == {"baseline_v": 0.49726, "lone_mv": 19.017, "points": 23}


@pytest.mark.parametrize("good, bad", [
    ("baseline_v=0.57955,", "baseline_v=0.579.55,"),
    ("baseline_v=0.57955,", "baseline_v=,"),
    ("step tt_1v80_27 cdet=150f", "step tt_1v80_27 cdet150f"),
    ("power_uw=24.998, baseline_v", "power_uw=24.998 baseline_v"),
])
def test_garbled_line_fails_with_one_line(good, bad):
    text = (CASES / "characterise_step.txt").read_text()
    assert good in text
    with pytest.raises(CharacteriseError) as error:
        parse_output(text.replace(good, bad, 1), "step")
    assert "tt_1v80_27" in one_line(error)


def test_failed_run_fails_with_one_line():
    text = (CASES / "characterise_pileup.txt").read_text().replace(
        "baseline_v=0.57955, lone_mv=22.802, points=23",
        "ngspice: vector peak is not available or has zero length.; see build/signoff/csa-datasheet.sim.pileup/"
        "spec/pileup/tt_1v80_27_cdet_150f_cload_50f_ib_0.5u_ik_10n_q_0.25f/run.log")
    with pytest.raises(CharacteriseError) as error:
        parse_output(text, "pileup")
    assert "a run failed" in one_line(error)


def test_missing_figure_fails_with_one_line():
    text = (CASES / "characterise_pileup.txt").read_text().replace(", lone_mv=19.017", "")
    runs = parse_output(text, "pileup")
    with pytest.raises(CharacteriseError) as error:
        find_runs(runs, ["tt_1v80_27", "ff_rchigh_1v62_125"], ("lone_mv",))
    assert one_line(error).endswith("ff_rchigh_1v62_125 cdet=150f cload=50f ib=0.5u ik=10n q=0.25f: no figure lone_mv")


def test_missing_corner_and_missing_spread_fail():
    lines = (CASES / "characterise_step.txt").read_text().splitlines()
    dropped = ("step sf_1v98_125 ", "step tt_1v80_27 cdet=150f cload=50f ib=0.5u ik=10n q=0.25f mismatch")
    text = "\n".join(line for line in lines if not line.startswith(dropped))
    runs = parse_output(text, "step")
    with pytest.raises(CharacteriseError) as error:
        find_runs(runs, CORNERS, ("baseline_v",))
    assert one_line(error) == "signoff sim step: no run at sf_1v98_125"
    with pytest.raises(CharacteriseError) as error:
        find_runs(runs, ["tt_1v80_27"], ("baseline_v",), mismatch=True)
    assert one_line(error) == "signoff sim step: no mismatch run at tt_1v80_27"


def test_output_without_runs_fails():
    with pytest.raises(CharacteriseError) as error:
        parse_output("Not a sign-off. Extracted netlists; runs in build/signoff/x/spec\n", "linearity")
    assert one_line(error) == "signoff sim linearity printed no run"


def test_table_with_a_short_row_fails(tmp_path):
    table = tmp_path / "pileup.txt"
    table.write_text(" spacing_ns      second_v\n 1.0e+02  3.6e-02\n 1.5e+02\n")
    with pytest.raises(CharacteriseError) as error:
        read_table(table, ("spacing_ns", "second_v"))
    assert one_line(error).endswith("pileup.txt, line 3: not 2 numbers")
    table.write_text(" spacing_ns      second_v\n 1.0e+02  3.6e-02\n 1.5e+02  nan\n")
    with pytest.raises(CharacteriseError):
        read_table(table, ("spacing_ns", "second_v"))
    with pytest.raises(CharacteriseError) as error:
        read_table(table, ("spacing_ns", "peak_v"))
    assert one_line(error).endswith("pileup.txt has no column peak_v")


# LINEAR RANGE

def ratios_to_peaks(charges, ratios, gain=90e12):
    return [gain * charge * ratio for charge, ratio in zip(charges, ratios)]


CHARGES = [0.0625e-15, 1e-15, 2e-15, 3e-15, 4e-15, 5e-15]


def test_linear_range_just_past_five_percent():
    peaks = ratios_to_peaks(CHARGES, [1.0, 0.99, 0.98, 0.96, 0.9499, 0.90])
    edge = linear_range(CHARGES, peaks)
    assert edge["charge"] == pytest.approx(3e-15 + 1e-15 * (0.96 - 0.95) / (0.96 - 0.9499))
    assert edge["charge"] < 4e-15
    assert edge["reference_charge"] == 0.0625e-15


def test_linear_range_just_short_of_five_percent():
    peaks = ratios_to_peaks(CHARGES, [1.0, 0.99, 0.98, 0.96, 0.9501, 0.90])
    edge = linear_range(CHARGES, peaks)
    assert 4e-15 < edge["charge"] < 5e-15
    peaks = ratios_to_peaks(CHARGES, [1.0, 0.99, 0.98, 0.96, 0.955, 0.9501])
    with pytest.raises(CharacteriseError) as error:
        linear_range(CHARGES, peaks)
    assert "stays within 5%" in one_line(error)


def test_linear_range_picks_the_least_charge_in_either_order():
    ratios = [1.0, 0.97, 0.94, 0.96, 0.93, 0.90]
    peaks = ratios_to_peaks(CHARGES, ratios)
    forward = linear_range(CHARGES, peaks)
    backward = linear_range(CHARGES[::-1], peaks[::-1])
    assert forward == backward
    assert forward["charge"] == pytest.approx(1e-15 + 1e-15 * (0.97 - 0.95) / (0.97 - 0.94))


def test_linear_range_refers_to_the_least_charge():
    charges = [2e-15, 0.5e-15, 1e-15]
    peaks = ratios_to_peaks(charges, [0.94, 0.99, 1.0], gain=100e12)
    edge = linear_range(charges, peaks)
    assert edge["reference_charge"] == 0.5e-15
    assert 1e-15 < edge["charge"] < 2e-15


# PILE-UP

SPACINGS = [100e-9, 200e-9, 300e-9, 400e-9, 500e-9, 600e-9]
LONE = 20e-3


def growths_to_peaks(growths):
    return [LONE * (1 + growth) for growth in growths]


def test_pileup_just_past_five_percent_above():
    peaks = growths_to_peaks([0.30, 0.0501, 0.0499, 0.02, 0.0, -0.01])
    edge = pileup(SPACINGS, peaks, LONE)
    assert 200e-9 < edge["spacing"] < 300e-9
    assert edge["spacing"] == pytest.approx(200e-9 + 100e-9 * (0.0501 - 0.05) / (0.0501 - 0.0499), rel=1e-6)
    assert edge["rate"] == pytest.approx(1 / edge["spacing"])
    assert edge["growth_at"] == pytest.approx(0.0499)
    assert edge["growth_longest"] == pytest.approx(-0.01)


def test_pileup_just_past_five_percent_below():
    peaks = growths_to_peaks([0.30, 0.04, -0.0501, -0.0499, -0.02, -0.01])
    edge = pileup(SPACINGS, peaks, LONE)
    assert 300e-9 < edge["spacing"] < 400e-9
    peaks = growths_to_peaks([0.30, 0.04, -0.0499, -0.0499, -0.02, -0.01])
    assert 100e-9 < pileup(SPACINGS, peaks, LONE)["spacing"] < 200e-9


def test_pileup_picks_the_greatest_spacing_outside_in_either_order():
    peaks = growths_to_peaks([0.30, 0.04, 0.06, 0.03, 0.01, 0.0])
    forward = pileup(SPACINGS, peaks, LONE)
    backward = pileup(SPACINGS[::-1], peaks[::-1], LONE)
    assert forward == backward
    assert forward["spacing"] == pytest.approx(300e-9 + 100e-9 * (0.06 - 0.05) / (0.06 - 0.03), rel=1e-6)
    assert forward["growth_at"] == pytest.approx(0.06)


def test_pileup_that_the_sweep_does_not_bracket_fails():
    with pytest.raises(CharacteriseError) as error:
        pileup(SPACINGS, growths_to_peaks([0.049, 0.04, 0.03, 0.02, 0.01, 0.0]), LONE)
    assert "down to the shortest spacing" in one_line(error)
    with pytest.raises(CharacteriseError) as error:
        pileup(SPACINGS, growths_to_peaks([0.30, 0.20, 0.15, 0.10, 0.08, 0.051]), LONE)
    assert "at the longest spacing" in one_line(error)
    with pytest.raises(CharacteriseError):
        pileup(SPACINGS, growths_to_peaks([0.30, 0.04, 0.03, 0.02, 0.01, 0.0]), LONE, spacing=700e-9)


# PLOTS

def test_plot_of_a_small_waveform_is_a_png_under_100_kb(tmp_path):
    time = [index * 1e-9 for index in range(400)]
    excursion = [-25 * (1 - math.exp(-t / 7e-9)) * math.exp(-t / 120e-9) for t in time]
    path = tmp_path / "plots" / "step.png"
    size = write_plot(path, "Step", [Panel("time (ns)", "mV", [([t * 1e9 for t in time], excursion, "tt")])],
                      "cobsizer characterise csa on commit 0123abc, modified")
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert size == len(data) < 100_000
    assert not list(path.parent.glob("*.partial"))


def test_plot_over_its_size_is_not_written(tmp_path):
    path = tmp_path / "step.png"
    panel = Panel("f (Hz)", "dB", [([1e3, 1e6, 1e9], [60, 20, -20], "")], log_x=True)
    with pytest.raises(CharacteriseError) as error:
        write_plot(path, "Gain", [panel, panel], "commit 0123abc", limit=1000)
    assert "bytes, not under 1000" in one_line(error)
    assert not path.exists() and not list(tmp_path.iterdir())


# BENCHES AND CONFIGURATION

def test_benches_take_the_sizing_figures_from_parameters():
    sized = set(LOAD.parameters)
    for call in CALLS:
        text = (ROOT / deck_path(call.bench)).read_text()
        assert text.startswith("* csa "), call.bench
        assert "Xdut in out vdd 0 ikrum ibias csa" in text
        assert "{vdd}" in text
        if call.bench != "step":
            assert not defined_parameters(text) & sized, call.bench
            assert deck_parameters(text) & sized, call.bench


def test_load_follows_the_sizing(tmp_path):
    record = json.loads((ROOT / "designs/csa/sizing.json").read_text())
    assert read_load(ROOT / "designs/csa/sizing.json") == LOAD
    record["load"].update(charge=0.5e-15, shaper_tau=25e-9, cload=[50e-15, 20e-15])
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(record))
    load = read_load(sizing)
    assert load.parameters["q"] == "0.5f" and load.parameters["tau"] == "25n" and load.parameters["cload"] == "50f"
    assert load.loads == ("20f", "50f")
    record["bias"]["ikrum"] = -1e-9
    sizing.write_text(json.dumps(record))
    with pytest.raises(CharacteriseError) as error:
        read_load(sizing)
    assert one_line(error).endswith("bias ikrum is -1e-09, not a positive number")


def test_at_options_follow_the_deck():
    step = (ROOT / "benches/csa/step.sp").read_text()
    assert deck_parameters(step) >= {"q", "ib", "ik", "cdet", "cload", "tinj", "vdd"}
    assert at_options(Call("step"), step, LOAD) == ["--at", "cdet=150f", "--at", "cload=50f", "--at", "ib=0.5u",
                                                    "--at", "ik=10n", "--at", "q=0.25f"]
    supply = (ROOT / "benches/csa/supply_gain.sp").read_text()
    assert at_options(Call("supply_gain", sweep="cload"), supply, LOAD) == [
        "--at", "cdet=150f", "--at", "cload=10f,50f", "--at", "ib=0.5u", "--at", "ik=10n"]
    noise = (ROOT / "benches/csa/noise_density.sp").read_text()
    assert "--at" in at_options(Call("noise_density"), noise, LOAD)
    assert "tau=50n" in at_options(Call("noise_density"), noise, LOAD)
    assert not any(option.startswith("q=") for option in at_options(Call("noise_density"), noise, LOAD))


def test_datasheet_config_includes_the_signoff_configuration():
    benches = [call.bench for call in CALLS if call.bench != "step"]
    text = datasheet_config(benches)
    assert text.splitlines()[0] == f"# generated by {GENERATOR}"
    config = tomllib.loads(text)
    assert config["include"] == "signoff/csa.toml" and config["name"] == CONFIG_NAME
    assert [bench["name"] for bench in config["bench"]] == benches
    assert all((ROOT / bench["deck"]).is_file() for bench in config["bench"])
    signed = tomllib.loads((ROOT / "signoff/csa.toml").read_text())
    assert not {bench["name"] for bench in signed["bench"]} & set(benches)


def test_command_without_signoff_fails_with_one_line(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PATH"}
    environment["PATH"] = str(tmp_path)
    command = [sys.executable, "-m", "cobsizer.cli", "characterise", "csa", "--out", str(tmp_path / "out")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stderr.strip() == "cobsizer: characterise: signoff is not on PATH"
    assert result.stdout == "" and not (tmp_path / "out").exists()
