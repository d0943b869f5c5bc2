import hashlib
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit
from .model import kit_lines

GENERATOR = "cobsizer characterise bandgap"
TRANSISTORS = ("sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__pnp_05v5_W3p40L3p40")
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_WIDTH = 0.35
CURRENTS = (0.1e-6, 0.3e-6, 1e-6, 3e-6)
TEMPERATURES = tuple(sorted({*range(-40, 126, 5), 27}))
LENGTHS = (10, 100)
OUTPUT = "bandgap.json"

# The resistor is read at 10 mV, where its voltage coefficient moves it by under 0.01 %.
PROBE_VOLTAGE = 0.01
TEMPERATURE_TOLERANCE = 1e-3
FLAT_TOLERANCE = 0.01

COMBINED_RESISTORS = Path(kit.LIBRARY).parent / "continuous" / "models_resistors.spice"
COMBINED_BODY = "sky130_fd_pr__res_xhigh_po"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
OLDER_LIBRARY = Path("libs.tech/ngspice/sky130_fd_pr__model__linear.model.spice")
OLDER_BODY = "sky130_fd_pr__res_xhigh_po__base"
# ngspice takes its nominal temperature of 27 °C for an instance that states no tnom.
DEFAULT_TNOM = 27.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COMBINED_LAW = re.compile(rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*{SHEET}"
                          rf"\s*\}}\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})\s*$", re.I)
SHEET_PARAMETER = re.compile(rf"^\.param\s+{SHEET}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                             re.I)
OLDER_INCLUDE = re.compile(rf'^\.include\s+"?([^"\s]*/{OLDER_BODY}\.model\.spice)"?\s*$', re.I)
COEFFICIENT = {name: re.compile(rf"\b{name}\s*=\s*({NUMBER})(?![\w.])", re.I) for name in ("tc1", "tc2", "tnom")}

MARKER = re.compile(rf"^devices at ({NUMBER})$")
PRINTED = re.compile(r"^(\S+) = (.*)$")


class DeviceError(Exception):
    pass


# INPUTS

def read_corners(path):
    """The [[corner]] tables of the limits with their resistor and capacitor corners."""
    return kit.corner_tables(kit.read_toml(path, "limits", DeviceError), str(path), DeviceError)


# KIT FILES

def read_kit_file(root, name):
    try:
        return (root / name).read_text(errors="replace")
    except OSError as error:
        raise DeviceError(f"cannot read $PDK_ROOT/{root.name}/{name}: {error.strerror}") from None


def logical_lines(text):
    """SPICE lines with their continuations joined and their comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name, where):
    lines, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise DeviceError(f"{where} defines no subcircuit {name}")


def file_hashes(root, names):
    hashes = {}
    for name in sorted(set(names)):
        try:
            hashes[name] = hashlib.sha256((root / name).read_bytes()).hexdigest()
        except OSError as error:
            raise DeviceError(f"cannot read $PDK_ROOT/{root.name}/{name}: {error.strerror}") from None
    return hashes


def loaded_files(root, corner):
    """The kit's files that a corner's deck includes, relative to the kit."""
    names = []
    for line in kit_lines(root, corner):
        words = line.split()
        if words[0] == ".include":
            names.append(Path(words[1]).relative_to(root).as_posix())
    return names


# TEMPERATURE LAWS
# The combined library states the body's law on a .model line that ngspice ignores for a resistor
# whose value is an expression of its own voltage. The older library states it on the instance.

def combined_law(text, where):
    """tc1 as a constant and a slope per ohm of sheet resistance, tc2 and tnom of the combined library."""
    for line in subcircuit(text, COMBINED_BODY, where):
        match = COMBINED_LAW.match(line)
        if match:
            slope = float(match[3]) * (-1 if match[2] == "-" else 1)
            return {"tc1_constant": float(match[1]), "tc1_per_sheet_ohm": slope, "tc2": float(match[4]),
                    "tnom": float(match[5])}
    raise DeviceError(f"{where} states no law of the form .model resbody r tc1 = {{a + b*{SHEET}}} tc2 = c tnom = d "
                      f"in {COMBINED_BODY}")


def sheet_resistance(text, where):
    """The body's sheet resistance of a resistor corner, at the corner factor of 1 that the decks set."""
    for line in logical_lines(text):
        match = SHEET_PARAMETER.match(line)
        if match:
            return float(match[1]) + float(match[2])
    raise DeviceError(f"{where} gives no {SHEET} of the form {{nominal+corner_factor*step}}")


def older_body_file(text, where):
    for line in logical_lines(text):
        match = OLDER_INCLUDE.match(line)
        if match:
            return match[1]
    raise DeviceError(f"{where} includes no {OLDER_BODY}.model.spice")


def older_law(text, where):
    """tc1, tc2 and tnom stated on the body instance of the older library."""
    for line in subcircuit(text, OLDER_BODY, where):
        if line.split()[0].lower() != "rbody":
            continue
        found = {name: pattern.search(line) for name, pattern in COEFFICIENT.items()}
        if not found["tc1"] or not found["tc2"]:
            break
        return {"tc1": float(found["tc1"][1]), "tc2": float(found["tc2"][1]),
                "tnom": float(found["tnom"][1]) if found["tnom"] else DEFAULT_TNOM}
    raise DeviceError(f"{where} states no tc1 and tc2 on the rbody instance of {OLDER_BODY}")


def read_laws(root):
    """Both libraries' laws and the files they come from, relative to the kit."""
    combined = combined_law(read_kit_file(root, COMBINED_RESISTORS), f"$PDK_ROOT/{root.name}/{COMBINED_RESISTORS}")
    combined["file"] = COMBINED_RESISTORS.as_posix()
    library = read_kit_file(root, OLDER_LIBRARY)
    body = older_body_file(library, f"$PDK_ROOT/{root.name}/{OLDER_LIBRARY}")
    try:
        body = (root / OLDER_LIBRARY.parent / body).resolve().relative_to(root.resolve())
    except ValueError:
        raise DeviceError(f"$PDK_ROOT/{root.name}/{OLDER_LIBRARY} takes {OLDER_BODY} from outside the kit") from None
    older = older_law(read_kit_file(root, body), f"$PDK_ROOT/{root.name}/{body}")
    older["file"] = body.as_posix()
    return {"combined": combined, "older": older}


def sheet_file(corner):
    return Path(kit.LIBRARY).parent / "continuous" / f"parameters_res_{corner['res']}.spice"


def corner_laws(root, corner, laws):
    """The coefficients at a corner, the combined library's tc1 at the corner's sheet resistance."""
    name = sheet_file(corner)
    sheet = sheet_resistance(read_kit_file(root, name), f"$PDK_ROOT/{root.name}/{name}")
    combined = laws["combined"]
    return {"combined": {"sheet_ohm": sheet, "tc1": combined["tc1_constant"] + combined["tc1_per_sheet_ohm"] * sheet,
                         "tc2": combined["tc2"], "tnom": combined["tnom"]},
            "older": {key: laws["older"][key] for key in ("tc1", "tc2", "tnom")}}


def law_factor(law, temperature):
    step = temperature - law["tnom"]
    return 1 + law["tc1"] * step + law["tc2"] * step ** 2


# DECK

def emitter(device, current):
    return f"emitter_{device}_{current}"


def printed_names(currents, lengths):
    names = ["v(t)"]
    names += [f"v({emitter(device, current)})" for device in range(len(TRANSISTORS))
              for current in range(len(currents))]
    names += [f"resistance_{length}" for length in range(len(lengths))]
    return names


# A foreach variable is a string, and option temp takes no string, so the temperatures are unrolled.
# Each point's plot is destroyed after its print, so that an op that fails leaves nothing of the
# point before to be printed under its temperature.
def deck(corner, root, temperatures, currents, lengths):
    lines = [f"cobsizer bandgap devices {corner['name']}", *kit_lines(root, corner), "Bt t 0 V=temper"]

    # diodes and resistors
    for device, model in enumerate(TRANSISTORS):
        for index, current in enumerate(currents):
            node = emitter(device, index)
            lines += [f"I{node} 0 {node} {current:.6g}", f"X{node} 0 0 {node} {model}"]
    for index, length in enumerate(lengths):
        lines += [f"Vresistor_{index} resistor_{index} 0 {PROBE_VOLTAGE:g}",
                  f"Xresistor_{index} resistor_{index} 0 0 {RESISTOR} l={length:g}"]

    # one operating point per temperature
    resistances = [f"let resistance_{index} = {PROBE_VOLTAGE:g} / -i(vresistor_{index})"
                   for index in range(len(lengths))]
    blocks = []
    for temperature in temperatures:
        blocks += ["reset", f"option temp={temperature:g}", "op", f"echo devices at {temperature:g}", *resistances,
                   f"print {' '.join(printed_names(currents, lengths))}", "destroy all"]
    return "\n".join(lines + [".control", "set numdgt=10", *blocks, "quit", ".endc", ".end"]) + "\n"


# NGSPICE

def run_ngspice(folder, text):
    """ngspice in batch on one deck in its own folder with the kit's initialisation; what it printed."""
    return kit.run_ngspice(folder, text, f"in {Path(folder).name}", DeviceError)


# OUTPUT

def parse_output(text, temperatures, currents, lengths):
    """VBE by device, temperature and current, the resistor by temperature and length, and the
    temperature ngspice reported at each point, from what one run printed."""
    names = printed_names(currents, lengths)
    points = []
    for line in text.splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            points.append((float(marker[1]), {}))
            continue
        printed = PRINTED.match(line)
        if not printed or printed[1] not in names or not points:
            continue
        values = points[-1][1]
        try:
            value = float(printed[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DeviceError(f"garbled ngspice line at {points[-1][0]:g} °C: {line}")
        if printed[1] in values:
            raise DeviceError(f"ngspice printed {printed[1]} twice at {points[-1][0]:g} °C")
        values[printed[1]] = value

    if len(points) != len(temperatures):
        raise DeviceError(f"ngspice printed {len(points)} of {len(temperatures)} temperatures")
    for (asked, values), temperature in zip(points, temperatures):
        if abs(asked - temperature) > TEMPERATURE_TOLERANCE:
            raise DeviceError(f"ngspice printed {asked:g} °C where the deck holds {temperature:g} °C")
        missing = [name for name in names if name not in values]
        if missing:
            raise DeviceError(f"ngspice printed no {missing[0]} at {temperature:g} °C")
        if abs(values["v(t)"] - temperature) > TEMPERATURE_TOLERANCE:
            raise DeviceError(f"ngspice ran at {values['v(t)']:g} °C where {temperature:g} °C was asked")

    rows = [values for _, values in points]
    vbe = {model: [[row[f"v({emitter(device, index)})"] for index in range(len(currents))] for row in rows]
           for device, model in enumerate(TRANSISTORS)}
    resistance = [[row[f"resistance_{index}"] for index in range(len(lengths))] for row in rows]
    for model, table in vbe.items():
        if any(not 0 < value < 1.5 for values in table for value in values):
            raise DeviceError(f"{model} has a VBE outside 0 to 1.5 V, so it is not a forward-biased diode")
    if any(value <= 0 for values in resistance for value in values):
        raise DeviceError(f"{RESISTOR} reads no positive resistance")
    return {"temperature_c": [row["v(t)"] for row in rows], "vbe_v": vbe, "resistance_ohm": resistance}


def check_flat(resistance, lengths):
    """The combined library's resistor must be flat in ngspice, or the stated law would count twice."""
    for index, length in enumerate(lengths):
        values = [row[index] for row in resistance]
        spread = max(values) / min(values) - 1
        if spread > FLAT_TOLERANCE:
            raise DeviceError(f"ngspice moves {RESISTOR} of l {length:g} um by {spread:.1%} over temperature, "
                              f"so it runs a law of its own and the stated law would count twice")


def corner_record(corner, parsed, temperatures, lengths, laws):
    resistance = parsed["resistance_ohm"]
    check_flat(resistance, lengths)
    record = {"process": corner["process"], "res": corner["res"], "cap": corner["cap"],
              "temperature_c": parsed["temperature_c"], "vbe_v": parsed["vbe_v"],
              "resistor_ohm": {"ngspice": resistance}, "laws": laws}
    for name, law in laws.items():
        record["resistor_ohm"][f"{name}_law"] = [[value * law_factor(law, temperature) for value in row]
                                                 for row, temperature in zip(resistance, temperatures)]
    return record


def header(root, limits, corners, temperatures, currents, lengths, laws, version):
    names = [name for corner in corners for name in loaded_files(root, corner)]
    names += [laws["combined"]["file"], laws["older"]["file"], OLDER_LIBRARY.as_posix()]
    names += [sheet_file(corner).as_posix() for corner in corners]
    return {
        "generator": GENERATOR,
        "source": hashlib.sha256(Path(__file__).read_bytes()).hexdigest(),
        "kit": root.name,
        "ngspice": version,
        "limits": Path(limits).as_posix(),
        "models": file_hashes(root, names),
        "transistors": list(TRANSISTORS),
        "connection": "each transistor diode-connected, base and collector on vss, the current forced into the emitter",
        "currents_a": list(currents),
        "temperatures_c": list(temperatures),
        "resistor": {"device": RESISTOR, "width_um": RESISTOR_WIDTH, "lengths_um": list(lengths),
                     "voltage_v": PROBE_VOLTAGE, "connection": "r1 and the substrate on vss"},
        "law": "R(T) = R_ngspice(T) * (1 + tc1 (T - tnom) + tc2 (T - tnom)^2)",
        "laws": {"combined": {key: laws["combined"][key] for key in
                              ("file", "tc1_constant", "tc1_per_sheet_ohm", "tc2", "tnom")},
                 "older": {key: laws["older"][key] for key in ("file", "tc1", "tc2", "tnom")}},
        "axes": "vbe_v[transistor][temperature][current] in V; resistor_ohm[source][temperature][length] in ohm",
    }


# RUN

def positive_list(values, name):
    values = sorted({float(value) for value in values})
    if not values or any(not math.isfinite(value) or value <= 0 for value in values):
        raise DeviceError(f"the {name} must be positive numbers")
    return values


def temperature_list(values):
    values = sorted({float(value) for value in values})
    if not values or any(not -60 <= value <= 175 for value in values):
        raise DeviceError("the temperatures must lie from -60 to 175 °C")
    return values


def summary(name, record, temperatures, currents, lengths):
    """One line of a corner at the ends of the temperatures, the least current and the shortest resistor."""
    ends = (0, len(temperatures) - 1)
    span = f"{temperatures[0]:g}/{temperatures[-1]:g} °C"
    vbe = ", ".join(f"{record['vbe_v'][model][ends[0]][0] * 1e3:.1f}/{record['vbe_v'][model][ends[1]][0] * 1e3:.1f} mV "
                    f"({model.rsplit('_', 1)[-1]})" for model in TRANSISTORS)
    resistor = record["resistor_ohm"]
    ngspice = [row[0] for row in resistor["ngspice"]]
    laws = ", ".join(f"{(resistor[f'{law}_law'][ends[0]][0] / ngspice[0] - 1) * 100:+.1f}/"
                     f"{(resistor[f'{law}_law'][ends[1]][0] / ngspice[-1] - 1) * 100:+.1f} % at the {law} law"
                     for law in ("combined", "older"))
    return (f"{name}: VBE at {currents[0] * 1e6:g} uA {vbe} at {span}; {RESISTOR} l {lengths[0]:g} um "
            f"{min(ngspice) / 1e3:.2f} to {max(ngspice) / 1e3:.2f} kOhm in ngspice, {laws}")


def run(limits, out, temperatures=None, currents=None, lengths=None, jobs=4, kit_name=kit.KIT):
    """Characterise the bandgap's devices at every corner of the limits; write the record and return the lines
    to print. A grid left at None takes its default."""
    start = time.monotonic()

    # inputs
    root = kit.kit_root(kit_name)
    temperatures = temperature_list(temperatures or TEMPERATURES)
    currents = positive_list(currents or CURRENTS, "currents")
    lengths = positive_list(lengths or LENGTHS, "lengths")
    corners = read_corners(limits)
    laws = read_laws(root)
    at_corners = [corner_laws(root, corner, laws) for corner in corners]
    head = header(root, limits, corners, temperatures, currents, lengths, laws, kit.ngspice_version())

    # one ngspice run per corner
    def one(corner, coefficients):
        folder = Path(out) / f"run_{corner['name']}"
        try:
            printed = run_ngspice(folder, deck(corner, root, temperatures, currents, lengths))
        except (DeviceError, kit.KitError, OSError) as error:
            return f"{corner['name']}: {error}"
        try:
            parsed = parse_output(printed, temperatures, currents, lengths)
            return corner_record(corner, parsed, temperatures, lengths, coefficients)
        except DeviceError as error:
            return f"{corner['name']}: {error}, see {folder / 'ngspice.out'}"

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(one, corners, at_corners))
    failures = [result for result in results if isinstance(result, str)]
    if failures:
        others = len(failures) - 1
        more = f" (and {others} more corner{'s' if others > 1 else ''})" if others else ""
        raise DeviceError(failures[0] + more)

    # record
    path = Path(out) / OUTPUT
    record = {"header": head, "corners": {corner["name"]: result for corner, result in zip(corners, results)}}
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    partial.replace(path)
    lines = [summary(name, result, temperatures, currents, lengths) for name, result in record["corners"].items()]
    count = f"{len(corners)} corner" + ("s" if len(corners) > 1 else "")
    return lines + [f"characterise bandgap: {count} in {time.monotonic() - start:.1f} s, wrote {path}"]
