import re
import shlex
from dataclasses import dataclass, field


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
# Poly resistors of one fixed width, named by it.
RES_MODELS = {
    "sky130_fd_pr__res_xhigh_po_0p35": 0.35,
}


@dataclass
class Device:
    name: str
    kind: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)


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


def _number(text, where):
    # Sizes are bare numbers in um, as the kit's models take them; a suffix would mean metres.
    value = text.strip().strip("'\"")
    if not re.fullmatch(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", value):
        raise NetlistError(f"{where}: '{text}' is not a number in um")
    return float(value)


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
    return ports, [_device(line, number) for number, line in body]


def _device(line, number):
    try:
        words = shlex.split(line, posix=True)
    except ValueError as error:
        raise NetlistError(f"line {number}: {error}") from None
    positional = [w for w in words if "=" not in w]
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
    name = positional[0]
    if not name[0].lower() == "x":
        raise NetlistError(f"line {number}: {name} is not a subcircuit instance of the kit")
    model = positional[-1]
    nets = positional[1:-1]
    where = f"line {number} ({name})"
    if model in MOS_MODELS:
        if len(nets) != 4:
            raise NetlistError(f"{where}: a transistor needs 4 nets, found {len(nets)}")
        kind = MOS_MODELS[model]
        values = {key: _number(params[key], where) for key in ("w", "l") if key in params}
        if set(values) != {"w", "l"}:
            raise NetlistError(f"{where}: W and L are both needed")
        values["nf"] = int(_number(params.get("nf", "1"), where))
        values["m"] = int(_number(params.get("m", "1"), where))
    elif model in CAP_MODELS:
        if len(nets) != 2:
            raise NetlistError(f"{where}: a MIM capacitor needs 2 nets, found {len(nets)}")
        kind = CAP_MODELS[model]
        values = {key: _number(params[key], where) for key in ("w", "l") if key in params}
        if set(values) != {"w", "l"}:
            raise NetlistError(f"{where}: W and L are both needed")
        values["m"] = int(_number(params.get("m", params.get("mf", "1")), where))
    elif model in RES_MODELS:
        if len(nets) != 3:
            raise NetlistError(f"{where}: a poly resistor needs 3 nets, found {len(nets)}")
        kind = "res"
        if "l" not in params:
            raise NetlistError(f"{where}: L is needed")
        values = {"w": RES_MODELS[model], "l": _number(params["l"], where)}
        values["m"] = int(_number(params.get("m", "1"), where))
        if int(_number(params.get("mult", "1"), where)) != 1:
            raise NetlistError(f"{where}: mult={params['mult']}; repeat the instance instead")
    else:
        raise NetlistError(f"{where}: model {model} is not a device the layout can draw")
    if values["m"] != 1:
        raise NetlistError(f"{where}: m={values['m']}; repeat the instance instead")
    return Device(name[1:], kind, model, nets, values)
