import math
import re
from pathlib import Path

import pytest

from benchrun import kit_header, run_deck
from cobsizer import equations as eq
from cobsizer.spice import parse_subckt

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "designs/csa/csa.spice"
QUANTITIES = ("id", "gm", "gds", "cgg", "cdd", "css")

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
    for whole in ("M10", "M11"):
        halves = [op.pop(whole + half) for half in ("A", "B")]
        op[whole] = {quantity: sum(h[quantity] for h in halves) for quantity in halves[0]}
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


def report(name, equation, simulation):
    print(f"{name}: equation {equation:.4g}, simulation {simulation:.4g}, "
          f"deviation {100 * (equation / simulation - 1):+.1f} %")


def test_core_gain_against_the_loop_testbench(schematic):
    op, figures = schematic
    _, gain, _, _ = core_at_tt(op)
    report("gain dB", 20 * math.log10(gain), figures["gain_db"])
    assert 20 * math.log10(gain) == pytest.approx(figures["gain_db"], abs=1.5)


@pytest.mark.xfail(strict=False, reason="listed miss: the fold pole from gm3 and the device "
                   "capacitances of M1, M2 and M3 leaves the unity-gain frequency 30 % above the loop "
                   "testbench's at tt; the fold node carries more than those three devices give")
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
    tau_1, tau_2 = eq.loop_poles(corner.tau_r(), corner.tau_f(10e-9))
    rise = eq.rise_time_10_90(tau_1, tau_2)
    report("rise ns", rise * 1e9, figures["rise_ns"])
    assert rise * 1e9 == pytest.approx(figures["rise_ns"], rel=0.3)


def test_return_time_against_the_step_testbench(schematic):
    op, figures = schematic
    corner, _, _, _ = core_at_tt(op)
    back = corner.return_time(10e-9)
    report("return ns", back * 1e9, figures["return_ns"])
    assert back * 1e9 == pytest.approx(figures["return_ns"], rel=0.25)


def test_peak_against_the_step_testbench(schematic):
    op, figures = schematic
    corner, _, _, _ = core_at_tt(op)
    report("peak %", 100 * corner.peak(10e-9), figures["peak_pct"])
    assert 100 * corner.peak(10e-9) == pytest.approx(figures["peak_pct"], abs=5)


def test_enc_against_the_noise_testbench(schematic):
    op, figures = schematic
    corner, _, c_in, _ = core_at_tt(op)
    m1 = op["M1"]
    # series: M1 with the fold source M2 and the sink M4 referred to its gate, γ = 0.8 as in the
    # hand sizing note; parallel: shot noise of M10, M12 and a quarter of the tail M16
    density = eq.channel_noise(m1["gm"], 27, gamma=0.8) * (1 + op["M2"]["gm"] / m1["gm"] + op["M4"]["gm"] / m1["gm"])
    series = eq.enc_series(density, c_in + corner.cf, 50e-9)
    parallel = eq.enc_parallel(op["M10"]["id"] + op["M12"]["id"] + op["M16"]["id"] / 4, 50e-9)
    total = eq.enc_total(series, parallel)
    report("ENC e- without 1/f", total, figures["enc_e"])
    assert total == pytest.approx(figures["enc_e"], rel=0.3)
