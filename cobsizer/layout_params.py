from .spice import KIT_PREFIX, TERMINALS, parse_subckt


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
        fields = {"type": device.kind, "w": device.params["w"], "l": device.params["l"]}
        if device.kind in ("nfet", "pfet"):
            fields["nf"] = device.params["nf"]
            fields["finger_w"] = round(device.params["w"] / device.params["nf"], 6)
        if device.kind != "mim":
            fields["model"] = device.model.removeprefix(KIT_PREFIX)
        for terminal, net in zip(TERMINALS[device.kind], device.nets):
            fields[terminal] = net
        body = " ".join(f"{key} {_tcl_word(value)}" for key, value in fields.items())
        entries.append(f"  {device.name} {{{body}}}")
    lines.append("devices {\n" + "\n".join(entries) + "\n}")
    return "\n".join(lines) + "\n"
