import os
import sys

import klayout.db as db

sys.modules.setdefault("pya", db)
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 7: (134, 0)}
PIN = {1: (8, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 7: (134, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA2 = (133, 0)
TOPMETAL1 = (126, 0)

# RULES (um)
VIA_SIZE = 0.19
VIA_PITCH = 0.41
CONT_SIZE = 0.16
CONT_PITCH = 0.36
TOPVIA2_SIZE = 0.9
TOPVIA2_PITCH = 1.96
TOPVIA2_ENCLOSURE = 0.5
MIM_MARGIN = 0.6  # Metal5 bottom plate around the MIM, as the PCell draws it
TOP_PLATE_INSET = 0.205  # TopMetal1 inside the smallest MIM, as the PCell draws it
FINGER_PITCH = 0.51

# FLOORPLAN (um)
CAP_SIDES = [4.19, 5.95, 8.43, 11.95]
SWITCH_FINGER_WIDTH = 1.6
BAR_INNER = 1.6  # switch node bars start here, clear of the b and vdd lines in the channel
BAR_OUTER = 2.6
STACK_INNER = 2.15  # via stacks only along the outer edge of the bars, away from the control lines
RAIL_INNER = 3.6  # 1 um from the bars, since the rails load sp and sn through their sidewalls
RAIL_OUTER = 4.2
RING_WIDTH = 0.6
CAP_EDGE = 4.4  # bottom plates start beyond the substrate rails
LINE_Y = [0.765, 0.255, -0.255, -0.765]  # b0..b3 on Metal3 at minimum pitch, far from the bars
VDD_TAP_Y = 1.3  # vdd stacks clear of the control lines, vmid stacks at its mirror
LINE_WIDTH = 0.3
VDD_WIDTH = 0.8
TANK_LINE_WIDTH = 2.0  # TopMetal2 minimum, since the line's own substrate capacitance loads the tank


def um(value):
    return f"{value:g}u"


class Bank:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cap_bank")
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def rect(self, spec, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(spec)).insert(box)

    def label(self, level, name, x1, y1, x2, y2):
        self.rect(PIN[level], x1, y1, x2, y2)
        text = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.layer(PIN[level])).insert(text)

    def device(self, name, params, x, y, angle=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1, angle, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def via_row(self, level, x1, x2, y):
        count = max(1, int((x2 - x1 - VIA_SIZE) / VIA_PITCH) + 1)
        start = (x1 + x2) / 2 - ((count - 1) * VIA_PITCH + VIA_SIZE) / 2
        for index in range(count):
            left = start + index * VIA_PITCH
            self.rect(VIA[level], left, y - VIA_SIZE / 2, left + VIA_SIZE, y + VIA_SIZE / 2)

    def stack(self, bottom, top, x1, y1, x2, y2, rows):
        for level in range(bottom, top + 1):
            self.rect(METAL[level], x1, y1, x2, y2)
        for level in range(bottom, top):
            for y in rows:
                self.via_row(level, x1 + 0.05, x2 - 0.05, y)

    def contact_row(self, x1, x2, y):
        count = max(1, int((x2 - x1 - CONT_SIZE) / CONT_PITCH) + 1)
        start = (x1 + x2) / 2 - ((count - 1) * CONT_PITCH + CONT_SIZE) / 2
        for index in range(count):
            left = start + index * CONT_PITCH
            self.rect(CONT, left, y - CONT_SIZE / 2, left + CONT_SIZE, y + CONT_SIZE / 2)

    def contact_column(self, x, y1, y2):
        count = max(1, int((y2 - y1 - CONT_SIZE) / CONT_PITCH) + 1)
        start = (y1 + y2) / 2 - ((count - 1) * CONT_PITCH + CONT_SIZE) / 2
        for index in range(count):
            bottom = start + index * CONT_PITCH
            self.rect(CONT, x - CONT_SIZE / 2, bottom, x + CONT_SIZE / 2, bottom + CONT_SIZE)

    def substrate_tie(self, x1, y1, x2, y2, horizontal):
        self.rect(ACTIV, x1, y1, x2, y2)
        self.rect(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.rect(SUBSTRATE, x1, y1, x2, y2)
        self.rect(METAL[1], x1, y1, x2, y2)
        if horizontal:
            self.contact_row(x1 + 0.1, x2 - 0.1, (y1 + y2) / 2)
        else:
            self.contact_column((x1 + x2) / 2, y1 + 0.1, y2 - 0.1)

    # GATE CONTACT ON A 0.3 UM POLY STRIP, UP TO METAL2
    def gate_contact(self, x, y):
        self.rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.rect(METAL[1], x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        self.rect(VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def gate_riser(self, x, line_y):
        self.rect(METAL[2], x - 0.15, min(0, line_y) - 0.15, x + 0.15, max(0, line_y) + 0.15)
        self.rect(VIA[2], x - 0.095, line_y - 0.095, x + 0.095, line_y + 0.095)

    # BIT
    def bit(self, k, x0):
        fingers = 4 * 2**k
        length = fingers * FINGER_PITCH + 0.3
        self.device("nmos", {"w": um(SWITCH_FINGER_WIDTH * fingers), "l": "0.13u", "ng": str(fingers)},
                    x0, -SWITCH_FINGER_WIDTH / 2)
        line_y = LINE_Y[k]

        # SWITCH STRIPS AND NODE BARS
        # Even strips go up to sp, odd strips down to sn.
        half = SWITCH_FINGER_WIDTH / 2
        for strip in range(fingers + 1):
            left = x0 + 0.07 + strip * FINGER_PITCH
            if strip % 2 == 0:
                self.rect(METAL[1], left, half - 0.1, left + 0.16, BAR_INNER + 0.1)
            else:
                self.rect(METAL[1], left, -half + 0.1, left + 0.16, -BAR_INNER - 0.1)

        # POLY RING
        west = x0 - 0.5
        east = x0 + length + 0.2
        self.rect(GATPOLY, west, 0.98, east + 0.3, 1.28)
        self.rect(GATPOLY, west, -1.28, east + 0.3, -0.98)
        self.rect(GATPOLY, west, -1.28, west + 0.3, 1.28)
        self.rect(GATPOLY, east, -1.28, east + 0.3, 1.28)
        for x in (west + 0.15, east + 0.15):
            self.gate_contact(x, 0)
            self.gate_riser(x, line_y)

        # PULL-DOWN ON sp
        # Drawn turned, drain up to the sp bar, its gate joined to the ring's east strip in poly.
        pull_x = east + 0.3 + 0.55  # its active 0.25 from the poly strip
        self.device("nmos", {"w": "0.15u", "l": "0.5u", "ng": "1"}, pull_x, 0.2, angle=90)
        self.rect(GATPOLY, east + 0.29, 0.57, pull_x - 0.4, 1.07)
        self.rect(METAL[1], pull_x - 0.28, 1.21, pull_x - 0.02, BAR_INNER + 0.1)
        ring_east = pull_x + 0.3
        self.rect(METAL[1], pull_x - 0.28, 0.22, ring_east + 0.1, 0.48)

        # BARS AND STACKS TO THE BOTTOM PLATES
        # The sn bar runs as far east as the sp bar, so that both nodes see the same wiring.
        bar_west = x0 + 0.07
        bar_east = x0 + length - 0.07
        row = (STACK_INNER + BAR_OUTER) / 2
        for sign in (1, -1):
            self.rect(METAL[1], bar_west, sign * BAR_INNER, pull_x - 0.02, sign * BAR_OUTER)
            self.stack(1, 5, bar_west, sign * STACK_INNER, bar_east, sign * BAR_OUTER, [sign * row])
            self.rect(METAL[5], bar_west, sign * STACK_INNER, bar_east, sign * (CAP_EDGE + 0.2))

        # SUBSTRATE RING SIDES
        ring_west = x0 - 0.85
        for left in (ring_west - RING_WIDTH, ring_east):
            self.substrate_tie(left, -RAIL_INNER, left + RING_WIDTH, RAIL_INNER, horizontal=False)

        # CAPACITORS
        side = CAP_SIDES[k]
        centre = x0 + length / 2
        cap_x = centre - side / 2
        cap_y = CAP_EDGE + MIM_MARGIN
        cap = self.device("cmim", {"w": um(side), "l": um(side)}, cap_x, cap_y)
        self.device("cmim", {"w": um(side), "l": um(side)}, cap_x, -cap_y - side)
        plate = cap.dbbox_per_layer(self.layer(TOPMETAL1))
        self.top_plate_vias(plate.moved(cap_x, cap_y))
        self.top_plate_vias(plate.moved(cap_x, -cap_y - side))
        self.tank_east = cap_x + plate.right

        # PULL-UPS
        # Two fingers turned upright share the vmid strip in the middle, and the outer strips are sp and sn.
        pmos_x = ring_east + RING_WIDTH + 0.5 + 0.24 + 1.6  # tie's nBuLay 0.5 clear of the ring (NBL.f), tie beside the pair
        self.pull_ups(pmos_x, line_y)

        # LINKS FROM THE BARS TO THE PULL-UP DRAINS
        for sign in (1, -1):
            self.rect(METAL[2], bar_west, sign * STACK_INNER, pmos_x - 0.02, sign * BAR_OUTER)
        return pmos_x

    # The PCell's top plate inset varies with the size, so the array is fitted to the plate it drew.
    def top_plate_vias(self, plate):
        inner = plate.width() - 2 * TOPVIA2_ENCLOSURE
        count = max(1, int((inner - TOPVIA2_SIZE) / TOPVIA2_PITCH) + 1)
        span = (count - 1) * TOPVIA2_PITCH + TOPVIA2_SIZE
        start_x = plate.center().x - span / 2
        start_y = plate.center().y - span / 2
        for column in range(count):
            for row in range(count):
                left = start_x + column * TOPVIA2_PITCH
                bottom = start_y + row * TOPVIA2_PITCH
                self.rect(TOPVIA2, left, bottom, left + TOPVIA2_SIZE, bottom + TOPVIA2_SIZE)
        self.rect(METAL[7], plate.left, plate.bottom, plate.right, plate.top)

    def pull_ups(self, x, line_y):
        self.device("pmos", {"w": "0.3u", "l": "0.5u", "ng": "2"}, x, -1.09, angle=90)

        # GATE
        self.rect(GATPOLY, x + 0.1, 0.22, x + 0.55, 0.72)
        self.rect(GATPOLY, x + 0.1, -0.72, x + 0.55, -0.22)
        self.rect(GATPOLY, x + 0.25, -0.72, x + 0.55, 0.72)
        self.gate_contact(x + 0.4, 0)
        self.gate_riser(x + 0.4, line_y)

        # WELL TIE AND vdd
        tap_x = x - 1.6
        self.device("ntap1", {"w": "1u", "l": "1u"}, tap_x, -0.5)
        self.rect(NWELL, tap_x - 0.24, -1.4, x + 0.31, 1.4)
        self.rect(METAL[1], tap_x + 0.2, 0, tap_x + 0.9, VDD_TAP_Y)
        self.rect(METAL[4], tap_x + 0.2, 0, tap_x + 0.9, VDD_TAP_Y)
        self.stack(1, 4, tap_x + 0.2, VDD_TAP_Y - 0.145, tap_x + 0.9, VDD_TAP_Y + 0.145, [VDD_TAP_Y])

        # SOURCE TO vmid
        # Metal2 takes the source past the control lines to a stack below them, and Metal5 joins the line.
        self.rect(METAL[1], x - 0.28, -0.2, x - 0.02, 0.2)
        self.rect(VIA[1], x - 0.245, -0.095, x - 0.055, 0.095)
        self.rect(METAL[2], x - 0.28, -VDD_TAP_Y, x - 0.02, 0.145)
        self.stack(2, 5, x - 0.55, -VDD_TAP_Y - 0.145, x - 0.02, -VDD_TAP_Y + 0.145, [-VDD_TAP_Y])
        self.rect(METAL[5], x - 0.55, -VDD_TAP_Y, x - 0.02, 0)

        # DRAINS TO THE NODE BARS
        for sign in (1, -1):
            self.rect(METAL[1], x - 0.28, sign * 0.86, x - 0.02, sign * BAR_OUTER)
            self.rect(VIA[1], x - 0.245, sign * 2.28, x - 0.055, sign * 2.47)


def build(path):
    bank = Bank()

    # BITS
    # Bit 0 sits next to the tank pins at the west edge, and each bit takes its switch, ring and pull-ups.
    starts = [2.5]
    pull_ups = []
    for k in range(4):
        pull_ups.append(bank.bit(k, starts[k]))
        starts.append(pull_ups[k] + 0.85 + RING_WIDTH + 0.85)
    east_side = pull_ups[3] + 0.85
    east_end = east_side + RING_WIDTH + 0.3
    west_end = starts[0] - 0.85 - RING_WIDTH

    # SUBSTRATE RAILS
    bank.substrate_tie(east_side, -RAIL_INNER, east_side + RING_WIDTH, RAIL_INNER, horizontal=False)
    for sign in (1, -1):
        bank.substrate_tie(west_end, sign * RAIL_INNER, east_end, sign * RAIL_OUTER, horizontal=True)

    # TANK LINES
    # TopMetal2 joins the plates along their inner edge and ends in the pins at the west edge.
    band = CAP_EDGE + MIM_MARGIN + TOP_PLATE_INSET
    for sign, name in ((1, "tankp"), (-1, "tankn")):
        bank.rect(METAL[7], 0, sign * band, bank.tank_east, sign * (band + TANK_LINE_WIDTH))
        bank.label(7, name, 0, sign * band, 2.0, sign * (band + TANK_LINE_WIDTH))

    # CONTROL LINES, vdd AND vmid
    # vmid runs on Metal5 over the vdd line, which shields it from the switches below.
    for k, y in enumerate(LINE_Y):
        bank.rect(METAL[3], starts[k] - 0.65, y - LINE_WIDTH / 2, east_end, y + LINE_WIDTH / 2)
        bank.label(3, f"b{k}", east_end - 0.5, y - LINE_WIDTH / 2, east_end, y + LINE_WIDTH / 2)
    bank.rect(METAL[4], pull_ups[0] - 1.4, -VDD_WIDTH / 2, east_end, VDD_WIDTH / 2)
    bank.label(4, "vdd", east_end - 0.5, -VDD_WIDTH / 2, east_end, VDD_WIDTH / 2)
    bank.rect(METAL[5], pull_ups[0] - 0.5, -VDD_WIDTH / 2, east_end, VDD_WIDTH / 2)
    bank.label(5, "vmid", east_end - 0.5, -VDD_WIDTH / 2, east_end, VDD_WIDTH / 2)
    bank.label(1, "vss", east_end - 0.5, RAIL_INNER, east_end, RAIL_OUTER)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    bank.layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cap_bank.gds")
