import sys

import klayout.db as db

from sky130 import *

# sizes in nm, as in cells/strongarm.spice
PAIR_W = 4000
PAIR_FINGERS = 4
PAIR_L = 300
TAIL_W = 2800
TAIL_L = 600
CROSS_N = (8000, 150)
CROSS_P = (5000, 150)
RESET = (500, 150)
INVERTER_N = (500, 150)
INVERTER_P = (1500, 150)

BUS = 260
PAD = 370
RAIL = 400
PAD_GAP = 450

# rows, bottom to top
RING_BOTTOM = 0
TAIL_Y = 1000
TAIL_STRIP = 400
T_BAR_Y = TAIL_Y + 2 * TAIL_STRIP + TAIL_L - TAIL_STRIP // 2
GATE_BAR_Y = 2600
PAIR_Y = 3300
STUB_Y = PAIR_Y + PAIR_W + 1000
ROW_N = STUB_Y + 700
LEVEL = [ROW_N + CROSS_N[0] + 1100 + 600 * k for k in range(6)]
CROSS_A, CROSS_B, DN2, S, DP, CLOCK = range(6)
ROW_P = LEVEL[CLOCK] + 600 + PAD_GAP
NTAP_Y = ROW_P + max(CROSS_P[0], INVERTER_P[0]) + 550

# columns of the left half, x in nm; the right half mirrors them
RING_X = -4700
M3_X = -1175
MIN_X = -2885
M7_X = -1175
M9_X = -2355
MIP_X = -4225
M5_X = -6025
INNER_PAD = -400
MIN_PAD = -3200
M9_PAD = -2700
MIP_PAD = -4840
M5_PAD = -6040
NTAP_END = -6400


class MirroredCell(Cell):
    def pair(self, layer, x0, y0, x1, y1):
        # left-half shape and its mirror image about x = 0
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, -x0, y0, -x1, y1)

    def square(self, layer, x, y, size, mirror=True):
        draw = self.pair if mirror else self.rect
        draw(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def strip(c, x, bottom, top, mirror=True):
    draw = c.pair if mirror else c.rect
    starts = cuts(bottom, top, CONTACT, CONTACT_SPACE, 60)
    for y in starts:
        draw(LICON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    li_bottom, li_top = starts[0] - 80, starts[-1] + CONTACT + 80
    draw(LI, x - CONTACT // 2, li_bottom, x + CONTACT // 2, li_top)
    for y in cuts(li_bottom, li_top, CONTACT, MCON_SPACE, 60):
        draw(MCON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    draw(MET1, x - STRIP_MET1 // 2, li_bottom, x + STRIP_MET1 // 2, li_top)


def poly_pad(c, x, y, mirror=True):
    draw = c.pair if mirror else c.rect
    draw(POLY, x - 200, y - 200, x + 200, y + 200)
    draw(LICON, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    draw(NPC, x - 185, y - 185, x + 185, y + 185)
    draw(LI, x - CONTACT // 2 - 80, y - CONTACT // 2, x + CONTACT // 2 + 80, y + CONTACT // 2)
    draw(MCON, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    draw(MET1, x - 160, y - 160, x + 160, y + 160)


def mos(c, x, y, size, implant, gate_up, pad_x):
    # one finger, its gate run out to a pad beside it
    width, length = size
    right = x + 2 * SOURCE_DRAIN + length
    c.pair(DIFF, x, y, right, y + width)
    if implant:
        c.pair(implant, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)
    strips = (x + SOURCE_DRAIN // 2, right - SOURCE_DRAIN // 2)
    for at in strips:
        strip(c, at, y, y + width)
    gate = x + SOURCE_DRAIN
    pad_y = y + width + PAD_GAP if gate_up else y - PAD_GAP
    c.pair(POLY, gate, min(y - 130, pad_y), gate + length, max(y + width + 130, pad_y))
    c.pair(POLY, min(gate, pad_x), pad_y - 200, max(gate + length, pad_x), pad_y + 200)
    poly_pad(c, pad_x, pad_y)
    return strips, pad_y


def vertical(c, x, y0, y1, mirror=True):
    draw = c.pair if mirror else c.rect
    y0, y1 = sorted((y0, y1))
    draw(MET1, x - STRIP_MET1 // 2, y0 - 160, x + STRIP_MET1 // 2, y1 + 160)


def via1(c, x, y, mirror=True):
    draw = c.pair if mirror else c.rect
    c.square(VIA1, x, y, VIA1_SIZE, mirror)
    draw(MET2, x - 160, y - BUS // 2, x + 160, y + BUS // 2)


def via2(c, x, y, mirror=True):
    c.square(VIA2, x, y, VIA2_SIZE, mirror)
    c.square(MET2, x, y, PAD, mirror)
    c.square(MET3, x, y, RAIL, mirror)


def bus(c, y, x0, x1, mirror=True):
    draw = c.pair if mirror else c.rect
    x0, x1 = sorted((x0, x1))
    draw(MET2, x0 - 160, y - BUS // 2, x1 + 160, y + BUS // 2)


def rail(c, x, y0, y1, mirror=True):
    draw = c.pair if mirror else c.rect
    draw(MET3, x - RAIL // 2, y0 - 220, x + RAIL // 2, y1 + 220)


def drop(c, x, y_from, y_to):
    vertical(c, x, y_from, y_to)
    via1(c, x, y_to)


def tap_bar(c, x0, y0, x1, y1, implant, metal, mirror=False):
    draw = c.pair if mirror else c.rect
    draw(TAP, x0, y0, x1, y1)
    draw(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    draw(LI, x0, y0, x1, y1)
    if metal:
        draw(MET1, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        middle = (y0 + y1) // 2
        for x in cuts(x0, x1, CONTACT, 330, 120):
            draw(LICON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
            if metal:
                draw(MCON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
    else:
        middle = (x0 + x1) // 2
        for y in cuts(y0, y1, CONTACT, 330, 120):
            draw(LICON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)
            if metal:
                draw(MCON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)


def draw_ring(c):
    # substrate guard below and beside the nmos
    top = ROW_N + CROSS_N[0] + 300
    tap_bar(c, RING_X, RING_BOTTOM, -RING_X, RING_BOTTOM + TAP_WIDTH, PSDM, True)
    tap_bar(c, RING_X, RING_BOTTOM + TAP_WIDTH, RING_X + TAP_WIDTH, top, PSDM, True, True)


def draw_tail(c):
    # gate across the axis, contacted at both ends
    half = TAIL_W // 2
    top = TAIL_Y + 2 * TAIL_STRIP + TAIL_L
    c.rect(DIFF, -half, TAIL_Y, half, top)
    c.rect(NSDM, -half - IMPLANT, TAIL_Y - IMPLANT, half + IMPLANT, top + IMPLANT)
    gate_y = TAIL_Y + TAIL_STRIP + TAIL_L // 2
    pad = half + 550
    c.rect(POLY, -pad - 200, gate_y - TAIL_L // 2, pad + 200, gate_y + TAIL_L // 2)
    poly_pad(c, -pad, gate_y)
    via1(c, -pad, gate_y)
    c.rect(MET2, -pad - BUS // 2, gate_y - BUS // 2, pad + BUS // 2, gate_y + BUS // 2)
    via2(c, 0, gate_y, mirror=False)

    for middle in (TAIL_Y + TAIL_STRIP // 2, top - TAIL_STRIP // 2):
        for x in cuts(-half, half, CONTACT, CONTACT_SPACE, 100):
            c.rect(LICON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
        for x in cuts(-half, half, CONTACT, MCON_SPACE, 100):
            c.rect(MCON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
        c.rect(LI, -half + 40, middle - CONTACT // 2 - 80, half - 40, middle + CONTACT // 2 + 80)
    source_y = TAIL_Y + TAIL_STRIP // 2
    c.rect(MET1, -half + 40, RING_BOTTOM + TAP_WIDTH // 2, half - 40, source_y + 130)
    c.rect(MET1, -3300, T_BAR_Y - 130, 3300, T_BAR_Y + 130)
    return gate_y


def draw_pair(c):
    # four fingers a side from a shared source on the axis, dummy at each end
    pitch = SOURCE_DRAIN + PAIR_L
    top = PAIR_Y + PAIR_W
    nets = ["T"] + ["X" if k % 2 == 0 else "T" for k in range(PAIR_FINGERS)] + ["T"]
    outer = -((len(nets) - 1) * pitch + SOURCE_DRAIN // 2)
    c.rect(DIFF, outer, PAIR_Y, -outer, top)
    c.rect(NSDM, outer - IMPLANT, PAIR_Y - IMPLANT, -outer + IMPLANT, top + IMPLANT)

    drains = []
    for k, net in enumerate(nets):
        x = -k * pitch
        strip(c, x, PAIR_Y, top, mirror=k > 0)
        if net == "X":
            drains.append(x)
        else:
            vertical(c, x, PAIR_Y + 200, T_BAR_Y, mirror=k > 0)

    gates = [-(SOURCE_DRAIN // 2 + k * pitch + PAIR_L // 2) for k in range(PAIR_FINGERS)]
    for x in gates:
        c.pair(POLY, x - PAIR_L // 2, GATE_BAR_Y, x + PAIR_L // 2, top + 130)
    input_x = outer - 600
    c.pair(POLY, input_x - 200, GATE_BAR_Y, gates[0] + PAIR_L // 2, GATE_BAR_Y + 300)
    c.pair(LICON, input_x - CONTACT // 2, GATE_BAR_Y + 65, input_x + CONTACT // 2, GATE_BAR_Y + 235)
    c.pair(NPC, input_x - 185, GATE_BAR_Y - 35, input_x + 185, GATE_BAR_Y + 335)
    c.pair(LI, input_x - 165, GATE_BAR_Y + 65, input_x + 165, GATE_BAR_Y + 235)
    c.square(MCON, input_x, GATE_BAR_Y + 150, CONTACT)
    c.pair(MET1, input_x - 160, GATE_BAR_Y - 10, input_x + 160, GATE_BAR_Y + 310)
    c.label(MET1_LABEL, input_x, GATE_BAR_Y + 150, "IP")
    c.label(MET1_LABEL, -input_x, GATE_BAR_Y + 150, "IN")

    dummy_x = -(SOURCE_DRAIN // 2 + PAIR_FINGERS * pitch + PAIR_L // 2)
    pad_y = top + PAD_GAP
    c.pair(POLY, dummy_x - PAIR_L // 2, PAIR_Y - 130, dummy_x + PAIR_L // 2, pad_y - 200)
    c.pair(POLY, dummy_x - PAIR_L // 2, pad_y - 200, dummy_x + PAIR_L // 2, pad_y + 200)
    c.pair(LICON, dummy_x - CONTACT // 2, pad_y - CONTACT // 2, dummy_x + CONTACT // 2, pad_y + CONTACT // 2)
    c.pair(NPC, dummy_x - 185, pad_y - 185, dummy_x + 185, pad_y + 185)
    end_x = -(len(nets) - 1) * pitch
    c.pair(LI, end_x - CONTACT // 2, top - 300, end_x + CONTACT // 2, pad_y + CONTACT // 2)
    c.pair(LI, end_x - CONTACT // 2, pad_y - CONTACT // 2, dummy_x + CONTACT // 2 + 80, pad_y + CONTACT // 2)
    return drains


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    c = MirroredCell(layout, "strongarm")

    draw_ring(c)
    clock_y = draw_tail(c)
    drains = draw_pair(c)

    # nmos row
    (vss, s_n), min_pad = mos(c, MIN_X, ROW_N, INVERTER_N, NSDM, True, MIN_PAD)
    (dp_n, x_n), m3_pad = mos(c, M3_X, ROW_N, CROSS_N, NSDM, True, INNER_PAD)
    top_n = ROW_N + CROSS_N[0]
    c.pair(MET1, RING_X + TAP_WIDTH // 2, ROW_N + 120, vss + STRIP_MET1 // 2, ROW_N + 380)

    # pmos row
    (dp_p, vdd7), m7_pad = mos(c, M7_X, ROW_P, RESET, None, False, INNER_PAD)
    (vdd9, x_p), m9_pad = mos(c, M9_X, ROW_P, RESET, None, False, M9_PAD)
    (dn_p, s_p), mip_pad = mos(c, MIP_X, ROW_P, INVERTER_P, None, False, MIP_PAD)
    (vdd5, dp5), m5_pad = mos(c, M5_X, ROW_P, CROSS_P, None, False, M5_PAD)
    c.rect(PSDM, M5_X - IMPLANT, ROW_P - IMPLANT, -M5_X + IMPLANT, NTAP_Y - 550 + IMPLANT)
    for x, height in ((vdd7, RESET[0]), (vdd9, RESET[0]), (vdd5, CROSS_P[0])):
        vertical(c, x, ROW_P + height - 200, NTAP_Y + TAP_WIDTH // 2)

    # x node
    vertical(c, drains[0], PAIR_Y + PAIR_W - 200, ROW_N + 200)
    vertical(c, drains[1], PAIR_Y + PAIR_W - 200, ROW_P + 200)
    for x in drains:
        via1(c, x, STUB_Y)
    bus(c, STUB_Y, drains[0], drains[1])

    # columns down and up to the channel
    vertical(c, dp_n, top_n - 200, ROW_P + 200)
    vertical(c, INNER_PAD, m3_pad, LEVEL[DN2])
    vertical(c, INNER_PAD, m7_pad, LEVEL[CLOCK])
    via1(c, MIN_PAD, min_pad)
    via1(c, dp_n, min_pad)
    bus(c, min_pad, MIN_PAD, dp_n)
    drop(c, s_n, ROW_N + INVERTER_N[0] - 200, LEVEL[S])
    drop(c, M9_PAD, m9_pad, LEVEL[CLOCK])
    via1(c, INNER_PAD, LEVEL[CLOCK])
    drop(c, MIP_PAD, mip_pad, LEVEL[DP])
    drop(c, s_p, ROW_P + 200, LEVEL[S])
    drop(c, dn_p, ROW_P + 200, LEVEL[DN2])
    drop(c, dp5, ROW_P + 200, LEVEL[DP])
    drop(c, M5_PAD, m5_pad, LEVEL[DN2])
    via1(c, INNER_PAD, LEVEL[DN2])
    via1(c, dp_n, LEVEL[DP])
    c.label(MET1_LABEL, s_n, LEVEL[DN2], "S")
    c.label(MET1_LABEL, -s_n, LEVEL[DN2], "R")

    # channel buses
    bus(c, LEVEL[DN2], M5_PAD, INNER_PAD)
    bus(c, LEVEL[DP], dp5, dp_n)
    bus(c, LEVEL[S], s_p, s_n)

    # Keep the crossing two levels below the clock bar: 8 aF more clock coupling on one
    # latch node than the other gave 0.2 mV of offset.
    for x in (-dp_n, INNER_PAD):
        via1(c, x, LEVEL[CROSS_A], mirror=False)
    c.rect(MET2, INNER_PAD - 160, LEVEL[CROSS_A] - BUS // 2, -dp_n + 160, LEVEL[CROSS_A] + BUS // 2)
    for x in (dp_n, -INNER_PAD):
        via1(c, x, LEVEL[CROSS_B], mirror=False)
    c.rect(MET2, dp_n - 160, LEVEL[CROSS_B] - BUS // 2, -INNER_PAD + 160, LEVEL[CROSS_B] + BUS // 2)

    # clock
    c.rect(MET2, M9_PAD - 185, LEVEL[CLOCK] - PAD // 2, -(M9_PAD) + 185, LEVEL[CLOCK] + PAD // 2)
    via2(c, 0, LEVEL[CLOCK], mirror=False)
    rail(c, 0, clock_y, LEVEL[CLOCK], mirror=False)
    c.label(MET3_LABEL, 0, (clock_y + LEVEL[CLOCK]) // 2, "CLK")

    # n-well and tap
    c.rect(NWELL, NTAP_END - 300, ROW_P - 300, -NTAP_END + 300, NTAP_Y + TAP_WIDTH + 300)
    tap_bar(c, NTAP_END, NTAP_Y, -NTAP_END, NTAP_Y + TAP_WIDTH, NSDM, True)
    c.label(MET1_LABEL, 0, NTAP_Y + TAP_WIDTH // 2, "VDD")
    c.label(MET1_LABEL, 0, RING_BOTTOM + TAP_WIDTH // 2, "VSS")

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
