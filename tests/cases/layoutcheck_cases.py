import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, NSDM, PSDM = (67, 20), (67, 44), (68, 20), (93, 44), (94, 20)
VIA, MET2, VIA2, MET3, VIA3, MET4, CAPM = (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LI_LABEL, MET1_LABEL, MET2_LABEL, MET3_LABEL = (67, 5), (68, 5), (69, 5), (70, 5)

# Lengths are in nm, the database unit. M1 sits at the origin and the other device 5 um to its
# right. A ring is 0.3 um wide, and its psdm reaches 0.125 um beyond the tap on both sides.
RING_WIDTH = 300
IMPLANT_OVERLAP = 125
GRID = 5
OTHER_X = 5000
AROUND_M1 = db.Box(-1000, -1000, 2200, 2400)
AROUND_OTHER = db.Box(OTHER_X - 1000, -1000, OTHER_X + 2200, 2400)
AROUND_BOTH = db.Box(-1000, -1000, OTHER_X + 2200, 2400)
OUTSIDE_BOTH = db.Box(-2000, -2000, OTHER_X + 3200, 3400)


def paint(cell, layer, shape):
    cell.shapes(cell.layout().layer(*layer)).insert(shape)


def label(cell, name, x, y, layer=MET1_LABEL):
    paint(cell, layer, db.Text(name, db.Trans(x, y)))


def cut(cell, layer, x, y, half=85):
    paint(cell, layer, db.Box(x - half, y - half, x + half, y + half))


# DEVICES
# One finger on a 1.2 by 0.8 um diffusion, its gate contacted from li to met1 above the diffusion.
# The gate's met1 pad is centred on (600, 1185).
def transistor(layout, name, implant, well=False):
    cell = layout.create_cell(name)
    paint(cell, DIFF, db.Box(0, 0, 1200, 800))
    paint(cell, implant, db.Box(-130, -130, 1330, 930))
    if well:
        paint(cell, NWELL, db.Box(-400, -400, 1600, 1200))
    paint(cell, POLY, db.Box(450, -150, 750, 1400))
    for layer in (LICON, MCON):
        paint(cell, layer, db.Box(515, 1100, 685, 1270))
    paint(cell, LI, db.Box(470, 1050, 730, 1320))
    paint(cell, MET1, db.Box(440, 1020, 760, 1350))
    return cell


# RING
# The gap is a slit of one grid step across the middle of the left or right side. A tied ring has
# a contact stack on the middle of its top side with the vss label on the met1 pad. An untied ring
# has the same stack, and vss is labelled on a met1 pad of its own 3 um away.
def ring(cell, box, tied=True, gap=None, implant_gap=None):
    inner = box.enlarged(-RING_WIDTH, -RING_WIDTH)
    tap = db.Region(box) - db.Region(inner)
    implant = db.Region(box.enlarged(IMPLANT_OVERLAP, IMPLANT_OVERLAP)) - \
        db.Region(inner.enlarged(-IMPLANT_OVERLAP, -IMPLANT_OVERLAP))
    middle = (box.bottom + box.top) // 2
    slits = {
        "left": db.Box(box.left - 200, middle, inner.left + 200, middle + GRID),
        "right": db.Box(inner.right - 200, middle, box.right + 200, middle + GRID),
    }
    if gap:
        tap -= db.Region(slits[gap])
    if implant_gap:
        implant -= db.Region(slits[implant_gap])
    paint(cell, TAP, tap)
    paint(cell, PSDM, implant)
    paint(cell, LI, db.Region(box) - db.Region(inner))

    x = (box.left + box.right) // 2
    y = box.top - RING_WIDTH // 2
    for layer in (LICON, MCON):
        paint(cell, layer, db.Box(x - 85, y - 85, x + 85, y + 85))
    paint(cell, MET1, db.Box(x - 160, y - 160, x + 160, y + 160))
    if tied:
        label(cell, "vss", x, y)
    else:
        paint(cell, MET1, db.Box(x - 160, box.top + 3000, x + 160, box.top + 3320))
        label(cell, "vss", x, box.top + 3160)


# PAIR
# The halves of M10 (A) and M11 (B) share one diffusion from PAIR_X, each 500 nm of terminal, a
# gate and 500 nm of terminal, so that M10's and M11's sources ks lie between an outer and an
# inner half. A half is changed by its shift, width and length. The outer gates are joined by a
# metal1 strap over their heads and the inner ones by a poly bar below the diffusion, with a
# contact head further down. The ks terminals are joined in li below the row, and the drains are
# left bare. A dummy is a diffusion of its own DUMMY_GAP beyond the row's ends, with its
# terminals and gate joined in li.
PAIR_X = 12000
TERMINAL = 500
HALF_WIDTH = 500
HALF_LENGTH = 1000
DUMMY_GAP = 600
HEAD_Y = 1100
TAIL_Y = -1750
KS_Y = -950


IMPLANT = 130


def row(order="ABBA", changed=None, **change):
    halves = [dict(device=device, dx=0, dy=0, width=HALF_WIDTH, length=HALF_LENGTH) for device in order]
    if changed is not None:
        halves[changed].update(change)
    return halves


def poly_contact(cell, x, y):
    cut(cell, LICON, x, y)
    paint(cell, LI, db.Box(x - 130, y - 130, x + 130, y + 130))


def dummy(cell, left, width, net):
    right = left + 2 * TERMINAL + HALF_LENGTH
    paint(cell, DIFF, db.Box(left, 0, right, width))
    paint(cell, NSDM, db.Box(left, 0, right, width).enlarged(IMPLANT, IMPLANT))
    paint(cell, POLY, db.Box(left + TERMINAL, -200, right - TERMINAL, HEAD_Y + 200))
    cut(cell, LICON, (left + right) // 2, HEAD_Y)
    for x in (left + TERMINAL // 2, right - TERMINAL // 2):
        cut(cell, LICON, x, width // 2)
        paint(cell, LI, db.Box(x - 130, width // 2 - 130, x + 130, HEAD_Y + 130))
    paint(cell, LI, db.Box(left, HEAD_Y - 130, right, HEAD_Y + 130))
    label(cell, net, (left + right) // 2, HEAD_Y, LI_LABEL)


# A last outer half that is left off the strap has a gate of its own. Loose labels put vref and
# out on metal1 pads away from any gate.
def pair(cell, halves, dummies=("left", "right"), dummy_width=HALF_WIDTH, dummy_net="vss", beyond=False,
         last_off_strap=False):
    x = PAIR_X
    gates, diffusion = [], db.Region()
    for half in halves:
        x += TERMINAL
        gate = db.Box(x + half["dx"], half["dy"], x + half["dx"] + half["length"], half["dy"] + half["width"])
        diffusion += db.Region(gate.enlarged(TERMINAL, 0))
        gates.append(gate)
        x += half["length"]
    right = x + TERMINAL
    paint(cell, DIFF, diffusion.merged())
    paint(cell, NSDM, diffusion.sized(IMPLANT).merged())

    # gates
    nets = {"A": "vref", "B": "out"}
    outer = [gates[0], gates[-1]]
    inner = gates[1:-1]
    for gate in outer:
        x = gate.center().x
        paint(cell, POLY, db.Box(gate.left, -200, gate.right, HEAD_Y + 200))
        poly_contact(cell, x, HEAD_Y)
        if gate is outer[0] or not last_off_strap:
            cut(cell, MCON, x, HEAD_Y)
    paint(cell, MET1, db.Box(outer[0].center().x - 160, HEAD_Y - 160, outer[1].center().x + 160, HEAD_Y + 160))
    label(cell, nets[halves[0]["device"]], (outer[0].center().x + outer[1].center().x) // 2, HEAD_Y)
    for gate in inner:
        paint(cell, POLY, db.Box(gate.left, -700, gate.right, 800))
    paint(cell, POLY, db.Box(inner[0].left, -700, inner[-1].right, -400))
    middle = (inner[0].right + inner[-1].left) // 2
    paint(cell, POLY, db.Box(middle - 150, TAIL_Y - 150, middle + 150, -400))
    poly_contact(cell, middle, TAIL_Y)
    label(cell, nets[halves[1]["device"]], middle, TAIL_Y, LI_LABEL)

    # sources
    sources = [(gates[0].right + gates[1].left) // 2, (gates[-2].right + gates[-1].left) // 2]
    for source in sources:
        cut(cell, LICON, source, 250)
        paint(cell, LI, db.Box(source - 130, KS_Y - 150, source + 130, 380))
    paint(cell, LI, db.Box(sources[0] - 130, KS_Y - 150, sources[1] + 130, KS_Y + 150))

    # dummies
    if "left" in dummies:
        dummy(cell, PAIR_X - DUMMY_GAP - 2 * TERMINAL - HALF_LENGTH, dummy_width, dummy_net)
    if "right" in dummies:
        dummy(cell, right + DUMMY_GAP, dummy_width, dummy_net)
    if beyond:
        dummy(cell, right + 3 * DUMMY_GAP + 2 * TERMINAL + HALF_LENGTH, 800, "bias")


def loose_labels(cell):
    for index, net in enumerate(("vref", "out")):
        x = PAIR_X + 1000 * index
        paint(cell, MET1, db.Box(x - 160, -3160, x + 160, -2840))
        label(cell, net, x, -3000)


# INPUT WIRE
# The input leaves M1's gate pad upwards in metal2 and runs right at WIRE_Y to a via stack 0.8 um
# before the via3 on Cf's top plate at PLATE_X, which metal4 reaches from the stack. Measured
# beyond 1 um of M1's gate contact and of the plate's via3, the wire is 2.08 um upwards and
# 22.92 um to the right, 25 um in all. A stub of metal4 can rise from the stack, measured over
# 2 um above the plate's end, with vss metal3 under the given length of it.
WIRE_Y = 4500
PLATE_X = 24455
STACK_X = PLATE_X - 800
WIRE_END_Y = 2270
WIRE_END_X = PLATE_X - 1085
MEASURED = 25000
NOTCH_X = 10000
STUB_END_Y = WIRE_Y + 1085
STUB = 2000


def input_wire(cell, stub=None):
    cut(cell, VIA, *GATE)
    paint(cell, MET2, db.Box(GATE[0] - 150, GATE[1] - 150, GATE[0] + 150, WIRE_Y + 150))
    paint(cell, MET2, db.Box(GATE[0] - 150, WIRE_Y - 150, STACK_X + 150, WIRE_Y + 150))
    cut(cell, VIA2, STACK_X, WIRE_Y)
    paint(cell, MET3, db.Box(STACK_X - 160, WIRE_Y - 160, STACK_X + 160, WIRE_Y + 160))
    cut(cell, VIA3, STACK_X, WIRE_Y)
    paint(cell, MET4, db.Box(STACK_X - 160, WIRE_Y - 160, PLATE_X + 160, WIRE_Y + 160))
    cut(cell, VIA3, PLATE_X, WIRE_Y)
    paint(cell, CAPM, db.Box(PLATE_X - 300, WIRE_Y - 1000, PLATE_X + 1700, WIRE_Y + 1000))
    paint(cell, MET3, db.Box(PLATE_X - 440, WIRE_Y - 1140, PLATE_X + 1840, WIRE_Y + 1140))
    if stub is not None:
        paint(cell, MET4, db.Box(STACK_X - 160, WIRE_Y, STACK_X + 160, STUB_END_Y + STUB))
        paint(cell, MET3, db.Box(STACK_X - 250, STUB_END_Y, STACK_X + 250, STUB_END_Y + stub))
        label(cell, "vss", STACK_X, STUB_END_Y + stub // 2, MET3_LABEL)


# SHIELD
# "above" is a vss plate of metal3 over the measured wire from start upwards to end on the right,
# with notches over the wire, each given by its start and length. The plate stays joined above the
# notches. "sides" and "below" keep the plate over the upward run and the corner up to x = 1250
# only, and shield the rest with metal2 rails at the given spacing, or one rail, or a metal1 band
# under it. A tied ring's vss pad lies under the upward run from 2.09 to 2.41 um, so the start
# is moved on a case whose ring is not tied.
def shield(cell, kind="above", start=WIRE_END_Y, end=WIRE_END_X, notches=(), spacing=300, between=None):
    corner = 1250 if kind != "above" else end
    plate = db.Region(db.Box(GATE[0] - 250, start, GATE[0] + 250, WIRE_Y + 500))
    plate += db.Region(db.Box(GATE[0] - 250, WIRE_Y - 250, corner, WIRE_Y + 500))
    for x, length in notches:
        plate -= db.Region(db.Box(x, WIRE_Y - 250, x + length, WIRE_Y + 250))
    paint(cell, MET3, plate.merged())
    label(cell, "vss", GATE[0], WIRE_Y + 400, MET3_LABEL)

    top, bottom = WIRE_Y + 150, WIRE_Y - 150
    rails = {
        "sides": [db.Box(corner, top + spacing, WIRE_END_X, top + spacing + 300),
                  db.Box(corner, bottom - spacing - 300, WIRE_END_X, bottom - spacing)],
        "one_side": [db.Box(corner, top + spacing, WIRE_END_X, top + spacing + 300)],
    }
    for rail in rails.get(kind, []):
        paint(cell, MET2, rail)
        label(cell, "vss", rail.center().x, rail.center().y, MET2_LABEL)
    # a 0.14 um metal2 wire of another net, 0.14 um above the input, inside the upper rail's spacing
    if between:
        wire = db.Box(corner, top + 140, WIRE_END_X, top + 280)
        paint(cell, MET2, wire)
        label(cell, between, wire.center().x, wire.center().y, MET2_LABEL)
    if kind == "below":
        band = db.Box(corner, WIRE_Y - 250, WIRE_END_X, WIRE_Y + 250)
        paint(cell, MET1, band)
        label(cell, "vss", band.center().x, band.center().y)


# CASES
# Each case names its rings in drawing order, the other device and where the in label sits, and
# then the pair and the input's shield. The gate pad of M1 is at (600, 1185), a point beside the
# gate on no met1 at (600, 600), and a met1 pad on no gate at (-2840, 160). M1's diffusion starts
# at x = 0, so a ring box from x = -300 has its inner edge on it. The outer edge of AROUND_M1 is
# at x = 2200, where the other device's diffusion starts in the touching case.
GATE = (600, 1185)
GOOD_PAIR = dict(halves=row())
GOOD_SHIELD = dict(kind="above")


def case(*rings, other="nfet", other_x=OTHER_X, in_label=GATE, pair=GOOD_PAIR, loose=False, wire=True, stub=None,
         shield=GOOD_SHIELD):
    return dict(rings=rings, other=other, other_x=other_x, in_label=in_label, pair=pair, loose=loose, wire=wire,
                stub=stub, shield=shield)


def ringed(**changes):
    return case(dict(box=AROUND_M1), **changes)


# The outer half is moved by 110 or 90 nm, which moves its device's centroid by 55 or 45 nm.
CENTROID_CASES = {
    f"centroid_{axis}_{order.lower()}_{name}": ringed(pair=dict(halves=row(order, 0, **{f"d{axis}": shift})))
    for axis in ("x", "y") for order in ("ABBA", "BAAB") for name, shift in (("over", 110), ("under", 90))
}


CASES = {
    "closed": case(dict(box=AROUND_M1)),
    "gap_left": case(dict(box=AROUND_M1, gap="left")),
    "gap_right": case(dict(box=AROUND_M1, gap="right")),
    "implant_gap": case(dict(box=AROUND_M1, implant_gap="right")),
    "floating": case(dict(box=AROUND_M1, tied=False)),
    "m1_touching_ring": case(dict(box=db.Box(-300, -1000, 2200, 2400))),
    "m1_under_ring": case(dict(box=db.Box(-295, -1000, 2200, 2400))),
    "other_touching_ring": case(dict(box=AROUND_M1), other_x=2200),
    "other_under_ring": case(dict(box=AROUND_M1), other_x=2195),
    "around_other": case(dict(box=AROUND_OTHER)),
    "around_both": case(dict(box=AROUND_BOTH)),
    "around_both_pfet": case(dict(box=AROUND_BOTH), other="pfet"),
    "nested_inner_first": case(dict(box=AROUND_M1, tied=False), dict(box=OUTSIDE_BOTH)),
    "nested_outer_first": case(dict(box=OUTSIDE_BOTH), dict(box=AROUND_M1, tied=False)),
    "nested_good_inner_first": case(dict(box=AROUND_M1), dict(box=OUTSIDE_BOTH)),
    "nested_good_outer_first": case(dict(box=OUTSIDE_BOTH), dict(box=AROUND_M1)),
    "no_in_label": case(dict(box=AROUND_M1), in_label=None),
    "in_off_metal": case(dict(box=AROUND_M1), in_label=(600, 600)),
    "in_not_on_gate": case(dict(box=AROUND_M1), in_label=(-2840, 160)),
    **CENTROID_CASES,
    "baab": ringed(pair=dict(halves=row("BAAB"))),
    "no_dummy_left": ringed(pair=dict(halves=row(), dummies=("right",))),
    "no_dummy_right": ringed(pair=dict(halves=row(), dummies=("left",))),
    "dummy_off_vss": ringed(pair=dict(halves=row(), dummy_net="bias")),
    "dummy_narrow": ringed(pair=dict(halves=row(), dummy_width=HALF_WIDTH - GRID)),
    "halves_unequal_width": ringed(pair=dict(halves=row(changed=3, width=HALF_WIDTH + GRID))),
    "halves_unequal_length": ringed(pair=dict(halves=row(changed=2, length=HALF_LENGTH + GRID))),
    "no_pair": ringed(pair=None),
    "pair_labels_off_gates": ringed(pair=None, loose=True),
    "half_off_vref": ringed(pair=dict(halves=row(), last_off_strap=True)),
    "gate_beyond_right": ringed(pair=dict(halves=row(), beyond=True)),
    "shield_notch_over": ringed(shield=dict(notches=[(NOTCH_X, MEASURED // 10 + GRID)])),
    "shield_notch_under": ringed(shield=dict(notches=[(NOTCH_X, MEASURED // 10 - GRID)])),
    "shield_notches_long_first": ringed(shield=dict(notches=[(NOTCH_X, 1500), (NOTCH_X + 5000, 1200)])),
    "shield_notches_long_second": ringed(shield=dict(notches=[(NOTCH_X, 1200), (NOTCH_X + 5000, 1500)])),
    "stub_worse": ringed(stub=STUB // 2, shield=dict(notches=[(NOTCH_X, MEASURED // 10 + GRID)])),
    "wire_worse": ringed(stub=STUB - STUB // 20, shield=dict(notches=[(NOTCH_X, MEASURED // 10 + GRID)])),
    "shield_late": case(dict(box=AROUND_M1, tied=False), shield=dict(start=WIRE_END_Y + GRID)),
    "shield_short": ringed(shield=dict(end=WIRE_END_X - GRID)),
    "no_shield": ringed(shield=None),
    "shield_sides": ringed(shield=dict(kind="sides", spacing=500)),
    "shield_sides_apart": ringed(shield=dict(kind="sides", spacing=500 + GRID)),
    "shield_one_side": ringed(shield=dict(kind="one_side", spacing=300)),
    "shield_net_between": ringed(shield=dict(kind="sides", spacing=420, between="ibias")),
    "shield_below": ringed(shield=dict(kind="below")),
    "no_wire": ringed(wire=False, shield=None),
    "no_vss": case(pair=None, shield=None),
}


def build(name):
    spec = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("csa")

    nfet = transistor(layout, "nfet", NSDM)
    other = transistor(layout, "pfet", PSDM, well=True) if spec["other"] == "pfet" else nfet
    top.insert(db.CellInstArray(nfet.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(other.cell_index(), db.Trans(spec["other_x"], 0)))
    label(top, "bias", spec["other_x"] + GATE[0], GATE[1])

    paint(top, MET1, db.Box(-3000, 0, -2680, 320))
    if spec["in_label"]:
        label(top, "in", *spec["in_label"])

    for ring_spec in spec["rings"]:
        ring(top, **ring_spec)

    if spec["pair"]:
        pair(top, **spec["pair"])
    if spec["loose"]:
        loose_labels(top)
    if spec["wire"]:
        input_wire(top, spec["stub"])
    if spec["shield"]:
        shield(top, **spec["shield"])
    return layout


def write(name, path):
    build(name).write(str(path))
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(write(name, folder / f"layoutcheck_{name}.gds"))
