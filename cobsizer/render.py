import json
import math
from pathlib import Path

import jinja2
from jinja2 import meta

TEMPLATES = Path(__file__).resolve().parent / "templates"
SCHEMATIC = "csa.sch.j2"
BENCHES = ("step", "loop", "noise", "leak", "supply")
BIAS = ("ibias", "ikrum")
KIT_PREFIX = "sky130_fd_pr__"

# Symbol in sky130_fd_pr/ and first letter of the instance name for each model
SYMBOLS = {
    "sky130_fd_pr__nfet_01v8": ("M", "nfet_01v8.sym"),
    "sky130_fd_pr__pfet_01v8": ("M", "pfet_01v8.sym"),
    "sky130_fd_pr__pfet_01v8_hvt": ("M", "pfet_01v8_hvt.sym"),
    "sky130_fd_pr__cap_mim_m3_1": ("C", "cap_mim_m3_1.sym"),
    "sky130_fd_pr__res_xhigh_po_0p35": ("R", "res_xhigh_po_0p35.sym"),
}
SIZES = {"M": ("w", "l", "nf"), "C": ("w", "l"), "R": ("l",)}
PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class RenderError(Exception):
    pass


# SIZING

def read_sizing(path):
    try:
        with open(path, encoding="utf-8") as handle:
            record = json.load(handle)
    except OSError as error:
        raise RenderError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise RenderError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict) or not all(isinstance(record.get(key), dict) for key in ("devices", "bias")):
        raise RenderError(f"{path}: no \"devices\" and \"bias\" tables")
    return record


def positive(value, whole=False):
    if isinstance(value, bool) or not isinstance(value, int if whole else (int, float)):
        return False
    return math.isfinite(value) and value > 0


def number(value):
    return format(value, ".12g")


def device_sizes(name, device):
    if not isinstance(device, dict) or not isinstance(device.get("model"), str):
        raise RenderError(f"{name} has no model")
    model = device["model"]
    if model not in SYMBOLS:
        raise RenderError(f"{name} has the model {model}, which has no symbol")
    letter, symbol = SYMBOLS[model]
    if not name.startswith(letter):
        raise RenderError(f"{name} cannot take the model {model}")

    sizes = {"symbol": symbol, "model": model.removeprefix(KIT_PREFIX)}
    for key in SIZES[letter]:
        if key not in device:
            raise RenderError(f"{name} has no {key}")
        whole = key == "nf"
        if not positive(device[key], whole):
            kind = "whole number" if whole else "number"
            raise RenderError(f"{name} {key} is {json.dumps(device[key])}, not a positive {kind}")
        sizes[key] = number(device[key])
    return sizes


def context(record, names, path):
    missing = sorted(name for name in names if name not in BIAS and name not in record["devices"])
    missing += sorted(name for name in names if name in BIAS and name not in record["bias"])
    if missing:
        raise RenderError(f"{path}: no {', '.join(missing)}")

    values = {}
    for name in names:
        if name in BIAS:
            if not positive(record["bias"][name]):
                raise RenderError(f"{path}: bias {name} is {json.dumps(record['bias'][name])}, not a positive number")
            values[name] = record["bias"][name]
        else:
            try:
                values[name] = device_sizes(name, record["devices"][name])
            except RenderError as error:
                raise RenderError(f"{path}: {error}") from None
    return values


def scaled(value, prefix):
    return number(value / PREFIXES[prefix]) + prefix


# RENDER

def render(sizing, templates=None, schematic="designs/csa/csa.sch", benches="benches/csa"):
    """Fill the templates from SIZING and write the schematic and the testbenches; return their paths."""
    templates = Path(templates or TEMPLATES)
    record = read_sizing(sizing)

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(templates), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, autoescape=False)
    environment.filters["scaled"] = scaled
    jobs = [(SCHEMATIC, Path(schematic))] + [(f"{bench}.sp.j2", Path(benches) / f"{bench}.sp") for bench in BENCHES]
    trees = {}
    for name, _ in jobs:
        try:
            source = environment.loader.get_source(environment, name)[0]
            trees[name] = environment.parse(source, name)
        except jinja2.TemplateNotFound:
            raise RenderError(f"no template {name} in {templates}") from None
        except jinja2.TemplateSyntaxError as error:
            raise RenderError(f"template {name}, line {error.lineno}: {error.message}") from None

    # the templates themselves name the devices and currents they need
    names = set().union(*(meta.find_undeclared_variables(tree) for tree in trees.values()))
    values = context(record, names, sizing)

    texts = []
    for name, path in jobs:
        try:
            texts.append((path, environment.from_string(trees[name]).render(values)))
        except jinja2.TemplateError as error:
            raise RenderError(f"template {name}: {error}") from None
    write(texts)
    return [path for path, _ in texts]


def write(texts):
    partials = []
    try:
        for path, text in texts:
            path.parent.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(path.name + ".partial")
            partials.append((partial, path))
            partial.write_text(text, encoding="utf-8")
    except OSError as error:
        for partial, _ in partials:
            partial.unlink(missing_ok=True)
        raise RenderError(f"cannot write {error.filename}: {error.strerror}") from None
    for partial, path in partials:
        partial.replace(path)
