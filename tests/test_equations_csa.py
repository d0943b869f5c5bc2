import math
import re
from pathlib import Path

import numpy as np
import pytest

from benchrun import kit_header, run_deck
from cobsizer import equations as eq
from cobsizer.lookup import Tables
from cobsizer.spice import parse_subckt

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/csa/csa.spice"
QUANTITIES = ("id", "gm", "gds", "cgg", "cdd", "css")
PAIR = ("M10A", "M10B", "M11A", "M11B", "M15", "M16", "M12")
GENERATOR = re.compile(r"^onoise_total\.m\.xdut\.x(\w+)\.m\w+(\.id)? = (\S+)$", re.M)

SOURCES = """Vdd vdd 0 {vdd}
Ib 0 ibias dc 0.5u
Ik 0 ikrum dc 10n
Cdet in 0 150f
Cload out 0 50f
Xdut in out vdd 0 ikrum ibias csa
"""


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """Operating point of every transistor of the schematic at tt, and the step, loop and noise
    testbenches on the same netlist."""
    folder = tmp_path_factory.mktemp("csa_tt")
    _, devices = parse_subckt(NETLIST.read_text(), "csa")
    prints = []
    for device in devices:
        if device.kind in ("nfet", "pfet"):
            for quantity in QUANTITIES:
                prints.append(f"print @m.xdut.x{device.name.lower()}.m{device.model}[{quantity}]")
    deck = (kit_header("* csa operating point") + f".include {NETLIST}\n" + SOURCES
            + ".control\nop\n" + "\n".join(prints) + "\n.endc\n.end\n")
    result, _ = run_deck(deck, folder / "op")
    op = {}
    for name, quantity, value in re.findall(r"@m\.xdut\.x(\w+)\.\S+\[(\w+)\] = (\S+)", result.stdout):
        op.setdefault(name.upper(), {})[quantity] = abs(float(value))
    # the Krummenacher pair is drawn as two halves each; the equations see the whole device
    for device in devices:
        if device.name.upper() in op:
            op[device.name.upper()].update(w=device.params["w"], l=device.params["l"])
    for whole in ("M10", "M11"):
        halves = [op.pop(whole + half) for half in ("A", "B")]
        op[whole] = {quantity: sum(h[quantity] for h in halves) for quantity in halves[0]}
        op[whole]["l"] = halves[0]["l"]
    assert "M1" in op and "M10" in op, result.stdout[-800:]
    figures = {}
    for bench in ("step", "loop", "noise"):
        title, _, body = (ROOT / f"benches/csa/{bench}.sp").read_text().partition("\n")
        result, printed = run_deck(kit_header(title) + f".include {NETLIST}\n" + body, folder / bench)
        assert printed, result.stdout[-800:]
        figures.update(printed)
    return op, figures


def core_at_tt(op):
    m1, m10 = op["M1"], op["M10"]
    c_in = 150e-15 + m1["cgg"] + op["M10"]["cdd"] + op["M12"]["cdd"]
    c_out = 50e-15 + op["M3"]["cdd"] + op["M4"]["cdd"] + op["M11"]["cgg"]
    ut = eq.thermal_voltage(27)
    gain = eq.folded_cascode_gain(m1["gm"], m1["gds"], op["M2"]["gds"], op["M3"]["gm"], op["M3"]["gds"],
                                  op["M4"]["gds"])
    corner = eq.Corner("tt", gm1=m1["gm"], c_in=c_in, c_out=c_out, cf=10e-15, cf_ref=10e-15, c_par=0.0,
                       c_ks=m10["css"] + op["M11"]["css"] + op["M16"]["cdd"], gain=gain,
                       slope=m10["id"] / (m10["gm"] * ut), temp_c=27, cg13=op["M13"]["cgg"],
                       gm12_ratio=op["M12"]["gm"] / m10["gm"])
    return corner, gain, c_in, c_out


def drain_noise(op, name, device):
    """Drain-current noise density of a device of the schematic at its operating point, from the
    noise tables at tt and 27 °C, as a function of the frequency."""
    at = op[name]
    sid = Tables(ROOT / "build/tables").noise(device, "tt", 27, at["l"], at["id"] / at["w"])
    frequencies = sorted(sid)
    logs, values = np.log(frequencies), np.log([sid[frequency] for frequency in frequencies])
    return lambda f: at["w"] * np.exp(np.interp(np.log(f), logs, values))


def pair_density(op, corner):
    krum = {name: drain_noise(op, name, "pfet" if name == "M12" else "nfet") for name in ("M10", "M11", "M15", "M16", "M12")}
    return lambda f: eq.pair_noise_density(f, (krum["M10"](f), krum["M11"](f)), krum["M16"](f) + krum["M15"](f),
                                           krum["M12"](f), corner.tau_ks(10e-9))


def small_signal_pulse(corner):
    return eq.Pulse(corner.tau_r(), corner.tau_f(10e-9), corner.tau_ks(10e-9))


def report(name, equation, simulation):
    print(f"{name}: equation {equation:.4g}, simulation {simulation:.4g}, "
          f"deviation {100 * (equation / simulation - 1):+.1f} %")


def test_core_gain_against_the_loop_testbench(schematic):
    op, figures = schematic
    _, gain, _, _ = core_at_tt(op)
    report("gain dB", 20 * math.log10(gain), figures["gain_db"])
    assert 20 * math.log10(gain) == pytest.approx(figures["gain_db"], abs=1.5)


def test_gain_bandwidth_against_the_loop_testbench(schematic):
    op, figures = schematic
    corner, gain, _, c_out = core_at_tt(op)
    # the loop probe loads out with Cf in series with the input's capacitance, and the bench's
    # gbw_mhz is where the gain crosses 1, which the fold pole pulls below |K0|·f0
    load = c_out + corner.cf * corner.c_in / (corner.cf + corner.c_in)
    f0 = eq.dominant_pole(gain, corner.gm1, load)
    f2 = eq.fold_pole(op["M3"]["gm"], op["M1"]["cdd"] + op["M2"]["cdd"] + op["M3"]["css"])
    unity = eq.unity_gain_frequency(gain, f0, f2)
    report("GBW MHz, |K0|·f0", eq.gain_bandwidth(gain, f0) / 1e6, figures["gbw_mhz"])
    report("unity-gain MHz with the fold pole", unity / 1e6, figures["gbw_mhz"])
    assert unity / 1e6 == pytest.approx(figures["gbw_mhz"], rel=0.3)


def test_rise_time_against_the_step_testbench(schematic):
    op, figures = schematic
    corner, _, _, _ = core_at_tt(op)
    rise = corner.rise_time(10e-9)
    report("rise ns", rise * 1e9, figures["rise_ns"])
    assert rise * 1e9 == pytest.approx(figures["rise_ns"], rel=0.2)


def test_return_time_against_the_step_testbench(schematic):
    op, figures = schematic
    corner, _, _, _ = core_at_tt(op)
    back = corner.return_time(10e-9)
    report("return ns", back * 1e9, figures["return_ns"])
    assert back * 1e9 == pytest.approx(figures["return_ns"], rel=0.1)


def test_peak_against_the_step_testbench(schematic):
    op, figures = schematic
    corner, _, _, _ = core_at_tt(op)
    report("peak %", 100 * corner.peak(10e-9), figures["peak_pct"])
    assert 100 * corner.peak(10e-9) == pytest.approx(figures["peak_pct"], abs=2)


def test_enc_against_the_noise_testbench(schematic):
    op, figures = schematic
    corner, _, c_in, _ = core_at_tt(op)
    # series: M1, M2 and M4, with M5's noise copied three times into M4, referred to M1's gate;
    # parallel: the pair, its tail with M15 and M12; every density from the noise tables
    drain = {name: drain_noise(op, name, "pfet" if name == "M2" else "nfet") for name in ("M1", "M2", "M4", "M5")}
    copy = (op["M4"]["w"] / op["M5"]["w"]) ** 2
    series = eq.series_density(lambda f: (drain["M1"](f) + drain["M2"](f) + drain["M4"](f) + copy * drain["M5"](f))
                               / op["M1"]["gm"] ** 2, c_in + corner.cf)
    parallel = pair_density(op, corner)
    total = eq.enc_loop(small_signal_pulse(corner), lambda f: series(f) + parallel(f), 50e-9)
    report("ENC e-", total, figures["enc_e"])
    assert total == pytest.approx(figures["enc_e"], rel=0.1)


def test_pair_noise_against_the_noise_testbench(schematic, tmp_path):
    op, _ = schematic
    corner, _, _, _ = core_at_tt(op)
    equation = eq.enc_loop(small_signal_pulse(corner), pair_density(op, corner), 50e-9)

    # NOISE RUN WITH A SUMMARY PER GENERATOR
    # A summary interval of one point makes ngspice keep each generator's integrated output
    # noise in noise2, as onoise_total.<instance>.<model> for the whole device and with a suffix
    # (.id, .1overf, .rd ...) for each of its sources.
    title, _, body = (ROOT / "benches/csa/noise.sp").read_text().partition("\n")
    body, count = re.subn(r"^(noise .*)$", r"\1 1\nsetplot noise2\nprint all", body, flags=re.M)
    assert count == 1, "the noise testbench has no single noise line"
    result, printed = run_deck(kit_header(title) + f".include {NETLIST}\n" + body, tmp_path / "noise")
    assert "enc_e" in printed, result.stdout[-800:]
    channel, whole = {}, {}
    for name, source, value in GENERATOR.findall(result.stdout):
        (channel if source else whole)[name.upper()] = float(value)
    assert set(PAIR) <= set(channel) and set(PAIR) <= set(whole), result.stdout[-800:]

    # electrons per volt of the bench's integrated noise
    electrons = printed["enc_e"] / (printed["vnoise_uv"] * 1e-6)
    simulated = electrons * math.sqrt(sum(channel[name] ** 2 for name in PAIR))
    devices = electrons * math.sqrt(sum(whole[name] ** 2 for name in PAIR))
    report("pair and M12 ENC e-, channel noise", equation, simulated)
    report("pair and M12 ENC e-, whole devices", equation, devices)
    assert equation == pytest.approx(simulated, rel=0.1)
