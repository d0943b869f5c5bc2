import hashlib
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SPICE_INIT = "set ngbehavior=hsa\nset num_threads=1\n"


class KitError(Exception):
    pass


def kit_root(kit=KIT):
    """The kit folder under $PDK_ROOT, checked to be sky130A with its combined model library."""
    if kit != KIT:
        raise KitError(f"kit {kit} is not {KIT}, the only kit the tables are built for")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk) / kit
    if not (root / LIBRARY).is_file():
        raise KitError(f"no {LIBRARY} under $PDK_ROOT/{kit}")
    return root


def model_files(corner):
    """Files of the combined library that define the 1.8 V transistors at a corner, relative to the kit."""
    if corner not in CORNERS:
        raise KitError(f"corner {corner} is not one of {' '.join(CORNERS)}")
    folder = Path(LIBRARY).parent
    return [LIBRARY] + [str(folder / "continuous" / name) for name in
                        ("models_global.spice", "models_fet.spice", f"parameters_fet_{corner}.spice")]


def model_hashes(root, corner):
    hashes = {}
    for name in model_files(corner):
        try:
            hashes[name] = hashlib.sha256((root / name).read_bytes()).hexdigest()
        except OSError as error:
            raise KitError(f"cannot read $PDK_ROOT/{root.name}/{name}: {error.strerror}") from None
    return hashes


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise KitError("ngspice is not on PATH")
    return path


def ngspice_version():
    result = subprocess.run([ngspice(), "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise KitError("ngspice -v names no version")
    return match.group(1)


def write_spice_init(folder):
    """The kit's ngspice initialisation in a run folder, so that nothing is read from HOME."""
    (Path(folder) / ".spiceinit").write_text(SPICE_INIT)


# NGSPICE RUNS
# what ngspice prints once it has taken ngbehavior=hsa
INITIALISED = "Compatibility modes selected: hs"


# ngspice reads .spiceinit from its working folder, and from HOME when there is none, so HOME is
# pointed at the run folder as well and a user's own initialisation can never take part.
def run_ngspice(folder, deck, what, error=KitError):
    """Run DECK as FOLDER/deck.sp under the kit's initialisation and return what ngspice printed.
    A failed run raises ERROR with one line, which WHAT completes, as in "at tt"."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ngspice.out", "ngspice.err"):
        (folder / name).unlink(missing_ok=True)
    write_spice_init(folder)
    (folder / "deck.sp").write_text(deck)

    try:
        result = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                errors="replace", stdin=subprocess.DEVNULL,
                                env={**os.environ, "HOME": str(folder.resolve())})
    except OSError as reason:
        raise error(f"cannot run ngspice {what}: {reason.strerror}") from None
    (folder / "ngspice.out").write_text(result.stdout)
    (folder / "ngspice.err").write_text(result.stderr)

    if result.returncode != 0:
        said = [line.strip() for line in (result.stderr + result.stdout).splitlines()
                if line.lower().startswith("error")]
        cause = f" after '{said[0]}'" if said else ""
        raise error(f"ngspice exited with {result.returncode} {what}{cause}, see {folder / 'ngspice.err'}")
    if INITIALISED not in result.stdout:
        raise error(f"ngspice did not take the kit's initialisation from {folder / '.spiceinit'}")
    return result.stdout


# MIM CAPACITOR
# The model of sky130_fd_pr__cap_mim_m3_1 takes ca and dw from the cap corner's parameter file, as
# {nominal + corner_factor*step}; the corner factor is 1 in every section of the library.
MIM_PARAMETER = re.compile(r"^\.param\s+sw_cap_mim_(ca|dw)\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}",
                           re.M)


def mim_parameters(cap, kit_name=KIT):
    """ca in F/um² and dw in um of the MIM capacitor at a cap corner: nom, low or high."""
    if cap not in ("nom", "low", "high"):
        raise KitError(f"cap corner {cap} is not nom, low or high")
    path = kit_root(kit_name) / Path(LIBRARY).parent / "continuous" / f"parameters_cap_{cap}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path.name}: {error.strerror}") from None
    found = {name: float(base) + float(step) for name, base, step in MIM_PARAMETER.findall(text)}
    if set(found) != {"ca", "dw"}:
        raise KitError(f"{path.name} does not give sw_cap_mim_ca and sw_cap_mim_dw in the form the model uses")
    return found["ca"], found["dw"] * 1e6


def read_toml(path, what, error):
    """A TOML file, or ERROR with one line naming what it was meant to be."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as reason:
        raise error(f"cannot read {what} {path}: {reason.strerror}") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(f"{what} {path} is not TOML ({reason})") from None


def corner_tables(limits, where, error):
    """The [[corner]] tables of a limits file, in their order, as name, process, vdd, temp and the
    resistor and capacitor corners."""
    tables = limits.get("corner")
    if not isinstance(tables, list) or not tables:
        raise error(f"{where} has no [[corner]] table")
    corners = []
    for table in tables:
        try:
            corner = {"name": str(table["name"]), "process": table["process"], "vdd": float(table["vdd"]),
                      "temp": float(table["temp"]), "cap": table.get("cap", "nom"), "res": table.get("res", "nom")}
        except (KeyError, TypeError, ValueError) as reason:
            raise error(f"{where}: a corner lacks name, process, vdd or temp ({reason})") from None
        for setting in ("res", "cap"):
            if corner[setting] not in ("nom", "low", "high"):
                raise error(f"{where}: corner {corner['name']} has {setting} {corner[setting]}, not nom, low or high")
        if corner["process"] not in CORNERS:
            raise error(f"{where}: corner {corner['name']} has process {corner['process']}, "
                        f"which is not one of {' '.join(CORNERS)}")
        if any(known["name"] == corner["name"] for known in corners):
            raise error(f"{where}: corner {corner['name']} is given twice")
        corners.append(corner)
    return corners
