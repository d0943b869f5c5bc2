import hashlib
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit, spice
from .blocks import CSA
from .equations import thermal_voltage
from .opcheck import (Match, OpcheckError, halves, match_devices, match_extracted, probe,
                      read_netlist, read_sizing, read_text, terminal_key)
from .spice import CAP_MODELS, read_device, subckt_body

CELL = CSA.cell
PORTS = CSA.port_names

GENERATOR = "cobsizer model csa"
CONDUCTANCE_FREQUENCY = 1e3
CAPACITANCE_FREQUENCY = 20e6
NOISE_SWEEP = "dec 20 1k 1g"
NOISE_FIT = (1e3, 100e6)
NOISE_FIT_TOLERANCE = 0.10
FEEDBACK_TOLERANCE = 0.05
EXPONENTS = np.arange(0.5, 1.5001, 0.005)
PRINTED = re.compile(r"^(\S+) = ([-+0-9.eE]+)\s*$", re.M)

# Devices of the characterisation, by the names of the sizing; the halves of a split device count
# as one device under the name they share.
HELD = ("M1", "M2", "M4", "M5", "M10", "M11", "M12", "M14", "M15", "M16")
CORE = ("in", "fold", "out")
COMMON = "ks"
SLOW = "kg"
HOLDS = CORE + (COMMON, SLOW)
NODES = {"in": "in", "fold": "fold", "out": "out", COMMON: "common", SLOW: "slow"}

# The device of each noise group. The bias devices M5 and M15 put their noise on the pins, whose
# capacitance filters it before M4 and M16 copy it.
NOISE_GROUPS = {"input": "M1", "fold": "M2", "sink": "M4", "bias": "M5", "pair": "M10", "compare": "M11",
                "tail": "M16", "mirror": "M15", "leak": "M12"}
PINS = ("ibias", "ikrum")

# The core's conductances at 1 kHz between in, fold and out, and the capacitances at 20 MHz between
# these, the pair's common source and Cg13's node, with every other of them held. A conductance is
# the current drawn from its first node per volt on its second, and the cascode's is counted as the
# current it gives. A row of capacitances gives the node's capacitance to ground and one to each
# other node, and the one from in to out is Cf with its wiring.
CONDUCTANCES = {"g_input": ("in", "in", 1), "gm_input": ("fold", "in", 1), "g_fold": ("fold", "fold", 1),
                "g_fold_out": ("fold", "out", 1), "gm_cascode": ("out", "fold", -1), "g_out": ("out", "out", 1)}


def capacitance_names():
    """Each capacitance by name, as its node and the other node, or None for ground."""
    names = {}
    for row in HOLDS:
        names[f"c_{NODES[row]}"] = (row, None)
        for column in HOLDS:
            if column != row:
                name = "c_feedback" if (row, column) == ("in", "out") else f"c_{NODES[row]}_{NODES[column]}"
                names[name] = (row, column)
    return names


CAPACITANCES = capacitance_names()

PARAMETERS = ("temperature", "v_in", "v_base", *CONDUCTANCES, *CAPACITANCES,
              "tail_ratio", "slope_pair", "slope_source", "slope_diode", "slope_leak",
              "gm_sink", "i_ibias", "v_ibias", "g_ibias", "c_ibias", "i_ikrum", "v_ikrum", "g_ikrum", "c_ikrum",
              "supply_per_ibias") + tuple(
    f"{group}_{part}" for group in NOISE_GROUPS for part in ("white", "flicker", "exponent"))
POSITIVE = ("gm_input", "g_fold", "gm_cascode", "g_out", "c_in", "c_fold", "c_out", "c_feedback", "c_common",
            "c_slow", "slope_pair", "slope_source", "slope_diode", "slope_leak", "tail_ratio", "gm_sink",
            "i_ibias", "g_ibias", "c_ibias", "i_ikrum", "g_ikrum", "c_ikrum")


class ModelError(Exception):
    pass


# INPUTS

def read_corners(path):
    """The [[corner]] tables of the limits with their resistor and capacitor corners."""
    return kit.corner_tables(kit.read_toml(path, "limits", ModelError), str(path), ModelError)


def spice_value(text, where):
    try:
        return spice.value(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a value") from None


def netlist_digest(text, cell=CELL):
    """sha256 of the cell's own lines, from .subckt to .ends, so that a copy of it in a bench's
    cells file has the same digest."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        if inside:
            lines.append(line.rstrip())
        if inside and words[:1] == [".ends"]:
            break
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


# CELL

def match_cell(sized, transistors):
    """Every device's fingers, the halves of a split device joined, by name on a schematic netlist
    and by model and nets on an extracted one."""
    groups = halves(sized)
    if any(transistor.name[1:] in sized for transistor in transistors):
        matches, _, _ = match_devices(sized, transistors)
        return {group: Match(group, [finger for name in names for finger in matches[name].fingers])
                for group, names in groups.items()}
    matches, _ = match_extracted({group: sized[names[0]] for group, names in groups.items()}, transistors)
    return matches


class Cell:
    """The transistors, Cf and the wiring of the cell in a netlist, matched against the sizing."""

    def __init__(self, text, sized, where):
        ports, transistors = read_netlist(text)
        if ports != PORTS:
            raise ModelError(f"{where}: {CELL} has ports {' '.join(ports)}, the model has {' '.join(PORTS)}")
        self.matches = match_cell(sized, transistors)
        self.nets = {name: sized[names[0]]["nets"] for name, names in halves(sized).items()}
        missing = [name for name in HELD if name not in self.matches]
        if missing:
            raise ModelError(f"the sizing gives no {', '.join(missing)}, which the model characterises")
        self.feedback, self.coupling = [], 0.0
        for number, line in subckt_body(text, CELL, OpcheckError)[1]:
            words = line.split()
            if words[0][0].lower() == "c":
                if len(words) != 4:
                    raise ModelError(f"{where} line {number}: a wiring capacitor needs two nets and a value")
                value = spice_value(words[3], f"{where} line {number} ({words[0]})")
                if {words[1], words[2]} == {"in", "out"}:
                    self.coupling += value
            elif words[0][0].lower() == "x":
                device = read_device(line, number, OpcheckError)
                if device.kind == "mim" and set(device.nets) == {"in", "out"}:
                    self.feedback.append(device.instance)
        if not self.feedback:
            raise ModelError(f"{where}: no {' or '.join(CAP_MODELS)} between in and out, so no Cf")
        internal = {net for match in self.matches.values() for finger in match.fingers for net in finger.nets}
        for net in HOLDS:
            if net not in internal:
                raise ModelError(f"{where}: no transistor on net {net}")
        self.internal = sorted(internal - set(PORTS))

    def node(self, net):
        return f"v({net})" if net in PORTS else f"v(xdut.{net})"


# DECKS

def kit_lines(root, corner):
    """The combined library's files at a corner's process and passive settings, as the sign-off
    writes them for a corner that no section of the library names."""
    folder = root / Path(kit.LIBRARY).parent
    res = {"nom": "typical"}.get(corner["res"], corner["res"])
    cap = {"nom": "typical"}.get(corner["cap"], corner["cap"])
    process = corner["process"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder / 'continuous' / name}" for name in (
        f"parameters_fet_{process}.spice", f"parameters_res_{corner['res']}.spice",
        f"parameters_cap_{corner['cap']}.spice", "models_global.spice", "models_fet.spice", "models_bjt.spice",
        "models_diodes.spice", "models_resistors.spice", "models_capacitors.spice")]
    lines += [f".include {folder / 'corners' / f'{process}.spice'}",
              f".include {folder / 'corners' / process / 'specialized_cells.spice'}",
              f".include {folder / 'rescap' / f'res_{res}__cap_{cap}.spice'}",
              f".include {folder / 'rescap' / f'res_{res}__cap_{cap}__lin.spice'}"]
    return lines


def operating_probes(cell):
    printed = [cell.node(net) for net in ("in", "out", "ibias", "ikrum", *cell.internal)]
    for name in HELD:
        printed += [probe(finger.name, finger.model, quantity)
                    for finger in cell.matches[name].fingers for quantity in ("id", "gm")]
    printed += [f"@c.xdut.{name.lower()}.c1[capacitance]" for name in cell.feedback]
    return printed


# Every node of the core, and ks and kg, is held for AC through 1 F from a source that is open at
# DC, so the cell keeps its own operating point. Each node is then driven in turn, and the currents
# into the holds give the short-circuit admittances.
def cell_deck(cell, corner, netlist, bias, root):
    omega = 2 * math.pi * CAPACITANCE_FREQUENCY
    prints = "\n".join(f"print {name}" for name in operating_probes(cell))
    holds = []
    for net in HOLDS:
        node = net if net in PORTS else f"xdut.{net}"
        holds += [f"Vhold{net} hold{net} 0 dc 0 ac 0", f"Chold{net} hold{net} {node} 1"]
    steps = []
    for driven in HOLDS:
        steps.append(f"alter @vhold{driven}[acmag]=1")
        for frequency, kind in ((CONDUCTANCE_FREQUENCY, "g"), (CAPACITANCE_FREQUENCY, "c")):
            steps.append(f"ac lin 1 {frequency:g} {frequency:g}")
            measured = HOLDS if kind == "c" else CORE if driven in CORE else (driven,)
            for net in measured:
                part = "real(-i(vhold{net}))" if kind == "g" else f"imag(-i(vhold{net}))/{omega:.9e}"
                steps += [f"let {kind}_{net}_{driven} = {part.format(net=net)}", f"print {kind}_{net}_{driven}"]
        steps.append(f"alter @vhold{driven}[acmag]=0")
    for pin, source in zip(PINS, ("ib", "ik")):
        steps += [f"alter @{source}[acmag]=1",
                  f"ac lin 1 {CONDUCTANCE_FREQUENCY:g} {CONDUCTANCE_FREQUENCY:g}",
                  f"let g_{pin} = real(1/v({pin}))", f"print g_{pin}",
                  f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                  f"let c_{pin} = imag(1/v({pin}))/{omega:.9e}", f"print c_{pin}",
                  f"alter @{source}[acmag]=0"]
    return f"""cobsizer model, the cell at {corner['name']}
{chr(10).join(kit_lines(root, corner))}
.temp {corner['temp']:g}
.include {Path(netlist).resolve()}
Vdd vdd 0 {corner['vdd']:g}
Ib 0 ibias dc {bias['ibias']:g} ac 0
Ik 0 ikrum dc {bias['ikrum']:g} ac 0
Xdut {' '.join(CSA.bench_nets)} {CELL}
{chr(10).join(holds)}
.control
op
let supply = -i(vdd)
print supply
{prints}
{chr(10).join(steps)}
.endc
.end
"""


def copy_lines(cell, name, voltages, tag):
    """The fingers of one device, each terminal held at its operating point, the drain's net
    through a sense source whose current a unit transresistance turns into a node voltage."""
    drain = cell.nets[name][0]
    nets = {net for finger in cell.matches[name].fingers for net in finger.nets} - {"vss"}
    lines = []
    for net in sorted(nets):
        source = f"V{tag}sense" if net == drain else f"V{tag}_{net}"
        lines.append(f"{source} {tag}_{net} 0 dc {voltages[net]:.9g}" + (" ac 1" if net == drain else ""))
    lines.append(f"H{tag} {tag}_sense 0 V{tag}sense 1")
    for index, finger in enumerate(cell.matches[name].fingers):
        params = [f"{key}={value}" for key, value in finger.parameters.items()]
        mapped = ["0" if net == "vss" else f"{tag}_{net}" for net in finger.nets]
        lines.append(f"X{tag}_{index} {' '.join(mapped)} {finger.model} {' '.join(params)}")
    return lines


def noise_deck(cell, corner, voltages, root):
    members = list(NOISE_GROUPS.values())
    lines, steps = [], []
    # Each noise analysis adds a plot of densities and one of totals, noise1 and noise2 for the first.
    for index, name in enumerate(members):
        tag = name.lower()
        lines += copy_lines(cell, name, voltages, tag)
        steps += [f"noise v({tag}_sense) V{tag}sense {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata {tag}.noise onoise_spectrum"]
    return f"""cobsizer model, drain-current noise at {corner['name']}
{chr(10).join(kit_lines(root, corner))}
.temp {corner['temp']:g}
{chr(10).join(lines)}
.control
{chr(10).join(steps)}
.endc
.end
"""


# RUNS

# ngspice can report a failed analysis and still exit with 0, so its error lines fail the run too.
def run_ngspice(folder, deck, what):
    folder = Path(folder)
    for old in folder.glob("*.noise"):
        old.unlink()
    output = kit.run_ngspice(folder, deck, f"on {what}", ModelError)
    errors = [line.strip() for line in (output + (folder / "ngspice.err").read_text()).splitlines()
              if line.lower().startswith(("error", "doanalyses", "warning from checkvalid"))]
    if errors:
        raise ModelError(f"ngspice failed on {what}: {errors[0]}, see {folder / 'deck.sp'}")
    return output


def printed_values(text, names, what):
    values = {}
    for name, value in PRINTED.findall(text):
        if name in values:
            raise ModelError(f"{name} is printed twice for {what}")
        values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"ngspice printed no {missing[0]} for {what}")
    return values


def read_spectrum(path, what):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        data = np.array(rows, dtype=float)
    except (OSError, ValueError):
        raise ModelError(f"no noise spectrum for {what} in {path}") from None
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise ModelError(f"the noise spectrum for {what} in {path} has no frequency and density columns")
    return data[:, 0], data[:, 1] ** 2


# NOISE FIT

def fit_noise(frequency, density, what):
    """White density, flicker coefficient at 1 Hz and its exponent, fitted on the relative error
    over the band that the shaper weighs."""
    band = (frequency >= NOISE_FIT[0]) & (frequency <= NOISE_FIT[1])
    f, s = frequency[band], density[band]
    if len(f) < 10 or not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise ModelError(f"the noise of {what} is not a positive density over the band")
    best = None
    for exponent in EXPONENTS:
        basis = np.column_stack((np.ones_like(f), f ** -exponent)) / s[:, None]
        coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
        if np.any(coefficients < 0):
            single = [(np.array([c, 0.0]) if column == 0 else np.array([0.0, c]))
                      for column, c in ((0, np.mean(s)), (1, np.mean(s * f ** exponent)))]
            coefficients = min(single, key=lambda c: np.sum((basis @ c - 1) ** 2))
        error = np.max(np.abs(basis @ coefficients - 1))
        if best is None or error < best[0]:
            best = (error, coefficients, exponent)
    error, (white, flicker), exponent = best
    if error > NOISE_FIT_TOLERANCE:
        raise ModelError(f"white and flicker noise fit the noise of {what} only within {error * 100:.0f} %")
    return white, flicker, exponent, error


# CHARACTERISATION

def finger_sum(values, cell, name, quantity):
    return sum(abs(values[probe(finger.name, finger.model, quantity)]) for finger in cell.matches[name].fingers)


def characterise(cell, corner, netlist, bias, folder, root):
    """The model's parameters at one corner, and the fit error of each noise group."""
    what = f"{netlist} at {corner['name']}"
    text = run_ngspice(Path(folder) / "cell", cell_deck(cell, corner, netlist, bias, root), what)
    admittances = [f"g_{net}_{driven}" for driven in CORE for net in CORE]
    admittances += [f"g_{net}_{net}" for net in (COMMON, SLOW)]
    admittances += [f"c_{net}_{driven}" for driven in HOLDS for net in HOLDS]
    pins = [f"{kind}_{pin}" for pin in PINS for kind in "gc"]
    values = printed_values(text, ("supply", *admittances, *pins, *operating_probes(cell)), what)
    temps = re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M)
    if not temps or any(abs(float(temp) - corner["temp"]) > 1e-3 for temp in temps):
        raise ModelError(f"the cell at {corner['name']} did not run at {corner['temp']:g} °C")

    def gm(name):
        return finger_sum(values, cell, name, "gm")

    def current(name):
        return finger_sum(values, cell, name, "id")

    ut = thermal_voltage(corner["temp"])
    voltages = {net: values[cell.node(net)] for net in ("in", "out", "ibias", "ikrum", *cell.internal)}
    voltages["vdd"] = corner["vdd"]
    row = {"temperature": corner["temp"], "v_in": voltages["in"], "v_base": voltages["out"]}
    for name, (net, driven, sign) in CONDUCTANCES.items():
        row[name] = sign * values[f"g_{net}_{driven}"]
    for name, (net, other) in CAPACITANCES.items():
        if other:
            row[name] = -values[f"c_{net}_{other}"]
        else:
            row[name] = sum(values[f"c_{net}_{driven}"] for driven in HOLDS)
    drawn = sum(values[f"@c.xdut.{name.lower()}.c1[capacitance]"] for name in cell.feedback) + cell.coupling
    if abs(row["c_feedback"] / drawn - 1) > FEEDBACK_TOLERANCE:
        raise ModelError(f"the cell at {corner['name']} has {row['c_feedback'] * 1e15:.2f} fF from in to out, "
                         f"Cf and its wiring {drawn * 1e15:.2f} fF")
    row.update({
        "tail_ratio": current("M16") / bias["ikrum"],
        "slope_pair": current("M10") / (gm("M10") * ut),
        "slope_source": current("M16") / (values[f"g_{COMMON}_{COMMON}"] * ut),
        "slope_diode": current("M14") / (gm("M14") * ut),
        "slope_leak": current("M12") / (gm("M12") * ut),
        "gm_sink": gm("M4"),
        "i_ibias": bias["ibias"], "v_ibias": voltages["ibias"], "g_ibias": values["g_ibias"],
        "c_ibias": values["c_ibias"],
        "i_ikrum": bias["ikrum"], "v_ikrum": voltages["ikrum"], "g_ikrum": values["g_ikrum"],
        "c_ikrum": values["c_ikrum"],
        "supply_per_ibias": (values["supply"] - current("M16")) / bias["ibias"],
    })

    run_ngspice(Path(folder) / "noise", noise_deck(cell, corner, voltages, root), f"the noise {what}")
    errors = {}
    for group, name in NOISE_GROUPS.items():
        frequency, total = read_spectrum(Path(folder) / "noise" / f"{name.lower()}.noise", f"{name} {what}")
        if group == "input":
            total = total / gm("M1") ** 2
        white, flicker, exponent, errors[group] = fit_noise(frequency, total, f"{group} {what}")
        row.update({f"{group}_white": white, f"{group}_flicker": flicker, f"{group}_exponent": exponent})

    for name in PARAMETERS:
        if not math.isfinite(row[name]) or (name in POSITIVE and row[name] <= 0):
            raise ModelError(f"{name} of the cell at {corner['name']} came out as {row[name]:g}")
    return row, errors


# TABLE

def table_text(rows, corners, digest):
    width = max(len(name) for name in PARAMETERS)
    lines = [f"// generated by {GENERATOR} from the {CELL} netlist of sha256 {digest[:16]}",
             "case (corner)"]
    for index, (corner, row) in enumerate(zip(corners, rows)):
        lines.append(f"    {index}: begin // {corner['name']}, {corner['process']}, res {corner['res']}, "
                     f"cap {corner['cap']}, {corner['vdd']:.2f} V")
        lines += [f"        {name:<{width}} = {row[name]:.6e};" for name in PARAMETERS]
        lines.append("    end")
    lines.append(f'    default: $fatal(1, "{CELL}_model: corner %d is not one of the {len(rows)} in the table", '
                 f'corner);')
    lines.append("endcase")
    return "\n".join(lines) + "\n"


ROW = re.compile(r"^\s*(\d+): begin // ([^,\s]+),")
ASSIGNMENT = re.compile(r"^\s*(\w+)\s*= (\S+);")


def read_table(path):
    """Every corner of a generated table by name, as its index and parameters."""
    text = read_text(path, "model table")
    if not text.startswith(f"// generated by {GENERATOR} "):
        raise ModelError(f"{path} does not begin with the line of {GENERATOR}")
    table, current = {}, None
    for line in text.splitlines()[1:]:
        row = ROW.match(line)
        assignment = ASSIGNMENT.match(line)
        if row:
            current = {"index": int(row.group(1)), "parameters": {}}
            table[row.group(2)] = current
        elif assignment and current is not None:
            current["parameters"][assignment.group(1)] = float(assignment.group(2))
    for name, entry in table.items():
        missing = [parameter for parameter in PARAMETERS if parameter not in entry["parameters"]]
        if missing:
            raise ModelError(f"{path}: corner {name} gives no {missing[0]}")
    if not table:
        raise ModelError(f"{path} holds no corner")
    return table


def table_digest(path):
    first = read_text(path, "model table").partition("\n")[0]
    match = re.search(r"sha256 ([0-9a-f]{16})$", first)
    if not match:
        raise ModelError(f"{path} names no netlist digest on its first line")
    return match.group(1)


# RUN

def run(netlist, sizing, limits, out, work="build/model", jobs=4):
    """Lines to print; the table is written only when every corner is characterised."""
    text = read_text(netlist, "netlist")
    sized, bias = read_sizing(read_text(sizing, "sizing file"), str(sizing))
    corners = read_corners(limits)
    cell = Cell(text, sized, str(netlist))
    root = kit.kit_root()
    kit.ngspice()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(characterise, cell, corner, netlist, bias, Path(work) / corner["name"], root)
                   for corner in corners]
        results = [future.result() for future in futures]
    rows = [row for row, _ in results]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(table_text(rows, corners, netlist_digest(text)))

    lines = [f"model: {len(corners)} corners of {netlist} characterised into {out}",
             f"{'corner':<20} {'gm1 uS':>7} {'gout nS':>9} {'cin fF':>7} {'cout fF':>7} {'cf fF':>6} "
             f"{'n pair':>6} {'cks fF':>6} {'ckg pF':>6} {'en nV/rtHz':>10} {'fit %':>5}"]
    for corner, (row, errors) in zip(corners, results):
        lines.append(f"{corner['name']:<20} {row['gm_input'] * 1e6:7.1f} {row['g_out'] * 1e9:9.2f} "
                     f"{row['c_in'] * 1e15:7.2f} {row['c_out'] * 1e15:7.2f} {row['c_feedback'] * 1e15:6.2f} "
                     f"{row['slope_pair']:6.3f} {row['c_common'] * 1e15:6.2f} {row['c_slow'] * 1e12:6.3f} "
                     f"{math.sqrt(row['input_white']) * 1e9:10.2f} {max(errors.values()) * 100:5.1f}")
    return lines
