import copy
import hashlib
from concurrent.futures import ThreadPoolExecutor
import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize

from .. import equations as eq
from .. import kit
from .. import spice
from ..tables import TableError

SIZING_POINT = "tt_1v80_27"
MIN_WIDTH = 0.42
# Nets of each device, in the kit's terminal order, as the schematic draws them.
NETS = {
    "M1": ("fold", "in", "vss", "vss"), "M2": ("fold", "pbias", "vdd", "vdd"),
    "M3": ("out", "vss", "fold", "fold"), "M4": ("out", "ibias", "vss", "vss"),
    "Cf": ("in", "out"), "M5": ("ibias", "ibias", "vss", "vss"), "M6": ("pdiode", "ibias", "vss", "vss"),
    "M7": ("pdiode", "pdiode", "vdd", "vdd"), "M8": ("vref", "pbias", "vdd", "vdd"),
    "M9": ("vref", "vref", "vss", "vss"), "M10": ("in", "vref", "ks", "vss"), "M11": ("kg", "out", "ks", "vss"),
    "M12": ("in", "kg", "vdd", "vdd"), "M13": ("kg", "vdd", "kg", "kg"), "M14": ("kg", "kg", "vdd", "vdd"),
    "M15": ("ikrum", "ikrum", "vss", "vss"), "M16": ("ks", "ikrum", "vss", "vss"),
    "R17": ("pbias", "pdiode", "vdd"), "M18": ("vdd", "pbias", "vdd", "vdd"),
}
# The pair is drawn in halves, A B B A, with a dummy at each end of its row, all on vss. The sizing
# works on whole devices and the record gives each half half of its device.
HALVES = {"M10a": "M10", "M10b": "M10", "M11a": "M11", "M11b": "M11"}
DUMMIES = {"MD1": "M10", "MD2": "M10"}
NETS.update({half: NETS[device] for half, device in HALVES.items()})
NETS.update({dummy: ("vss", "vss", "vss", "vss") for dummy in DUMMIES})
ORDER = ("M1", "M2", "M3", "M4", "Cf", "M5", "M6", "M7", "M8", "M9", "M10a", "M11a", "M12", "M13", "M14", "M15",
         "M16", "R17", "M18", "M10b", "M11b", "MD1", "MD2")


class SizingError(Exception):
    pass


# INPUTS

def read_toml(path, what):
    return kit.read_toml(path, what, SizingError)


def corners_of(limits, path):
    found = kit.corner_tables(limits, path, SizingError)
    if SIZING_POINT not in [corner["name"] for corner in found]:
        raise SizingError(f"{path} has no corner {SIZING_POINT}, the sizing point")
    return found


def rows_of(limits, path):
    rows = {spec["name"]: spec for spec in limits.get("spec", []) if not spec.get("stretch")}
    if not rows:
        raise SizingError(f"{path} has no binding [[spec]] row")
    return rows


def window_ends(rows, path):
    """Lowest and highest Ikrum of the rows that hold the CSA over the bandgap's window."""
    ends = []
    for name in ("return_time_ikrum_window", "peak_output_ikrum_window", "enc_ikrum_window"):
        if name not in rows:
            raise SizingError(f"{path} has no row {name}")
        values = rows[name].get("at", {}).get("ik")
        values = values if isinstance(values, list) else [values]
        try:
            ends += [spice.value(value) for value in values]
        except (TypeError, ValueError):
            raise SizingError(f"{path}: row {name} holds Ikrum at {values!r}, not at SPICE currents") from None
    return min(ends), max(ends)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


# DEVICES THE TABLES DO NOT HOLD
# The cascode M3 is an hvt device and Cg13 works in accumulation, so both are read from their own
# operating points: one ngspice run per process corner, one point per corner of the specification.

def characterise(m3, m13, corners, biases, folder, jobs=1):
    root = kit.kit_root()
    results = {}
    by_process = {}
    for corner in corners:
        by_process.setdefault(corner["process"], []).append(corner)

    def one(process, group):
        m3_probe = f"@m.x3.msky130_fd_pr__{m3['model']}"
        steps = []
        for corner in group:
            bias = biases[corner["name"]]
            steps.append(f"""reset
option temp={corner['temp']:g}
alter vdd dc={corner['vdd']:g}
alter vout dc={bias['out']:.6f}
alter ifold dc={bias['i3']:.6e}
alter vkg dc={corner['vdd'] - bias['vsg14']:.6f}
op
echo "POINT {corner['name']}"
print v(fold) {m3_probe}[gm] {m3_probe}[gds] {m3_probe}[cgs] {m3_probe}[cdd] @m.x13.msky130_fd_pr__pfet_01v8[cgg]""")
        deck = f"""cobsizer operating points of M3 and M13 at {process}
.lib {root / kit.LIBRARY} {process}
vdd vdd 0 1.8
vout out 0 0.6
ifold 0 fold 1.5u
vkg kg 0 1.0
x3 out 0 fold fold sky130_fd_pr__{m3['model']} L={m3['l']} W={m3['w']} nf={m3['nf']}
x13 kg vdd kg kg sky130_fd_pr__pfet_01v8 L={m13['l']} W={m13['w']} nf={m13['nf']}
.control
{chr(10).join(steps)}
.endc
.end
"""
        run = Path(folder) / process
        output = kit.run_ngspice(run, deck, f"on the operating points at {process}", SizingError)
        blocks = output.split("POINT ")[1:]
        if len(blocks) != len(group):
            raise SizingError(f"the operating points at {process} printed {len(blocks)} of {len(group)} points; "
                              f"see {run / 'ngspice.out'}")
        # each block holds its point's prints and then the next reset's analysis line
        temps = [float(temp) for temp in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", output)]
        if len(temps) != len(group):
            raise SizingError(f"the operating points at {process} gave {len(temps)} temperatures for {len(group)} corners")
        for block, corner, temp in zip(blocks, group, temps):
            name = block.split()[0]
            values = [abs(float(value)) for value in re.findall(r"^(?:v\(|@m)\S* = ([-+0-9.eE]+)", block, re.M)]
            if name != corner["name"] or len(values) != 6:
                raise SizingError(f"the operating points at {process} printed {len(values)} values for {name}")
            if abs(temp - corner["temp"]) > 1e-3:
                raise SizingError(f"the operating point of {name} ran at {temp:g} °C, not {corner['temp']:g} °C")
            results[name] = dict(zip(("fold", "gm", "gds", "cgs", "cdd", "cg13"), values))

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for future in [pool.submit(one, process, group) for process, group in by_process.items()]:
            future.result()
    return results


# BIAS FROM THE TABLES

class Bias:
    """Node voltages and device points of the CSA at one corner, from the tables."""

    def __init__(self, tables, choices, design, corner):
        self.tables, self.choices, self.design, self.corner = tables, choices, design, corner
        self.points = {}

    def point(self, name, device, vds, vsb=0.0, **key):
        size = self.design[name]
        at = self.tables.point(device, self.corner["process"], self.corner["temp"], size["l"], vds, vsb, **key)
        self.points[name] = {"at": at, "w": size["w"], "vds": vds, "vsb": vsb}
        return at

    def diode(self, name, device, current, vsb=0.0):
        vgs = 0.7
        for _ in range(4):
            vgs = self.point(name, device, vgs, vsb, id_w=current / self.design[name]["w"])["vgs"]
        return vgs

    def mirror(self, name, device, vgs, vds, vsb=0.0):
        return self.design[name]["w"] * self.point(name, device, vds, vsb, vgs=vgs)["id_w"]

    def solve(self):
        b, vdd = self.choices["bias"], self.corner["vdd"]
        self.vgs5 = self.diode("M5", "nfet", b["ibias"])
        self.i6 = self.design["M6"]["nf"] * b["ibias"]
        for _ in range(4):
            self.vsg7 = self.diode("M7", "pfet", self.i6)
            self.i6 = self.mirror("M6", "nfet", self.vgs5, vdd - self.vsg7)
        self.i8, self.vref = 0.5e-6, 0.6
        for _ in range(4):
            self.i8 = self.mirror("M8", "pfet", self.vsg7, vdd - self.vref)
            self.vref = self.diode("M9", "nfet", self.i8)
        self.out = self.vref
        self.i3 = self.mirror("M4", "nfet", self.vgs5, self.out)
        self.vgs15 = self.diode("M15", "nfet", b["ikrum"])
        self.ks = 0.2
        for _ in range(6):
            self.i16 = self.mirror("M16", "nfet", self.vgs15, self.ks)
            vgs10 = self.point("M10", "nfet", self.vref - self.ks, self.ks,
                               id_w=self.i16 / 2 / self.design["M10"]["w"])["vgs"]
            self.ks = min(max(self.vref - vgs10, 0.03), 0.6)
        self.vgs10 = vgs10
        self.vsg14 = self.diode("M14", "pfet", self.i16 / 2)
        return self

    def signal_path(self, fold):
        """M2 and M1 with the fold node at its characterised voltage."""
        vdd = self.corner["vdd"]
        self.fold = fold
        self.i2 = self.mirror("M2", "pfet", self.vsg7, vdd - fold)
        self.i1 = self.i2 - self.i3
        if self.i1 <= 0:
            raise SizingError(f"M2 carries less than M4 at {self.corner['name']}")
        self.vgs1 = self.point("M1", "nfet", fold, 0.0, id_w=self.i1 / self.design["M1"]["w"])["vgs"]
        self.point("M11", "nfet", vdd - self.vsg14 - self.ks, self.ks, id_w=self.i16 / 2 / self.design["M11"]["w"])
        self.i12 = self.mirror("M12", "pfet", self.vsg14, vdd - self.vgs1)
        self.point("M16", "nfet", self.ks, vgs=self.vgs15)
        return self

    def figure(self, name, quantity):
        point = self.points[name]
        if quantity == "id":
            return point["w"] * point["at"]["id_w"]
        return point["w"] * point["at"][f"{quantity}_w"]


# DESIGN

def fixed_design(choices, tables):
    """Sizes of every device that the search does not change."""
    dev, b = choices["device"], choices["bias"]
    d = {}
    m5 = dev["M5"]
    d["M5"] = {"model": "nfet_01v8", "w": m5["w"], "l": m5["l"], "nf": 1}
    for name in ("M4", "M6"):
        d[name] = {"model": "nfet_01v8", "w": m5["w"] * dev[name]["fingers"], "l": m5["l"], "nf": dev[name]["fingers"]}
    # M7 is one finger of M2, wide enough for M2's gm/ID at M7's current with VSD = VSG
    unit_current = dev["M6"]["fingers"] * b["ibias"]
    l2 = dev["M2"]["l"]
    vsg = 1.2
    for _ in range(4):
        at = tables.point("pfet", "tt", 27, l2, vsg, 0.0, gm_id=dev["M2"]["gm_id"])
        vsg = at["vgs"]
    unit = max(snap(unit_current / at["id_w"], 0.01), MIN_WIDTH)
    d["M7"] = {"model": "pfet_01v8", "w": unit, "l": l2, "nf": 1}
    d["M8"] = {"model": "pfet_01v8", "w": unit, "l": l2 * dev["M8"]["length_factor"], "nf": 1}
    d["M9"] = {"model": "nfet_01v8", "w": dev["M9"]["w"], "l": dev["M9"]["l"], "nf": 1}
    d["M3"] = {"model": dev["M3"]["model"], "w": dev["M3"]["w"], "l": dev["M3"]["l"], "nf": dev["M3"]["nf"]}
    for name in ("M10", "M11"):
        d[name] = {"model": "nfet_01v8", "w": dev["M10"]["w"], "l": dev["M10"]["l"], "nf": 1}
    for name in ("M12", "M14"):
        d[name] = {"model": "pfet_01v8", "w": dev["M12"]["w"], "l": dev["M12"]["l"], "nf": 1}
    for name in ("M15", "M16"):
        d[name] = {"model": "nfet_01v8", "w": dev["M15"]["w"], "l": dev["M15"]["l"], "nf": 1}
    m13 = dev["M13"]
    d["M13"] = {"model": "pfet_01v8", "w": m13["finger_w"] * m13["fingers"], "l": m13["l"], "nf": m13["fingers"]}
    d["M18"] = {"model": "pfet_01v8", "w": dev["M18"]["w"], "l": dev["M18"]["l"], "nf": 1}
    d["R17"] = {"model": dev["R17"]["model"], "l": dev["R17"]["l"]}
    d["Cf"] = {"model": "cap_mim_m3_1", "w": choices["feedback"]["cf_w"], "l": choices["feedback"]["cf_l"]}
    return d


def with_core(fixed, fingers, length, finger_w, input_fingers):
    """The design with M2 as FINGERS of M7 and M1 as INPUT_FINGERS of FINGER_W at LENGTH."""
    d = dict(fixed)
    unit = fixed["M7"]
    d["M2"] = {"model": "pfet_01v8", "w": round(unit["w"] * fingers, 6), "l": unit["l"], "nf": fingers}
    d["M1"] = {"model": "nfet_01v8", "w": round(input_fingers * finger_w, 6), "l": length, "nf": input_fingers}
    return d


def input_fingers(fixed, choices, tables, fold_tt, fingers, length):
    """M1's finger counts that the gm/ID range of the choices allows at the sizing point, where
    M1 carries what M2's fingers give less what M4 sinks."""
    finger_w = choices["device"]["M1"]["finger_w"]
    d = with_core(fixed, fingers, length, finger_w, 1)
    tt = {"name": SIZING_POINT, "process": "tt", "temp": 27.0, "vdd": 1.8}
    bias = Bias(tables, choices, d, tt).solve()
    unit = fixed["M7"]
    i2 = d["M2"]["w"] * tables.point("pfet", "tt", 27, unit["l"], 1.8 - fold_tt, 0.0, vgs=bias.vsg7)["id_w"]
    i1 = i2 - bias.i3
    counts = []
    for gm_id in choices["search"]["input_gm_id"]:
        density = tables.point("nfet", "tt", 27, length, fold_tt, 0.0, gm_id=gm_id)["id_w"]
        counts.append(max(1, round(i1 / density / finger_w)))
    return range(min(counts), max(counts) + 1)


# PREDICTIONS

def mim_at(choices, cap):
    ca, dw = kit.mim_parameters(cap)
    return eq.mim_capacitance(choices["feedback"]["cf_w"], choices["feedback"]["cf_l"], ca, dw)


def predict(design, choices, tables, corner, hvt, window, solved=None):
    """Every binding row's figure at one corner, the devices' points and the core's figures.

    WINDOW holds the lowest and highest Ikrum that the bandgap may feed and the peak row that
    picks the worse of its ends. SOLVED is the corner's bias of the fixed devices, which the
    search does not change.
    """
    if solved is None:
        solved = Bias(tables, choices, design, corner).solve()
    bias = copy.copy(solved)
    bias.design, bias.points = design, dict(solved.points)
    bias.signal_path(hvt["fold"])
    wiring, load, b = choices["wiring"], choices["load"], choices["bias"]
    f = bias.figure
    gm1, gm10 = f("M1", "gm"), f("M10", "gm")
    gain = eq.folded_cascode_gain(gm1, f("M1", "gds"), f("M2", "gds"), hvt["gm"], hvt["gds"], f("M4", "gds"))
    cf = mim_at(choices, corner["cap"])
    c_in = load["cdet"] + f("M1", "cgg") + f("M10", "cdd") + f("M12", "cdd") + wiring["c_in"]
    c_out_wire = f("M4", "cdd") + hvt["cdd"] + f("M11", "cgg") + wiring["c_out"]
    ut = eq.thermal_voltage(corner["temp"])
    i10 = f("M10", "id")
    figures = dict(gm1=gm1, c_in=c_in, cf=cf, cf_ref=cf, c_par=wiring["c_par"],
                   c_ks=f("M10", "cgs") + f("M11", "cgs") + f("M16", "cdd") + wiring["c_ks"], gain=gain,
                   slope=i10 / (gm10 * ut), temp_c=corner["temp"], cg13=hvt["cg13"],
                   gm12_ratio=f("M12", "gm") / gm10)
    # the tail's mirror sets the pair's current, so Ikrum in the equations is what M16 carries
    scale = bias.i16 / b["ikrum"]
    rows = {}
    heavy, light = max(load["cload"]), min(load["cload"])
    core = eq.Corner(corner["name"], c_out=heavy + c_out_wire, charge=load["charge"], **figures)
    c_total = c_in + cf
    rows["open_loop_gain"] = 20 * math.log10(gain)
    rows["peak_output"] = 100 * core.peak(bias.i16)
    rows["rise_time"] = 1e9 * core.rise_time(bias.i16)
    rows["return_time"] = 1e9 * core.return_time(bias.i16)
    rows["peak_output_mismatch"] = rows["peak_output"]
    rows["return_time_mismatch"] = rows["return_time"]
    rows["enc"] = enc(bias, tables, corner, c_total, load["shaper_tau"], core.pulse(bias.i16), 1.0)
    # the bandgap's window, each row at the end that bounds it
    low, high = window["ikrum"]
    rows["return_time_ikrum_window"] = 1e9 * max(core.return_time(low * scale), core.return_time(high * scale))
    rows["peak_output_ikrum_window"] = min((100 * core.peak(end * scale) for end in (low, high)),
                                           key=lambda value: margin(value, window["peak"], 0.0))
    rows["enc_ikrum_window"] = enc(bias, tables, corner, c_total, load["shaper_tau"], core.pulse(high * scale),
                                   high / b["ikrum"])
    light_core = eq.Corner(corner["name"], c_out=light + c_out_wire, charge=load["charge"], **figures)
    rows["peak_output_light_load"] = 100 * light_core.peak(bias.i16)
    # vdd carries the ikrum source's current, and M12 and M14 carry the tail's between them
    rows["power"] = 1e6 * corner["vdd"] * (bias.i2 + bias.i6 + bias.i8 + b["ibias"] + b["ikrum"] + bias.i16)
    rows["supply_rejection"] = supply_rejection(bias, choices, gm1, c_in, cf, [heavy + c_out_wire, light + c_out_wire])
    return rows, bias, core


def noise_of(bias, tables, corner, name, device, current):
    """Drain-current noise density of a device in A²/Hz at CURRENT, a function of the frequency
    interpolated on the noise table's frequencies (VDS 0.9 V, VSB 0)."""
    size = bias.design[name]
    sid = tables.noise(device, corner["process"], corner["temp"], size["l"], current / size["w"])
    frequencies = sorted(sid)
    logs = np.log(frequencies)
    values = np.log([sid[frequency] for frequency in frequencies])
    return lambda f: size["w"] * np.exp(np.interp(np.log(f), logs, values))


def enc(bias, tables, corner, c_total, tau, pulse, ikrum_ratio):
    """ENC through the loop's pulse and the CR-RC shaper, every density from the noise tables,
    1/f included. The series part holds M1, M2 and M4 with M5's noise copied into M4, referred to
    M1's gate; the parallel part holds the pair, its tail with M15's noise copied into it, and
    M12, their currents IKRUM_RATIO times the nominal."""
    gm1 = bias.figure("M1", "gm")
    d = bias.design
    drain = {name: noise_of(bias, tables, corner, name, device, bias.figure(name, "id"))
             for name, device in (("M1", "nfet"), ("M2", "pfet"), ("M4", "nfet"), ("M5", "nfet"))}
    copy = (d["M4"]["w"] / d["M5"]["w"]) ** 2
    series = eq.series_density(lambda f: (drain["M1"](f) + drain["M2"](f) + drain["M4"](f) + copy * drain["M5"](f))
                               / gm1 ** 2, c_total)
    krum = {name: noise_of(bias, tables, corner, name, device, ikrum_ratio * bias.figure(name, "id"))
            for name, device in (("M10", "nfet"), ("M11", "nfet"), ("M15", "nfet"), ("M16", "nfet"), ("M12", "pfet"))}
    tau_ks = pulse.tau_ks

    def parallel(f):
        return eq.pair_noise_density(f, (krum["M10"](f), krum["M11"](f)), krum["M16"](f) + krum["M15"](f),
                                     krum["M12"](f), tau_ks)

    return eq.enc_loop(pulse, lambda f: series(f) + parallel(f), tau)


def supply_rejection(bias, choices, gm1, c_in, cf, c_outs, frequency=10e6):
    """Gain from vdd to out at 10 MHz: the current that vdd drives into the fold node through
    gds2 and the capacitance from vdd and pbias to fold, against the loop's admittance at out."""
    omega = 2 * math.pi * frequency
    c_fold = bias.figure("M2", "cgd") + choices["wiring"]["c_fold_vdd"]
    into_fold = complex(bias.figure("M2", "gds"), omega * c_fold)
    beta = cf / (cf + c_in)
    worst = -math.inf
    for c_out in c_outs:
        admittance = complex(gm1 * beta, omega * c_out)
        worst = max(worst, 20 * math.log10(abs(into_fold / admittance)))
    return worst


def region(point):
    at = point["at"]
    if point["vds"] < at["vdsat"]:
        return "triode"
    overdrive = at["vgs"] - at["vth"]
    if overdrive < -0.05:
        return "weak"
    return "moderate" if overdrive < 0.15 else "strong"


# MARGINS

def margin(value, spec, allowance):
    """Share of the limit left, after the allowance that the choices keep in hand."""
    left = []
    if "min" in spec:
        left.append((value - spec["min"]) / abs(spec["min"]))
    if "max" in spec:
        left.append((spec["max"] - value) / abs(spec["max"]))
    return min(left) - allowance


def worst(predictions, rows, choices):
    """The least margin over rows and corners, with its row and corner."""
    found = []
    for corner, figures in predictions.items():
        for name, spec in rows.items():
            if name not in figures:
                raise SizingError(f"row {name} has no prediction at {corner}")
            found.append((margin(figures[name], spec, choices["margins"].get(name, 0.0)), name, corner))
    return min(found)


def score(predictions, rows, choices):
    """The least margin, and a thousandth of the mean of each row's least margin, which decides
    between designs that the same row bounds."""
    least = {}
    for corner, figures in predictions.items():
        for name, spec in rows.items():
            value = margin(figures[name], spec, choices["margins"].get(name, 0.0))
            least[name] = min(least.get(name, value), value)
    return min(least.values()) + 1e-3 * sum(least.values()) / len(least)


# SEARCH

def size_csa(limits_path, choices_path, tables, folder, jobs=1, config_path=None):
    limits = read_toml(limits_path, "limits")
    choices = read_toml(choices_path, "choices")
    corners = corners_of(limits, limits_path)
    rows = rows_of(limits, limits_path)
    if config_path:
        # the project's own rows, such as Ikrum 15 % off its nominal
        extra = read_toml(config_path, "configuration").get("spec", [])
        rows.update({spec["name"]: spec for spec in extra if not spec.get("stretch")})
    try:
        fixed = fixed_design(choices, tables)
        finger_w = choices["device"]["M1"]["finger_w"]
        first = with_core(fixed, choices["search"]["fold_fingers"][0], choices["search"]["input_lengths"][0],
                          finger_w, 1)
        biases = {c["name"]: Bias(tables, choices, first, c).solve() for c in corners}
        solved = {c["name"]: Bias(tables, choices, fixed, c).solve() for c in corners}
    except (KeyError, TypeError) as error:
        raise SizingError(f"{choices_path} lacks {error}") from None
    except (TableError, eq.EquationError) as error:
        raise SizingError(str(error)) from None

    # Cg13 over its floor at every corner, from its own operating points
    m13 = fixed["M13"]
    points = {c["name"]: {"out": biases[c["name"]].out, "i3": biases[c["name"]].i3, "vsg14": biases[c["name"]].vsg14}
              for c in corners}
    hvt = characterise(fixed["M3"], m13, corners, points, Path(folder) / "points", jobs)
    per_finger = min(point["cg13"] for point in hvt.values()) / m13["nf"]
    fingers13 = max(m13["nf"], math.ceil(choices["device"]["M13"]["cg13_min"] / per_finger))
    if fingers13 != m13["nf"]:
        fixed["M13"] = dict(m13, nf=fingers13, w=round(m13["w"] / m13["nf"] * fingers13, 6))
        for point in hvt.values():
            point["cg13"] *= fingers13 / m13["nf"]

    window = {"ikrum": window_ends(rows, limits_path), "peak": rows["peak_output_ikrum_window"]}

    def evaluate(design):
        predictions, points, cores = {}, {}, {}
        for corner in corners:
            name = corner["name"]
            predictions[name], points[name], cores[name] = predict(design, choices, tables, corner, hvt[name],
                                                                   window, solved[name])
        return predictions, points, cores

    # every input length, fold finger count and input finger count, because the rows move in
    # steps with M1's fingers and a search on a continuous gm/ID stalls on those steps
    search = choices["search"]
    fold = hvt[SIZING_POINT]["fold"]
    tried = []
    for length in search["input_lengths"]:
        for fingers in search["fold_fingers"]:
            for count in input_fingers(fixed, choices, tables, fold, fingers, length):
                try:
                    found = score(evaluate(with_core(fixed, fingers, length, finger_w, count))[0], rows, choices)
                except (TableError, eq.EquationError, SizingError):
                    continue
                tried.append((-found, length, fingers, count))
    if not tried:
        raise SizingError("no input length and finger count gives a design the tables can predict")
    _, length, fingers, count = min(tried)
    design = with_core(fixed, fingers, length, finger_w, count)
    predictions, points, cores = evaluate(design)
    least, row, where = worst(predictions, rows, choices)
    return {"design": design, "predictions": predictions, "points": points, "cores": cores, "hvt": hvt,
            "window": window["ikrum"],
            "choices": choices, "corners": corners, "rows": rows,
            "worst": {"margin": least, "row": row, "corner": where},
            "search": {"length": length, "fingers": fingers, "input_fingers": count,
                       "gm_id": points[SIZING_POINT].figure("M1", "gm") / points[SIZING_POINT].figure("M1", "id"),
                       "tried": len(tried)}}


# CHECKS AND OUTPUT

def window_of(result):
    """The Ikrum window over the corners at -40 °C with cap low and at 125 °C with cap high."""
    cores, corners = result["cores"], result["corners"]
    cold = [cores[c["name"]] for c in corners if c["temp"] == -40 and c["cap"] == "low"]
    hot = [cores[c["name"]] for c in corners if c["temp"] == 125 and c["cap"] == "high"]
    if not cold or not hot:
        raise SizingError("the corners hold no -40 °C corner with cap low or no 125 °C corner with cap high")
    # the equations take the tail's current, which the mirror moves away from Ikrum at each corner
    scale = {c["name"]: result["points"][c["name"]].i16 / result["choices"]["bias"]["ikrum"] for c in corners}
    low, high, low_name, high_name = eq.ikrum_window(cold, hot)
    return {"low": low / scale[low_name], "high": high / scale[high_name], "low_corner": low_name,
            "high_corner": high_name}


def checks(result, window):
    """What the sizing must hold besides the rows: the least margin not below zero, the
    bandgap's whole Ikrum window inside the one that the equations give, and a return time long
    enough somewhere that a tenfold cut of the tail fails the return row."""
    least = result["worst"]
    if least["margin"] < 0:
        raise SizingError(f"the best design misses {least['row']} at {least['corner']} by a margin of "
                          f"{least['margin']:.3f}")
    low, high = result["window"]
    if not window["low"] <= low or not high <= window["high"]:
        raise SizingError(f"the bandgap's Ikrum of {low * 1e9:g} to {high * 1e9:g} nA is outside the window "
                          f"{window['low'] * 1e9:.2f} to {window['high'] * 1e9:.2f} nA")
    longest = max(figures["return_time"] for figures in result["predictions"].values())
    if longest <= 100:
        raise SizingError(f"the longest predicted return time is {longest:.0f} ns, so a tenfold cut of the "
                          "tail would still return within 1000 ns")
    return longest


def device_record(name, size):
    record = {"model": "sky130_fd_pr__" + size["model"], "nets": list(NETS[name])}
    record.update({key: size[key] for key in ("w", "l", "nf") if key in size})
    return record


def point_record(name, bias, hvt):
    if name == "M3":
        return {"id": bias.i3, "gm": hvt["gm"], "gds": hvt["gds"], "vds": hvt["fold"] - bias.out,
                "vgs": hvt["fold"], "region": "saturation"}
    if name == "M13":
        return {"cgg": hvt["cg13"], "vgs": bias.vsg14, "region": "accumulation"}
    if name not in bias.points:
        return None
    point = bias.points[name]
    return {"id": bias.figure(name, "id"), "gm": bias.figure(name, "gm"), "gds": bias.figure(name, "gds"),
            "vds": point["vds"], "vgs": point["at"]["vgs"], "region": region(point)}


def half_of(size):
    return dict(size, w=round(size["w"] / 2, 6))


def sizing_record(result, window, inputs):
    design, corners = result["design"], result["corners"]
    devices = {}
    for name in ORDER:
        if name in DUMMIES:
            devices[name] = device_record(name, half_of(design[DUMMIES[name]]))
            continue
        whole = HALVES.get(name, name)
        size = half_of(design[whole]) if name in HALVES else design[whole]
        record = device_record(name, size)
        predicted = {}
        for corner in corners:
            point = point_record(whole, result["points"][corner["name"]], result["hvt"][corner["name"]])
            if point is not None:
                if name in HALVES:
                    point = dict(point, id=point["id"] / 2, gm=point["gm"] / 2, gds=point["gds"] / 2)
                predicted[corner["name"]] = point
        if predicted:
            record["corners"] = predicted
        devices[name] = record
    tt = result["points"][SIZING_POINT]
    rows = {}
    for name, spec in result["rows"].items():
        values = {c["name"]: result["predictions"][c["name"]][name] for c in corners}
        limit = {key: spec[key] for key in ("min", "max", "unit") if key in spec}
        worst_corner = min(values, key=lambda c: margin(values[c], spec, 0.0))
        rows[name] = {"limit": limit, "corners": values, "worst": values[worst_corner], "worst_corner": worst_corner}
    return {
        "generator": "cobsizer size csa",
        "inputs": inputs,
        "bias": {"ibias": result["choices"]["bias"]["ibias"], "ikrum": result["choices"]["bias"]["ikrum"],
                 "m1": tt.i1, "m2": tt.i2, "m3": tt.i3, "m6": tt.i6, "m8": tt.i8, "m16": tt.i16},
        "load": {key: result["choices"]["load"][key] for key in ("cdet", "cload", "charge", "shaper_tau")},
        "search": result["search"],
        "worst_margin": result["worst"],
        "window": dict(window, bandgap=list(result["window"])),
        "devices": devices,
        "rows": rows,
    }


def write_json(path, record):
    """JSON whose first line names its generator, written to a temporary file and renamed."""
    import json
    text = json.dumps(record, indent=1)
    lines = text.splitlines()
    # lift the generator onto the first line
    text = "{" + lines[1].strip() + "\n" + "\n".join(lines[2:]) + "\n"
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def run(limits_path, choices_path, config_path, table_folder, out, jobs, work="build/size"):
    """cobsizer size csa: size, check, write sizing.json and return the lines to print."""
    from ..lookup import Tables

    try:
        tables = Tables(table_folder)
        result = size_csa(limits_path, choices_path, tables, work, jobs, config_path)
        window = window_of(result)
        longest = checks(result, window)
    except (TableError, eq.EquationError, kit.KitError) as error:
        raise SizingError(str(error)) from None
    inputs = {"limits": digest(limits_path), "choices": digest(choices_path),
              "tables": {corner: tables.corner(corner)["header"]["source"][:16] for corner in kit.CORNERS}}
    if config_path:
        inputs["configuration"] = digest(config_path)
    record = sizing_record(result, window, inputs)
    write_json(out, record)
    search, least = result["search"], result["worst"]
    lines = [f"size: input device L {search['length']:g} um in {search['input_fingers']} fingers at gm/ID "
             f"{search['gm_id']:.1f}, M2 in {search['fingers']} fingers, from {search['tried']} designs",
             f"size: least margin {least['margin']:.3f} on {least['row']} at {least['corner']}",
             f"size: Ikrum window {window['low'] * 1e9:.2f} to {window['high'] * 1e9:.2f} nA, "
             f"longest return {longest:.0f} ns"]
    for name, row in record["rows"].items():
        lines.append(f"row {name}: worst {row['worst']:.4g} at {row['worst_corner']}")
    lines.append(f"size: wrote {out}")
    return lines
