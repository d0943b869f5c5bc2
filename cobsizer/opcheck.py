import json
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .blocks import CSA
from .spice import KIT_PREFIX, kind_of, read_device, subckt_body

TOLERANCE = 0.10
SIZE_TOLERANCE = 0.01
TEMPERATURE_TOLERANCE = 1e-3
QUANTITIES = ("id", "gm")
UNITS = {"id": "A", "gm": "S"}
TOOL = "cobsizer"
CHECK = "opcheck"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class OpcheckError(Exception):
    pass


@dataclass
class Transistor:
    name: str
    model: str
    nets: tuple
    w: float
    l: float
    nf: int
    parameters: dict = field(default_factory=dict)


@dataclass
class Match:
    name: str
    fingers: list
    w: float = field(init=False)
    lengths: tuple = field(init=False)
    nf: int = field(init=False)

    def __post_init__(self):
        self.w = sum(finger.w for finger in self.fingers)
        self.lengths = tuple(sorted({finger.l for finger in self.fingers}))
        self.nf = sum(finger.nf for finger in self.fingers)


@dataclass
class Comparison:
    device: str
    quantity: str
    corner: str
    predicted: float
    simulated: float
    deviation: float = field(init=False)
    miss: bool = field(init=False)

    def __post_init__(self):
        self.deviation = (self.simulated - self.predicted) / self.predicted
        self.miss = abs(self.deviation) > TOLERANCE

    def item(self, cell=CSA.cell):
        return f"{cell}/{self.device}.{self.quantity}"


@dataclass
class PendingRow:
    key: str
    reason: str
    line: int


# INPUTS

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise OpcheckError(f"cannot read {what} {path}: {error.strerror}") from None


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def read_sizing(text, where="sizing.json", block=CSA):
    """The sized transistors by name, and the currents that the testbench feeds the block's current inputs."""
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise OpcheckError(f"{where} is not JSON ({error})") from None
    devices = record.get("devices") if isinstance(record, dict) else None
    bias = record.get("bias") if isinstance(record, dict) else None
    inputs = block.ports_of("current input")
    if not isinstance(devices, dict) or not devices:
        raise OpcheckError(f"{where} has no \"devices\" entry")
    if not isinstance(bias, dict) or not all(positive(bias.get(key)) for key in inputs):
        raise OpcheckError(f"{where} gives no positive {' and '.join(inputs)} under \"bias\"")
    sized = {}
    for name, device in devices.items():
        model = device.get("model") if isinstance(device, dict) else None
        kind = kind_of(model) if isinstance(model, str) else None
        if kind in ("mim", "res", "pnp"):
            continue
        if kind not in ("nfet", "pfet"):
            raise OpcheckError(f"{where}: {name} has model {model}, which is not a device of the kit")
        nets = device.get("nets")
        if not isinstance(nets, list) or len(nets) != 4 or not all(isinstance(net, str) for net in nets):
            raise OpcheckError(f"{where}: {name} does not give its four nets d g s b")
        if not all(positive(device.get(key)) for key in ("w", "l", "nf")):
            raise OpcheckError(f"{where}: {name} does not give a positive w, l and nf")
        corners = device.get("corners", {})
        if not isinstance(corners, dict):
            raise OpcheckError(f"{where}: the corners of {name} are not a table by corner name")
        points = {}
        for corner, point in corners.items():
            if not isinstance(point, dict):
                raise OpcheckError(f"{where}: the point of {name} at {corner} is not a table")
            given = [quantity for quantity in QUANTITIES if quantity in point]
            if not given:
                continue
            if len(given) != len(QUANTITIES) or not all(positive(point[quantity]) for quantity in QUANTITIES):
                raise OpcheckError(f"{where}: the point of {name} at {corner} needs a positive id and gm")
            points[corner] = {quantity: float(point[quantity]) for quantity in QUANTITIES}
        sized[name] = {"model": device["model"], "nets": tuple(nets), "w": float(device["w"]),
                       "l": float(device["l"]), "nf": int(device["nf"]), "points": points}
    if not sized:
        raise OpcheckError(f"{where} names no transistor of the kit")
    return sized, {key: float(bias[key]) for key in inputs}


def read_corners(text, names=None, where="limits"):
    """The [[corner]] tables of the limits, restricted to the names asked for, in the limits' order."""
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise OpcheckError(f"{where} is not TOML ({error})") from None
    corners = kit.corner_tables(limits, where, OpcheckError)
    if names:
        unknown = [name for name in names if name not in [corner["name"] for corner in corners]]
        if unknown:
            raise OpcheckError(f"{where} has no corner {', '.join(unknown)}")
        corners = [corner for corner in corners if corner["name"] in names]
    return corners


# NETLIST

def read_netlist(text, cell=CSA.cell):
    """Ports of the cell and its transistors; the kit's other devices and wiring parasitics are passed over."""
    ports, body = subckt_body(text, cell, OpcheckError)
    transistors = []
    for number, line in body:
        keyword = line.split()[0].lower()
        if keyword[0] in "cr":
            continue
        if keyword[0] != "x":
            raise OpcheckError(f"line {number}: {line.split()[0]} is neither a kit device nor a wiring parasitic")
        device = read_device(line, number, OpcheckError)
        if device.kind in ("nfet", "pfet"):
            transistors.append(Transistor(device.instance, device.model, tuple(device.nets), device.params["w"],
                                          device.params["l"], device.params["nf"], device.parameters))
    return tuple(ports), transistors


# MATCHING

def terminal_key(model, nets):
    drain, gate, source, body = nets
    return model, gate, body, frozenset((drain, source))


# Magic does not tell drain from source, so a gate on either counts as tied to its source only
# when that net is also the body. A diode-connected device is then never dropped as a dummy.
def is_dummy(nets):
    drain, gate, source, body = nets
    return drain == source == body or (gate == body and gate in (drain, source))


def match_by_name(sized, transistors):
    by_name = {}
    for transistor in transistors:
        name = transistor.name[1:]
        if name in by_name:
            raise OpcheckError(f"{transistor.name} is given twice in the netlist")
        by_name[name] = transistor
    missing = [name for name in sized if name not in by_name]
    if missing:
        raise OpcheckError(f"sizing.json gives {', '.join(missing)}, which the netlist does not hold")
    extra = [by_name[name].name for name in by_name if name not in sized]
    if extra:
        raise OpcheckError(f"the netlist holds {', '.join(extra)}, which sizing.json does not give")
    return {name: Match(name, [by_name[name]]) for name in sized}


def match_extracted(sized, transistors):
    """Fingers of every sized transistor, found by model and terminal nets, and the dummies dropped."""
    keys = {}
    for name, device in sized.items():
        key = terminal_key(device["model"], device["nets"])
        if key in keys:
            raise OpcheckError(f"{keys[key]} and {name} have the same model and nets, so their fingers "
                               f"cannot be told apart")
        keys[key] = name

    # A finger on the nets of a sized device counts towards it even when it looks like a dummy,
    # because M13 and M18 are capacitors with drain, source and body on one net.
    fingers = {name: [] for name in sized}
    dummies, extra = [], []
    for transistor in transistors:
        name = keys.get(terminal_key(transistor.model, transistor.nets))
        if name:
            fingers[name].append(transistor)
        elif is_dummy(transistor.nets):
            dummies.append(transistor)
        else:
            extra.append(transistor)

    missing = [name for name, found in fingers.items() if not found]
    if missing:
        raise OpcheckError(f"sizing.json gives {', '.join(missing)}, whose model and nets the netlist does not hold")
    if extra:
        described = ", ".join(f"{device.name} ({device.model} on {' '.join(device.nets)})" for device in extra)
        raise OpcheckError(f"the netlist holds {described}, whose model and nets sizing.json does not give")
    return {name: Match(name, found) for name, found in fingers.items()}, dummies


def halves(sized):
    """Names of the sized transistors grouped by model and nets, under the name each group shares,
    because the halves of a device drawn in parts cannot be told apart in an extracted netlist."""
    groups = {}
    for name, device in sized.items():
        groups.setdefault(terminal_key(device["model"], device["nets"]), []).append(name)
    named = {}
    for names in groups.values():
        shared = os.path.commonprefix(names) if len(names) > 1 else names[0]
        if not shared or shared in named or (len(names) > 1 and shared in sized):
            raise OpcheckError(f"{' and '.join(names)} share model and nets but no name")
        named[shared] = names
    return named


def joined(sized):
    """The sized transistors with the halves of each device joined: widths, fingers, currents and
    transconductances add, at the corners that every half predicts."""
    result = {}
    for shared, names in halves(sized).items():
        parts = [sized[name] for name in names]
        if len(parts) == 1:
            result[shared] = parts[0]
            continue
        if len({part["l"] for part in parts}) != 1:
            raise OpcheckError(f"{' and '.join(names)} share model and nets but not their length")
        common = set.intersection(*(set(part["points"]) for part in parts))
        points = {corner: {quantity: sum(part["points"][corner][quantity] for part in parts)
                           for quantity in QUANTITIES} for corner in common}
        result[shared] = dict(parts[0], w=sum(part["w"] for part in parts), nf=sum(part["nf"] for part in parts),
                              points=points)
    return result


def match_devices(sized, transistors):
    """Matches by instance name on a schematic netlist, and by model and nets on an extracted one."""
    if any(transistor.name[1:] in sized for transistor in transistors):
        return match_by_name(sized, transistors), [], "name"
    matches, dummies = match_extracted(sized, transistors)
    return matches, dummies, "model and nets"


def size_notes(sized, matches):
    """One line for every transistor whose netlist size or nets differ from sizing.json."""
    notes = []
    for name, device in sized.items():
        match = matches[name]
        differences = []
        if abs(match.w - device["w"]) > SIZE_TOLERANCE * device["w"]:
            differences.append(f"W {match.w:g} against {device['w']:g}")
        if any(abs(length - device["l"]) > SIZE_TOLERANCE * device["l"] for length in match.lengths):
            differences.append(f"L {' and '.join(f'{length:g}' for length in match.lengths)} against {device['l']:g}")
        if match.nf != device["nf"]:
            differences.append(f"nf {match.nf} against {device['nf']}")
        if len(match.fingers) == 1 and terminal_key(device["model"], device["nets"]) != \
                terminal_key(match.fingers[0].model, match.fingers[0].nets):
            differences.append(f"{match.fingers[0].model} on {' '.join(match.fingers[0].nets)} against "
                               f"{device['model']} on {' '.join(device['nets'])}")
        if differences:
            notes.append(f"{name} differs from sizing.json: {', '.join(differences)}")
    return notes


# DECK

def probe(instance_name, model, quantity):
    return f"@m.xdut.{instance_name.lower()}.m{model}[{quantity}]"


def probes(matches, held):
    return [probe(finger.name, finger.model, quantity)
            for name in held for finger in matches[name].fingers for quantity in QUANTITIES]


def testbench(block, bias):
    """The block with a source on each supply and a current from the sizing into each current input."""
    lines = []
    for port in block.ports:
        if port.kind == "supply":
            lines.append(f"V{port.name} {port.name} 0 1.8")
        elif port.kind == "current input":
            lines.append(f"I{port.name} 0 {port.name} dc {bias[port.name]:g}")
        elif port.kind == "current output":
            raise OpcheckError(f"the check does not hold the current output {port.name} of {block.cell} yet")
    return lines + [f"Xdut {' '.join(block.bench_nets)} {block.cell}"]


# reset brings back 27 °C and the netlist's sources, so the temperature and the supply are set
# after it. Plots are destroyed after each corner, so that a failed op prints nothing rather than
# the previous corner's values.
def deck(process, corners, netlist, bias, printed, root, block=CSA):
    prints = [f"print {' '.join(printed[index:index + 2])}" for index in range(0, len(printed), 2)]
    steps = []
    for corner in corners:
        steps += [f'echo "CORNER {corner["name"]}"', "reset", f"option temp={corner['temp']:g}"]
        steps += [f"alter v{supply} dc={corner['vdd']:g}" for supply in block.ports_of("supply")]
        steps += ["op", *prints, "destroy all", f'echo "END {corner["name"]}"']
    return "\n".join([f"cobsizer operating points at {process}", f".lib {root / kit.LIBRARY} {process}",
                      f".include {Path(netlist).resolve()}", *testbench(block, bias), ".control", *steps, ".endc",
                      ".end"]) + "\n"


# OUTPUT

def parse_output(text, corners, expected):
    """The printed values of every corner, each corner checked for its temperature and every probe."""
    values = {}
    for corner in corners:
        name = corner["name"]
        blocks = re.findall(rf"^CORNER {re.escape(name)}\n(.*?)^END {re.escape(name)}$", text, re.M | re.S)
        if len(blocks) != 1:
            raise OpcheckError(f"the ngspice output holds {len(blocks)} complete blocks for {name}, not 1")
        block = blocks[0]

        temps = re.findall(r"^Doing analysis at TEMP = (\S+)", block, re.M)
        if len(temps) != 1 or not NUMBER.fullmatch(temps[0]):
            raise OpcheckError(f"the ngspice output of {name} reports no single analysis temperature")
        if abs(float(temps[0]) - corner["temp"]) > TEMPERATURE_TOLERANCE:
            raise OpcheckError(f"{name} ran at {float(temps[0]):g} °C, not {corner['temp']:g} °C")

        printed = {}
        for line in block.splitlines():
            if not line.startswith("@m."):
                continue
            match = re.fullmatch(r"(@m\.\S+) = (\S+)", line.strip())
            if not match or not NUMBER.fullmatch(match.group(2)):
                raise OpcheckError(f"unparsed ngspice line at {name}: '{line.strip()}'")
            if match.group(1) in printed:
                raise OpcheckError(f"{match.group(1)} is printed twice at {name}")
            printed[match.group(1)] = float(match.group(2))
        missing = [vector for vector in expected if vector not in printed]
        if missing:
            raise OpcheckError(f"no {missing[0]} in the ngspice output at {name}"
                               + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
        values[name] = printed
    return values


def simulated_points(values, matches, held, corners):
    """id and gm of every held device at every corner, summed over its fingers."""
    points = {}
    for name in held:
        points[name] = {}
        for corner in corners:
            printed = values[corner["name"]]
            points[name][corner["name"]] = {
                quantity: sum(printed[probe(finger.name, finger.model, quantity)] for finger in matches[name].fingers)
                for quantity in QUANTITIES}
    return points


# SIMULATION

def run_process(process, corners, netlist, bias, printed, folder, block=CSA):
    folder = Path(folder)
    text = kit.run_ngspice(folder, deck(process, corners, netlist, bias, printed, kit.kit_root(), block),
                           f"at {process}", OpcheckError)
    try:
        return parse_output(text, corners, printed)
    except OpcheckError as error:
        errors = [line for line in (folder / "ngspice.err").read_text(errors="replace").splitlines()
                  if line.startswith("Error")]
        cause = f" after '{errors[0].strip()}'" if errors else ""
        raise OpcheckError(f"{error}{cause}, see {folder / 'ngspice.out'}") from None


def simulate(corners, netlist, bias, printed, out, jobs=0, block=CSA):
    """Values of every probe at every corner, from one ngspice run per process corner."""
    groups = {}
    for corner in corners:
        groups.setdefault(corner["process"], []).append(corner)
    kit.kit_root()
    kit.ngspice()
    with ThreadPoolExecutor(max_workers=max(1, jobs or len(groups))) as pool:
        futures = [pool.submit(run_process, process, group, netlist, bias, printed, Path(out) / process, block)
                   for process, group in groups.items()]
        values = {}
        for future in futures:
            values.update(future.result())
    return values


# COMPARISON

def compare(predicted, simulated, corners):
    return [Comparison(name, quantity, corner["name"], predicted[name][corner["name"]][quantity],
                       simulated[name][corner["name"]][quantity])
            for name in predicted for corner in corners for quantity in QUANTITIES]


def worst(comparisons):
    """The comparison of the largest deviation for each device and quantity, the first one on a tie."""
    found = {}
    for comparison in comparisons:
        key = (comparison.device, comparison.quantity)
        if key not in found or abs(comparison.deviation) > abs(found[key].deviation):
            found[key] = comparison
    return found


# PENDING ROWS

def read_pending(text):
    rows = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        rows.append(PendingRow(key, reason[0].strip() if reason else "", number))
    return rows


def wildcard(pattern):
    return re.compile(".*".join(re.escape(part) for part in pattern.split("*")))


def check_rows(rows, tool=TOOL, check=CHECK):
    """The rows NAME:CHECK:ITEM that can list a miss of this check."""
    found = []
    for row in rows:
        parts = row.key.split(":", 2)
        if len(parts) != 3 or parts[1] != check or not wildcard(parts[0]).fullmatch(tool):
            continue
        if not row.reason:
            raise OpcheckError(f"pending line {row.line}: {row.key} gives no reason")
        found.append(row)
    return found


def listing_row(item, rows):
    for row in rows:
        if wildcard(row.key.split(":", 2)[2]).fullmatch(item):
            return row
    return None


def unused_rows(rows, items):
    return [row for row in rows if not any(wildcard(row.key.split(":", 2)[2]).fullmatch(item) for item in items)]


# TABLE

PREFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: ""}


def engineering(value, unit):
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    exponent = min(0, max(-15, 3 * math.floor(math.log10(abs(value)) / 3)))
    mantissa = value / 10.0 ** exponent
    if abs(float(f"{mantissa:.3g}")) >= 1000 and exponent < 0:
        exponent += 3
        mantissa = value / 10.0 ** exponent
    return f"{mantissa:.3g} {PREFIXES[exponent]}{unit}"


def percent(deviation):
    text = f"{deviation * 100:+.1f} %"
    return "+0.0 %" if text == "-0.0 %" else text


def table(comparisons, corners, matches):
    """Predicted, simulated and deviation of id and gm, device by device and corner by corner."""
    by_key = {(comparison.device, comparison.quantity, comparison.corner): comparison for comparison in comparisons}
    devices = list(dict.fromkeys(comparison.device for comparison in comparisons))
    worsts = worst(comparisons)
    width = max(len("corner"), *(len(corner["name"]) for corner in corners))
    head = (f"{'device':<7}{'corner':<{width}}  {'id pred':>10} {'id sim':>10} {'dev':>8}  "
            f"{'gm pred':>10} {'gm sim':>10} {'dev':>8}  miss")
    lines = [head]
    for device in devices:
        match = matches[device]
        model = match.fingers[0].model.removeprefix(KIT_PREFIX)
        lengths = " and ".join(f"{length:g}" for length in match.lengths)
        instances = f" in {len(match.fingers)} instances" if len(match.fingers) > 1 else ""
        lines.append(f"{device} {model} W {match.w:g} L {lengths} nf {match.nf}{instances}")
        for corner in corners:
            cells, missed = [], []
            for quantity in QUANTITIES:
                comparison = by_key[(device, quantity, corner["name"])]
                cells.append(f"{engineering(comparison.predicted, UNITS[quantity]):>10} "
                             f"{engineering(comparison.simulated, UNITS[quantity]):>10} "
                             f"{percent(comparison.deviation):>8}")
                if comparison.miss:
                    missed.append(quantity)
            lines.append(f"{'':<7}{corner['name']:<{width}}  {'  '.join(cells)}  {' '.join(missed)}".rstrip())
        if len(corners) > 1:
            found = [worsts[(device, quantity)] for quantity in QUANTITIES]
            parts = [f"{largest.quantity} {percent(largest.deviation)} at {largest.corner}" for largest in found]
            lines.append(f"{'':<7}worst {', '.join(parts)}")
    return lines


def miss_line(comparison, row, pending_name, cell=CSA.cell):
    unit = UNITS[comparison.quantity]
    line = (f"miss {comparison.item(cell)} at {comparison.corner}: "
            f"predicted {engineering(comparison.predicted, unit)}, simulated {engineering(comparison.simulated, unit)} "
            f"({percent(comparison.deviation)})")
    if row:
        line += f", listed in {pending_name} as {row.key}"
    return line


def verdict(comparisons, rows, pending_name, cell=CSA.cell):
    """One line for each miss and each pending row with nothing under it, then the verdict."""
    lines, unlisted = [], 0
    misses = [comparison for comparison in comparisons if comparison.miss]
    for comparison in misses:
        row = listing_row(comparison.item(cell), rows)
        unlisted += row is None
        lines.append(miss_line(comparison, row, pending_name, cell))
    for row in unused_rows(rows, [miss.item(cell) for miss in misses]):
        lines.append(f"opcheck: {pending_name} line {row.line}, {row.key}, lists no miss at the corners run; "
                     f"drop it")
    devices = len({comparison.device for comparison in comparisons})
    corners = len({comparison.corner for comparison in comparisons})
    figures = f"{len(comparisons)} figures of {devices} transistors at {corners} corner{'s' if corners > 1 else ''}"
    if unlisted:
        lines.append(f"opcheck: FAIL, {len(misses)} of {figures} miss, {unlisted} not listed in {pending_name}")
    elif misses:
        lines.append(f"opcheck: OPEN, {len(misses)} of {figures} miss, all listed in {pending_name}")
    else:
        lines.append(f"opcheck: PASS, {figures} within {TOLERANCE * 100:g} %")
    return lines, unlisted


# RUN

def run(sizing_path, netlist_path, limits_path, pending_path, corner_names=None, out="build/opcheck", jobs=0,
        block=CSA):
    """Lines to print and the number of misses that the pending file does not list."""
    sized, bias = read_sizing(read_text(sizing_path, "sizing file"), str(sizing_path), block)
    corners = read_corners(read_text(limits_path, "limits"), corner_names, str(limits_path))
    ports, transistors = read_netlist(read_text(netlist_path, "netlist"), block.cell)
    if ports != block.port_names:
        raise OpcheckError(f"{netlist_path}: {block.cell} has ports {' '.join(ports)}, the testbench drives "
                           f"{' '.join(block.port_names)}")
    rows = check_rows(read_pending(read_text(pending_path, "pending file")))
    if not any(transistor.name[1:] in sized for transistor in transistors):
        sized = joined(sized)
    matches, dummies, mode = match_devices(sized, transistors)

    held = [name for name, device in sized.items() if device["points"]]
    for name in held:
        absent = [corner["name"] for corner in corners if corner["name"] not in sized[name]["points"]]
        if absent:
            raise OpcheckError(f"{sizing_path}: {name} has no predicted id and gm at {', '.join(absent)}")
    if not held:
        raise OpcheckError(f"{sizing_path} predicts no id and gm of any transistor")

    lines = [f"opcheck: {len(matches)} transistors of {netlist_path} matched by {mode}, "
             f"{sum(len(match.fingers) for match in matches.values())} instances"
             + (f", {len(dummies)} dummies dropped ({' '.join(dummy.name for dummy in dummies)})" if dummies else "")]
    lines += [f"opcheck: {note}" for note in size_notes(sized, matches)]
    unheld = [name for name in sized if name not in held]
    if unheld:
        lines.append(f"opcheck: {' '.join(unheld)} not held, {Path(sizing_path).name} predicts no id and gm for them")

    values = simulate(corners, netlist_path, bias, probes(matches, held), out, jobs, block)
    simulated = simulated_points(values, matches, held, corners)
    predicted = {name: sized[name]["points"] for name in held}
    comparisons = compare(predicted, simulated, corners)

    lines.append("")
    lines.append(f"OPERATING POINTS, simulated against {sizing_path} (limit {TOLERANCE * 100:g} %)")
    lines += table(comparisons, corners, matches)
    lines.append("")

    report, unlisted = verdict(comparisons, rows, pending_path, block.cell)
    return lines + report, unlisted

