import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit
from .tables import DEVICES, QUANTITIES, TEMPERATURES, TableError, read_header, source_hash, table_paths

# Quantities are interpolated in a form that is nearly linear between grid points: log ID, the
# conductances over ID, and the rest as they are.
FORMS = ("log_id", "gm_id", "gds_id", "gmbs_id", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")


# The pfet's gm/ID is not monotonic in VGS, as it has a shoulder near threshold, so a gm/ID key can
# match several VGS. The largest of them is taken, where the device is most strongly inverted.
def vgs_at_gm_id(vgs, gm_id, target):
    """VGS of the last point at or above the target, interpolated towards the next one, or None."""
    reached = np.flatnonzero(gm_id >= target)
    if len(reached) == 0:
        return None
    i = reached[-1]
    if i == len(gm_id) - 1:
        return vgs[i] if gm_id[i] == target else None
    return vgs[i] + (gm_id[i] - target) / (gm_id[i] - gm_id[i + 1]) * (vgs[i + 1] - vgs[i])


# At a small VDS and a high VGS the current of a short device falls again, so an ID key is read on
# the run that rises without a break from VGS = 0.
def rising_run(vgs, log_id):
    end = 1
    while end < len(log_id) and log_id[end] > log_id[end - 1]:
        end += 1
    return vgs[:end], log_id[:end]


class Tables:
    def __init__(self, folder="build/tables", kit_name=kit.KIT):
        self.folder = Path(folder)
        self.root = kit.kit_root(kit_name)
        self.version = kit.ngspice_version()
        self.loaded = {}
        self.curves = {}

    # LOADING
    def corner(self, corner):
        if corner not in kit.CORNERS:
            raise TableError(f"corner {corner} is not one of {' '.join(kit.CORNERS)}")
        if corner not in self.loaded:
            self.loaded[corner] = self._load(corner)
        return self.loaded[corner]

    def _load(self, corner):
        main, noise = table_paths(self.folder, corner)
        for path in (main, noise):
            if not path.is_file():
                raise TableError(f"no table {path}; make tables builds it")
        head = read_header(main)
        if read_header(noise) != head:
            raise TableError(f"{noise} does not belong to {main}; make tables rebuilds both")
        stale = [what for what, seen, expected in (
            ("model files", head.get("models"), kit.model_hashes(self.root, corner)),
            ("ngspice version", head.get("ngspice"), self.version),
            ("table generator", head.get("source"), source_hash())) if seen != expected]
        if stale:
            raise TableError(f"{main} was built with another {' and '.join(stale)}; make tables rebuilds it")
        try:
            with np.load(main, allow_pickle=False) as table:
                arrays = {q: table[q] for q in QUANTITIES}
            with np.load(noise, allow_pickle=False) as table:
                noise_arrays = {q: table[q] for q in ("sid", "id", "gm")}
        except (OSError, KeyError, ValueError, zipfile.BadZipFile) as error:
            raise TableError(f"{main} is not a readable table ({error})") from None
        return {"header": head, "arrays": arrays, "noise": noise_arrays}

    # GRID
    def _index(self, head, device, temp, length):
        if device not in DEVICES:
            raise TableError(f"device {device} is not one of {' '.join(DEVICES)}")
        temps = [i for i, t in enumerate(head["temps"]) if abs(t - temp) < 1e-9]
        if not temps:
            raise TableError(f"{temp:g} °C is not a table temperature ({' '.join(f'{t:g}' for t in head['temps'])})")
        lengths = [i for i, l in enumerate(head["lengths"]) if abs(l - length) < 1e-9]
        if not lengths:
            raise TableError(f"L {length:g} um is not a table length ({' '.join(f'{l:g}' for l in head['lengths'])})")
        return list(DEVICES).index(device), temps[0], lengths[0]

    def _curves(self, device, corner, temp, length, vds, vsb):
        """Every form over the VGS grid at one VDS and VSB."""
        table = self.corner(corner)
        head = table["header"]
        di, ti, li = self._index(head, device, temp, length)
        vds_axis, vsb_axis = np.array(head["vds"][1:]), np.array(head["vsb"])
        if not vds_axis[0] <= vds <= vds_axis[-1]:
            raise TableError(f"VDS {vds:g} V is outside the table ({vds_axis[0]:g} to {vds_axis[-1]:g} V)")
        if not vsb_axis[0] <= vsb <= vsb_axis[-1]:
            raise TableError(f"VSB {vsb:g} V is outside the table ({vsb_axis[0]:g} to {vsb_axis[-1]:g} V)")
        key = (device, corner, di, ti, li)
        if key not in self.curves:
            # VDS = 0 carries no current, so the forms start at the first VDS above it.
            data = {q: table["arrays"][q][di, ti, li, :, 1:, :].astype(float) for q in QUANTITIES}
            if not np.all(data["id"] > 0):
                raise TableError(f"the {device} table at {corner} {temp:g} °C, L {length:g} um holds an ID that is not positive")
            forms = [np.log(data["id"]), data["gm"] / data["id"], data["gds"] / data["id"], data["gmbs"] / data["id"],
                     data["vth"], data["vdsat"], data["cgg"], data["cgs"], data["cgd"], data["cdd"]]
            self.curves[key] = RegularGridInterpolator((vsb_axis, vds_axis), np.stack(forms, axis=-1))
        values = self.curves[key]([[vsb, vds]])[0]
        return np.array(head["vgs"]), dict(zip(FORMS, values.T))

    # QUERIES
    def point(self, device, corner, temp, length, vds, vsb=0.0, *, gm_id=None, id_w=None, vgs=None):
        """Operating point of a device per um of W, keyed on one of gm/ID, ID/W in A/um or VGS."""
        keys = [name for name, value in (("gm_id", gm_id), ("id_w", id_w), ("vgs", vgs)) if value is not None]
        if len(keys) != 1:
            raise TableError("a query needs exactly one of gm_id, id_w and vgs")
        vgs_axis, curves = self._curves(device, corner, temp, length, vds, vsb)
        where = f"the {device} at {corner} {temp:g} °C, L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V"

        if vgs is not None:
            if not vgs_axis[0] <= vgs <= vgs_axis[-1]:
                raise TableError(f"VGS {vgs:g} V is outside the table ({vgs_axis[0]:g} to {vgs_axis[-1]:g} V)")
            bias = vgs
        elif id_w is not None:
            run_vgs, log_id = rising_run(vgs_axis, curves["log_id"])
            if not (id_w > 0 and log_id[0] <= math.log(id_w) <= log_id[-1]):
                raise TableError(f"ID/W {id_w:g} A/um is outside {math.exp(log_id[0]):.3g} to "
                                 f"{math.exp(log_id[-1]):.3g} A/um for {where}")
            bias = np.interp(math.log(id_w), log_id, run_vgs)
        else:
            curve = curves["gm_id"]
            if gm_id > curve.max():
                raise TableError(f"gm/ID {gm_id:g} is above the ceiling {curve.max():.1f} of {where}")
            bias = vgs_at_gm_id(vgs_axis, curve, gm_id)
            if bias is None:
                raise TableError(f"gm/ID {gm_id:g} is below {curve[-1]:.2f}, the value at the largest VGS, for {where}")

        at = {form: float(np.interp(bias, vgs_axis, curve)) for form, curve in curves.items()}
        current = math.exp(at["log_id"])
        point = {"vgs": float(bias), "id_w": current, "gm_id": at["gm_id"], "gds_id": at["gds_id"]}
        for q in ("gm", "gds", "gmbs"):
            point[f"{q}_w"] = at[f"{q}_id"] * current
        for q in ("vth", "vdsat"):
            point[q] = at[q]
        for q in ("cgg", "cgs", "cgd", "cdd"):
            point[f"{q}_w"] = at[q]
        point["ft"] = point["gm_w"] / (2 * math.pi * point["cgg_w"])
        return point

    def ceiling(self, device, corner, temp, length, vds, vsb=0.0):
        """Highest gm/ID over the VGS grid."""
        return float(self._curves(device, corner, temp, length, vds, vsb)[1]["gm_id"].max())

    def lowest_ceiling(self, device, length, vds, vsb=0.0, corners=kit.CORNERS, temps=TEMPERATURES):
        """The lowest ceiling over corners and temperatures, with where it falls."""
        found = [(self.ceiling(device, corner, temp, length, vds, vsb), corner, temp) for corner in corners for temp in temps]
        return min(found, key=lambda item: item[0])

    def noise(self, device, corner, temp, length, id_w):
        """Drain-current noise density in A^2/Hz per um of W at each table frequency, at VDS 0.9 V and VSB 0."""
        table = self.corner(corner)
        head = table["header"]
        di, ti, li = self._index(head, device, temp, length)
        currents = np.log(table["noise"]["id"][di, ti, li].astype(float))
        if np.any(np.diff(currents) <= 0):
            raise TableError(f"noise table ID does not rise with VGS for the {device} at {corner} {temp:g} °C")
        if not (id_w > 0 and currents[0] <= math.log(id_w) <= currents[-1]):
            raise TableError(f"ID/W {id_w:g} A/um is outside the noise table ({math.exp(currents[0]):.3g} to "
                             f"{math.exp(currents[-1]):.3g} A/um)")
        densities = np.log(table["noise"]["sid"][di, ti, li])
        sid = [math.exp(np.interp(math.log(id_w), currents, densities[:, f])) for f in range(densities.shape[1])]
        return dict(zip(head["noise"]["frequencies"], sid))
