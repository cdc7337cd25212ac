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
RES_L = 33400

ISLAND_GAP = 600
BUS_MET2 = 300
TRUNK_MET3 = 330
SLOT_WIDTH = 190
SLOT_LENGTH = 2000
HEAD = 2100
RES_SPACE = 600
NEAR = 450
FAR = 1150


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


class Island:
    def __init__(self, nets, gates, dummy=False):
        self.nets = nets
        self.gates = gates
        self.dummy = dummy

    def span(self):
        return len(self.nets) * SOURCE_DRAIN + sum(gate[2] for gate in self.gates)


def draw_row(cell, x, centre, islands, outward, buses):
    # gates contacted on the outward side, dummies on the inward side
    strips = {}
    contacts = []
    dummies = []
    bottom = centre - PAIR_W // 2
    top = centre + PAIR_W // 2
    edge_out = top if outward > 0 else bottom
    edge_in = bottom if outward > 0 else top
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
                y = edge_in - outward * NEAR
                cell.rect(POLY, at, edge_out + outward * 130, at + length, y - outward * 165)
                poly_contact(cell, gate_x, y, length, metal=False)
            else:
                y = edge_out + outward * (NEAR if reach == "near" else FAR)
                cell.rect(POLY, at, edge_in - outward * 130, at + length, y + outward * 165)
                poly_contact(cell, gate_x, y, length)
                contacts.append((gate_net, gate_x, y))
            at += length
        x += island.span() + ISLAND_GAP
    return strips, contacts, dummies


def row_islands(order, inp_reach):
    # A is the INP half and B the INN half. Two fingers share each source, and at
    # each row end the neutraliser shares the outer finger's drain.
    drain = {"A": "OUTN", "B": "OUTP"}
    gate = {"A": "INP", "B": "INN"}
    other = {"near": "far", "far": "near"}
    reach = {"A": inp_reach, "B": other[inp_reach]}
    outer = order[0]
    inner = "B" if outer == "A" else "A"
    neutraliser = (gate[inner], reach[inner], NEUTRAL_L)
    nets = [drain[outer], drain[outer]]
    for k, half in enumerate(order):
        nets.append("CS" if k % 2 == 0 else drain[half])
    nets.append(drain[outer])
    gates = [neutraliser] + [(gate[half], reach[half], PAIR_L) for half in order] + [neutraliser]
    dummy = Island(["VSS", "VSS"], [(None, None, PAIR_L)], dummy=True)
    return [dummy, Island(nets, gates), dummy]


def row_width(islands):
    return sum(island.span() for island in islands) + ISLAND_GAP * (len(islands) - 1)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "preamp")

    # floorplan: pair rows over the tail, loads standing to their right
    row1 = row_islands("ABBA", "near")
    row2 = row_islands("BAAB", "far")
    x_row = 4000
    x_row_end = x_row + row_width(row1)
    x_centre = x_row + row_width(row1) // 2
    x_tap = x_row_end + 3400
    x_res = x_tap + TAP_WIDTH + 600
    res_pitch = RES_W + RES_SPACE
    x_res_end = x_res + 3 * res_pitch + RES_W
    width = x_res_end + 600 + TAP_WIDTH
    y_tail = 1100
    y_row2 = y_tail + FAR + 3250
    y_row2_top = y_row2 + PAIR_W
    y_middle_tap = y_row2_top + 850
    y_row1 = y_row2_top + 2300
    y_row1_top = y_row1 + PAIR_W
    y_res = TAP_WIDTH + 600
    y_res_end = y_res + RES_L + 2 * HEAD
    height = y_res_end + 600 + TAP_WIDTH

    # input pair: ABBA over BAAB, dummies at the row ends
    bus_order = ("OUTN", "CS", "OUTP")
    buses1 = {net: y_row1 + 2000 + k * 2665 for k, net in enumerate(bus_order)}
    buses2 = {net: y_row2 + 2000 + k * 2665 for k, net in enumerate(bus_order)}
    strips1, gates1, dummies1 = draw_row(cell, x_row, y_row1 + PAIR_W // 2, row1, +1, buses1)
    strips2, gates2, dummies2 = draw_row(cell, x_row, y_row2 + PAIR_W // 2, row2, -1, buses2)
    for bottom, top in ((y_row1, y_row1_top), (y_row2, y_row2_top)):
        cell.rect(NSDM, x_row - IMPLANT, bottom - IMPLANT, x_row_end + IMPLANT, top + IMPLANT)
        cell.rect(LVTN, x_row - 180, bottom - 180, x_row_end + 180, top + 180)
    for edge, sign in ((y_row1_top, 1), (y_row2, -1)):
        cell.rect(NPC, x_row, edge + sign * (NEAR - 185), x_row_end, edge + sign * (FAR + 185))
    for edge, sign in ((y_row1, -1), (y_row2_top, 1)):
        cell.rect(NPC, x_row, edge + sign * (NEAR - 185), x_row_end, edge + sign * (NEAR + 185))

    # dummies tied in li to the tap between the rows
    tap_bar(cell, 0, y_middle_tap, x_tap + TAP_WIDTH, y_middle_tap + 600)
    for dummies, centre in ((dummies1, y_row1 + PAIR_W // 2), (dummies2, y_row2 + PAIR_W // 2)):
        for x0, x1 in dummies:
            cell.rect(LI, x0, centre, x1, y_middle_tap + 300)

    # trunks in met3
    trunk = {
        "INP": x_row - 1000,
        "INN": x_row - 2600,
        "CS": x_centre,
        "OUTP": x_row_end + 700,
        "OUTN": x_row_end + 2700,
    }
    reach = {net: [] for net in trunk}

    # gate lines
    for gates in (gates1, gates2):
        lines = {}
        for net, x, y in gates:
            lines.setdefault((net, y), []).append(x)
        for (net, y), xs in lines.items():
            cell.rect(MET1, trunk[net] - 200, y - 150, max(xs) + 200, y + 150)
            via_stack(cell, trunk[net], y)
            reach[net].append(y)
    for net in ("INP", "INN"):
        cell.label(MET1_LABEL, trunk[net], max(reach[net]), net)

    # row buses in met2
    for strips, buses in ((strips1, buses1), (strips2, buses2)):
        for net, y in buses.items():
            xs = strips[net] + [trunk[net]]
            cell.rect(MET2, min(xs) - 200, y - BUS_MET2 // 2, max(xs) + 200, y + BUS_MET2 // 2)
            for x in strips[net]:
                cell.square(VIA1, x, y, VIA1_SIZE)
            cell.square(VIA2, trunk[net], y, VIA2_SIZE)
            reach[net].append(y)

    # tail: six fingers of the bias unit, sources straight down to the ring
    tail = TAIL_FINGERS * TAIL_L + (TAIL_FINGERS + 1) * SOURCE_DRAIN
    x_tail = x_centre - tail // 2
    x_tail -= x_tail % 5
    y_tail_top = y_tail + TAIL_W
    y_tail_bus = y_tail + TAIL_W // 2
    y_bar = y_tail_top + 250
    cell.rect(DIFF, x_tail, y_tail, x_tail + tail, y_tail_top)
    cell.rect(NSDM, x_tail - IMPLANT, y_tail - IMPLANT, x_tail + tail + IMPLANT, y_tail_top + IMPLANT)
    drains = []
    for k in range(TAIL_FINGERS + 1):
        x = x_tail + k * (SOURCE_DRAIN + TAIL_L) + SOURCE_DRAIN // 2
        strip(cell, x, y_tail, y_tail_top)
        if k % 2 == 1:
            cell.square(VIA1, x, y_tail_bus, VIA1_SIZE)
            drains.append(x)
        else:
            cell.rect(LI, x - CONTACT // 2, TAP_WIDTH // 2, x + CONTACT // 2, y_tail_top - 100)
            cell.rect(MET1, x - STRIP_MET1 // 2, TAP_WIDTH // 2, x + STRIP_MET1 // 2, y_tail_top - 100)
        if k < TAIL_FINGERS:
            gate_x = x + SOURCE_DRAIN // 2
            cell.rect(POLY, gate_x, y_tail - 130, gate_x + TAIL_L, y_bar)
            contact_x = gate_x + TAIL_L // 2
            cell.rect(LICON, contact_x - CONTACT // 2, y_bar + 90, contact_x + CONTACT // 2, y_bar + 260)
            cell.rect(MCON, contact_x - CONTACT // 2, y_bar + 90, contact_x + CONTACT // 2, y_bar + 260)
    bar_left, bar_right = x_tail + SOURCE_DRAIN, x_tail + tail - SOURCE_DRAIN
    cell.rect(POLY, bar_left, y_bar, bar_right, y_bar + 350)
    cell.rect(LI, bar_left, y_bar + 90, bar_right, y_bar + 260)
    cell.rect(MET1, bar_left, y_bar + 60, bar_right, y_bar + 290)
    cell.rect(NPC, bar_left, y_bar - 10, bar_right, y_bar + 360)
    cell.label(MET1_LABEL, x_centre, y_bar + 175, "VBN")
    cell.rect(MET2, min(drains) - 200, y_tail_bus - BUS_MET2 // 2, max(drains) + 200, y_tail_bus + BUS_MET2 // 2)
    cell.square(VIA2, x_centre, y_tail_bus, VIA2_SIZE)
    reach["CS"].append(y_tail_bus)

    # loads side by side between two dummies, VDD at the top heads
    middles = []
    for k, net in enumerate(["VSS", "OUTP", "OUTN", "VSS"]):
        left = x_res + k * res_pitch
        middle = left + RES_W // 2
        middles.append(middle)
        cell.rect(POLY, left, y_res, left + RES_W, y_res_end)
        # the marker runs from one slot's inner edge to the other's, which Magic reads as L
        cell.rect(POLY_RESISTOR, left, y_res + HEAD, left + RES_W, y_res_end - HEAD)
        for slot in (y_res + HEAD - SLOT_LENGTH, y_res_end - HEAD):
            cell.rect(LICON, middle - SLOT_WIDTH // 2, slot, middle + SLOT_WIDTH // 2, slot + SLOT_LENGTH)
            cell.rect(LI, middle - 175, slot - 80, middle + 175, slot + SLOT_LENGTH + 80)
            if net == "VSS":
                tap_x = x_tap + TAP_WIDTH // 2 if k == 0 else width - TAP_WIDTH // 2
                cell.rect(LI, middle, slot + 500, tap_x, slot + 1500)
            else:
                for y in cuts(slot - 80, slot + SLOT_LENGTH + 80, CONTACT, MCON_SPACE, 60):
                    cell.rect(MCON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)
                cell.rect(MET1, middle - 200, slot - 80, middle + 200, slot + SLOT_LENGTH + 80)
        if net != "VSS":
            y = y_res + (600 if net == "OUTP" else 1500)
            cell.square(VIA1, middle, y, VIA1_SIZE)
            cell.rect(MET2, trunk[net] - 185, y - 185, middle + 185, y + 185)
            cell.square(VIA2, trunk[net], y, VIA2_SIZE)
            reach[net].append(y)
    y_vdd = y_res_end - 1050
    cell.rect(MET1, middles[1], y_vdd - 250, middles[2], y_vdd + 250)
    cell.label(MET1_LABEL, (middles[1] + middles[2]) // 2, y_vdd, "VDD")
    cell.rect(RPM, x_res - 200, y_res - 200, x_res_end + 200, y_res_end + 200)
    cell.rect(NPC, x_res - 200, y_res - 200, x_res_end + 200, y_res_end + 200)
    cell.rect(PSDM, x_tap, 0, width, height)

    for net, x in trunk.items():
        cell.rect(MET3, x - TRUNK_MET3 // 2, min(reach[net]) - 200, x + TRUNK_MET3 // 2, max(reach[net]) + 200)
    for net in ("OUTP", "OUTN"):
        cell.label(MET3_LABEL, trunk[net], max(reach[net]), net)

    # guard ring, with a bar between the pair and the loads
    tap_bar(cell, 0, 0, width, TAP_WIDTH)
    tap_bar(cell, 0, height - TAP_WIDTH, width, height)
    for x in (0, x_tap):
        tap_bar(cell, x, TAP_WIDTH, x + TAP_WIDTH, y_middle_tap)
        tap_bar(cell, x, y_middle_tap + 600, x + TAP_WIDTH, height - TAP_WIDTH)
    tap_bar(cell, width - TAP_WIDTH, TAP_WIDTH, width, height - TAP_WIDTH)
    cell.label(MET1_LABEL, width // 2, TAP_WIDTH // 2, "VSS")

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
