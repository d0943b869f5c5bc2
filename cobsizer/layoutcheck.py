import os
from dataclasses import dataclass

import klayout.db as db

from .blocks import CSA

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

GAP_SEARCH_UM = 0.25

CENTROID_LIMIT_UM = 0.05
SHIELD_REACH_UM = 0.5
SHIELD_SHARE = 0.9
WIRE_END_UM = 1.0

# Layers under and over each shielded metal. Local interconnect is taken as the layer under met1.
SHIELDED_LAYERS = {"met1": ("li", "met2"), "met2": ("met1", "met3"), "met3": ("met2", "met4"),
                   "met4": ("met3", "met5")}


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


# Gate in database units
@dataclass
class Gate:
    polygon: db.Polygon
    box: db.Box
    x: float
    y: float
    area: float
    width: float
    length: float
    terminals: frozenset


# EXTRACTION
# One extraction serves every check. The layout is flattened first, so that every net is a net of
# the top cell and every device is found by its geometry, whatever cells the generator made.
class Extraction:
    def __init__(self, path, cell, nets=None):
        nets = nets or CSA.layout_nets
        self.input_net, self.ground_net = nets["input"], nets["ground"]
        self.output_net, self.pair_gate_net = nets["output"], nets["pair_gate"]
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
        self.region["source_drain"] = self.region["diff"] - (self.region["poly"] - self.region["poly_resistor"])
        self._connect()

        self.nets = {}
        for label in self.labels:
            net = self.l2n.probe_net(self.conductor[label.layer], db.DPoint(label.x, label.y))
            if net is not None:
                self.nets.setdefault(label.name, {})[net.cluster_id] = net

        inputs = [label for label in self.labels if label.name == self.input_net]
        if not inputs:
            raise LayoutError(f"no label {self.input_net} on the label layers of li, met1, met2, met3 or met4")
        self.input_label = inputs[0]
        if self.input_net not in self.nets:
            raise LayoutError(f"the label {self.input_net} at {self.point(inputs[0])} is on no {inputs[0].layer}")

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
        gates = self.n_gates().overlapping(self.net_shapes(self.input_net, "poly"))
        if gates.is_empty():
            raise CheckFailed(f"no nfet gate is on the net {self.input_net} labelled at "
                              f"{self.point(self.input_label)}")
        return gates, self.islands().interacting(gates)

    # A gate's terminals are the diffusion pieces along its edges, probed in a strip of two
    # database units beside each edge. The strips are taken in x and in y apart, so that a
    # diffusion touching a corner only is not taken for a terminal. The length runs between the
    # sides that hold the terminals.
    def gate(self, polygon):
        box = polygon.bbox()
        terminals, edge = set(), {}
        for along_x, strips in ((True, db.Region(polygon).sized(2, 0)), (False, db.Region(polygon).sized(0, 2))):
            pieces = strips & self.region["source_drain"]
            edge[along_x] = sum(max(piece.bbox().width(), piece.bbox().height()) for piece in pieces.each())
            for piece in pieces.each():
                for part in piece.decompose_trapezoids():
                    centre = part.bbox().center()
                    if piece.inside(centre):
                        net = self.l2n.probe_net(self.conductor["source_drain"], centre)
                        if net is not None:
                            terminals.add(net.cluster_id)
                        break
        x, y, area = _centroid(polygon)
        length = box.width() if edge[True] >= edge[False] else box.height()
        return Gate(polygon, box, x, y, area, area / length, length, frozenset(terminals))

    def gates_on(self, name, gates):
        return [self.gate(polygon) for polygon in gates.overlapping(self.net_shapes(name, "poly")).each()]

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def coordinates(self, x, y):
        return f"({self.um(x)}, {self.um(y)}) um"

    # WIRE ENDS
    # The input may leave its shield within 1 um of a contact that lands on a device and of the
    # via3 on Cf's top plate. The distance is taken in x and in y, a square around each cut.
    def input_ends(self):
        device = self.region["diff"] + self.region["poly"]
        cuts = self.net_shapes(self.input_net, "licon").overlapping(device)
        cuts += self.net_shapes(self.input_net, "mcon").overlapping(device)
        cuts += self.net_shapes(self.input_net, "via3_plate")
        reach = int(round(WIRE_END_UM / self.dbu))
        return cuts.merged().sized(reach)


def _centroid(polygon):
    points = list(polygon.each_point_hull())
    twice_area = x = y = 0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        twice_area += cross
        x += (first.x + second.x) * cross
        y += (first.y + second.y) * cross
    return x / (3 * twice_area), y / (3 * twice_area), abs(twice_area) / 2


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
    ground = extraction.net_shapes(extraction.ground_net, "tap")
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
            problems.append(f"is on {net}, not on {extraction.ground_net}")
        if not problems:
            return f"the p+ tap ring {microns(ring.bbox())} on {extraction.ground_net} holds M1 alone"
        innermost = innermost or f"the p+ tap ring {microns(ring.bbox())} around M1 {' and '.join(problems)}"
    raise CheckFailed(innermost)


# COMMON CENTROID
# M11 is every nfet gate on out. M10 is every nfet gate on vref that shares a diffusion net with
# M11, which is the source net ks, so that M9 on vref and the dummies are left out.
def _pair(extraction):
    missing = [net for net in (extraction.pair_gate_net, extraction.output_net) if net not in extraction.nets]
    if missing:
        raise CheckFailed(f"no net labelled {' or '.join(missing)} on li or metal, so M10 and M11 cannot be found")
    n_gates = extraction.n_gates()
    m11 = extraction.gates_on(extraction.output_net, n_gates)
    if not m11:
        raise CheckFailed(f"no nfet gate is on the net {extraction.output_net}, so M11 cannot be found")
    sources = frozenset().union(*(gate.terminals for gate in m11))
    m10 = [gate for gate in extraction.gates_on(extraction.pair_gate_net, n_gates) if gate.terminals & sources]
    if not m10:
        raise CheckFailed(f"no nfet gate on {extraction.pair_gate_net} shares a source with M11 at "
                          f"{_boxes(extraction, m11)}, so M10 cannot be found")

    counts = [f"{name} has {len(gates)} gate{'s' if len(gates) != 1 else ''} at {_boxes(extraction, gates)}"
              for name, gates in (("M10", m10), ("M11", m11)) if len(gates) != 2]
    if counts:
        raise CheckFailed(f"{' and '.join(counts)}, while the A B B A row needs two halves of each")
    return m10, m11


def _boxes(extraction, gates):
    return " and ".join(extraction.microns(gate.box) for gate in gates)


def _size(extraction, gate):
    return f"W {extraction.um(gate.width)} um and L {extraction.um(gate.length)} um"


def _same_size(first, second):
    return abs(first.width - second.width) < 0.5 and abs(first.length - second.length) < 0.5


def _centre(gates):
    area = sum(gate.area for gate in gates)
    return sum(gate.x * gate.area for gate in gates) / area, sum(gate.y * gate.area for gate in gates) / area


# along and across the row
def _spans(box, along_x):
    if along_x:
        return (box.left, box.right), (box.bottom, box.top)
    return (box.bottom, box.top), (box.left, box.right)


# The dummy is the nearest gate beyond the outermost half that overlaps it across the row, so that
# any other gate standing between them is taken for the dummy and fails.
def _dummy(extraction, end, name, outer, along_x, n_gates):
    (low, high), across = _spans(outer.box, along_x)
    beyond = []
    for polygon in extraction.gates().each():
        (gate_low, gate_high), gate_across = _spans(polygon.bbox(), along_x)
        if gate_across[0] >= across[1] or gate_across[1] <= across[0]:
            continue
        if end in ("left", "lower") and gate_high <= low:
            beyond.append((low - gate_high, polygon))
        elif end in ("right", "upper") and gate_low >= high:
            beyond.append((gate_low - high, polygon))
    where = f"{name} at {extraction.microns(outer.box)}"
    if not beyond:
        return None, f"no dummy stands at the {end} end of the row, beyond {where}"

    polygon = min(beyond, key=lambda item: (item[0], item[1].bbox().left, item[1].bbox().bottom))[1]
    gate = extraction.gate(polygon)
    problems = []
    if not (db.Region(polygon) - n_gates).is_empty():
        problems.append("is not an nfet")
    nets = extraction.labels_on("poly", db.Region(polygon))
    ground = extraction.ground_net
    if ground not in nets:
        problems.append(f"is on {'the net ' + ', '.join(nets) if nets else 'no labelled net'}, not on {ground}")
    if not _same_size(gate, outer):
        problems.append(f"has {_size(extraction, gate)}, not the {_size(extraction, outer)} of {name}")
    if problems:
        return None, (f"the gate at the {end} end of the row at {extraction.microns(gate.box)}, next to {where}, "
                      f"{' and '.join(problems)}")
    return gate, None


def common_centroid(extraction):
    m10, m11 = _pair(extraction)
    problems = []

    # centroids
    limit = CENTROID_LIMIT_UM / extraction.dbu
    x10, y10 = _centre(m10)
    x11, y11 = _centre(m11)
    apart = [f"{extraction.um(abs(a - b))} um apart in {axis}" for axis, a, b in (("x", x10, x11), ("y", y10, y11))
             if abs(a - b) > limit + 1e-6]
    if apart:
        problems.append(f"the centroids of M10 at {extraction.coordinates(x10, y10)} and M11 at "
                        f"{extraction.coordinates(x11, y11)} are {' and '.join(apart)}")

    # halves
    xs = [gate.x for gate in m10 + m11]
    ys = [gate.y for gate in m10 + m11]
    along_x = max(xs) - min(xs) >= max(ys) - min(ys)
    for name, gates in (("M10", m10), ("M11", m11)):
        first, second = sorted(gates, key=lambda gate: _spans(gate.box, along_x)[0])
        if not _same_size(first, second):
            problems.append(f"the halves of {name} differ, {_size(extraction, first)} at "
                            f"{extraction.microns(first.box)} against {_size(extraction, second)} at "
                            f"{extraction.microns(second.box)}")

    # row and dummies
    named = sorted([("M10", gate) for gate in m10] + [("M11", gate) for gate in m11],
                   key=lambda item: _spans(item[1].box, along_x)[0])
    across = [_spans(gate.box, along_x)[1] for _, gate in named]
    if max(low for low, _ in across) >= min(high for _, high in across):
        problems.append(f"the halves at {_boxes(extraction, [gate for _, gate in named])} do not stand in one row")
        raise CheckFailed(", ".join(problems))
    n_gates = extraction.n_gates()
    dummies = []
    for end, (name, outer) in zip(("left", "right") if along_x else ("lower", "upper"), (named[0], named[-1])):
        dummy, problem = _dummy(extraction, end, name, outer, along_x, n_gates)
        if problem:
            problems.append(problem)
        else:
            dummies.append(dummy)
    if problems:
        raise CheckFailed(", ".join(problems))

    order = " ".join("A" if name == "M10" else "B" for name, _ in named)
    sizes = f"halves of {_size(extraction, m10[0])}"
    if not _same_size(m10[0], m11[0]):
        sizes = f"halves of M10 with {_size(extraction, m10[0])} and of M11 with {_size(extraction, m11[0])}"
    return (f"M10 and M11 centred at {extraction.coordinates(x10, y10)} and {extraction.coordinates(x11, y11)} "
            f"in the row {order}, {sizes}, dummies on {extraction.ground_net} at {_boxes(extraction, dummies)}")


# SHIELD
# A stretch is one piece of input metal on one layer, and each stretch must be shielded over 90 %
# of its length. The stretch is cut into slabs along x, and a slab is measured along its longer
# side, which is exact on Manhattan wires. A point along a slab is shielded when metal within
# 0.5 um on both sides is on vss, or on the input itself as at a corner, or when vss on the layer
# below or above covers the slab's whole width there. Slabs of one direction lying side by side,
# such as a wire and a pad on its edge, form one run whose length is counted once. A point is
# left out wherever any part of the run's width lies within a wire end.
def _union(intervals):
    merged = []
    for low, high in sorted(intervals):
        if high <= low:
            continue
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(interval) for interval in merged]


def _without(whole, parts):
    remaining = []
    for low, high in _union(whole):
        start = low
        for part_low, part_high in _union(parts):
            if part_high <= start or part_low >= high:
                continue
            if part_low > start:
                remaining.append((start, part_low))
            start = max(start, part_high)
        if start < high:
            remaining.append((start, high))
    return remaining


def _intersection(first, second):
    return _union([(max(a, c), min(b, d)) for a, b in first for c, d in second])


def _total(intervals):
    return sum(high - low for low, high in intervals)


def _projection(region, along_x, span):
    intervals = []
    for polygon in region.each():
        box = polygon.bbox()
        low, high = (box.left, box.right) if along_x else (box.bottom, box.top)
        intervals.append((max(low, span[0]), min(high, span[1])))
    return _union(intervals)


@dataclass
class Slab:
    box: db.Box
    along_x: bool
    span: tuple
    gaps: list
    ends: list


def _slab(box, beside, cover, ends, reach):
    along_x = box.width() >= box.height()
    # The windows reach one database unit past 0.5 um, so that metal exactly 0.5 um away overlaps them.
    if along_x:
        span = (box.left, box.right)
        windows = [db.Box(box.left, box.bottom - reach - 1, box.right, box.bottom),
                   db.Box(box.left, box.top, box.right, box.top + reach + 1)]
    else:
        span = (box.bottom, box.top)
        windows = [db.Box(box.left - reach - 1, box.bottom, box.left, box.top),
                   db.Box(box.right, box.bottom, box.right + reach + 1, box.top)]
    first, second = (_projection(beside & db.Region(window), along_x, span) for window in windows)
    over = _without([span], _projection(db.Region(box) - cover, along_x, span))
    shielded = _union(_intersection(first, second) + over)
    return Slab(box, along_x, span, _without([span], shielded), _projection(ends & db.Region(box), along_x, span))


def _touch(first, second):
    if first.along_x != second.along_x:
        return False
    if first.along_x:
        beside = first.box.top == second.box.bottom or second.box.top == first.box.bottom
    else:
        beside = first.box.right == second.box.left or second.box.right == first.box.left
    return beside and min(first.span[1], second.span[1]) > max(first.span[0], second.span[0])


def _runs(slabs):
    runs = []
    for slab in slabs:
        joined = [run for run in runs if any(_touch(slab, other) for other in run)]
        for run in joined:
            runs.remove(run)
        runs.append(sum(joined, [slab]))
    return runs


# run length, shielded length and unshielded pieces, without the ends
def _measure(run):
    ends = [interval for slab in run for interval in slab.ends]
    measured = _without([slab.span for slab in run], ends)
    gaps = _without([interval for slab in run for interval in slab.gaps], ends)
    along_x = run[0].along_x
    low = min(slab.box.bottom if along_x else slab.box.left for slab in run)
    high = max(slab.box.top if along_x else slab.box.right for slab in run)
    pieces = [(gap_high - gap_low, db.Box(gap_low, low, gap_high, high) if along_x else
               db.Box(low, gap_low, high, gap_high)) for gap_low, gap_high in gaps]
    return _total(measured), _total(measured) - _total(gaps), pieces


def shield(extraction):
    ground = extraction.ground_net
    if ground not in extraction.nets:
        raise CheckFailed(f"no net labelled {ground} on li or metal, so nothing can shield {extraction.input_net}")
    reach = int(round(SHIELD_REACH_UM / extraction.dbu))
    ends = extraction.input_ends()

    # stretches
    stretches = []
    for layer, (below, above) in SHIELDED_LAYERS.items():
        wire = extraction.net_shapes(extraction.input_net, layer)
        beside = extraction.net_shapes(ground, layer) + wire
        cover = extraction.net_shapes(ground, below) + extraction.net_shapes(ground, above)
        for polygon in wire.each():
            slabs = [_slab(part.bbox(), beside, cover, ends, reach) for part in polygon.decompose_trapezoids()]
            length, shielded, pieces = 0, 0, []
            for run in _runs(slabs):
                run_length, run_shielded, run_pieces = _measure(run)
                length += run_length
                shielded += run_shielded
                pieces += run_pieces
            if length > 0:
                stretches.append((layer, polygon.bbox(), length, shielded, pieces))
    if not stretches:
        raise CheckFailed(f"{extraction.input_net} has no metal on met1 to met4 beyond {WIRE_END_UM:g} um of its "
                          f"device contacts and Cf's plate, so its shield cannot be measured")

    # least shielded stretch
    length = sum(stretch[2] for stretch in stretches)
    share = f"{100 * sum(stretch[3] for stretch in stretches) / length:.2f} % of the input net shielded"
    # Of equal shares the longer stretch is reported, and of equal pieces the one further left and down.
    layer, box, worst_length, worst_shielded, pieces = min(
        stretches, key=lambda stretch: (stretch[3] / stretch[2], -stretch[2], stretch[1].left, stretch[1].bottom))
    worst = f"{100 * worst_shielded / worst_length:.2f} %"
    if worst_shielded < SHIELD_SHARE * worst_length:
        _, gap = max(pieces, key=lambda piece: (piece[0], -piece[1].left, -piece[1].bottom))
        raise CheckFailed(f"the {layer} stretch {extraction.microns(box)} is shielded over {worst} of its "
                          f"{extraction.um(worst_length)} um, the longest unshielded piece is at "
                          f"{extraction.microns(gap)}, {share}")
    count = f"{len(stretches)} stretch{'es' if len(stretches) != 1 else ''}"
    return f"{count} of {extraction.um(length)} um, the least shielded at {worst}, {share}"


# CHECKS
CHECKS = [("guard ring", guard_ring), ("common centroid", common_centroid), ("shield", shield)]


def run(path, cell=None, block=CSA):
    if not block.layout_nets:
        return [f"layout: FAIL, block {block.cell} has no layout checks yet"], False
    try:
        extraction = Extraction(path, cell or block.cell, block.layout_nets)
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
