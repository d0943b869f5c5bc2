import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, NSDM, PSDM = (67, 20), (67, 44), (68, 20), (93, 44), (94, 20)
MET1_LABEL = (68, 5)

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


def label(cell, name, x, y):
    paint(cell, MET1_LABEL, db.Text(name, db.Trans(x, y)))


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


# CASES
# Each case names its rings in drawing order, the other device and where the in label sits. The
# gate pad of M1 is at (600, 1185), a point beside the gate on no met1 at (600, 600), and a met1
# pad on no gate at (-2840, 160). M1's diffusion starts at x = 0, so a ring box from x = -300 has
# its inner edge on it. The outer edge of AROUND_M1 is at x = 2200, where the other device's
# diffusion starts in the touching case.
GATE = (600, 1185)


def case(*rings, other="nfet", other_x=OTHER_X, in_label=GATE):
    return dict(rings=rings, other=other, other_x=other_x, in_label=in_label)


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
    return layout


def write(name, path):
    build(name).write(str(path))
    return path


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    folder.mkdir(parents=True, exist_ok=True)
    for name in CASES:
        print(write(name, folder / f"layoutcheck_{name}.gds"))
