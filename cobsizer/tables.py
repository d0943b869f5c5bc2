import hashlib
import json
import os
import re
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import kit

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
TEMPERATURES = (-40, 27, 125)
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1, 2, 3, 4, 6, 8)
WIDTH = 5
VSB = (0, 0.2, 0.4, 0.6)

# One DC sweep of VGS per VDS segment: fine steps below 0.3 V, 50 mV above, and the top of the range.
VGS_SWEEP = (0, 1.98, 0.01)
VDS_SWEEPS = ((0, 0.3, 0.025), (0.35, 1.95, 0.05), (1.98, 1.98, 0))
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
PER_UM = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")
RECORDED = QUANTITIES + ("cgso", "cgdo", "cgbo", "capbd")

# up to 1.8 V, because the pfet's threshold is near 1 V and its current sources run 0.2 to 0.4 V above it
NOISE_VGS = tuple(round(0.2 + 0.05 * step, 2) for step in range(33))
NOISE_VDS = 0.9
NOISE_FREQUENCIES = tuple(10.0 ** exponent for exponent in range(3, 10))

TEMPERATURE_TOLERANCE = 1e-3
VOLTAGE_TOLERANCE = 1e-6


class TableError(Exception):
    pass


def sweep_points(start, stop, step):
    if step == 0:
        return np.array([start])
    return np.round(np.arange(round((stop - start) / step) + 1) * step + start, 6)


VGS = sweep_points(*VGS_SWEEP)
VDS = np.concatenate([sweep_points(*sweep) for sweep in VDS_SWEEPS])


def source_hash():
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()


def header(corner, temps, lengths, root, version):
    return {
        "generator": "cobsizer tables",
        "source": source_hash(),
        "kit": root.name,
        "corner": corner,
        "models": kit.model_hashes(root, corner),
        "ngspice": version,
        "devices": DEVICES,
        "width_um": WIDTH,
        "temps": list(temps),
        "lengths": list(lengths),
        "vsb": list(VSB),
        "vds": VDS.tolist(),
        "vgs": VGS.tolist(),
        "noise": {"vgs": list(NOISE_VGS), "vds": NOISE_VDS, "vsb": 0, "frequencies": list(NOISE_FREQUENCIES)},
        "units": "A, S, F and A^2/Hz per um of W for id gm gds gmbs cgg cgs cgd cdd sid; V for vth vdsat",
        "signs": "VGS, VDS and VSB in the sense that turns the device on; the pfet's quantities as ngspice gives them "
                 "in the nfet's sense",
        "capacitances": "cgg, cgs, cgd and cdd seen at the terminals, overlaps included; cdd with the drain junction "
                        "at the kit's default ad = pd = 0",
    }


# DECK
def instance(name, device):
    return f"@m.x{name}.m{DEVICES[device]}"


def noise_runs():
    frequencies = f"dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g}"
    runs = "\n".join(f"""    noise v({node}) vgs {frequencies}
    setplot previous
    write noise.raw onoise_spectrum""" for node in ("nout", "pout"))
    return f"""  delete all
  alter vsb dc=0
  alter vds dc={NOISE_VDS}
  foreach vgs {' '.join(f'{vgs:g}' for vgs in NOISE_VGS)}
    alter vgs dc=$vgs
{runs}
    destroy all
  end
"""


# A foreach variable is a string, and option temp takes no string, so the temperatures are unrolled.
def block(temp, saves, sweeps, vsbs, noise):
    return f"""  reset
  option temp={temp:g}
  save v(t) v(g) v(d) v(b) {saves}
  foreach vsb {' '.join(f'{vsb:g}' for vsb in vsbs)}
    alter vsb dc=$vsb
{sweeps}
    destroy all
  end
{noise}"""


def deck(corner, temps, lengths, root, vsbs=VSB, noise=True):
    saves = " ".join(f"{instance(device[0], device)}[{q}]" for device in DEVICES for q in RECORDED)
    sweeps = []
    for start, stop, step in VDS_SWEEPS:
        if step:
            sweeps.append(f"dc vgs {VGS_SWEEP[0]} {VGS_SWEEP[1]} {VGS_SWEEP[2]} vds {start} {stop} {step}")
        else:
            sweeps.append(f"alter vds dc={start}\n    dc vgs {VGS_SWEEP[0]} {VGS_SWEEP[1]} {VGS_SWEEP[2]}")
    sweeps = "\n".join(f"    {sweep}\n    write sweep.raw" for sweep in sweeps)
    noise = noise_runs() if noise else ""
    return f"""cobsizer transistor tables {corner}
.lib {root / kit.LIBRARY} {corner}
.param length={lengths[0]}
vgs g 0 0 ac 1
vds d 0 0
vsb 0 b 0
Bt t 0 V=temper
vnsense d nd 0
Xn nd g 0 b {DEVICES['nfet']} L={{length}} W={WIDTH} nf=1
Hn nout 0 vnsense 1
Epg pg 0 g 0 -1
Epd pd 0 d 0 -1
Epb pb 0 b 0 -1
vpsense pd pdd 0
Xp pdd pg 0 pb {DEVICES['pfet']} L={{length}} W={WIDTH} nf=1
Hp pout 0 vpsense 1
.control
set filetype=binary
set appendwrite
foreach length {' '.join(f'{length:g}' for length in lengths)}
  alterparam length=$length
{''.join(block(temp, saves, sweeps, vsbs, noise) for temp in temps)}end
quit
.endc
.end
"""


# RAW FILES
def read_raw(path):
    """Every plot of a binary ngspice raw file as a dict of vectors by name."""
    plots = []
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise TableError(f"cannot read {Path(path).name}: {error.strerror}") from None
    with handle:
        while True:
            line = handle.readline()
            if not line:
                return plots
            fields, names = {}, []
            while not line.startswith(b"Binary:"):
                if not line:
                    raise TableError(f"{Path(path).name}: a plot header ends before its data")
                text = line.decode("ascii", "replace").rstrip("\n")
                if text.startswith("\t"):
                    names.append(text.split("\t")[2])
                else:
                    key, _, value = text.partition(":")
                    fields[key] = value.strip()
                line = handle.readline()
            try:
                count, points = int(fields["No. Variables"]), int(fields["No. Points"])
            except (KeyError, ValueError):
                raise TableError(f"{Path(path).name}: a plot header has no variable or point count") from None
            if fields.get("Flags") != "real" or len(names) != count:
                raise TableError(f"{Path(path).name}: plot '{fields.get('Plotname')}' is not a real plot of {count} vectors")
            data = np.fromfile(handle, dtype="<f8", count=count * points)
            if data.size != count * points:
                raise TableError(f"{Path(path).name}: plot '{fields.get('Plotname')}' is cut short")
            data = data.reshape(points, count)
            plots.append({name: data[:, index] for index, name in enumerate(names)})


def device_vectors(plot):
    vectors = {}
    for name, values in plot.items():
        match = re.search(r"@m\.x([np])\.\w+\[(\w+)\]", name)
        if match:
            vectors[(match.group(1) + "fet", match.group(2))] = values
    return vectors


# ngspice gives the intrinsic BSIM4 capacitances alone, with cgs and cgd as dQg/dV, so the overlaps
# and the drain junction are added to give what each terminal sees.
def terminal_capacitances(raw):
    return {"cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
            "cgs": raw["cgso"] - raw["cgs"],
            "cgd": raw["cgdo"] - raw["cgd"],
            "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"]}


def check_grid(plot, name, expected, where):
    values = plot.get(name)
    if values is None or values.shape != expected.shape or np.abs(values - expected).max() > VOLTAGE_TOLERANCE:
        raise TableError(f"{where}: {name} does not follow the grid")


def check_temperature(values, temp, where):
    if values is None or np.abs(values - temp).max() > TEMPERATURE_TOLERANCE:
        seen = "none" if values is None else " to ".join(sorted({f"{values.min():g}", f"{values.max():g}"}, key=float))
        raise TableError(f"{where}: ngspice ran at {seen} °C where the grid asks for {temp:g} °C")


def sweep_arrays(plots, temps, lengths):
    """The DC plots in deck order as arrays of (device, temp, length, vsb, vds, vgs) per quantity."""
    shape = (len(DEVICES), len(temps), len(lengths), len(VSB), len(VDS), len(VGS))
    expected = len(temps) * len(lengths) * len(VSB) * len(VDS_SWEEPS)
    if len(plots) != expected:
        raise TableError(f"sweep.raw holds {len(plots)} of {expected} sweeps")
    arrays = {q: np.empty(shape, dtype=np.float32) for q in QUANTITIES}
    plots = iter(plots)
    for li, length in enumerate(lengths):
        for ti, temp in enumerate(temps):
            for si, vsb in enumerate(VSB):
                where = f"L {length:g} um, {temp:g} °C, VSB {vsb:g} V"
                parts = []
                for start, stop, step in VDS_SWEEPS:
                    plot = next(plots)
                    vds = sweep_points(start, stop, step)
                    check_temperature(plot.get("v(t)"), temp, where)
                    check_grid(plot, "v(g)", np.tile(VGS, len(vds)), where)
                    check_grid(plot, "v(d)", np.repeat(vds, len(VGS)), where)
                    check_grid(plot, "v(b)", np.full(len(vds) * len(VGS), -vsb), where)
                    parts.append(device_vectors(plot))
                for di, device in enumerate(DEVICES):
                    raw = {}
                    for q in RECORDED:
                        if any((device, q) not in part for part in parts):
                            raise TableError(f"{where}: no {q} of the {device}")
                        raw[q] = np.concatenate([part[(device, q)] for part in parts])
                    raw.update(terminal_capacitances(raw))
                    for q in QUANTITIES:
                        values = raw[q] / WIDTH if q in PER_UM else raw[q]
                        arrays[q][di, ti, li, si] = values.reshape(len(VDS), len(VGS))
    return arrays


def noise_arrays(plots, temps, lengths, sweeps):
    """Drain-current noise of the noise runs in deck order, with ID and gm of the same bias from the sweeps."""
    shape = (len(DEVICES), len(temps), len(lengths), len(NOISE_VGS))
    expected = len(temps) * len(lengths) * len(NOISE_VGS) * len(DEVICES)
    if len(plots) != expected:
        raise TableError(f"noise.raw holds {len(plots)} of {expected} noise runs")
    sid = np.empty(shape + (len(NOISE_FREQUENCIES),))
    plots = iter(plots)
    for li in range(len(lengths)):
        for ti in range(len(temps)):
            for vi in range(len(NOISE_VGS)):
                for di in range(len(DEVICES)):
                    plot = next(plots)
                    check_grid(plot, "frequency", np.array(NOISE_FREQUENCIES), "noise run")
                    if "onoise_spectrum" not in plot:
                        raise TableError("a noise run has no onoise_spectrum")
                    sid[di, ti, li, vi] = plot["onoise_spectrum"] ** 2 / WIDTH
    vds = int(np.flatnonzero(np.isclose(VDS, NOISE_VDS))[0])
    vgs = [int(np.flatnonzero(np.isclose(VGS, value))[0]) for value in NOISE_VGS]
    return {"sid": sid, "id": sweeps["id"][:, :, :, 0, vds][..., vgs], "gm": sweeps["gm"][:, :, :, 0, vds][..., vgs]}


# BUILD
def table_paths(out, corner):
    return Path(out) / f"{corner}.npz", Path(out) / f"{corner}_noise.npz"


def read_header(path):
    try:
        with np.load(path, allow_pickle=False) as table:
            return json.loads(str(table["header"]))
    except (OSError, KeyError, ValueError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is not a readable table ({error})") from None


def save(path, head, arrays):
    temporary = path.with_name(path.stem + ".partial.npz")
    np.savez(temporary, header=json.dumps(head), **arrays)
    os.replace(temporary, path)


def run_corner(corner, out, temps, lengths, root, head):
    folder = Path(out) / f"run_{corner}"
    for name in ("sweep.raw", "noise.raw"):
        (folder / name).unlink(missing_ok=True)
    kit.run_ngspice(folder, deck(corner, temps, lengths, root), "on the table deck", TableError)

    sweeps = sweep_arrays(read_raw(folder / "sweep.raw"), temps, lengths)
    noise = noise_arrays(read_raw(folder / "noise.raw"), temps, lengths, sweeps)
    main, noise_path = table_paths(out, corner)
    save(main, head, sweeps)
    save(noise_path, head, noise)
    for name in ("sweep.raw", "noise.raw"):
        (folder / name).unlink()


def is_current(out, corner, head):
    try:
        return all(path.is_file() and read_header(path) == head for path in table_paths(out, corner))
    except TableError:
        return False


def on_grid(values, grid, name):
    for value in values:
        if not any(abs(value - point) < 1e-9 for point in grid):
            raise TableError(f"{name} {value:g} is not on the grid ({' '.join(f'{p:g}' for p in grid)})")
    return list(dict.fromkeys(next(point for point in grid if abs(value - point) < 1e-9) for value in values))


def build(out, corners=kit.CORNERS, temps=TEMPERATURES, lengths=LENGTHS, jobs=1, kit_name=kit.KIT):
    """Build every corner whose tables are missing or stale; return one message per failed corner."""
    root = kit.kit_root(kit_name)
    for corner in corners:
        kit.model_files(corner)
    corners = list(dict.fromkeys(corners))
    temps = on_grid(temps, TEMPERATURES, "temperature")
    lengths = on_grid(lengths, LENGTHS, "L")
    version = kit.ngspice_version()
    Path(out).mkdir(parents=True, exist_ok=True)

    # Each line is written at once, so that the lines of parallel corners do not interleave.
    def one(corner):
        head = header(corner, temps, lengths, root, version)
        if is_current(out, corner, head):
            print(f"tables: {corner} is up to date\n", end="", flush=True)
            return None
        start = time.monotonic()
        try:
            run_corner(corner, out, temps, lengths, root, head)
        except (TableError, kit.KitError, OSError) as error:
            return f"tables {corner}: {error}"
        print(f"tables: {corner} built in {time.monotonic() - start:.0f} s\n", end="", flush=True)
        return None

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return [message for message in pool.map(one, corners) if message]
