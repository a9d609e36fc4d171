import os
import sys

import klayout.db as db

sys.modules.setdefault("pya", db)

# The kit's RF PCells log through pya.Logger, which the standalone klayout.db module lacks.
if not hasattr(db, "Logger"):
    class Logger:
        @staticmethod
        def warn(message):
            pass
        info = error = debug = warn
    db.Logger = Logger

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
    "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# via name, size, space, enclosure by the lower and by the upper metal
# The lower vias take the 0.29 um space of arrays larger than 3 x 3 everywhere.
VIAS = [
    ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    ("TopVia2", 0.90, 1.06, 0.50, 0.50),
]


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.rows = {}

    def layer(self, name, datatype=0):
        return self.layout.layer(LAYERS[name], datatype)

    def rect(self, name, x1, y1, x2, y2, cell=None):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        (cell or self.top).shapes(self.layer(name)).insert(box)

    def pin(self, name, text, x1, y1, x2, y2):
        self.rect(name, x1, y1, x2, y2)
        pin_layer = self.layer(name, 2)
        self.top.shapes(pin_layer).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        at = db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
        self.top.shapes(pin_layer).insert(db.Text(text, at))

    def name(self, metal, text, x, y):
        """A net name that is no port, on the metal's text layer."""
        self.top.shapes(self.layer(metal, 25)).insert(db.Text(text, db.Trans(um(x), um(y))))

    def via_array(self, via, x1, y1, x2, y2, cell=None):
        x1, y1, x2, y2 = sorted_box(x1, y1, x2, y2)
        name, size, space, lower, upper = via
        inset = max(lower, upper)
        width, height = x2 - x1 - 2 * inset, y2 - y1 - 2 * inset
        columns = max(1, int((width + space) // (size + space)))
        rows = max(1, int((height + space) // (size + space)))
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        if span_x > width + 1e-6 or span_y > height + 1e-6:
            raise ValueError(f"{name} does not fit in {x1},{y1},{x2},{y2}")
        left = round((x1 + x2 - span_x) / 2, 3)
        bottom = round((y1 + y2 - span_y) / 2, 3)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(name, x, y, x + size, y + size, cell)

    def stack(self, lower, upper, x1, y1, x2, y2, cell=None):
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.rect(metal, x1, y1, x2, y2, cell)
        for via in VIAS[first:last]:
            self.via_array(via, x1, y1, x2, y2, cell)

    def device(self, pcell, params, trans=db.Trans()):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(pcell, "SG13_dev", params)
        self.top.insert(db.CellInstArray(self.pcells[key].cell_index(), trans))
        return self.pcells[key]


def single_mos(drawing, kind, width, x, y):
    """A one-finger PCell at (x, y) with a gate contact below the channel; returns its left and right
    diffusion strips and the gate pad (Metal1)."""
    cell = drawing.device(kind, {"w": f"{width:g}u", "l": "0.13u", "ng": "1"}, place(x, y))
    gate = shapes_of(drawing, cell, "GatPoly")[0]
    strips = sorted(set(shapes_of(drawing, cell, "Metal1")))  # the pmos PCell draws each strip twice
    if len(strips) != 2:
        raise ValueError(f"unexpected {kind} PCell for w={width}")
    left, right = x + gate[0] - 0.12, x + gate[2] + 0.12
    centre = x + (gate[0] + gate[2]) / 2
    drawing.rect("GatPoly", left, y - 0.66, right, y - 0.18)
    drawing.rect("Cont", centre - 0.08, y - 0.50, centre + 0.08, y - 0.34)
    drawing.rect("Metal1", left, y - 0.56, right, y - 0.28)
    left_strip, right_strip = (moved(place(x, y), *box) for box in strips)
    return {"left": left_strip, "right": right_strip, "gate": (left, y - 0.56, right, y - 0.28)}


def place(x, y, mirror_x=False, mirror_y=False):
    if mirror_x and mirror_y:
        rotation = db.Trans.R180
    elif mirror_x:
        rotation = db.Trans.M90
    elif mirror_y:
        rotation = db.Trans.M0
    else:
        rotation = db.Trans.R0
    return db.Trans(rotation, um(x), um(y))


def moved(trans, x1, y1, x2, y2):
    box = db.DBox(x1, y1, x2, y2).transformed(db.DCplxTrans(trans.to_dtype(0.001)))
    return box.left, box.bottom, box.right, box.top


def shapes_of(drawing, cell, name):
    region = db.Region(cell.begin_shapes_rec(drawing.layer(name)))
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region.each()))


DRAIN_GAP = 1.2  # drain bar above the finger tops, 0.4 um clear of the source bar


def mos_row(drawing, fingers, finger_width, length):
    """An nmos PCell with its gate strapped below and its fingers strapped above, the sources on a
    Metal1 bar and the drains on a Metal2 bar above it."""
    key = (fingers, finger_width, length)
    if key in drawing.rows:
        return drawing.rows[key]
    row = drawing.layout.create_cell(f"nmos_row_{fingers}x{finger_width:g}_{length:g}")
    params = {"w": f"{fingers * finger_width:g}u", "l": f"{length:g}u", "ng": str(fingers)}
    device = drawing.layout.create_cell("nmos", "SG13_dev", params)
    row.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    strips = [box for box in shapes_of(drawing, device, "Metal1") if box[3] - box[1] > 0.5]
    gates = [box for box in shapes_of(drawing, device, "GatPoly")]
    active = shapes_of(drawing, device, "Activ")
    width = max(box[2] for box in active)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise ValueError(f"unexpected nmos PCell for {params}")

    # GATE BAR
    poly_left, poly_right = gates[0][0] - 0.12, gates[-1][2] + 0.12
    drawing.rect("GatPoly", poly_left, -0.66, poly_right, -0.18, row)
    for gate in gates:
        centre = (gate[0] + gate[2]) / 2
        drawing.rect("Cont", centre - 0.08, -0.50, centre + 0.08, -0.34, row)
    drawing.rect("Metal1", poly_left, -0.56, poly_right, -0.28, row)

    # SOURCE AND DRAIN STRAPS
    top = max(box[3] for box in active)
    for index, strip in enumerate(strips):
        centre = (strip[0] + strip[2]) / 2
        if index % 2 == 0:
            drawing.rect("Metal1", strip[0], top - 0.01, strip[2], top + 0.30, row)
            continue
        # One Via1 at the top of each drain finger, on a Metal1 landing widened from 0.16 to 0.21 um.
        # Drain metal kept off the channel this way couples less to the source strips.
        drawing.rect("Metal1", centre - 0.105, top - 0.45, centre + 0.105, top, row)
        drawing.rect("Via1", centre - 0.095, top - 0.40, centre + 0.095, top - 0.21, row)
        drawing.rect("Metal2", centre - 0.13, top - 0.45, centre + 0.13, top + DRAIN_GAP, row)
    drawing.rect("Metal1", strips[0][0], top + 0.30, strips[-1][2], top + 0.80, row)

    geometry = {
        "cell": row,
        "width": width,
        "gate": (poly_left, -0.56, poly_right, -0.28),
        "source": (strips[0][0], top + 0.30, strips[-1][2], top + 0.80),
        "drain": (strips[1][0] - 0.05, top + DRAIN_GAP, strips[-2][2] + 0.05, top + DRAIN_GAP + 2.0),
    }
    drawing.rect("Metal2", *geometry["drain"], cell=row)
    drawing.rows[key] = geometry
    return geometry


def put_row(drawing, geometry, trans):
    drawing.top.insert(db.CellInstArray(geometry["cell"].cell_index(), trans))
    return {name: moved(trans, *geometry[name]) for name in ("gate", "source", "drain")}


SEGMENT_PITCH = 1.4


def segments_width(segments):
    return (segments - 1) * SEGMENT_PITCH + 0.5


def resistor(drawing, kind, length, segments, x, y):
    """A resistor PCell with its first terminal at (x, y) upward; returns the two end pads (Metal1)."""
    params = {"w": "0.5u", "l": f"{length / segments:g}u", "b": "0"}
    if kind == "rsil":
        params.pop("b")
    if segments > 1:
        # 1.4 um pitch keeps the salicide block of neighbouring segments 0.5 um apart (Sal.b)
        params.update({"NumberOfSegments": segments, "SegmentConnection": "Serial",
                       "SegmentSpacing": f"{SEGMENT_PITCH:g}u"})
    cell = drawing.device(kind, params, place(x, y))
    boxes = shapes_of(drawing, cell, "Metal1")
    links = [box for box in boxes if box[2] - box[0] > 0.6]
    ends = [box for box in boxes if box[2] - box[0] < 0.6
            and not any(link[0] <= box[0] and box[2] <= link[2] and link[1] == box[1] for link in links)]
    if len(ends) != 2:
        raise ValueError(f"{kind} PCell ends not found")
    return [moved(place(x, y), *box) for box in sorted(ends)]


def tank_cap(drawing, size, x, y):
    """A cap_cmim with its lower left MIM corner at (x, y); returns the top plate (TopMetal1) box."""
    cell = drawing.device("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, place(x, y))
    return moved(place(x, y), *shapes_of(drawing, cell, "TopMetal1")[0])


def varactor(drawing, trans):
    """An rfnmos varactor with drain and source joined; returns its gate and channel pads
    (Metal2 to Metal5 stacks)."""
    if "varactor" not in drawing.rows:
        cell = drawing.layout.create_cell("varactor")
        device = drawing.layout.create_cell("rfnmos", "SG13_dev",
                                            {"w": "11.58u", "l": "0.25u", "ng": "6", "model": "sg13_lv_nmos"})
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

        # CHANNEL
        # The bar joins the ends of the PCell's Metal2 source and drain strips, wherever the finger width
        # puts them.
        end = max(box[2] for box in shapes_of(drawing, device, "Metal2"))
        drawing.rect("Metal2", end, 1.30, end + 0.48, 5.28, cell)
        drawing.rect("Metal2", end, 2.90, end + 2.28, 3.70, cell)
        drawing.stack("Metal2", "Metal5", end + 1.48, 2.90, end + 2.28, 3.70, cell)

        # GATE
        # The gate ring is 0.30 um wide, just enough for one row of Via1 with its enclosure.
        for number in range(3):
            left = 0.80 + number * 0.45
            drawing.rect("Via1", left, 5.625, left + 0.19, 5.815, cell)
        drawing.rect("Metal2", 0.71, 5.57, 2.10, 5.87, cell)
        drawing.rect("Metal2", 0.71, 5.57, 1.51, 7.90, cell)
        drawing.stack("Metal2", "Metal5", 0.71, 7.10, 1.51, 7.90, cell)
        drawing.rows["varactor"] = cell
    drawing.top.insert(db.CellInstArray(drawing.rows["varactor"].cell_index(), trans))
    end = max(box[2] for box in shapes_of(drawing, drawing.rows["varactor"], "Metal2")) - 2.28
    return moved(trans, 0.71, 7.10, 1.51, 7.90), moved(trans, end + 1.48, 2.90, end + 2.28, 3.70)


# FLOOR PLAN
# x = 0 is the symmetry axis: tankp and the devices on it are on the left, tankn mirrored on the right.
TANK_LINE = (3.0, 9.0)       # TopMetal2 tank lines, 6 um wide
INNER_CAPS = 13.0            # inner cap column ends here, far enough from the axis for the crossing stubs
OUTER_CAPS = 48.0            # outer cap column starts here
RAIL = (71.5, 73.5)          # ground rails at both sides
TAIL_Y = 57.5
PAIR_Y = 69.5
VB_Y = (79.2, 79.7)
ROW_Y = (81.5, 111.0, 128.5)
TOP = 146.0
VGF_LANE = 45.5              # Metal3 lanes of the filtered varactor gate bias
VCTRL_LANE = 31.5            # Metal3 lanes of the tuning voltage
VGF_LINE = (53.0, 53.6)      # Metal4 lines that join the lanes of both halves
VCTRL_LINE = (54.4, 55.0)
VGV_LINE = (48.4, 49.0)      # Metal4 line from the replica to the bias filter
FIXED_CAP = 20.7             # side of the fixed tank capacitors
FILTER_CAP = 57.4            # side of the tail and bias filter units
BOTTOM = -177.8              # bottom rail, below three rows of filter units
HOLD_ROW = 7.0               # hold logic and precharge switches


def far_stub(drawing, side, plate, bottom):
    """Joins an inner plate to the opposite tank line on TopMetal1, under its own line. The stubs
    of the two halves sit at different heights to pass each other."""
    low = bottom + (9.0 if side < 0 else 2.0)
    inner_edge = plate[2] if side < 0 else plate[0]
    drawing.rect("TopMetal1", inner_edge + side * 1.0, low, -side * TANK_LINE[1], low + 3.0)
    drawing.via_array(VIAS[5], *sorted_box(-side * TANK_LINE[0], low, -side * TANK_LINE[1], low + 3.0))


def near_finger(drawing, side, row_top, plate_top):
    """Joins an outer plate to its own tank line through the gap above the row, so that the finger
    crosses no plate of the other line."""
    gap = row_top + 1.75
    finger = sorted_box(side * TANK_LINE[1], gap - 1.25, side * (OUTER_CAPS + 8.0), gap + 1.25)
    drop = sorted_box(side * (OUTER_CAPS + 2.0), plate_top - 6.0, side * (OUTER_CAPS + 8.0), gap + 1.25)
    drawing.rect("TopMetal2", *finger)
    drawing.rect("TopMetal2", *drop)
    drawing.via_array(VIAS[5], drop[0], drop[1], drop[2], plate_top)


def draw(path):
    drawing = Drawing("vco_core")
    rect, stack = drawing.rect, drawing.stack

    # GROUND RING AND SUBSTRATE TIES
    # A second rail at y = 0 divides the core from the filter units below it. The side rails are
    # drawn in two pieces, so that no two via arrays overlap where the rails meet.
    for base in (BOTTOM, 0.0):
        stack("Metal1", "Metal5", -RAIL[1], base, RAIL[1], base + 2.0)
        drawing.device("ptap1", {"w": f"{2 * RAIL[1] - 1:g}u", "l": "1u"}, place(-RAIL[1] + 0.5, base + 0.5))
    for side in (-1, 1):
        outer, inner = side * RAIL[1], side * RAIL[0]
        stack("Metal1", "Metal5", outer, BOTTOM + 2.4, inner, -0.4)
        stack("Metal1", "Metal5", outer, 2.4, inner, TOP - 2.0)
        for metal in METALS[:5]:
            rect(metal, outer, BOTTOM, inner, BOTTOM + 2.4)
            rect(metal, outer, -0.4, inner, 2.4)
        drawing.device("ptap1", {"w": "1u", "l": f"{-BOTTOM - 4.0:g}u"}, place(min(outer, inner) + 0.5, BOTTOM + 2.5))
        drawing.device("ptap1", {"w": "1u", "l": f"{TOP - 5.5:g}u"}, place(min(outer, inner) + 0.5, 2.5))
    drawing.pin("Metal1", "vss", -10, 0.2, 10, 1.8)

    tail = mos_row(drawing, 24, 2.0, 0.5)
    pair = mos_row(drawing, 32, 2.0, 0.13)
    # Both rows have 2 um fingers, so their row pairs share one height plan.
    shared = tail["drain"][1] + tail["drain"][3]  # a row pair mirrors about the middle of its drain bar
    source = (tail["source"][1], shared - tail["source"][1])
    gate_top = shared - tail["gate"][1]
    if abs(shared - pair["drain"][1] - pair["drain"][3]) > 1e-6:
        raise ValueError("tail and pair rows differ in height")
    for side in (-1, 1):

        # TAIL DEVICE
        # Two rows a side share their drain bar; the right half is the left one mirrored.
        origin = -3.0 - tail["width"] if side < 0 else 3.0 + tail["width"]
        lower = put_row(drawing, tail, place(origin, TAIL_Y, mirror_x=side > 0))
        upper = put_row(drawing, tail, place(origin, TAIL_Y + shared, mirror_x=side > 0, mirror_y=True))
        rect("Metal1", side * 3.5, lower["gate"][1], 0, lower["gate"][3])
        rect("Metal1", side * 3.5, upper["gate"][1], 0, upper["gate"][3])
        drain = lower["drain"]
        rect("Metal2", side * 4.2, drain[1], side * 2.6, drain[3])
        end = side * (3.0 + tail["width"])
        rect("Metal1", end + side * 1.0, TAIL_Y + source[0], end - side * 0.23, TAIL_Y + source[1])
        column = min(end + side * 1.3, end + side * 2.08)
        drawing.device("ptap1", {"w": "0.78u", "l": "8u"}, place(column, TAIL_Y + 0.5))
        tie = end + side * 1.69
        rect("Metal1", tie - 0.25, TAIL_Y + 0.6, tie + 0.25, PAIR_Y - 1.6)
        rect("Metal1", tie, TAIL_Y + source[0], end, TAIL_Y + source[1])
        rect("Metal1", side * RAIL[0], TAIL_Y + source[0], tie, TAIL_Y + source[0] + 1.0)

        # CROSS-COUPLED PAIR
        origin = -3.0 - pair["width"] if side < 0 else 3.0 + pair["width"]
        lower = put_row(drawing, pair, place(origin, PAIR_Y, mirror_x=side > 0))
        upper = put_row(drawing, pair, place(origin, PAIR_Y + shared, mirror_x=side > 0, mirror_y=True))
        drain = lower["drain"]
        stack("Metal2", "TopMetal2", *drain)
        rect("TopMetal2", side * TANK_LINE[0], drain[1], side * TANK_LINE[1], TOP)
        strap = (origin + side * 1.4, origin + side * 0.4)
        for row in (lower, upper):
            rect("Metal1", strap[0], row["gate"][1], row["gate"][0] if side < 0 else row["gate"][2], row["gate"][3])
        rect("Metal1", strap[0], PAIR_Y - 0.56, strap[1], PAIR_Y + gate_top)
        stack("Metal1", "Metal5", strap[0], PAIR_Y + 6.5, strap[1], PAIR_Y + 8.0)
        rect("Metal5", strap[0], PAIR_Y + 6.5, strap[1], ROW_Y[0])
        tie = origin + side * 2.19
        drawing.device("ptap1", {"w": "0.78u", "l": "9u"}, place(tie - 0.39, PAIR_Y - 0.6))
        rect("Metal1", tie - 0.25, PAIR_Y - 2.3, tie + 0.25, PAIR_Y + 8.4)

        # COUPLING AND FIXED CAPACITORS
        bottom = ROW_Y[0]
        coupling = tank_cap(drawing, 26.0, -INNER_CAPS - 26.0 if side < 0 else INNER_CAPS, bottom)
        fixed = tank_cap(drawing, FIXED_CAP, -OUTER_CAPS - FIXED_CAP if side < 0 else OUTER_CAPS, bottom)
        rect("Metal5", side * (OUTER_CAPS + FIXED_CAP), bottom + 2, side * RAIL[0], bottom + 8)

        # gate feed, 4 segments of 9.5 um
        origin = side * 45.5 - (segments_width(4) if side > 0 else 0)
        bias_end, gate_end = resistor(drawing, "rppd", 38.0, 4, origin, bottom + 2.0)
        if side > 0:
            bias_end, gate_end = gate_end, bias_end
        rect("Metal1", gate_end[0], bottom - 0.9, gate_end[2], gate_end[3])
        stack("Metal1", "Metal5", gate_end[0] - 0.2, bottom - 0.9, gate_end[2] + 0.2, bottom + 0.1)
        rect("Metal5", gate_end[0] - 0.2, bottom - 0.9, side * (INNER_CAPS + 26.0) + side * 0.4, bottom + 0.1)
        rect("Metal1", bias_end[0], VB_Y[0], bias_end[2], bias_end[3])
        stack("Metal1", "Metal2", bias_end[0], VB_Y[0] - 0.2, bias_end[2], VB_Y[1] + 0.2)
        rect("Metal2", bias_end[0], VB_Y[0], -bias_end[0] if side < 0 else 0, VB_Y[1])

        # VARACTOR UNITS
        # The units are alike, so their inner nets carry names for the extraction to keep.
        for unit, bottom in zip((1, 3) if side < 0 else (2, 4), ROW_Y[1:]):
            channel_plate = tank_cap(drawing, 14.0, -INNER_CAPS - 14.0 if side < 0 else INNER_CAPS, bottom)
            gate_plate = tank_cap(drawing, 14.0, -OUTER_CAPS - 14.0 if side < 0 else OUTER_CAPS, bottom)
            drawing.name("Metal5", f"vs{unit}", side * (INNER_CAPS + 7.0), bottom - 0.3)
            drawing.name("Metal5", f"vg{unit}", side * (OUTER_CAPS + 7.0), bottom - 0.3)
            # The gate feed's upper end sits under the varactor's gate line, which takes it up to Metal5.
            gate, channel = varactor(drawing, place(side * 39.5, bottom + 3.7, mirror_x=side > 0))
            rect("Metal5", gate[0], gate[1], side * (OUTER_CAPS - 0.4), gate[3])
            feed_bias, feed_gate = resistor(drawing, "rppd", 9.5, 1, side * 41.3 - 0.25, bottom + 1.2)
            lane = (side * VGF_LANE - 0.4, side * VGF_LANE + 0.4)
            rect("Metal1", min(lane[0], feed_bias[0]), bottom + 0.4, max(lane[1], feed_bias[2]), feed_bias[3])
            stack("Metal1", "Metal3", lane[0], bottom + 0.4, lane[1], bottom + 1.2)
            stack("Metal1", "Metal5", feed_gate[0] - 0.2, gate[1], feed_gate[2] + 0.2, gate[3])
            rect("Metal5", channel[0], channel[1], side * (INNER_CAPS + 0.4), channel[3])

            low, high = resistor(drawing, "rppd", 9.5, 1, side * 30.25 - 0.25, bottom + 2.0)
            lane = (side * VCTRL_LANE - 0.4, side * VCTRL_LANE + 0.4)
            rect("Metal1", min(lane[0], low[0]), bottom + 1.2, max(lane[1], low[2]), low[3])
            stack("Metal1", "Metal3", lane[0], bottom + 1.0, lane[1], bottom + 1.8)
            stack("Metal1", "Metal5", high[0] - 0.2, high[1], high[2] + 0.2, high[1] + 0.8)
            rect("Metal5", high[0] - 0.2, high[1], side * (INNER_CAPS + 13.4), high[1] + 0.8)

            far_stub(drawing, side, channel_plate, bottom)
            near_finger(drawing, side, bottom + 14.0, gate_plate[3])

        far_stub(drawing, side, coupling, ROW_Y[0])
        near_finger(drawing, side, ROW_Y[0] + 26.0, fixed[3])

        # BIAS LANES
        rect("Metal3", side * VGF_LANE - 0.4, VGF_LINE[0], side * VGF_LANE + 0.4, ROW_Y[2] + 1.2)
        stack("Metal3", "Metal4", side * VGF_LANE - 0.4, VGF_LINE[0], side * VGF_LANE + 0.4, VGF_LINE[1])
        rect("Metal3", side * VCTRL_LANE - 0.4, VCTRL_LINE[0], side * VCTRL_LANE + 0.4, ROW_Y[2] + 1.8)
        stack("Metal3", "Metal4", side * VCTRL_LANE - 0.4, VCTRL_LINE[0], side * VCTRL_LANE + 0.4, VCTRL_LINE[1])

    rect("Metal4", -VGF_LANE - 0.4, VGF_LINE[0], VGF_LANE + 0.4, VGF_LINE[1])
    rect("Metal4", -VCTRL_LANE - 0.4, VCTRL_LINE[0], VCTRL_LANE + 0.4, VCTRL_LINE[1])
    drawing.pin("Metal4", "vctrl", -1.0, VCTRL_LINE[0], 1.0, VCTRL_LINE[1])
    drawing.pin("Metal2", "vb", -1.0, VB_Y[0], 1.0, VB_Y[1])
    for side in (-1, 1):
        drawing.pin("TopMetal2", "tankp" if side < 0 else "tankn",
                    *sorted_box(side * TANK_LINE[0], TOP - 4.0, side * TANK_LINE[1], TOP))

    # TAIL NODE
    # The pair's sources and the tail's drains meet on a wide centre bus, which also carries
    # vcs to the tail capacitor on TopMetal1.
    rect("Metal1", -0.4, TAIL_Y - 0.56, 0.4, TAIL_Y + gate_top)
    rect("Metal1", -3.2, PAIR_Y + source[0], 3.2, PAIR_Y + source[1])
    rect("Metal2", -2.6, TAIL_Y + tail["drain"][1], 2.6, PAIR_Y + source[1])
    drawing.via_array(VIAS[0], -2.6, PAIR_Y + source[0], 2.6, PAIR_Y + source[1])
    stack("Metal2", "TopMetal1", -2.6, TAIL_Y + 6.0, 2.6, TAIL_Y + 9.0)
    drawing.pin("Metal2", "vcs", -1.0, PAIR_Y + 0.5, 1.0, PAIR_Y + 1.5)
    tie = 3.0 + tail["width"] + 1.69
    drawing.device("ptap1", {"w": f"{2 * tie + 0.78:g}u", "l": "0.78u"}, place(-tie - 0.39, PAIR_Y - 2.4))
    rect("Metal1", -tie - 0.25, PAIR_Y - 2.3, tie + 0.25, PAIR_Y - 1.72)

    # BOTTOM BAND
    tail_cap = tank_cap(drawing, 36.0, 34.0, 3.5)
    rect("TopMetal1", -2.6, TAIL_Y + 6.0, 50.0, TAIL_Y + 9.0)
    rect("TopMetal1", 46.0, tail_cap[3] - 2.0, 50.0, TAIL_Y + 9.0)

    # tail filter, 8 segments of 36 um, and the reference diode
    gate_end, current_end = resistor(drawing, "rppd", 288.0, 8, -19.0, 5.0)
    rect("Metal1", gate_end[0], 3.6, gate_end[2], gate_end[3])
    vtg = (-20.6, -19.8)
    stack("Metal1", "Metal2", vtg[0], 3.6, gate_end[2], 4.4)
    rect("Metal2", vtg[0], 3.6, vtg[1], TAIL_Y - 0.28)
    stack("Metal1", "Metal2", vtg[0], TAIL_Y - 1.2, vtg[1], TAIL_Y - 0.28)
    rect("Metal1", vtg[0], TAIL_Y - 1.2, -3.0 - tail["width"] + 0.3, TAIL_Y - 0.28)
    stack("Metal2", "TopMetal1", vtg[0], 30.0, vtg[0] + 2.0, 32.0)

    diode = mos_row(drawing, 4, 2.0, 0.5)
    parts = put_row(drawing, diode, place(-17.0, 44.0))
    rect("Metal1", parts["gate"][2], parts["gate"][1] - 0.4, parts["gate"][2] + 1.2, parts["gate"][3])
    stack("Metal1", "Metal2", parts["gate"][2] + 0.6, parts["gate"][1] - 0.4, parts["gate"][2] + 1.2, parts["gate"][3])
    rect("Metal2", parts["drain"][0], parts["drain"][1], parts["gate"][2] + 1.2, parts["drain"][3])
    rect("Metal2", parts["gate"][2] + 0.6, parts["gate"][1] - 0.4, parts["gate"][2] + 1.2, parts["drain"][3])
    itail = (current_end[0] - 0.2, current_end[2] + 0.2)
    rect("Metal2", itail[0], current_end[1], itail[1], parts["drain"][3])
    rect("Metal2", parts["gate"][2] + 0.6, parts["drain"][1], itail[1], parts["drain"][3])
    stack("Metal1", "Metal2", itail[0], current_end[1], itail[1], current_end[3])
    drawing.pin("Metal2", "itail", itail[0], 20.0, itail[1], 21.0)
    source = parts["source"]
    rect("Metal1", -22.0, source[1], source[0] + 0.3, source[3] + 0.4)
    stack("Metal1", "Metal5", -22.6, source[1], -21.4, source[3] + 0.4)
    rect("Metal5", -RAIL[0], source[1], -21.4, source[3] + 0.4)
    drawing.device("ptap1", {"w": "0.78u", "l": "4u"}, place(-18.6, 44.0))
    rect("Metal1", -18.46, 44.1, -17.96, source[3] + 0.4)

    # varactor bias: top resistor 8 segments of 40.125 um, threshold replica, bottom resistor
    supply_end, bias_end = resistor(drawing, "rsil", 321.0, 8, -3.5, 5.0)
    rect("Metal1", supply_end[0], 3.2, supply_end[2], supply_end[3])
    stack("Metal1", "Metal2", supply_end[0] - 0.2, 3.2, supply_end[2] + 0.2, 4.0)
    drawing.pin("Metal2", "vdd", supply_end[0] - 0.2, 3.2, supply_end[2] + 0.2, 4.0)

    replica = mos_row(drawing, 16, 4.0, 0.25)
    parts = put_row(drawing, replica, place(12.0, 10.0))
    gate = parts["gate"]
    rect("Metal1", gate[0] - 1.2, gate[1] - 0.4, gate[0], gate[3])
    stack("Metal1", "Metal2", gate[0] - 1.2, gate[1] - 0.4, gate[0] - 0.6, gate[3])
    rect("Metal2", gate[0] - 1.2, gate[1] - 0.4, gate[0] - 0.6, parts["drain"][3])
    rect("Metal2", gate[0] - 1.2, parts["drain"][1], parts["drain"][0], parts["drain"][3])
    rect("Metal1", bias_end[0], 3.2, bias_end[2], bias_end[3])
    stack("Metal1", "Metal2", bias_end[0] - 0.2, 3.2, bias_end[2] + 0.2, 4.0)
    rect("Metal2", bias_end[0] - 0.2, 3.2, gate[0] - 0.6, 4.0)
    rect("Metal2", gate[0] - 1.2, 3.2, gate[0] - 0.6, gate[1])
    replica_drain = parts["drain"]
    riser = (replica_drain[2] - 1.0, replica_drain[2])
    stack("Metal2", "Metal4", riser[0], replica_drain[1], riser[1], replica_drain[3])
    rect("Metal4", riser[0], replica_drain[1], riser[1], VGV_LINE[1])

    low, high = resistor(drawing, "rppd", 15.0, 1, 25.5, 5.0)
    source = parts["source"]
    rect("Metal1", source[2] - 0.3, source[1], 23.5, source[3])
    rect("Metal1", 23.0, low[1], 23.5, source[3])
    rect("Metal1", 23.0, low[1], low[2], low[3])
    stack("Metal1", "Metal2", high[0] - 0.2, high[1], high[2] + 0.2, high[3] + 0.6)
    drawing.pin("Metal2", "vmid", high[0] - 0.2, high[1], high[2] + 0.2, high[3] + 0.6)

    # ground of the big capacitors
    rect("Metal5", -RAIL[0], 1.0, -21.4, 4.0)
    rect("Metal5", 33.4, 1.0, RAIL[0], 4.0)

    # BIAS FILTER AND HOLD
    # 15 segments of 25.6 um put the two ends of the filter resistor at opposite corners: vgf at the
    # lower left beside the precharge switch, vgv at the upper right under the line from the replica.
    vgf_end, vgv_end = resistor(drawing, "rppd", 384.0, 15, -55.0, 13.0)
    stack("Metal1", "Metal4", vgv_end[0] - 0.2, vgv_end[1], vgv_end[2] + 0.2, vgv_end[3] + 0.7)
    rect("Metal4", vgv_end[0] - 0.2, vgv_end[1], vgv_end[2] + 0.2, VGV_LINE[1])
    rect("Metal4", -59.9, VGV_LINE[0], riser[1], VGV_LINE[1])

    inverter_n = single_mos(drawing, "nmos", 0.5, -68.0, HOLD_ROW)
    inverter_p = single_mos(drawing, "pmos", 1.0, -65.5, HOLD_ROW)
    drawing.device("ntap1", {"w": "1u", "l": "2u"}, place(-63.5, HOLD_ROW))
    switch = single_mos(drawing, "pmos", 2.0, -61.0, HOLD_ROW)
    rect("NWell", -66.1, HOLD_ROW - 0.6, -59.6, HOLD_ROW + 2.7)
    precharge = single_mos(drawing, "nmos", 2.0, -25.0, HOLD_ROW)

    # hold to the three gates
    line = (HOLD_ROW - 1.8, HOLD_ROW - 1.3)
    rect("Metal2", -70.0, line[0], precharge["gate"][2], line[1])
    for device in (inverter_n, inverter_p, precharge):
        gate = device["gate"]
        rect("Metal1", gate[0], line[0], gate[2], gate[3])
        drawing.via_array(VIAS[0], gate[0], line[0], gate[2], line[1])
    drawing.pin("Metal2", "hold", -70.0, line[0], -68.5, line[1])

    # holdb from the inverter's drains to the switch gate
    left, right = inverter_n["right"], inverter_p["left"]
    rect("Metal1", left[0], HOLD_ROW + 0.1, right[2], HOLD_ROW + 0.4)
    holdb = (HOLD_ROW - 1.0, HOLD_ROW - 0.7)
    rect("Metal1", -66.75, holdb[0], -66.4, HOLD_ROW + 0.4)
    gate = switch["gate"]
    rect("Metal1", gate[0], holdb[0], gate[2], gate[3])
    rect("Metal2", -66.75, holdb[0], gate[2], holdb[1])
    drawing.via_array(VIAS[0], -66.75, holdb[0], -66.4, holdb[1])
    drawing.via_array(VIAS[0], gate[0], holdb[0], gate[2], holdb[1])

    # inverter supplies: the nmos source to the side rail, the pmos source and the well to vdd
    source = inverter_n["left"]
    rect("Metal1", source[0], source[1], source[2], HOLD_ROW + 1.3)
    rect("Metal1", -RAIL[0], HOLD_ROW + 1.0, source[2], HOLD_ROW + 1.3)
    source = inverter_p["right"]
    rect("Metal1", source[0], HOLD_ROW + 0.5, -62.58, HOLD_ROW + 0.9)
    stack("Metal1", "Metal3", -63.42, HOLD_ROW + 0.1, -62.58, HOLD_ROW + 1.9)
    rect("Metal3", -63.42, 3.2, -62.58, HOLD_ROW + 1.9)
    rect("Metal3", -63.42, 3.2, supply_end[2] + 0.2, 4.0)
    stack("Metal2", "Metal3", supply_end[0] - 0.2, 3.2, supply_end[2] + 0.2, 4.0)

    # vgf bus: the switch, the filter resistor, the lane to the varactor feeds and the plates below
    bus = (11.0, 11.6)
    drain = switch["left"]
    rect("Metal1", drain[0], drain[1], drain[2], bus[1])
    rect("Metal1", drain[0], bus[0], -VGF_LANE + 0.4, bus[1])
    rect("Metal1", vgf_end[0], bus[0], vgf_end[2], vgf_end[3])
    stack("Metal1", "Metal3", -VGF_LANE - 0.4, bus[0], -VGF_LANE + 0.4, bus[1])
    rect("Metal3", -VGF_LANE - 0.4, bus[0], -VGF_LANE + 0.4, VGF_LINE[0])
    stack("Metal1", "TopMetal1", -52.0, 9.0, -49.0, bus[1])

    # vgv down to the switch source
    source = switch["right"]
    rect("Metal1", source[0], HOLD_ROW + 1.2, -59.3, HOLD_ROW + 2.0)
    stack("Metal1", "Metal4", -59.9, HOLD_ROW + 1.2, -59.3, HOLD_ROW + 2.0)
    rect("Metal4", -59.9, HOLD_ROW + 1.2, -59.3, VGV_LINE[1])

    # precharge of the tail filter, from itail to vtg
    source = precharge["right"]
    rect("Metal1", source[0], HOLD_ROW + 0.6, vtg[1], HOLD_ROW + 1.0)
    drawing.via_array(VIAS[0], vtg[0], HOLD_ROW + 0.6, vtg[1], HOLD_ROW + 1.0)
    drain = precharge["left"]
    jumper = (10.5, 11.1)
    rect("Metal1", drain[0], drain[1], drain[2], jumper[1])
    stack("Metal1", "Metal3", drain[0] - 0.12, jumper[0], drain[2] + 0.12, jumper[1])
    rect("Metal3", drain[0] - 0.12, jumper[0], itail[1], jumper[1])
    stack("Metal2", "Metal3", itail[0], jumper[0], itail[1], jumper[1])

    # FILTER UNITS
    # Six 5 pF units in three rows under the core: the tail filter's four on vtg, the bias filter's two
    # on vgf at the upper left. Their bottom plates join the rails on Metal5, their top plates meet
    # vtg on a TopMetal1 trunk in the middle and vgf on a strip down the left column.
    column = -RAIL[0] + 1.5
    rect("Metal5", -RAIL[0], BOTTOM + 2.0, column - 0.6, 0.0)
    rect("Metal5", -column + 0.6, BOTTOM + 2.0, RAIL[0], 0.0)
    rect("TopMetal1", vtg[0], 30.0, 1.5, 32.0)
    centres = []
    for row in range(3):
        y = -0.6 - FILTER_CAP - row * (FILTER_CAP + 1.2)
        centre = y + FILTER_CAP / 2
        centres.append(centre)
        for side in (-1, 1):
            plate = tank_cap(drawing, FILTER_CAP, column if side < 0 else -column - FILTER_CAP, y)
            if side < 0 and row < 2:
                continue
            edge = plate[2] - 1.0 if side < 0 else plate[0] + 1.0
            rect("TopMetal1", edge, centre - 1.5, 0.0, centre + 1.5)
    rect("TopMetal1", -1.5, centre - 1.5, 1.5, 32.0)
    rect("TopMetal1", -52.0, centres[1], -49.0, bus[1])

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    drawing.layout.write(path)


def sorted_box(x1, y1, x2, y2):
    return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_core.gds")
