import re
import shlex
from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(Exception):
    pass


MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__pfet_01v8_hvt": "pfet",
}
CAP_MODELS = {
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}
# Poly resistors of one fixed width, named by it, and the width in um
RES_FAMILY = "sky130_fd_pr__res_xhigh_po"
RES_MODELS = {
    "sky130_fd_pr__res_xhigh_po_0p35": 0.35,
    "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
    "sky130_fd_pr__res_xhigh_po_1p41": 1.41,
    "sky130_fd_pr__res_xhigh_po_2p85": 2.85,
    "sky130_fd_pr__res_xhigh_po_5p73": 5.73,
}
# Vertical pnp of one square emitter, named by it, and the emitter's side in um
PNP_FAMILY = "sky130_fd_pr__pnp_05v5"
PNP_MODELS = {
    "sky130_fd_pr__pnp_05v5_W0p68L0p68": 0.68,
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": 3.4,
}

# Terminals of each kind in the order of the kit's subcircuit pins
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "mim": ("top", "bottom"),
             "res": ("r0", "r1", "sub"), "pnp": ("c", "b", "e")}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SCALED = re.compile(rf"({NUMBER.pattern})(meg|[fpnumkgt])?", re.I)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


@dataclass
class Device:
    name: str
    kind: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)
    instance: str = ""
    parameters: dict = field(default_factory=dict)


def kind_of(model):
    """The kind of a kit model the tool reads, or None."""
    if model in MOS_MODELS:
        return MOS_MODELS[model]
    if model in CAP_MODELS:
        return CAP_MODELS[model]
    if model in RES_MODELS:
        return "res"
    if model in PNP_MODELS:
        return "pnp"
    return None


def value(text):
    """A SPICE value such as 7n, 14n or 1.5meg; ValueError for anything else."""
    match = SCALED.fullmatch(str(text).strip())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


# STATEMENTS

def logical_lines(text, error=NetlistError):
    """(line number, statement) with continuation lines joined; the number is the statement's first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise error(f"line {number}: continuation before any statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subckt_body(text, name, error=NetlistError):
    """Ports of one subcircuit and its element statements as (line number, statement)."""
    ports = None
    body = []
    inside = False
    for number, line in logical_lines(text, error):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise error(f"subcircuit {name} is defined twice")
            ports = words[2:]
            inside = True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword.startswith("."):
            raise error(f"line {number}: '{words[0]}' inside {name} is not handled")
        body.append((number, line))
    if ports is None:
        raise error(f"no .subckt {name} in the netlist")
    if inside:
        raise error(f"subcircuit {name} has no .ends")
    return ports, body


def parse_subckt(text, name):
    """Devices of one subcircuit, in netlist order."""
    ports, body = subckt_body(text, name)
    return ports, [read_device(line, number) for number, line in body]


# INSTANCES

def _number(text, where, error):
    # Sizes are bare numbers in um, as the kit's models take them and as xschem and Magic write
    # them. A suffix would mean metres.
    value = text.strip().strip("'\"")
    if not NUMBER.fullmatch(value):
        raise error(f"{where}: '{text}' is not a number in um")
    return float(value)


def _nets(kind, nets, where, error):
    needed = len(TERMINALS[kind])
    what = {"nfet": "a transistor", "pfet": "a transistor", "mim": "a MIM capacitor", "res": "a poly resistor",
            "pnp": "a pnp"}[kind]
    if len(nets) != needed:
        raise error(f"{where}: {what} needs {needed} nets ({' '.join(TERMINALS[kind])}), found {len(nets)}")


def _listed(values):
    words = [f"{value:g}" for value in values]
    return ", ".join(words[:-1]) + " and " + words[-1]


def _unknown(model, where, error):
    if model.startswith(PNP_FAMILY):
        return error(f"{where}: {model} is no emitter size of the kit's pnp, which comes in "
                     f"{_listed(PNP_MODELS.values())} um")
    if model.startswith(RES_FAMILY):
        return error(f"{where}: {model} is no width of the kit's res_xhigh_po, which comes in "
                     f"{_listed(RES_MODELS.values())} um")
    return error(f"{where}: model {model} is not a device that cobsizer reads; flatten the netlist")


def read_device(line, number, error=NetlistError):
    """One instance of a kit device, with its kind, nets and sizes in um. Any other statement, and
    any size or count that the tool cannot take, raises ERROR with one line."""
    try:
        words = shlex.split(line, posix=True)
    except ValueError as reason:
        raise error(f"line {number}: {reason}") from None
    positional = [word for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    name = positional[0]
    if name[0].lower() != "x" or len(positional) < 2:
        raise error(f"line {number}: {name} is not a subcircuit instance of the kit")
    model, nets = positional[-1], positional[1:-1]
    where = f"line {number} ({name})"
    kind = kind_of(model)
    if kind is None:
        raise _unknown(model, where, error)
    _nets(kind, nets, where, error)

    # One instance is one device, because ngspice can drop m= on a subcircuit without a word.
    for key in ("m", "mult", "mf"):
        if key in parameters and _number(parameters[key], where, error) != 1:
            raise error(f"{where}: {key}={parameters[key]}; repeat the instance instead")

    if kind in ("nfet", "pfet", "mim"):
        if "w" not in parameters or "l" not in parameters:
            raise error(f"{where}: W and L are both needed")
        sizes = {key: _number(parameters[key], where, error) for key in ("w", "l")}
    elif kind == "res":
        if "l" not in parameters:
            raise error(f"{where}: L is needed")
        sizes = {"w": RES_MODELS[model], "l": _number(parameters["l"], where, error)}
    else:
        sizes = {"w": PNP_MODELS[model], "l": PNP_MODELS[model]}
    if kind in ("nfet", "pfet"):
        fingers = _number(parameters.get("nf", "1"), where, error)
        if fingers < 1 or fingers != int(fingers):
            raise error(f"{where}: nf={parameters['nf']} is not a whole number of fingers")
        sizes["nf"] = int(fingers)
    return Device(name[1:], kind, model, nets, sizes, name, parameters)
