import sys

import klayout.db as db

from sky130 import *

# sizes in nm, as in cells/strongarm.spice: finger width, length
PAIR = (4000, 300)
CROSS_N = (2000, 150)
CROSS_P = (1250, 150)
TAIL = (2800, 600)
RESET = (500, 150)
INVERTER_N = (500, 150)
INVERTER_P = (1500, 150)

STRIP = SOURCE_DRAIN
PAD = 330
NEAR = 450
BAR = 260
RING_GAP = 400

# Each matched island is two fingers around their drain. The left half holds one island
# of each device, one row above the other, and the right half mirrors it with the
# devices swapped, so both devices of a pair share their centroid on the axis.
CENTRE = 1320
CROSS_GAP = 2 * CENTRE - (3 * STRIP + 2 * CROSS_N[1])


def island_half(length):
    return STRIP * 3 // 2 + length


def dummy_width(length):
    return 2 * STRIP + length


# columns of the left half, x in nm; the right half mirrors them
DP_X = -CENTRE
INNER_X = -CENTRE + 2 * (STRIP + CROSS_N[1])
OUTER_X = -(CENTRE + max(island_half(CROSS_N[1]), island_half(CROSS_P[1])) + 315)
S_X = OUTER_X - (STRIP + INVERTER_P[1])
VDD_OUTER = -CENTRE - (STRIP + CROSS_P[1])
VDD_INNER = -CENTRE + (STRIP + CROSS_P[1])
RESET_VDD = -CENTRE + STRIP + RESET[1]
PAIR_STRIPS = [-CENTRE - (STRIP + PAIR[1]), -CENTRE, -CENTRE + (STRIP + PAIR[1])]
UPPER_GATE_X = -1500
LOWER_GATE_X = -900
INPUT_PORT = -2400
DUMMY_GAP = 650


def dummy_centre(size):
    # gate contact clear of the outer column's by the npc spacing, whichever row's
    # island width sets that column
    beside = CENTRE + island_half(size[1]) + DUMMY_GAP + dummy_width(size[1]) // 2
    return max(beside, -OUTER_X + 640)


RING_IN = max(dummy_centre(size) + dummy_width(size[1]) // 2 for size in (PAIR, CROSS_N, CROSS_P)) + RING_GAP
RING_OUT = RING_IN + TAP_WIDTH
CLOCK_X = -(RING_IN + TAP_WIDTH // 2)

# rows, bottom to top
TAIL_Y = 900
TAIL_STRIP = 400
TAIL_TOP = TAIL_Y + 2 * TAIL_STRIP + TAIL[1]
T_BAR_Y = TAIL_TOP - TAIL_STRIP // 2
PAIR2_Y = TAIL_TOP + 400
PAIR2_TOP = PAIR2_Y + PAIR[0]
LOW_Y = PAIR2_TOP + NEAR
HIGH_Y = LOW_Y + 1880
PAIR1_Y = HIGH_Y + NEAR
PAIR1_TOP = PAIR1_Y + PAIR[0]
X_JOG_Y = PAIR1_TOP + 300
N2_Y = X_JOG_Y + 3230
PAD_Y = N2_Y - 275
N2_TOP = N2_Y + CROSS_N[0]
N1_Y = N2_TOP + 1070
N1_TOP = N1_Y + CROSS_N[0]
MIN_Y = N1_TOP + 725
PTAP_Y = MIN_Y + 2 * STRIP + INVERTER_N[1] + 305
NWELL_Y = PTAP_Y + TAP_WIDTH + 300
NTAP_Y = NWELL_Y + 180
RESET_Y = NTAP_Y + TAP_WIDTH + 730
RESET_TOP = RESET_Y + INVERTER_P[0]
P2_Y = RESET_TOP + 960
P2_TOP = P2_Y + CROSS_P[0]
P1_Y = P2_TOP + 960
P1_TOP = P1_Y + CROSS_P[0]
DN_JOG_Y = P1_TOP + 300
NTAP_TOP = P1_TOP + 600
TOP = NTAP_TOP + TAP_WIDTH


class MirroredCell(Cell):
    def pair(self, layer, x0, y0, x1, y1):
        # left-half shape and its mirror image about x = 0
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, -x0, y0, -x1, y1)

    def draw(self, mirror):
        return self.pair if mirror else self.rect


def strip(c, x, bottom, top, metal=None, mirror=True):
    # contacts along a source or drain, and met1 over the part given by metal
    draw = c.draw(mirror)
    starts = cuts(bottom, top, CONTACT, CONTACT_SPACE, 60)
    for y in starts:
        draw(LICON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    draw(LI, x - CONTACT // 2, starts[0] - 80, x + CONTACT // 2, starts[-1] + CONTACT + 80)
    if metal:
        low, high = metal
        for y in cuts(max(low, starts[0] - 80), min(high, starts[-1] + CONTACT + 80), CONTACT, MCON_SPACE, 30):
            draw(MCON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
        draw(MET1, x - STRIP_MET1 // 2, low, x + STRIP_MET1 // 2, high)


def poly_contact(c, x, y, metal=True, mirror=True):
    draw = c.draw(mirror)
    draw(POLY, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    draw(LICON, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    draw(NPC, x - 185, y - 185, x + 185, y + 185)
    draw(LI, x - CONTACT // 2 - 80, y - CONTACT // 2, x + CONTACT // 2 + 80, y + CONTACT // 2)
    if metal:
        mcon(c, x, y, mirror)


def mcon(c, x, y, mirror=True):
    draw = c.draw(mirror)
    draw(MCON, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    draw(MET1, x - 160, y - 160, x + 160, y + 160)


def via1(c, x, y, mirror=True):
    draw = c.draw(mirror)
    draw(VIA1, x - VIA1_SIZE // 2, y - VIA1_SIZE // 2, x + VIA1_SIZE // 2, y + VIA1_SIZE // 2)
    draw(MET1, x - 160, y - 160, x + 160, y + 160)
    draw(MET2, x - 160, y - 160, x + 160, y + 160)


def via2(c, x, y):
    c.square(VIA2, x, y, VIA2_SIZE)
    c.square(MET2, x, y, 370)
    c.square(MET3, x, y, 400)


def twist(c, low, high, jogger, hopper, li):
    # The jogger runs on the low track from one end to the axis, jogs up there and runs
    # on the high track to its other end; the hopper runs the other way round and hops
    # over the jog: tracks in met2 with a met3 hop, or in li with a met1 hop.
    track, hop = (LI, 400) if li else (MET2, 600)
    width = CONTACT if li else BAR
    (jog_low, jog_high), (hop_high, hop_low) = jogger, hopper
    side_high = -1 if hop_high < 0 else 1
    side_low = -side_high
    for y, x0, x1 in ((low, jog_low, 0), (high, 0, jog_high), (high, hop_high, side_high * hop), (low, side_low * hop, hop_low)):
        x0, x1 = sorted((x0, x1))
        c.rect(track, x0 - width // 2, y - width // 2, x1 + width // 2, y + width // 2)
    c.rect(track, -width // 2, low - width // 2, width // 2, high + width // 2)
    middle = (low + high) // 10 * 5
    upper, lower = side_high * hop, side_low * hop
    if li:
        for x, y in ((upper, high), (lower, low)):
            mcon(c, x, y, mirror=False)
        c.rect(MET1, upper - 130, middle - 130, upper + 130, high)
        c.rect(MET1, -hop - 130, middle - 130, hop + 130, middle + 130)
        c.rect(MET1, lower - 130, low, lower + 130, middle + 130)
        return
    for x, y in ((upper, high), (lower, low)):
        c.square(VIA2, x, y, VIA2_SIZE)
        c.square(MET2, x, y, 370)
    c.rect(MET3, upper - 200, middle - 150, upper + 200, high + 200)
    c.rect(MET3, -hop - 200, middle - 150, hop + 200, middle + 150)
    c.rect(MET3, lower - 200, low - 200, lower + 200, middle + 150)


def cross(c, bottom, a, b, li=False):
    # Two nets cross the axis twice over four tracks; the second crossing is the mirror
    # image of the first with the nets swapped, so each net's wiring is the mirror image
    # of the other's: a and b each run low at their left end on the first and third
    # tracks and high at their right end on the second and fourth.
    pitch, gap = (340, 460) if li else (485, 700)
    tracks = [bottom, bottom + pitch, bottom + pitch + gap, bottom + 2 * pitch + gap]
    (a_left, a_right), (b_left, b_right) = a, b
    twist(c, tracks[0], tracks[1], (a_left, a_right), (b_left, b_right), li)
    twist(c, tracks[2], tracks[3], (b_right, b_left), (a_right, a_left), li)
    return tracks


def vertical(c, layer, x, y0, y1, mirror=True):
    y0, y1 = sorted((y0, y1))
    c.draw(mirror)(layer, x - BAR // 2, y0 - BAR // 2, x + BAR // 2, y1 + BAR // 2)


def horizontal(c, layer, y, x0, x1, mirror=True):
    x0, x1 = sorted((x0, x1))
    c.draw(mirror)(layer, x0 - BAR // 2, y - BAR // 2, x1 + BAR // 2, y + BAR // 2)


def island(c, centre, y, size, side, contacts, metal=None, dummy=False, contact_metal=True):
    # two fingers around their drain, or one finger for a dummy; the gates are joined
    # by a poly bar beyond the diffusion edge on the given side, contacted at contacts
    width, length = size
    top = y + width
    fingers = 1 if dummy else 2
    span = fingers * length + (fingers + 1) * STRIP
    left = centre - span // 2
    c.pair(DIFF, left, y, left + span, top)
    strips = [left + STRIP // 2 + k * (STRIP + length) for k in range(fingers + 1)]
    metal = metal or {}
    for x in strips:
        strip(c, x, y, top, metal.get(x))
    gates = [left + STRIP + k * (STRIP + length) for k in range(fingers)]
    edge = top if side > 0 else y
    far = y - 130 if side > 0 else top + 130
    near = edge + side * 130
    outer = edge + side * (NEAR + PAD // 2)
    for x in gates:
        c.pair(POLY, x, far, x + length, near)
    low = min([gates[0]] + [x - PAD // 2 for x in contacts])
    high = max([gates[-1] + length] + [x + PAD // 2 for x in contacts])
    c.pair(POLY, low, near, high, outer)
    for x in contacts:
        poly_contact(c, x, edge + side * NEAR, metal=contact_metal and not dummy)
    return strips


def dummy(c, size, y, side, ring_y):
    # gate, source and drain tied in li to the ring beside the row
    width, length = size
    centre = -dummy_centre(size)
    island(c, centre, y, size, side, [centre], dummy=True)
    reach = (STRIP + length) // 2 + CONTACT // 2
    low, high = sorted((y + width // 2, y + width // 2 + side * (width // 2 + NEAR + CONTACT // 2)))
    c.pair(LI, centre - reach, low, centre + reach, high)
    c.pair(LI, -RING_IN - 100, ring_y - 200, centre - reach + CONTACT, ring_y + 200)


def ring(c, bottom, top, implant, metal_bottom, metal_top):
    # closed: bars at the bottom and top, sides between them
    tap_bar(c, -RING_OUT, bottom, RING_OUT, bottom + TAP_WIDTH, implant, metal_bottom)
    tap_bar(c, -RING_OUT, top - TAP_WIDTH, RING_OUT, top, implant, metal_top)
    for x in (-RING_OUT, RING_IN):
        tap_bar(c, x, bottom + TAP_WIDTH, x + TAP_WIDTH, top - TAP_WIDTH, implant, True)


def draw_tail(c):
    # gate across the axis, contacted at both ends
    half = TAIL[0] // 2
    c.rect(DIFF, -half, TAIL_Y, half, TAIL_TOP)
    gate_y = TAIL_Y + TAIL_STRIP + TAIL[1] // 2
    pad = half + 550
    c.rect(POLY, -pad - 200, gate_y - TAIL[1] // 2, pad + 200, gate_y + TAIL[1] // 2)
    for x in (-pad, pad):
        c.rect(POLY, x - 200, gate_y - 200, x + 200, gate_y + 200)
        c.square(LICON, x, gate_y, CONTACT)
        c.square(NPC, x, gate_y, 370)
        c.rect(LI, x - 165, gate_y - CONTACT // 2, x + 165, gate_y + CONTACT // 2)
        c.square(MCON, x, gate_y, CONTACT)
        c.square(MET1, x, gate_y, 320)
        c.square(VIA1, x, gate_y, VIA1_SIZE)
        c.square(MET2, x, gate_y, 320)
    c.rect(MET2, CLOCK_X - 185, gate_y - BAR // 2, -CLOCK_X + 185, gate_y + BAR // 2)

    for middle in (TAIL_Y + TAIL_STRIP // 2, TAIL_TOP - TAIL_STRIP // 2):
        for x in cuts(-half, half, CONTACT, CONTACT_SPACE, 100):
            c.rect(LICON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
        for x in cuts(-half, half, CONTACT, MCON_SPACE, 100):
            c.rect(MCON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
        c.rect(LI, -half + 40, middle - CONTACT // 2 - 80, half - 40, middle + CONTACT // 2 + 80)
    source_y = TAIL_Y + TAIL_STRIP // 2
    c.rect(MET1, -half + 40, TAP_WIDTH // 2, half - 40, source_y + 130)
    reach = -PAIR_STRIPS[0] + BAR // 2
    c.rect(MET1, -reach, T_BAR_Y - 130, reach, T_BAR_Y + 130)
    return gate_y


def draw_pair(c):
    # A over B on the left, B over A on the right; sources run to the tail in met1
    column = (T_BAR_Y, PAIR1_TOP - 100)
    outer, drain, inner = PAIR_STRIPS
    island(c, -CENTRE, PAIR1_Y, PAIR, -1, [UPPER_GATE_X], contact_metal=False, metal={
        outer: column, drain: (PAIR1_TOP - 800, PAIR1_TOP)})
    island(c, -CENTRE, PAIR2_Y, PAIR, +1, [LOWER_GATE_X], contact_metal=False, metal={
        outer: column, drain: (PAIR2_TOP - 800, PAIR2_TOP)})

    # Inner sources reach the tail in li, the upper row's through its outer source, so no
    # source metal stands beside the crossing of the inputs.
    c.pair(LI, inner - 85, T_BAR_Y, inner + 85, PAIR2_Y + 200)
    c.pair(LI, outer - 85, PAIR1_TOP + 190, inner + 85, PAIR1_TOP + 360)
    for x in (outer, inner):
        c.pair(LI, x - 85, PAIR1_TOP - 200, x + 85, PAIR1_TOP + 360)
    dummy(c, PAIR, PAIR1_Y, -1, PAIR1_Y + PAIR[0] // 2)
    dummy(c, PAIR, PAIR2_Y, +1, PAIR2_Y + PAIR[0] // 2)

    # inputs cross in li between the rows, each from its gate contact down or up a met1 line
    tracks = cross(c, LOW_Y + 340, (UPPER_GATE_X, -LOWER_GATE_X), (LOWER_GATE_X, -UPPER_GATE_X), li=True)
    vertical(c, MET1, UPPER_GATE_X, tracks[0] - 60, HIGH_Y + 60)
    vertical(c, MET1, LOWER_GATE_X, LOW_Y - 60, tracks[3] + 60)
    for x, ys in ((UPPER_GATE_X, (tracks[0], tracks[2], HIGH_Y)), (LOWER_GATE_X, (LOW_Y, tracks[1], tracks[3]))):
        for y in ys:
            c.pair(MCON, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    c.pair(LI, INPUT_PORT - 85, HIGH_Y - 85, UPPER_GATE_X, HIGH_Y + 85)
    mcon(c, INPUT_PORT, HIGH_Y)
    c.label(MET1_LABEL, INPUT_PORT, HIGH_Y, "IP")
    c.label(MET1_LABEL, -INPUT_PORT, HIGH_Y, "IN")

    # lower row's drain, up through the channel to the drain bus above the upper row
    via1(c, drain, PAIR2_TOP - 300)
    vertical(c, MET2, drain, PAIR2_TOP - 300, PAD_Y)


def draw_latch(c):
    # nmos rows: the upper row's gates face the rings, the lower row's face the upper row
    island(c, -CENTRE, N1_Y, CROSS_N, +1, [OUTER_X], metal={DP_X: (N1_Y, N1_TOP)})
    island(c, -CENTRE, N2_Y, CROSS_N, +1, [DP_X], metal={DP_X: (PAD_Y, N2_TOP - 100)})
    dummy(c, CROSS_N, N1_Y, +1, N1_Y + CROSS_N[0] // 2)
    dummy(c, CROSS_N, N2_Y, +1, N2_Y + CROSS_N[0] // 2)

    # sources joined in li below each island, x over to its column, y to its pad
    sources = (-CENTRE - (STRIP + CROSS_N[1]), -CENTRE + STRIP + CROSS_N[1])
    for row, reach in ((N1_Y, INNER_X), (N2_Y, sources[1])):
        y = row - 275
        c.pair(LI, sources[0] - 85, y - 85, reach + 85, y + 85)
        for x in sources:
            c.pair(LI, x - 85, y, x + 85, row)
    mcon(c, INNER_X, N1_Y - 275)
    mcon(c, sources[1], PAD_Y)

    # pmos rows: both rows' gates face down, sources run in met1 to the ring below
    island(c, -CENTRE, P2_Y, CROSS_P, -1, [OUTER_X], metal={
        DP_X: (P2_Y, P2_TOP), VDD_OUTER: (P2_Y, P2_TOP), VDD_INNER: (P2_Y, P2_TOP)})
    island(c, -CENTRE, P1_Y, CROSS_P, -1, [DP_X], metal={
        DP_X: (P1_Y + 100, DN_JOG_Y), VDD_OUTER: (P1_Y, P1_TOP - 100), VDD_INNER: (P1_Y, P1_TOP - 100)})
    dummy(c, CROSS_P, P2_Y, -1, P2_Y + CROSS_P[0] // 2)
    dummy(c, CROSS_P, P1_Y, -1, P1_Y + CROSS_P[0] // 2)
    for x in (VDD_OUTER, VDD_INNER):
        c.pair(LI, x - CONTACT // 2, P1_Y + CROSS_P[0] // 2, x + CONTACT // 2, NTAP_TOP)
    vertical(c, MET1, VDD_OUTER, NTAP_Y + 230, P1_TOP - 100 - BAR // 2)
    c.pair(MCON, VDD_OUTER - CONTACT // 2, NTAP_Y + 165, VDD_OUTER + CONTACT // 2, NTAP_Y + 335)
    joint = RESET_TOP - 100 if VDD_INNER == RESET_VDD else RESET_TOP + 300
    vertical(c, MET1, VDD_INNER, joint, P1_TOP - 100 - BAR // 2)
    if VDD_INNER != RESET_VDD:
        horizontal(c, MET1, RESET_TOP + 300, RESET_VDD, VDD_INNER)
        vertical(c, MET1, RESET_VDD, RESET_TOP - 100, RESET_TOP + 300)

    # latch nodes: DP down the island column, DN beside it, X and Y inside
    vertical(c, MET1, DP_X, N2_TOP + NEAR, P1_Y - NEAR)
    vertical(c, MET1, OUTER_X, PAD_Y, DN_JOG_Y)
    horizontal(c, MET1, PAD_Y, OUTER_X, DP_X)
    horizontal(c, MET1, DN_JOG_Y, OUTER_X, DP_X)
    vertical(c, MET1, DP_X, PAD_Y, N2_Y + 200)
    c.label(MET1_LABEL, DP_X, (N1_TOP + PTAP_Y) // 2, "DP")
    c.label(MET1_LABEL, -DP_X, (N1_TOP + PTAP_Y) // 2, "DN")

    # x and y, from the reset switch down to the pair's upper drain
    vertical(c, MET1, INNER_X, X_JOG_Y, RESET_Y + INVERTER_P[0] - RESET[0] // 2)
    horizontal(c, MET1, X_JOG_Y, INNER_X, DP_X)
    vertical(c, MET1, DP_X, PAIR1_TOP - 800 + BAR // 2, X_JOG_Y)
    c.label(MET1_LABEL, INNER_X, N2_TOP + 500, "X")
    c.label(MET1_LABEL, -INNER_X, N2_TOP + 500, "Y")

    # lower nmos row's other node, over to the pair's lower drain
    y_pad = -CENTRE + STRIP + CROSS_N[1]
    via1(c, y_pad, PAD_Y)
    horizontal(c, MET2, PAD_Y, y_pad, DP_X)


def draw_reset(c):
    # reset switches for x and the latch node share vdd; the output pmos stands outside
    width, length = RESET
    top = RESET_TOP
    bottom = top - width
    strips = [INNER_X, RESET_VDD, DP_X]
    c.pair(DIFF, DP_X - STRIP // 2, bottom, INNER_X + STRIP // 2, top)
    for x in strips:
        strip(c, x, bottom, top, (bottom, top))
    gates = [DP_X + STRIP // 2, RESET_VDD + STRIP // 2]
    clock_y = bottom - NEAR
    for x in gates:
        c.pair(POLY, x, clock_y, x + length, top + 130)
    c.pair(POLY, gates[0], clock_y - PAD // 2, gates[1] + length, bottom - 130)
    poly_contact(c, RESET_VDD, clock_y)
    c.rect(LI, RESET_VDD - 165, clock_y - 85, -RESET_VDD + 165, clock_y + 85)
    c.pair(VIA1, RESET_VDD - VIA1_SIZE // 2, clock_y - VIA1_SIZE // 2, RESET_VDD + VIA1_SIZE // 2, clock_y + VIA1_SIZE // 2)
    c.pair(MET2, CLOCK_X - 185, clock_y - BAR // 2, RESET_VDD + 160, clock_y + BAR // 2)
    c.pair(MET2, RESET_VDD - 160, clock_y - 160, RESET_VDD + 160, clock_y + 160)

    width, length = INVERTER_P
    c.pair(DIFF, S_X - STRIP // 2, RESET_Y, OUTER_X + STRIP // 2, RESET_TOP)
    strip(c, OUTER_X, RESET_Y, RESET_TOP, (RESET_Y, RESET_TOP))
    strip(c, S_X, RESET_Y, RESET_TOP, (RESET_Y, RESET_TOP))
    gate = S_X + STRIP // 2
    bar_y = RESET_Y - NEAR
    c.pair(POLY, gate, bar_y, gate + length, RESET_TOP + 130)
    c.pair(POLY, gate, bar_y - PAD // 2, DP_X, bar_y + PAD // 2)
    poly_contact(c, DP_X, bar_y)
    return clock_y


def draw_output_n(c):
    # horizontal gate, S on top towards the pmos, vss below to the ring
    width, length = INVERTER_N
    left = S_X - width // 2
    c.pair(DIFF, left, MIN_Y, left + width, MIN_Y + 2 * STRIP + length)
    gate_y = MIN_Y + STRIP
    c.pair(POLY, left - 130, gate_y, DP_X, gate_y + length)
    poly_contact(c, DP_X, gate_y + length // 2)
    for y in (MIN_Y + STRIP // 2, MIN_Y + 3 * STRIP // 2 + length):
        c.pair(LICON, S_X - CONTACT // 2, y - CONTACT // 2, S_X + CONTACT // 2, y + CONTACT // 2)
        c.pair(LI, S_X - 165, y - CONTACT // 2, S_X + 165, y + CONTACT // 2)
    s_y = MIN_Y + 3 * STRIP // 2 + length
    mcon(c, S_X, s_y)
    c.pair(LI, -RING_IN - 100, MIN_Y + STRIP // 2 - 85, S_X, MIN_Y + STRIP // 2 + 85)
    return s_y


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    c = MirroredCell(layout, "strongarm")

    clock_y = draw_tail(c)
    draw_pair(c)
    draw_latch(c)
    reset_clock = draw_reset(c)
    s_y = draw_output_n(c)

    # outputs
    vertical(c, MET1, S_X, s_y, RESET_TOP - 200)
    c.label(MET1_LABEL, S_X, NTAP_Y - 300, "S")
    c.label(MET1_LABEL, -S_X, NTAP_Y - 300, "R")

    # latch nodes cross over the lower pmos row
    tracks = cross(c, P2_Y + 100, (DP_X, -OUTER_X), (OUTER_X, -DP_X))
    for k, x in ((0, DP_X), (2, DP_X), (1, OUTER_X), (3, OUTER_X)):
        via1(c, x, tracks[k])

    # x and y cross below the lower nmos row, y on the left and x on the right already in met2
    tracks = cross(c, X_JOG_Y + 800, (INNER_X, -DP_X), (DP_X, -INNER_X))
    for y in (tracks[0], tracks[2]):
        via1(c, INNER_X, y)

    # The clock runs up both sides over the rings, away from the crossings on the axis,
    # so that it couples equally into DP and DN: a difference there offsets the latch.
    c.pair(MET2, CLOCK_X - 185, clock_y - BAR // 2, CLOCK_X + 185, reset_clock + BAR // 2)
    c.label(MET2_LABEL, CLOCK_X, (clock_y + reset_clock) // 2, "CLK")

    # rings, wells and implants
    ring(c, 0, PTAP_Y + TAP_WIDTH, PSDM, True, False)
    ring(c, NTAP_Y, TOP, NSDM, False, True)
    c.rect(NWELL, -RING_OUT - 180, NWELL_Y, RING_OUT + 180, TOP + 180)
    c.rect(NSDM, -RING_IN + IMPLANT, TAP_WIDTH + IMPLANT, RING_IN - IMPLANT, PTAP_Y - IMPLANT)
    c.rect(PSDM, -RING_IN + IMPLANT, NTAP_Y + TAP_WIDTH + IMPLANT, RING_IN - IMPLANT, NTAP_TOP - IMPLANT)
    c.label(MET1_LABEL, 0, TOP - TAP_WIDTH // 2, "VDD")
    c.label(MET1_LABEL, 0, TAP_WIDTH // 2, "VSS")

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
