import sys

import klayout.db as db

from sky130 import *

STRIP = SOURCE_DRAIN
PAD = 330
BAR = 330
BAR_GAP = 350
ISLAND_GAP = 400

# resistor: W=0.35 L=36, straight, heads as in the preamplifier's loads
RES_W = 350
RES_L = 36000
SLOT_WIDTH = 190
SLOT_LENGTH = 2000
HEAD = 2100
RES_Y = 800

# rows, bottom to top: nmos mirror (L=1), nmos cascodes (L=1), pmos cascode and vbpc
# diode (L=0.5), pmos reference (L=1)
PTAP_Y = 1800
MIRROR_Y = PTAP_Y + TAP_WIDTH + 700
MIRROR_W = 2000
MIRROR_TOP = MIRROR_Y + MIRROR_W
VBN_BAR_Y = MIRROR_TOP + BAR_GAP
GAP1_BUSES = {"nd1": VBN_BAR_Y + BAR + 700, "nd3": VBN_BAR_Y + BAR + 1200, "n5": VBN_BAR_Y + BAR + 1700}
CASCODE_Y = GAP1_BUSES["n5"] + 900
CASCODE_W = 4000
CASCODE_TOP = CASCODE_Y + CASCODE_W
IBIAS_BAR_Y = CASCODE_TOP + BAR_GAP
GAP2_BUSES = {"VBPC": IBIAS_BAR_Y + BAR + 700, "VBN": IBIAS_BAR_Y + BAR + 1200, "VBP": IBIAS_BAR_Y + BAR + 1700}
VBPC_BAR_Y = GAP2_BUSES["VBP"] + 900
NWELL_Y = VBPC_BAR_Y - 300
PCASCODE_Y = VBPC_BAR_Y + BAR + BAR_GAP
PCASCODE_W = 7500
DIODE_W = 2800
PCASCODE_TOP = PCASCODE_Y + PCASCODE_W
GAP_TAP_Y = PCASCODE_TOP + 400
PS1_BUS_Y = GAP_TAP_Y + TAP_WIDTH + 500
REFERENCE_Y = PS1_BUS_Y + 700
REFERENCE_W = 8000
REFERENCE_TOP = REFERENCE_Y + REFERENCE_W
VBP_BAR_Y = REFERENCE_TOP + BAR_GAP
DUMMY_PAD_Y = VBP_BAR_Y + BAR + 500
NTAP_Y = DUMMY_PAD_Y + 600
TOP = NTAP_Y + TAP_WIDTH + 180

# columns
RES_END = RES_L // 2 + HEAD
VBN_X = RES_L // 2 + SLOT_LENGTH // 2
IBIAS_X = -VBN_X
RIGHT = VBN_X + 1600
LEFT = -RIGHT
VBP_X = RIGHT - 250
TRUNK = 400


class Island:
    # strips are nets, gates are (net, length) between them; net None is a dummy gate
    def __init__(self, width, strips, gates):
        self.width = width
        self.strips = strips
        self.gates = gates

    def span(self):
        return len(self.strips) * STRIP + sum(length for _, length in self.gates)


def row_span(islands):
    return sum(island.span() for island in islands) + ISLAND_GAP * (len(islands) - 1)


def draw_row(c, islands, y, implant, start=None):
    # islands centred on x = 0 unless a start is given, bottoms aligned; returns strips
    # (x, net, bottom, top) and gates (x, net, length, bottom, top)
    strips, gates = [], []
    x = -row_span(islands) // 2 if start is None else start
    widest = max(island.width for island in islands)
    c.rect(implant, x - IMPLANT, y - IMPLANT, x + row_span(islands) + IMPLANT, y + widest + IMPLANT)
    for island in islands:
        top = y + island.width
        c.rect(DIFF, x, y, x + island.span(), top)
        at = x
        for k, net in enumerate(island.strips):
            middle = at + STRIP // 2
            contacts(c, middle, y, top)
            strips.append((middle, net, y, top))
            at += STRIP
            if k < len(island.gates):
                net, length = island.gates[k]
                gates.append((at + length // 2, net, length, y, top))
                at += length
        x += island.span() + ISLAND_GAP
    return strips, gates


def contacts(c, x, bottom, top):
    starts = cuts(bottom, top, CONTACT, CONTACT_SPACE, 60)
    for y in starts:
        c.rect(LICON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    c.rect(LI, x - CONTACT // 2, starts[0] - 80, x + CONTACT // 2, starts[-1] + CONTACT + 80)


def strip_metal(c, x, bottom, top, low, high):
    # mcons along the strip, met1 from low to high
    for y in cuts(bottom + 100, top - 100, CONTACT, MCON_SPACE, 60):
        c.rect(MCON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    c.rect(MET1, x - STRIP_MET1 // 2, min(low, bottom + 100), x + STRIP_MET1 // 2, max(high, top - 100))


def poly_contact(c, x, y):
    c.square(POLY, x, y, PAD)
    c.square(LICON, x, y, CONTACT)
    c.square(NPC, x, y, 370)
    c.rect(LI, x - 165, y - CONTACT // 2, x + 165, y + CONTACT // 2)


def mcon(c, x, y):
    c.square(MCON, x, y, CONTACT)
    c.rect(MET1, x - 160, y - 160, x + 160, y + 160)


def via1(c, x, y):
    c.square(VIA1, x, y, VIA1_SIZE)
    c.rect(MET1, x - 160, y - 160, x + 160, y + 160)
    c.rect(MET2, x - 160, y - 160, x + 160, y + 160)


def via2(c, x, y):
    c.square(VIA2, x, y, VIA2_SIZE)
    c.rect(MET2, x - 185, y - 185, x + 185, y + 185)
    c.rect(MET3, x - 200, y - 200, x + 200, y + 200)


def bar_to_trunk(c, contact_x, bar_middle, trunk_x):
    # a gate bar's poly contact up to met2 and across to a met3 trunk
    poly_contact(c, contact_x, bar_middle)
    mcon(c, contact_x, bar_middle)
    via1(c, contact_x, bar_middle)
    low, high = sorted((contact_x, trunk_x))
    c.rect(MET2, low - 160, bar_middle - 150, high + 160, bar_middle + 150)
    via2(c, trunk_x, bar_middle)


def gate_bar(c, gates, bar_y):
    # fingers of the bar's net run 130 past the far edge and into the bar
    xs = []
    for x, net, length, bottom, top in gates:
        if net is None:
            continue
        low, high = (bottom - 130, bar_y + BAR) if bar_y > top else (bar_y, top + 130)
        c.rect(POLY, x - length // 2, low, x + length // 2, high)
        xs += [x - length // 2, x + length // 2]
    c.rect(POLY, min(xs), bar_y, max(xs), bar_y + BAR)


def dummies(c, gates, pad_y, tie):
    # dummy fingers run to a pad on the side away from the bar, tied in li towards tie
    for x, net, length, bottom, top in gates:
        if net is not None:
            continue
        low, high = (pad_y, top + 130) if pad_y < bottom else (bottom - 130, pad_y)
        c.rect(POLY, x - length // 2, low, x + length // 2, high)
        poly_contact(c, x, pad_y)
        tie(x, pad_y)


def risers(c, strips, buses):
    # each strip whose net has a bus gets met1 to it and a via there, one via where
    # two strips of the net stand over each other
    placed = []
    for x, net, bottom, top in strips:
        if net not in buses:
            continue
        y = buses[net]
        strip_metal(c, x, bottom, top, min(y, bottom) - 160 if y < bottom else bottom, y + 160 if y > top else top)
        near = [other for other, at in placed if abs(x - other) < 500 and at == y]
        if near:
            c.rect(MET1, min(x, near[0]) - 130, y - 160, max(x, near[0]) + 130, y + 160)
        else:
            via1(c, x, y)
            placed.append((x, y))


def bus_lines(c, strips, buses, reach=None):
    reach = reach or {}
    for net, y in buses.items():
        xs = [x for x, n, _, _ in strips if n == net] + reach.get(net, [])
        c.rect(MET2, min(xs) - 160, y - 150, max(xs) + 160, y + 150)


def draw_resistor(c):
    left, right = -RES_END, RES_END
    c.rect(POLY, left, RES_Y - RES_W // 2, right, RES_Y + RES_W // 2)
    # the marker runs from one slot's inner edge to the other's, which Magic reads as L
    c.rect(POLY_RESISTOR, -RES_L // 2, RES_Y - RES_W // 2, RES_L // 2, RES_Y + RES_W // 2)
    for x0 in (-RES_L // 2 - SLOT_LENGTH, RES_L // 2):
        c.rect(LICON, x0, RES_Y - SLOT_WIDTH // 2, x0 + SLOT_LENGTH, RES_Y + SLOT_WIDTH // 2)
        c.rect(LI, x0 - 80, RES_Y - 175, x0 + SLOT_LENGTH + 80, RES_Y + 175)
        for x in cuts(x0 - 80, x0 + SLOT_LENGTH + 80, CONTACT, MCON_SPACE, 60):
            c.rect(MCON, x, RES_Y - CONTACT // 2, x + CONTACT, RES_Y + CONTACT // 2)
        c.rect(MET1, x0 - 80, RES_Y - 200, x0 + SLOT_LENGTH + 80, RES_Y + 200)
    c.rect(RPM, left - 200, RES_Y - 635, right + 200, RES_Y + 635)
    c.rect(NPC, left - 200, RES_Y - 635, right + 200, RES_Y + 635)
    c.rect(PSDM, left - 200, RES_Y - 635, right + 200, PTAP_Y)
    for x in (VBN_X, IBIAS_X):
        via1(c, x, RES_Y)
        via2(c, x, RES_Y)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    c = Cell(layout, "bias")

    # resistor along the bottom edge, substrate tap above it
    draw_resistor(c)
    tap_bar(c, LEFT, PTAP_Y, RIGHT, PTAP_Y + TAP_WIDTH, PSDM)

    # nmos mirror: MN1 and MN3 share a source, MN5 beside them, dummies at the ends; all
    # gates VBN. MN1 and MN3 stay single fingers of the preamplifier tail's W=2: split into
    # W=1 fingers for a common centroid, the narrow-width shift of the binned models moved
    # the tail's copy by 10 to 28 %.
    L = 1000
    mn5 = Island(1600, ["VSS", "VSS", "n5"], [(None, L), ("VBN", L)])
    pair = Island(MIRROR_W, ["nd1", "VSS", "nd3"], [("VBN", L), ("VBN", L)])
    end = Island(MIRROR_W, ["VSS", "VSS"], [(None, L)])
    mirror, mirror_gates = draw_row(c, [mn5, pair, end], MIRROR_Y, NSDM)
    gate_bar(c, mirror_gates, VBN_BAR_Y)
    for x, net, bottom, top in mirror:
        if net == "VSS":
            c.rect(LI, x - CONTACT // 2, PTAP_Y + TAP_WIDTH // 2, x + CONTACT // 2, bottom + 200)
    dummies(c, mirror_gates, MIRROR_Y - 350,
            lambda x, y: c.rect(LI, x - 85, PTAP_Y + TAP_WIDTH // 2, x + 85, y))

    # nmos cascodes: MN2 and MN4 as A A B B . B B A A about MN6, dummies at the ends
    a = Island(CASCODE_W, ["nd1", "VBN", "nd1"], [("IBIAS", L), ("IBIAS", L)])
    b = Island(CASCODE_W, ["nd3", "VBP", "nd3"], [("IBIAS", L), ("IBIAS", L)])
    m6 = Island(3000, ["n5", "VBPC", "n5", "VBPC", "n5"], [("IBIAS", L)] * 4)
    d = Island(CASCODE_W, ["VSS", "VSS"], [(None, L)])
    cascode, cascode_gates = draw_row(c, [d, a, b, m6, b, a, d], CASCODE_Y, NSDM)
    gate_bar(c, cascode_gates, IBIAS_BAR_Y)
    side = row_span([d, a, b, m6, b, a, d]) // 2 + 600
    for x0 in (-side - TAP_WIDTH, side):
        tap_bar(c, x0, PTAP_Y + TAP_WIDTH, x0 + TAP_WIDTH, CASCODE_TOP, PSDM)
    pad_y = CASCODE_Y - 450

    def tie_cascode_dummy(x, y):
        edge = -side if x < 0 else side
        inner = x + (L // 2 + STRIP // 2 + 85) * (1 if x < 0 else -1)
        c.rect(LI, min(inner, edge), y - 85, max(inner, edge), y + 85)

    dummies(c, cascode_gates, pad_y, tie_cascode_dummy)
    for x, net, bottom, top in cascode:
        if net == "VSS":
            c.rect(LI, x - CONTACT // 2, pad_y - 85, x + CONTACT // 2, bottom + 200)

    # gap between the nmos rows: drains of the mirror up, sources of the cascodes down
    risers(c, mirror + cascode, GAP1_BUSES)
    bus_lines(c, mirror + cascode, GAP1_BUSES)

    # pmos cascode MP2 in six fingers and the vbpc diode MP3 at the right end
    L2 = 500
    mp2 = Island(PCASCODE_W, ["ps1", "VBP"] * 3 + ["ps1"], [("VBPC", L2)] * 6)
    mp3 = Island(DIODE_W, ["VDD", "VBPC", "VDD"], [("VBPC", L2)] * 2)
    reference = [Island(REFERENCE_W, ["VDD", "VDD"] + ["ps1", "VDD"] * 10 + ["ps1"], [(None, L)] + [("VBP", L)] * 21),
                 Island(REFERENCE_W, ["VDD", "VDD"], [(None, L)])]
    reference_half = row_span(reference) // 2
    pstrips, pgates = draw_row(c, [mp2], PCASCODE_Y, PSDM)
    # the diode stands at the right end of the reference row's span, by the well's tap
    dstrips, dgates = draw_row(c, [mp3], PCASCODE_Y, PSDM, start=reference_half - mp3.span())
    gate_bar(c, pgates + dgates, VBPC_BAR_Y)

    # reference row: MP1's 21 fingers, dummies at the ends, gates VBP above the row
    rstrips, rgates = draw_row(c, reference, REFERENCE_Y, PSDM)
    gate_bar(c, rgates, VBP_BAR_Y)

    # well and its taps: a bar at the top, columns either side
    nside = reference_half + 600
    c.rect(NWELL, -nside - TAP_WIDTH - 300, NWELL_Y, nside + TAP_WIDTH + 300, TOP)
    tap_bar(c, -nside - TAP_WIDTH, NTAP_Y, nside + TAP_WIDTH, NTAP_Y + TAP_WIDTH, NSDM)
    for x0 in (-nside - TAP_WIDTH, nside):
        tap_bar(c, x0, NWELL_Y + 300, x0 + TAP_WIDTH, NTAP_Y, NSDM)
    # a bar in li between the pmos rows, within 15 um of every p diffusion; the ps1
    # risers cross it in met1
    tap_bar(c, -nside, GAP_TAP_Y, nside, GAP_TAP_Y + TAP_WIDTH, NSDM, metal=False)

    def tie_reference_dummy(x, y):
        c.rect(LI, x - 85, y, x + 85, NTAP_Y + TAP_WIDTH // 2)

    dummies(c, rgates, DUMMY_PAD_Y, tie_reference_dummy)
    for x, net, bottom, top in rstrips:
        if net == "VDD":
            c.rect(LI, x - CONTACT // 2, top - 200, x + CONTACT // 2, NTAP_Y + TAP_WIDTH // 2)

    # diode sources to the right column in li above the diode
    tie_y = PCASCODE_Y + DIODE_W + 400
    vdd_xs = [x for x, net, _, _ in dstrips if net == "VDD"]
    for x in vdd_xs:
        c.rect(LI, x - CONTACT // 2, PCASCODE_Y + DIODE_W - 200, x + CONTACT // 2, tie_y + 85)
    c.rect(LI, min(vdd_xs) - 85, tie_y - 85, nside + 100, tie_y + 85)

    # gap between the pmos rows: ps1
    risers(c, pstrips + rstrips, {"ps1": PS1_BUS_Y})
    bus_lines(c, pstrips + rstrips, {"ps1": PS1_BUS_Y})

    # gap between nmos and pmos: drains of both down and up to VBPC, VBN and VBP
    risers(c, cascode + pstrips + dstrips, GAP2_BUSES)
    bus_lines(c, cascode + pstrips + dstrips, GAP2_BUSES,
              {"VBPC": [RIGHT - 300], "VBN": [VBN_X], "VBP": [VBP_X]})

    # vbpc: the diode's drain meets the bar below it
    diode_drain = next(x for x, net, _, _ in dstrips if net == "VBPC")
    poly_contact(c, diode_drain, VBPC_BAR_Y + BAR // 2)
    mcon(c, diode_drain, VBPC_BAR_Y + BAR // 2)
    via2(c, RIGHT - 300, GAP2_BUSES["VBPC"])
    c.rect(MET3, RIGHT - 550, GAP2_BUSES["VBPC"] - 275, RIGHT, GAP2_BUSES["VBPC"] + 275)
    c.label(MET3_LABEL, RIGHT - 275, GAP2_BUSES["VBPC"], "VBPC")

    # vbn: the resistor's right head, the mirror's bar and the cascodes' drains, on a trunk
    # that reaches the bottom edge
    vbn_contact = next(x for x, net, _, _ in mirror if net == "VSS" and x > 0 and x < 3000)
    bar_middle = VBN_BAR_Y + BAR // 2
    bar_to_trunk(c, vbn_contact, bar_middle, VBN_X)
    via2(c, VBN_X, GAP2_BUSES["VBN"])
    c.rect(MET3, VBN_X - TRUNK // 2, 0, VBN_X + TRUNK // 2, GAP2_BUSES["VBN"] + 200)
    c.rect(MET3, VBN_X - 250, 0, VBN_X + 250, 500)
    c.label(MET3_LABEL, VBN_X, 250, "VBN")

    # ibias: the resistor's left head and the cascodes' bar, on a trunk at the left edge
    ibias_contact = next(x for x, net, _, _ in cascode if net == "nd1")
    bar_middle = IBIAS_BAR_Y + BAR // 2
    bar_to_trunk(c, ibias_contact, bar_middle, IBIAS_X)
    c.rect(MET3, IBIAS_X - TRUNK // 2, RES_Y - 200, IBIAS_X + TRUNK // 2, bar_middle + 200)
    label_y = (RES_Y + bar_middle) // 10 * 5
    c.rect(MET3, LEFT, label_y - 275, IBIAS_X, label_y + 275)
    c.label(MET3_LABEL, LEFT + 275, label_y, "IBIAS")

    # vbp: the reference's bar at the top, down the right edge to the bus
    vbp_contact = max(x for x, net, _, _ in rstrips if net == "ps1")
    bar_middle = VBP_BAR_Y + BAR // 2
    bar_to_trunk(c, vbp_contact, bar_middle, VBP_X)
    via2(c, VBP_X, GAP2_BUSES["VBP"])
    c.rect(MET3, VBP_X - 250, GAP2_BUSES["VBP"] - 200, VBP_X + 250, bar_middle + 200)
    c.label(MET3_LABEL, VBP_X, (GAP2_BUSES["VBP"] + bar_middle) // 10 * 5, "VBP")

    # internal nets named for the matching check
    for net, y in GAP1_BUSES.items():
        x = next(x for x, n, _, _ in mirror if n == net)
        c.label(MET1_LABEL, x, y, net)
    c.label(MET1_LABEL, vbp_contact, PS1_BUS_Y, "ps1")

    # supplies on met3 at the edges
    for x in (LEFT + 300, RIGHT - 300):
        via1(c, x, PTAP_Y + TAP_WIDTH // 2)
        via2(c, x, PTAP_Y + TAP_WIDTH // 2)
        c.rect(MET3, x - 300, PTAP_Y, x + 300, PTAP_Y + 600)
        c.label(MET3_LABEL, x, PTAP_Y + 300, "VSS")
    middle = NTAP_Y + TAP_WIDTH // 2
    via1(c, 0, middle)
    via2(c, 0, middle)
    c.rect(MET3, -300, TOP - 600, 300, TOP)
    c.label(MET3_LABEL, 0, TOP - 300, "VDD")

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
