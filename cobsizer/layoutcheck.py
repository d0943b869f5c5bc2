import os
from dataclasses import dataclass

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "poly_resistor": (66, 13), "capm": (89, 44),
    "capm2": (97, 44),
}
LABEL_LAYERS = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4"}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]

INPUT_NET = "in"
GROUND_NET = "vss"
GAP_SEARCH_UM = 0.25


class LayoutError(Exception):
    pass


class CheckFailed(Exception):
    pass


@dataclass
class Label:
    name: str
    layer: str
    x: float
    y: float


# EXTRACTION
# One extraction serves every check. The layout is flattened first, so that every net is a net of
# the top cell and every device is found by its geometry, whatever cells the generator made.
class Extraction:
    def __init__(self, path, cell):
        if not os.path.isfile(path):
            raise LayoutError(f"cannot read {path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            reason = str(error).replace(" in Layout.read", "").replace(f", in file: {path}", "")
            raise LayoutError(f"cannot read {path} as a layout ({reason.replace(f': {path}', '')})")
        top = self.layout.cell(cell)
        if top is None:
            raise LayoutError(f"{path} holds no cell {cell}")
        self.top = top
        self.dbu = self.layout.dbu
        self.labels = self._labels()
        self.layout.flatten(top.cell_index(), -1, True)
        self.region = {name: self._region(layer) for name, layer in LAYERS.items()}
        self._connect()

        self.nets = {}
        for label in self.labels:
            net = self.l2n.probe_net(self.conductor[label.layer], db.DPoint(label.x, label.y))
            if net is not None:
                self.nets.setdefault(label.name, {})[net.cluster_id] = net

        inputs = [label for label in self.labels if label.name == INPUT_NET]
        if not inputs:
            raise LayoutError(f"no label {INPUT_NET} on the label layers of li, met1, met2, met3 or met4")
        self.input_label = inputs[0]
        if INPUT_NET not in self.nets:
            raise LayoutError(f"the label {INPUT_NET} at {self.point(inputs[0])} is on no {inputs[0].layer}")

    def _labels(self):
        found = []
        for (layer, datatype), metal in LABEL_LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                text = shape.dtext
                found.append(Label(text.string, metal, text.x, text.y))
        return found

    def _region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def _layer(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            index = self.layout.layer(*LAYERS[name])
        return self.l2n.make_layer(index, name)

    def _derive(self, name, region):
        self.l2n.register(region, name)
        self.conductor[name] = region

    # Diffusion is split at the gates, so that source, drain and gate stay apart. The body of a poly
    # resistor and the plates of a MIM capacitor would short their two nets as wires, so the
    # resistor body is cut out of poly and a via landing on a top plate joins that plate alone.
    def _connect(self):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.conductor = {name: self._layer(name) for name in ["diff", "tap", "licon", *STACK]}
        conductor = self.conductor
        poly = self._layer("poly") - self._layer("poly_resistor")
        self._derive("poly_wire", poly)
        conductor["poly"] = poly
        self._derive("source_drain", conductor["diff"] - poly)
        capm = conductor["capm"] = self._layer("capm")
        capm2 = conductor["capm2"] = self._layer("capm2")
        self._derive("via3_plate", conductor["via3"] & capm)
        self._derive("via4_plate", conductor["via4"] & capm2)
        self._derive("via3_metal", conductor["via3"] - capm)
        self._derive("via4_metal", conductor["via4"] - capm2)

        for name in ["source_drain", "tap", "poly", "licon", "capm", "capm2", *STACK]:
            self.l2n.connect(conductor[name])
        for lower in ["source_drain", "tap", "poly"]:
            self.l2n.connect(conductor[lower], conductor["licon"])
        self.l2n.connect(conductor["licon"], conductor["li"])
        for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            if cut in ("via3", "via4"):
                plate = "capm" if cut == "via3" else "capm2"
                self.l2n.connect(conductor[plate], conductor[f"{cut}_plate"])
                self.l2n.connect(conductor[f"{cut}_plate"], conductor[upper])
                cut = f"{cut}_metal"
            self.l2n.connect(conductor[lower], conductor[cut])
            self.l2n.connect(conductor[cut], conductor[upper])
        self.l2n.extract_netlist()

    @staticmethod
    def point(label):
        return f"({label.x:.3f}, {label.y:.3f}) um"

    def microns(self, box):
        box = box.to_dtype(self.dbu)
        return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"

    def net_shapes(self, name, layer):
        shapes = db.Region()
        for net in self.nets.get(name, {}).values():
            shapes += self.l2n.shapes_of_net(net, self.conductor[layer], True)
        return shapes.merged()

    def labels_on(self, layer, shapes):
        return sorted(name for name in self.nets if not self.net_shapes(name, layer).overlapping(shapes).is_empty())

    # DEVICES
    # A transistor is a diffusion island with poly across it. The island is the device's diffusion,
    # with every finger that shares it.
    def gates(self):
        return self.region["poly"] & self.region["diff"]

    def n_gates(self):
        n_diffusion = (self.region["diff"] & self.region["nsdm"]) - self.region["nwell"]
        return self.region["poly"] & n_diffusion

    def islands(self):
        return self.region["diff"].interacting(self.gates())

    def input_device(self):
        gates = self.n_gates().overlapping(self.net_shapes(INPUT_NET, "poly"))
        if gates.is_empty():
            raise CheckFailed(f"no nfet gate is on the net {INPUT_NET} labelled at {self.point(self.input_label)}")
        return gates, self.islands().interacting(gates)


# GUARD RING
def _polygon_region(points):
    return db.Region(db.Polygon(list(points)))


def _rings(extraction):
    p_tap = ((extraction.region["tap"] & extraction.region["psdm"]) - extraction.region["nwell"]).merged()
    closed, unclosed = [], []
    for polygon in p_tap.each():
        hull = _polygon_region(polygon.each_point_hull())
        holes = [_polygon_region(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        (closed if holes else unclosed).append((db.Region(polygon), hull, holes))
    return closed, unclosed


def guard_ring(extraction):
    gates, diffusion = extraction.input_device()
    microns = extraction.microns
    closed, unclosed = _rings(extraction)

    candidates = []
    for ring, hull, holes in closed:
        if any((diffusion - hole).is_empty() for hole in holes):
            candidates.append((hull.area(), ring.bbox().left, ring.bbox().bottom, ring, hull))
    if not candidates:
        missing = f"no closed p+ tap ring holds M1's diffusion {microns(diffusion.bbox())}"
        for ring, hull, holes in closed:
            covered = ring & diffusion
            if not covered.is_empty():
                raise CheckFailed(f"{missing}, the p+ tap ring {microns(ring.bbox())} covers it at "
                                  f"{microns(covered.bbox())}")
        around = [ring for ring, hull, holes in unclosed if diffusion.bbox().inside(ring.bbox())]
        if not around:
            raise CheckFailed(missing)
        ring = around[0]
        # Sizing out and back in closes a gap of up to twice the step, which finds where it is.
        step = int(round(GAP_SEARCH_UM / extraction.dbu))
        gap = ring.sized(step).sized(-step) - ring
        at = f" at {microns(gap.bbox())}" if not gap.is_empty() else ""
        raise CheckFailed(f"{missing}, the p+ tap {microns(ring.bbox())} around it is open{at}")

    # The innermost ring is reported when no ring passes, because it is the one meant for M1.
    others = extraction.islands().not_interacting(gates)
    ground = extraction.net_shapes(GROUND_NET, "tap")
    innermost = None
    for *_, ring, hull in sorted(candidates, key=lambda candidate: candidate[:3]):
        problems = []
        inside = others.overlapping(hull)
        if not inside.is_empty():
            boxes = ", ".join(microns(polygon.bbox()) for polygon in inside.each())
            problems.append(f"holds the diffusion of another device at {boxes}")
        if ground.overlapping(ring).is_empty():
            names = extraction.labels_on("tap", ring)
            net = f"the net {', '.join(names)}" if names else "no labelled net"
            problems.append(f"is on {net}, not on {GROUND_NET}")
        if not problems:
            return f"the p+ tap ring {microns(ring.bbox())} on {GROUND_NET} holds M1 alone"
        innermost = innermost or f"the p+ tap ring {microns(ring.bbox())} around M1 {' and '.join(problems)}"
    raise CheckFailed(innermost)


# CHECKS
CHECKS = [("guard ring", guard_ring)]


def run(path, cell="csa"):
    try:
        extraction = Extraction(path, cell)
    except LayoutError as error:
        return [f"layout: FAIL, {error}"], False
    except Exception as error:
        return [f"layout: FAIL, the extraction stopped: {type(error).__name__}: {error}"], False

    lines, passed = [], True
    for name, check in CHECKS:
        try:
            ok, message = True, check(extraction)
        except CheckFailed as error:
            ok, message = False, str(error)
        # A crash inside one check is reported as that check's failure, so the others still run.
        except Exception as error:
            ok, message = False, f"the check stopped: {type(error).__name__}: {error}"
        lines.append(f"{name}: {'ok' if ok else 'FAIL'}, {message}")
        passed = passed and ok
    return lines, passed
