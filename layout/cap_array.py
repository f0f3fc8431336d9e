# ============================================================================
# cap_array.py  integrator unit capacitor array layout
# ============================================================================
import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Grid and unit
# ----------------------------------------------------------------------------
UNIT      = "11.495u"
PITCH_X   = 14.0       # 2.66 um between top plates for one TopMetal2 track
PITCH_Y   = 13.3       # 0.6 um between bottom plates, wide Metal5 (M5.f)
COLUMNS   = 17
ROWS      = 9
CENTRE    = 5.75       # unit centre from its MIM corner, on the 5 nm grid
CHANNEL   = 12.745     # middle of the gap between a unit and the next to its right
TOP_EDGE  = 11.415     # top plate edge, as the PCell draws it
PLATE_LOW = -0.6       # bottom plate edge below the MIM
PLATE_TOP = 12.095

PORTS = ["ci1_t", "ci1_b", "ci2_t", "ci2_b", "ci3_t", "ci3_b",
         "c1in_t", "c1in_b", "c1d_t", "c1d_b", "c1c_t", "c1c_b",
         "c2a_t", "c2a_b", "c2b_t", "c2b_b",
         "c3a_t", "c3a_b", "c3d_t", "c3d_b", "vss"]
CAPACITORS = [port[:-2] for port in PORTS if port.endswith("_t")]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Branch units around the centre unit (8, 4), each with its channel and exit:
# (column, row): (capacitor, channel to the right of column, +1 up / -1 down)
BRANCH = {
    (8, 4):  ("c1in", 7, +1),
    (6, 4):  ("c1d",  5, +1),
    (7, 3):  ("c1c",  6, -1),
    (7, 4):  ("c2a",  6, +1),
    (9, 4):  ("c2a",  9, -1),
    (9, 5):  ("c2b",  9, +1),
    (8, 3):  ("c3a",  7, -1),
    (8, 5):  ("c3a",  8, +1),
    (10, 4): ("c3d", 10, -1),
}

# Integrating units sit in column segments, mostly whole columns to keep
# other capacitors' bottom plates off their edges. A segment leaves the array
# over its own units only: rows below a column's split exit down, the rest exit up.
# (column, +1 up / -1 down): capacitor. The point mirror of a segment
# (16 - column, opposite exit) always carries the same capacitor.
SEGMENT = {
    (1, +1): "ci1", (1, -1): "ci1", (3, +1): "ci1", (3, -1): "ci1", (8, +1): "ci1",
    (2, +1): "ci2", (2, -1): "ci2", (7, +1): "ci2", (7, -1): "ci2", (5, +1): "ci2",
    (4, +1): "ci3", (4, -1): "ci3", (6, +1): "ci3", (6, -1): "ci3", (5, -1): "ci3",
}
SEGMENT.update({(16 - column, -exit): name for (column, exit), name in list(SEGMENT.items())})


def segment_exit(column, row):
    """Exit side of the integrating unit at (column, row)."""
    if column <= 5:
        return -1 if row <= 3 else +1
    if column >= 11:
        return -1 if row <= 4 else +1
    return -1 if row < 4 else +1


def capacitor_at(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "vss"
    if (column, row) in BRANCH:
        return BRANCH[(column, row)][0]
    return SEGMENT[(column, segment_exit(column, row))]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cap_array")

LAYER = {name: layout.layer(number, 0) for name, number in
         [("metal3", 30), ("via3", 49), ("metal4", 50), ("via4", 66), ("metal5", 67),
          ("topvia1", 125), ("metal_t1", 126), ("topvia2", 133), ("metal_t2", 134)]}
TEXT = {name: layout.layer(number, 25) for name, number in
        [("metal3", 30), ("metal4", 50), ("metal5", 67)]}


def snap(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(
        pya.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(layer, text, x, y):
    top.shapes(TEXT[layer]).insert(pya.Text(text, pya.Trans(snap(x), snap(y))))


def origin(column, row):
    return column * PITCH_X, row * PITCH_Y


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
unit = layout.create_cell("cmim", "SG13_dev", {"w": UNIT, "l": UNIT})
for column in range(COLUMNS):
    for row in range(ROWS):
        x, y = origin(column, row)
        top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(snap(x), snap(y))))

# ----------------------------------------------------------------------------
# Dummy ring
# ----------------------------------------------------------------------------
# Every dummy's top plate is carried out past its outer edge and dropped
# through TopVia1 onto its own bottom plate, so all plates of the ring are vss.
WIDTH = (COLUMNS - 1) * PITCH_X
HEIGHT = (ROWS - 1) * PITCH_Y
TIE = 2.5
for column in range(COLUMNS):
    for row in range(ROWS):
        if capacitor_at(column, row) != "vss":
            continue
        x, y = origin(column, row)
        if row in (0, ROWS - 1):
            side = -1 if row == 0 else +1
            edge = y + (0.075 if side < 0 else TOP_EDGE)
            outer = y + (PLATE_LOW - TIE if side < 0 else PLATE_TOP + TIE)
            box("metal_t1", x + 0.075, edge, x + TOP_EDGE, outer)
            for via in range(5):
                square("topvia1", x + 1.75 + 2.0 * via, outer - side * 1.0, 0.42)
        else:
            side = -1 if column == 0 else +1
            edge = x + (0.075 if side < 0 else TOP_EDGE)
            outer = x + (PLATE_LOW - TIE if side < 0 else PLATE_TOP + TIE)
            box("metal_t1", edge, y + 0.075, outer, y + TOP_EDGE)
            for via in range(5):
                square("topvia1", outer - side * 1.0, y + 1.75 + 2.0 * via, 0.42)

# bottom plates of the ring merged into one vss frame
LOW, HIGH = PLATE_LOW - TIE, PLATE_TOP + TIE
box("metal5", LOW, LOW, WIDTH + HIGH, PLATE_TOP)
box("metal5", LOW, HEIGHT + PLATE_LOW, WIDTH + HIGH, HEIGHT + HIGH)
box("metal5", LOW, LOW, PLATE_TOP, HEIGHT + HIGH)
box("metal5", WIDTH + PLATE_LOW, LOW, WIDTH + HIGH, HEIGHT + HIGH)

# ----------------------------------------------------------------------------
# Top plates
# ----------------------------------------------------------------------------
# Top plates leave the array on TopMetal2, running over their own units, over
# dummies or along the gaps between units, never across another capacitor.
# Past the ring each wire steps down to a Metal5 stub that meets its
# capacitor's Metal4 bus; buses of one capacitor above and below are joined on
# Metal5 at the right.
STACK = 6.5                  # stack centre beyond the ring's MIM edge
BUS_START = 10.0             # first bus beyond the ring's MIM edge
BUS_PITCH = 2.5
exits = {+1: [], -1: []}     # (capacitor, x) of every wire leaving the array


def stack_y(side):
    return HEIGHT + 11.495 + STACK if side > 0 else -STACK


def via_stack(x, side):
    y = stack_y(side)
    square("metal_t1", x, y, 3.0)
    square("metal5", x, y, 3.0)
    square("topvia2", x, y, 0.9)
    square("topvia1", x, y, 0.42)


# integrating segments
for (column, side), name in SEGMENT.items():
    rows = [row for row in range(1, ROWS - 1)
            if (column, row) not in BRANCH and segment_exit(column, row) == side]
    x = origin(column, 0)[0] + CENTRE
    inner = min(rows) if side > 0 else max(rows)
    start = inner * PITCH_Y + CENTRE - side * 1.5
    box("metal_t2", x - 1.5, start, x + 1.5, stack_y(side) + side * 1.5)
    for row in rows:
        square("topvia2", x, row * PITCH_Y + CENTRE, 0.9)
    via_stack(x, side)
    exits[side].append((name, x))

# branch units
for (column, row), (name, channel, side) in BRANCH.items():
    x, y = origin(column, row)
    track = channel * PITCH_X + CHANNEL
    square("topvia2", x + CENTRE, y + CENTRE, 0.9)
    toward = 1 if track > x + CENTRE else -1
    box("metal_t2", x + CENTRE - toward * 1.0, y + CENTRE - 1.0, track, y + CENTRE + 1.0)
    box("metal_t2", track - 1.0, y + CENTRE - side * 1.0, track + 1.0, stack_y(side) + side * 1.5)
    via_stack(track, side)
    exits[side].append((name, track))

# buses
both = sorted({name for name, _ in exits[+1]} & {name for name, _ in exits[-1]},
              key=CAPACITORS.index)
join_x = {name: WIDTH + 11.495 + 6.0 + index * BUS_PITCH for index, name in enumerate(both)}
bus_y = {}
for side in (+1, -1):
    names = sorted({name for name, _ in exits[side]}, key=CAPACITORS.index)
    for index, name in enumerate(names):
        y = (HEIGHT + 11.495 + BUS_START + index * BUS_PITCH if side > 0
             else -BUS_START - index * BUS_PITCH)
        bus_y[(name, side)] = y
        xs = [x for other, x in exits[side] if other == name]
        right = join_x.get(name, max(xs))
        box("metal4", min(xs) - 0.5, y - 0.5, right + 0.5, y + 0.5)
        for x in xs:
            box("metal5", x - 0.5, stack_y(side), x + 0.5, y + side * 0.5)
            square("via4", x, y, 0.19)
for name, x in join_x.items():
    low, high = bus_y[(name, -1)], bus_y[(name, +1)]
    box("metal5", x - 0.5, low - 0.5, x + 0.5, high + 0.5)
    square("via4", x, low, 0.19)
    square("via4", x, high, 0.19)

# ----------------------------------------------------------------------------
# Bottom plates
# ----------------------------------------------------------------------------
# Each row has one Metal3 track per capacitor under its bottom plates, which
# shield the top plates from it. Metal4 under every gap between columns, tied
# to the vss frame at both ends, closes the slots between the bottom plates.
# Tracks run out to the left, to one Metal4 bus per capacitor.
TRACK_PITCH = 1.2
left_x = {name: LOW - 3.0 - index * 1.5 for index, name in enumerate(CAPACITORS)}
bus_span = {}
for row in range(1, ROWS - 1):
    names = sorted({capacitor_at(column, row) for column in range(1, COLUMNS - 1)},
                   key=CAPACITORS.index)
    for index, name in enumerate(names):
        y = row * PITCH_Y + 1.0 + index * TRACK_PITCH
        columns = [column for column in range(1, COLUMNS - 1) if capacitor_at(column, row) == name]
        far = max(columns) * PITCH_X + CENTRE
        box("metal3", left_x[name] - 0.3, y - 0.3, far + 1.0, y + 0.3)
        square("via3", left_x[name], y, 0.19)
        for column in columns:
            x = column * PITCH_X + CENTRE
            box("metal4", x - 0.8, y - 0.3, x + 0.8, y + 0.3)
            for offset in (-0.5, 0.0, 0.5):
                square("via4", x + offset, y, 0.19)
                square("via3", x + offset, y, 0.19)
        low, high = bus_span.get(name, (y, y))
        bus_span[name] = (min(low, y), max(high, y))
for name, (low, high) in bus_span.items():
    x = left_x[name]
    box("metal4", x - 0.3, low - 0.3, x + 0.3, high + 0.3)
for column in range(COLUMNS - 1):
    x = column * PITCH_X + CHANNEL
    box("metal4", x - 0.85, 6.0, x + 0.85, HEIGHT + 6.0)
    square("via4", x, 8.0, 0.19)
    square("via4", x, HEIGHT + 4.0, 0.19)

# ----------------------------------------------------------------------------
# Port labels, in the schematic's order
# ----------------------------------------------------------------------------
for port in PORTS[:-1]:
    name, plate = port[:-2], port[-1]
    if plate == "t":
        side = +1 if (name, +1) in bus_y else -1
        xs = [x for other, x in exits[side] if other == name]
        label("metal4", port, min(xs), bus_y[(name, side)])
    else:
        label("metal4", port, left_x[name], bus_span[name][0])
label("metal5", "vss", WIDTH / 2, LOW + 1.0)

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
if len(sys.argv) < 3:
    sys.exit(0)

COLOURS = {(67, 0): 0x3060c0, (36, 0): 0xc0a020, (126, 0): 0xd04040,
           (134, 0): 0x40a040, (50, 0): 0x8040c0, (30, 0): 0x40a0a0}
SCALE = 3

top.flatten(True)
box = top.bbox()
width, height = box.width() * layout.dbu * SCALE, box.height() * layout.dbu * SCALE
pixels = pya.PixelBuffer(int(width) + 1, int(height) + 1)
pixels.fill(0xffffff)

# layers painted bottom up,, one pixel each SCALE of a um
for (number, purpose), colour in COLOURS.items():
    index = layout.find_layer(number, purpose)
    if index is None:
        continue
    for polygon in pya.Region(top.begin_shapes_rec(index)).each():
        shape = polygon.bbox()
        x1 = int((shape.left - box.left) * layout.dbu * SCALE)
        x2 = int((shape.right - box.left) * layout.dbu * SCALE)
        y1 = int((box.top - shape.top) * layout.dbu * SCALE)
        y2 = int((box.top - shape.bottom) * layout.dbu * SCALE)
        for y in range(max(y1, 0), min(y2, pixels.height())):
            for x in range(max(x1, 0), min(x2, pixels.width())):
                pixels.set_pixel(x, y, colour)
pixels.write_png(sys.argv[2])
