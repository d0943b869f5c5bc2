import json
import math
from pathlib import Path

import jinja2
from jinja2 import meta

from .blocks import CSA
from .spice import KIT_PREFIX

LOAD = ("cdet", "cload", "charge", "shaper_tau")
LOAD_NAMES = ("cdet", "charge", "cload_max", "shaper_tau")
BLOCK_NAME = "block"

# First letter of the instance name and symbol in sky130_fd_pr/ for each model. Every
# res_xhigh_po width has a symbol of its own, and both pnp emitters share one symbol that takes
# the model's name.
SYMBOLS = {
    "sky130_fd_pr__nfet_01v8": ("M", "nfet_01v8.sym"),
    "sky130_fd_pr__pfet_01v8": ("M", "pfet_01v8.sym"),
    "sky130_fd_pr__pfet_01v8_hvt": ("M", "pfet_01v8_hvt.sym"),
    "sky130_fd_pr__cap_mim_m3_1": ("C", "cap_mim_m3_1.sym"),
    "sky130_fd_pr__res_xhigh_po_0p35": ("R", "res_xhigh_po_0p35.sym"),
    "sky130_fd_pr__res_xhigh_po_0p69": ("R", "res_xhigh_po_0p69.sym"),
    "sky130_fd_pr__res_xhigh_po_1p41": ("R", "res_xhigh_po_1p41.sym"),
    "sky130_fd_pr__res_xhigh_po_2p85": ("R", "res_xhigh_po_2p85.sym"),
    "sky130_fd_pr__res_xhigh_po_5p73": ("R", "res_xhigh_po_5p73.sym"),
    "sky130_fd_pr__pnp_05v5_W0p68L0p68": ("Q", "pnp_05v5.sym"),
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": ("Q", "pnp_05v5.sym"),
}
# The pnp's size is its model, so it takes no size of its own.
SIZES = {"M": ("w", "l", "nf"), "C": ("w", "l"), "R": ("l",), "Q": ()}
PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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


def load_figures(record, path):
    load = record.get("load")
    if not isinstance(load, dict):
        raise RenderError(f"{path}: no \"load\" table")
    for key in LOAD:
        if key not in load:
            raise RenderError(f"{path}: no load {key}")

    cload = load["cload"]
    if not isinstance(cload, list) or not cload or not all(positive(value) for value in cload):
        raise RenderError(f"{path}: load cload is {json.dumps(cload)}, not a list of positive numbers")
    for key in LOAD:
        if key != "cload" and not positive(load[key]):
            raise RenderError(f"{path}: load {key} is {json.dumps(load[key])}, not a positive number")
    return {"cdet": load["cdet"], "charge": load["charge"], "cload_max": max(cload), "shaper_tau": load["shaper_tau"]}


def context(record, names, path, block=CSA):
    bias = block.ports_of("current input")
    devices = sorted(name for name in names if name not in bias and name not in LOAD_NAMES and name != BLOCK_NAME)
    missing = [name for name in devices if name not in record["devices"]]
    missing += sorted(name for name in names if name in bias and name not in record["bias"])
    if missing:
        raise RenderError(f"{path}: no {', '.join(missing)}")

    values = {}
    for name in devices:
        try:
            values[name] = device_sizes(name, record["devices"][name])
        except RenderError as error:
            raise RenderError(f"{path}: {error}") from None

    for name in sorted(names & set(bias)):
        if not positive(record["bias"][name]):
            raise RenderError(f"{path}: bias {name} is {json.dumps(record['bias'][name])}, not a positive number")
        values[name] = record["bias"][name]

    if names & set(LOAD_NAMES):
        figures = load_figures(record, path)
        values.update((name, figures[name]) for name in names & set(LOAD_NAMES))
    if BLOCK_NAME in names:
        values[BLOCK_NAME] = block
    return values


def scaled(value, prefix):
    return number(value / PREFIXES[prefix]) + prefix


# RENDER

def render(sizing, templates=None, schematic=None, benches=None, block=CSA):
    """Fill the block's templates from SIZING and write the schematic and the testbenches; return their paths."""
    templates = Path(templates or block.templates)
    schematic = Path(schematic or block.schematic)
    benches = Path(benches or block.bench_folder)
    record = read_sizing(sizing)

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(templates), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, autoescape=False)
    environment.filters["scaled"] = scaled
    jobs = [(block.schematic_template, schematic)]
    jobs += [(block.bench_template(bench), benches / f"{bench}.sp") for bench in block.benches]

    # The templates themselves name the devices, currents and load figures they need, and so do the
    # templates they include or import.
    trees = {}
    waiting = [name for name, _ in jobs]
    while waiting:
        name = waiting.pop(0)
        if name in trees:
            continue
        try:
            source = environment.loader.get_source(environment, name)[0]
            trees[name] = environment.parse(source, name)
        except jinja2.TemplateNotFound:
            raise RenderError(f"no template {name} in {templates}") from None
        except jinja2.TemplateSyntaxError as error:
            raise RenderError(f"template {name}, line {error.lineno}: {error.message}") from None
        found = list(meta.find_referenced_templates(trees[name]))
        if None in found:
            raise RenderError(f"template {name} includes a template whose name is not written out")
        waiting += found
    names = set().union(*(meta.find_undeclared_variables(tree) for tree in trees.values()))
    values = context(record, names, sizing, block)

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
