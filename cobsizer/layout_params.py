from .spice import parse_subckt

TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "mim": ("top", "bottom"),
             "res": ("r0", "r1", "sub")}


def _tcl_word(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def tcl_dict(text, cell):
    """Device sizes and nets of CELL as a Tcl dict keyed by device name."""
    ports, devices = parse_subckt(text, cell)
    lines = [f"ports {{{' '.join(ports)}}}"]
    entries = []
    for device in devices:
        fields = {"type": device.kind}
        if device.kind in ("nfet", "pfet"):
            fields["w"] = device.params["w"]
            fields["l"] = device.params["l"]
            fields["nf"] = device.params["nf"]
            fields["finger_w"] = round(device.params["w"] / device.params["nf"], 6)
            fields["model"] = device.model.removeprefix("sky130_fd_pr__")
        elif device.kind == "res":
            fields["w"] = device.params["w"]
            fields["l"] = device.params["l"]
            fields["model"] = device.model.removeprefix("sky130_fd_pr__")
        else:
            fields["w"] = device.params["w"]
            fields["l"] = device.params["l"]
        for terminal, net in zip(TERMINALS[device.kind], device.nets):
            fields[terminal] = net
        body = " ".join(f"{key} {_tcl_word(value)}" for key, value in fields.items())
        entries.append(f"  {device.name} {{{body}}}")
    lines.append("devices {\n" + "\n".join(entries) + "\n}")
    return "\n".join(lines) + "\n"
