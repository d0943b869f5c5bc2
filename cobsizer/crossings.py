import tomllib

from .blocks import CSA

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "low", "high")
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 125)


def corner_name(process, passive, vdd, temp):
    volts = f"{vdd:.2f}".replace(".", "v")
    degrees = f"m{-temp}" if temp < 0 else str(temp)
    rc = "" if passive == "typical" else f"_rc{passive}"
    return f"{process}{rc}_{volts}_{degrees}"


def crossings():
    for process in PROCESSES:
        for passive in PASSIVES:
            for vdd in SUPPLIES:
                for temp in TEMPERATURES:
                    yield process, passive, vdd, temp


def crossings_config(limits_text, config=None, block=CSA):
    """A signoff configuration of the block that adds every crossing of the ranges not already a locked corner."""
    limits = tomllib.loads(limits_text)
    locked = {(c["process"], c.get("cap", "typical"), float(c["vdd"]), int(c["temp"])) for c in limits["corner"]}
    lines = [f'include = "{config or block.configuration.as_posix()}"', f'name = "{block.cell}-crossings"']
    count = 0
    for process, passive, vdd, temp in crossings():
        if (process, passive, vdd, temp) in locked:
            continue
        lines += ["", "[[corner]]", f'name = "{corner_name(process, passive, vdd, temp)}"',
                  f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if passive != "typical":
            lines += [f'res = "{passive}"', f'cap = "{passive}"']
        count += 1
    return "\n".join(lines) + "\n", count
