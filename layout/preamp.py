import sys

import klayout.db as db

from sky130 import *

# sizes in nm
PAIR_L = 1750
PAIR_W = 9330
NEUTRAL_L = 350
TAIL_L = 1000
TAIL_W = 2000
TAIL_FINGERS = 6
RES_W = 690
SEGMENT_L = 16145

ISLAND_GAP = 600
BUS_MET2 = 300
TRUNK_MET3 = 330
SLOT_WIDTH = 190
SLOT_LENGTH = 2000
HEAD = 2100
RES_SPACE = 600
RES_PITCH = RES_W + RES_SPACE
NEAR = 450
FAR = 1150
CROSSOVER = 1300
BRIDGE = 600


class Mirror:
    # each shape of the upper half, and its image below the axis y = 0
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.rect(layer, x0, y0, x1, y1)
        self.cell.rect(layer, x0, -y0, x1, -y1)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def strip(cell, x, bottom, top, metal=True, bus_at=None):
    starts = cuts(bottom, top, CONTACT, CONTACT_SPACE, 60)
    for y in starts:
        cell.rect(LICON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    li_bottom, li_top = starts[0] - 80, starts[-1] + CONTACT + 80
    cell.rect(LI, x - CONTACT // 2, li_bottom, x + CONTACT // 2, li_top)
    if bus_at is not None:
        li_bottom, li_top = bus_at - 400, bus_at + 400
    if metal:
        for y in cuts(li_bottom, li_top, CONTACT, MCON_SPACE, 60):
            cell.rect(MCON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
        cell.rect(MET1, x - STRIP_MET1 // 2, li_bottom, x + STRIP_MET1 // 2, li_top)


def via_stack(cell, x, y):
    cell.square(VIA1, x, y, VIA1_SIZE)
    cell.square(MET2, x, y, 370)
    cell.square(VIA2, x, y, VIA2_SIZE)


def poly_contact(cell, x, y, width, metal=True):
    count = max(1, (width - 160 + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
    used = count * CONTACT + (count - 1) * CONTACT_SPACE
    starts = cuts(x - width // 2, x + width // 2, CONTACT, CONTACT_SPACE, (width - used) // 2)
    for start in starts:
        cell.rect(LICON, start, y - CONTACT // 2, start + CONTACT, y + CONTACT // 2)
    cell.rect(LI, starts[0], y - CONTACT // 2 - 80, starts[-1] + CONTACT, y + CONTACT // 2 + 80)
    if metal:
        cell.square(MCON, x, y, CONTACT)


def tap_bar(cell, x0, y0, x1, y1):
    cell.rect(TAP, x0, y0, x1, y1)
    cell.rect(PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    cell.rect(LI, x0, y0, x1, y1)
    cell.rect(MET1, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        middle = (y0 + y1) // 2
        for x in cuts(x0, x1, CONTACT, 330, 120):
            cell.rect(LICON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
            cell.rect(MCON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
    else:
        middle = (x0 + x1) // 2
        for y in cuts(y0, y1, CONTACT, 330, 120):
            cell.rect(LICON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)
            cell.rect(MCON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)


def crossover(cell, x_left, x_right):
    # The trunks change places on the axis. The one at x_left above it comes down in met2
    # to the axis and steps right; the other comes down in met2 at x_right and bridges the
    # first in met3. The first one's met3 reaches nearer the axis and its met2 runs on past
    # its vias, which gives both nets the same area and edge of met2 and of met3.
    half = TRUNK_MET3 // 2
    pad = 185
    middle = (x_left + x_right) // 2
    step = CROSSOVER - BRIDGE - half
    cell.rect(MET3, x_left - half, step - half, x_left + half, CROSSOVER)
    cell.rect(MET3, x_right - half, -CROSSOVER, x_right + half, -step + half)
    cell.rect(MET3, middle - half, -BRIDGE - half, middle + half, BRIDGE + half)
    for x, y in ((x_left, step), (x_right, -step), (x_right, CROSSOVER), (x_left, -CROSSOVER),
                 (middle, BRIDGE), (middle, -BRIDGE)):
        cell.square(VIA2, x, y, VIA2_SIZE)
    cell.rect(MET2, x_left - pad, -pad, x_left + pad, step + pad + 350)
    cell.rect(MET2, x_left - pad, -pad, x_right + pad, pad)
    cell.rect(MET2, x_right - pad, -step - pad - 350, x_right + pad, pad)
    cell.rect(MET2, x_right - pad, BRIDGE - pad, x_right + pad, CROSSOVER + pad)
    cell.rect(MET2, middle - pad, BRIDGE - pad, x_right + pad, BRIDGE + pad)
    cell.rect(MET2, x_left - pad, -BRIDGE - pad, middle + pad, -BRIDGE + pad)
    cell.rect(MET2, x_left - pad, -CROSSOVER - pad, x_left + pad, -BRIDGE + pad)


class Island:
    def __init__(self, nets, gates, dummy=False):
        self.nets = nets
        self.gates = gates
        self.dummy = dummy

    def span(self):
        return len(self.nets) * SOURCE_DRAIN + sum(gate[2] for gate in self.gates)


def draw_row(cell, x, bottom, islands, buses):
    # gates contacted above the row, dummies below it
    strips = {}
    contacts = []
    dummies = []
    top = bottom + PAIR_W
    for island in islands:
        cell.rect(DIFF, x, bottom, x + island.span(), top)
        if island.dummy:
            dummies.append((x, x + island.span()))
        at = x
        for k, net in enumerate(island.nets):
            # drains carry met1 only at their bus, which keeps the output nodes light
            bus_at = buses[net] if net in ("OUTP", "OUTN") else None
            strip(cell, at + SOURCE_DRAIN // 2, bottom, top, metal=not island.dummy, bus_at=bus_at)
            if not island.dummy:
                strips.setdefault(net, []).append(at + SOURCE_DRAIN // 2)
            at += SOURCE_DRAIN
            if k == len(island.gates):
                break
            gate_net, reach, length = island.gates[k]
            gate_x = at + length // 2
            if island.dummy:
                y = bottom - NEAR
                cell.rect(POLY, at, top + 130, at + length, y - 165)
                poly_contact(cell, gate_x, y, length, metal=False)
            else:
                y = top + (NEAR if reach == "near" else FAR)
                cell.rect(POLY, at, bottom - 130, at + length, y + 165)
                poly_contact(cell, gate_x, y, length)
                contacts.append((gate_net, gate_x, y))
            at += length
        x += island.span() + ISLAND_GAP
    return strips, contacts, dummies


def pair_row():
    # The upper row; the lower one is its mirror image, with INP and INN and with OUTP
    # and OUTN exchanged. Each neutraliser shares the drains of the fingers beside it: the
    # INN one at the left end, the INP one between the two INN fingers.
    nets = ["OUTN", "OUTN", "CS", "OUTP", "OUTP", "CS", "OUTN"]
    gates = [
        ("INN", "far", NEUTRAL_L),
        ("INP", "near", PAIR_L),
        ("INN", "far", PAIR_L),
        ("INP", "near", NEUTRAL_L),
        ("INN", "far", PAIR_L),
        ("INP", "near", PAIR_L),
    ]
    dummy = Island(["VSS", "VSS"], [(None, None, PAIR_L)], dummy=True)
    return [dummy, Island(nets, gates), dummy]


def row_width(islands):
    return sum(island.span() for island in islands) + ISLAND_GAP * (len(islands) - 1)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "preamp")
    halves = Mirror(cell)

    # floorplan: the tail on the axis between the pair rows, input trunks to their left,
    # output trunks and loads to their right
    row = pair_row()
    x_row = 4000
    x_row_end = x_row + row_width(row)
    x_tap = x_row_end + 700 + RES_PITCH + 600
    x_res = x_tap + TAP_WIDTH + 600
    x_res_end = x_res + 5 * RES_PITCH + RES_W
    width = x_res_end + 600 + TAP_WIDTH
    y_tail = TAIL_W // 2
    y_bar = y_tail + 130
    y_tap = y_bar + 620
    y_row = y_tap + 600 + 850
    y_row_top = y_row + PAIR_W
    y_ring = y_row_top + FAR + 1620
    height = y_ring + TAP_WIDTH

    # trunks in met3, named by the net that they carry above the axis
    trunk = {
        "INP": x_row - 2800,
        "INN": x_row - 600,
        "OUTP": x_row_end + 700,
        "OUTN": x_row_end + 700 + RES_PITCH,
    }
    reach = {net: [] for net in ("INP", "INN", "CS", "OUTP", "OUTN")}

    # input pair and neutralisers: ABBA over BAAB, dummies at the row ends
    buses = {"OUTN": y_row + 2000, "CS": y_row + 4665, "OUTP": y_row + 7330}
    strips, gates, dummies = draw_row(halves, x_row, y_row, row, buses)
    # the tail and its trunk stand at the pair's centroid, midway between the shared sources
    x_pair = sum(strips["CS"]) // 2
    trunk["CS"] = x_pair
    halves.rect(NSDM, x_row - IMPLANT, y_row - IMPLANT, x_row_end + IMPLANT, y_row_top + IMPLANT)
    halves.rect(LVTN, x_row - 180, y_row - 180, x_row_end + 180, y_row_top + 180)
    halves.rect(NPC, x_row, y_row_top + NEAR - 185, x_row_end, y_row_top + FAR + 185)
    halves.rect(NPC, x_row, y_row - NEAR - 185, x_row_end, y_row - NEAR + 185)

    # dummies tied in li to the tap between their row and the tail
    tap_bar(halves, 0, y_tap, x_tap + TAP_WIDTH, y_tap + 600)
    for x0, x1 in dummies:
        halves.rect(LI, x0, y_row + PAIR_W // 2, x1, y_tap + 300)

    # gate lines
    lines = {}
    for net, x, y in gates:
        lines.setdefault((net, y), []).append(x)
    for (net, y), xs in lines.items():
        halves.rect(MET1, trunk[net] - 200, y - 150, max(xs) + 200, y + 150)
        via_stack(halves, trunk[net], y)
        reach[net].append(y)
    for net in ("INP", "INN"):
        cell.label(MET1_LABEL, trunk[net], max(reach[net]), net)

    # row buses in met2
    for net, y in buses.items():
        xs = strips[net] + [trunk[net]]
        halves.rect(MET2, min(xs) - 200, y - BUS_MET2 // 2, max(xs) + 200, y + BUS_MET2 // 2)
        for x in strips[net]:
            halves.square(VIA1, x, y, VIA1_SIZE)
        halves.square(VIA2, trunk[net], y, VIA2_SIZE)
        reach[net].append(y)

    # tail: six fingers of the bias unit, gates joined by a poly ring, sources up and
    # down to the taps
    tail = TAIL_FINGERS * TAIL_L + (TAIL_FINGERS + 1) * SOURCE_DRAIN
    x_tail = x_pair - tail // 2
    cell.rect(DIFF, x_tail, -y_tail, x_tail + tail, y_tail)
    cell.rect(NSDM, x_tail - IMPLANT, -y_tail - IMPLANT, x_tail + tail + IMPLANT, y_tail + IMPLANT)
    drains = []
    for k in range(TAIL_FINGERS + 1):
        x = x_tail + k * (SOURCE_DRAIN + TAIL_L) + SOURCE_DRAIN // 2
        strip(cell, x, -y_tail, y_tail)
        if k % 2 == 1:
            cell.square(VIA1, x, 0, VIA1_SIZE)
            drains.append(x)
        else:
            halves.rect(LI, x - CONTACT // 2, 0, x + CONTACT // 2, y_tap + 300)
            halves.rect(MET1, x - STRIP_MET1 // 2, 0, x + STRIP_MET1 // 2, y_tap + 300)
        if k < TAIL_FINGERS:
            gate_x = x + SOURCE_DRAIN // 2
            cell.rect(POLY, gate_x, -y_bar, gate_x + TAIL_L, y_bar)
    ring_left, ring_right = x_tail - 650, x_tail + tail + 650
    halves.rect(POLY, ring_left, y_bar, ring_right, y_bar + 350)
    for x in (ring_left, ring_right - 400):
        cell.rect(POLY, x, -y_bar - 350, x + 400, y_bar + 350)
    x_vbn = ring_left + 200
    cell.square(LICON, x_vbn, 0, CONTACT)
    cell.square(NPC, x_vbn, 0, 370)
    cell.rect(LI, x_vbn - 165, -CONTACT // 2, x_vbn + 165, CONTACT // 2)
    cell.square(MCON, x_vbn, 0, CONTACT)
    cell.square(MET1, x_vbn, 0, 320)
    cell.label(MET1_LABEL, x_vbn, 0, "VBN")
    cell.rect(MET2, min(drains) - 200, -BUS_MET2 // 2, max(drains) + 200, BUS_MET2 // 2)
    cell.square(VIA2, x_pair, 0, VIA2_SIZE)
    reach["CS"].append(0)

    # loads: ABBA segments between two dummies, each load two segments in series, the
    # outputs and VDD at the top heads
    heads = [("VSS", "VSS"), ("OUTP", "OUTP_MID"), ("OUTN", "OUTN_MID"),
             ("VDD", "OUTN_MID"), ("VDD", "OUTP_MID"), ("VSS", "VSS")]
    y_res_end = buses["OUTN"] - 500 - SLOT_LENGTH // 2 + HEAD
    y_res = y_res_end - SEGMENT_L - 2 * HEAD
    middles = []
    for k, nets in enumerate(heads):
        left = x_res + k * RES_PITCH
        middle = left + RES_W // 2
        middles.append(middle)
        cell.rect(POLY, left, y_res, left + RES_W, y_res_end)
        # the marker runs from one slot's inner edge to the other's, which Magic reads as L
        cell.rect(POLY_RESISTOR, left, y_res + HEAD, left + RES_W, y_res_end - HEAD)
        for slot, net in zip((y_res_end - HEAD, y_res + HEAD - SLOT_LENGTH), nets):
            cell.rect(LICON, middle - SLOT_WIDTH // 2, slot, middle + SLOT_WIDTH // 2, slot + SLOT_LENGTH)
            cell.rect(LI, middle - 175, slot - 80, middle + 175, slot + SLOT_LENGTH + 80)
            if net == "VSS":
                tap_x = x_tap + TAP_WIDTH // 2 if k == 0 else width - TAP_WIDTH // 2
                cell.rect(LI, middle, slot + 500, tap_x, slot + 1500)
            elif net != "OUTN_MID":
                for y in cuts(slot - 80, slot + SLOT_LENGTH + 80, CONTACT, MCON_SPACE, 60):
                    cell.rect(MCON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)
                cell.rect(MET1, middle - 200, slot - 80, middle + 200, slot + SLOT_LENGTH + 80)
    y_mid = y_res + HEAD - SLOT_LENGTH // 2
    cell.rect(LI, middles[2], y_mid - 400, middles[3], y_mid + 400)
    cell.rect(MET1, middles[1], y_mid - 250, middles[4], y_mid + 250)
    y_vdd = y_res_end - HEAD + SLOT_LENGTH // 2
    cell.rect(MET1, middles[3], y_vdd - 250, middles[4], y_vdd + 250)
    cell.label(MET1_LABEL, (middles[3] + middles[4]) // 2, y_vdd, "VDD")

    # Both outputs reach their top heads through the same length of met2 from their trunks,
    # OUTN in line with its row bus and OUTP 1 um below, either side of the dummy head's tie
    # to the tap, which both wires cross.
    for net, y in (("OUTP", y_vdd - 500), ("OUTN", y_vdd + 500)):
        middle = middles[heads.index((net, net + "_MID"))]
        cell.square(VIA1, middle, y, VIA1_SIZE)
        cell.rect(MET2, trunk[net] - 185, y - 185, middle + 185, y + 185)
        cell.square(VIA2, trunk[net], y, VIA2_SIZE)
        reach[net].append(y)
    cell.rect(RPM, x_res - 200, y_res - 200, x_res_end + 200, y_res_end + 200)
    cell.rect(NPC, x_res - 200, y_res - 200, x_res_end + 200, y_res_end + 200)
    cell.rect(PSDM, x_tap, -height, width, height)

    # trunks, crossed over on the axis
    for net, x in trunk.items():
        bottom = 0 if net == "CS" else CROSSOVER - TRUNK_MET3 // 2
        halves.rect(MET3, x - TRUNK_MET3 // 2, bottom, x + TRUNK_MET3 // 2, max(reach[net]) + 200)
    crossover(cell, trunk["INP"], trunk["INN"])
    crossover(cell, trunk["OUTP"], trunk["OUTN"])
    for net in ("OUTP", "OUTN"):
        cell.label(MET3_LABEL, trunk[net], max(reach[net]), net)

    # guard ring, with a bar between the pair and the loads
    tap_bar(halves, 0, y_ring, width, height)
    for x in (0, x_tap):
        tap_bar(halves, x, y_tap + 600, x + TAP_WIDTH, y_ring)
        tap_bar(cell, x, -y_tap, x + TAP_WIDTH, y_tap)
    tap_bar(cell, width - TAP_WIDTH, -y_ring, width, y_ring)
    cell.label(MET1_LABEL, width // 2, -(y_ring + TAP_WIDTH // 2), "VSS")

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
