import sys

import klayout.db as db

from sky130 import *

# sizes in nm, as in cells/srlatch.spice: finger width, length
NMOS = (500, 150)
PMOS = (2000, 150)
LENGTH = 150

STRIP = SOURCE_DRAIN
PAD = 330
NEAR = 450
BAR = 260

# The right half is the NOR for Q and the left half its mirror image, the NOR for QB,
# except that the upper NMOS row holds each input device's second finger on the other
# side: R and S each have one finger in either row, crossed about the axis, so both
# input pull-downs share their centroid.

# nmos columns of the right half, x in nm
AXIS_VSS = 500
FEEDBACK_X = AXIS_VSS + LENGTH // 2
DRAIN_X = AXIS_VSS + LENGTH + STRIP // 2
INPUT_X = DRAIN_X + STRIP // 2 + LENGTH // 2
INNER_VSS_X = INPUT_X + LENGTH // 2 + STRIP // 2
DUMMY_X = INNER_VSS_X + STRIP // 2 + LENGTH // 2
OUTER_VSS_X = DUMMY_X + LENGTH // 2 + STRIP // 2
ROW_END = OUTER_VSS_X + STRIP // 2
ROW_START = DRAIN_X - STRIP // 2

# pmos columns of the right half: vdd on the axis, then R, the inner node, QB, Q
P_AXIS_VDD = 400
P_INPUT_X = P_AXIS_VDD + LENGTH // 2
P_NODE_X = P_AXIS_VDD + LENGTH + STRIP // 2
P_FEEDBACK_X = P_NODE_X + STRIP // 2 + LENGTH // 2
P_DRAIN_X = P_FEEDBACK_X + LENGTH // 2 + STRIP // 2
P_END = P_DRAIN_X + STRIP // 2

# wiring columns
LONG_DROP_X = 1765
SPINE_X = DRAIN_X
P_INPUT_PAD_X = 250
P_FEEDBACK_PAD_X = P_FEEDBACK_X + 40
TAP_IN = 2100
TAP_OUT = TAP_IN + TAP_WIDTH
TRUNK_X = 2600
TRUNK = 340
DROP = 340
HALF_WIDTH = TRUNK_X + 200

# rows and wiring levels, bottom to top
R_LINE_Y = 900
S_LINE_Y = 1900
ROW2_PAD_Y = 2600
ROW2_Y = ROW2_PAD_Y + NEAR
ROW2_TOP = ROW2_Y + NMOS[0]
STUB_Y = ROW2_Y + NMOS[0] // 2
FEEDBACK_PAD_Y = ROW2_TOP + NEAR
ROW1_Y = FEEDBACK_PAD_Y + NEAR
ROW1_TOP = ROW1_Y + NMOS[0]
ROW1_PAD_Y = ROW1_TOP + NEAR
Q_CROSS_Y = ROW1_PAD_Y + 600
QB_CROSS_Y = Q_CROSS_Y + 500
P_INPUT_PAD_Y = QB_CROSS_Y + 550
P_FEEDBACK_PAD_Y = P_INPUT_PAD_Y + 550
PMOS_Y = P_FEEDBACK_PAD_Y + NEAR
PMOS_TOP = PMOS_Y + PMOS[0]
NWELL_Y = PMOS_Y - 300
NTAP_Y = PMOS_TOP + 500
TOP = NTAP_Y + TAP_WIDTH + 180


class MirroredCell(Cell):
    def pair(self, layer, x0, y0, x1, y1):
        # right-half shape and its mirror image about x = 0
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, -x0, y0, -x1, y1)


def strip(c, x, bottom, top, metal=False):
    # contacts along a source or drain, li over them, met1 too where asked
    starts = cuts(bottom, top, CONTACT, CONTACT_SPACE, 60)
    for y in starts:
        c.pair(LICON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    c.pair(LI, x - CONTACT // 2, starts[0] - 80, x + CONTACT // 2, starts[-1] + CONTACT + 80)
    if metal:
        low, high = starts[0] - 80, starts[-1] + CONTACT + 80
        for y in cuts(low, high, CONTACT, MCON_SPACE, 60):
            c.pair(MCON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
        c.pair(MET1, x - STRIP_MET1 // 2, min(low, bottom), x + STRIP_MET1 // 2, max(high, top))


def poly_pad(c, x, y, metal=True):
    c.pair(POLY, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    c.pair(LICON, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    c.pair(NPC, x - 185, y - 185, x + 185, y + 185)
    c.pair(LI, x - CONTACT // 2 - 80, y - CONTACT // 2, x + CONTACT // 2 + 80, y + CONTACT // 2)
    if metal:
        mcon(c, x, y)


def mcon(c, x, y, mirror=True):
    draw = c.pair if mirror else c.rect
    draw(MCON, x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
    draw(MET1, x - 160, y - 160, x + 160, y + 160)


def via1(c, x, y, mirror=True):
    draw = c.pair if mirror else c.rect
    draw(VIA1, x - VIA1_SIZE // 2, y - VIA1_SIZE // 2, x + VIA1_SIZE // 2, y + VIA1_SIZE // 2)
    draw(MET1, x - 160, y - 160, x + 160, y + 160)
    draw(MET2, x - 160, y - 160, x + 160, y + 160)


def via2(c, x, y, mirror=True):
    draw = c.pair if mirror else c.rect
    draw(VIA2, x - VIA2_SIZE // 2, y - VIA2_SIZE // 2, x + VIA2_SIZE // 2, y + VIA2_SIZE // 2)
    draw(MET2, x - 185, y - 185, x + 185, y + 185)
    draw(MET3, x - 200, y - 200, x + 200, y + 200)


def stack(c, x, y, mirror=True):
    # li up to met3
    mcon(c, x, y, mirror)
    via1(c, x, y, mirror)
    via2(c, x, y, mirror)


def vertical(c, layer, x, y0, y1, width=BAR):
    y0, y1 = sorted((y0, y1))
    c.pair(layer, x - width // 2, y0 - width // 2, x + width // 2, y1 + width // 2)


def horizontal(c, layer, y, x0, x1, width=BAR):
    x0, x1 = sorted((x0, x1))
    c.pair(layer, x0 - width // 2, y - width // 2, x1 + width // 2, y + width // 2)


def gate(c, x, bottom, top, pad_y):
    # a finger from 130 past the far edge of the diffusion to its pad
    c.pair(POLY, x - LENGTH // 2, min(bottom - 130, pad_y), x + LENGTH // 2, max(top + 130, pad_y))


def tap_bar(c, x0, y0, x1, y1, implant, mirror=True):
    draw = c.pair if mirror else c.rect
    draw(TAP, x0, y0, x1, y1)
    draw(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    draw(LI, x0, y0, x1, y1)
    draw(MET1, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        middle = (y0 + y1) // 2
        for x in cuts(x0, x1, CONTACT, 330, 120):
            draw(LICON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
            draw(MCON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
    else:
        middle = (x0 + x1) // 2
        for y in cuts(y0, y1, CONTACT, 330, 120):
            draw(LICON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)
            draw(MCON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)


def draw_nmos(c):
    # lower row: one diffusion across the axis, vss in the middle
    c.rect(DIFF, -ROW_END, ROW2_Y, ROW_END, ROW2_TOP)
    c.rect(NSDM, -ROW_END - IMPLANT, ROW2_Y - IMPLANT, ROW_END + IMPLANT, ROW2_TOP + IMPLANT)
    starts = cuts(ROW2_Y, ROW2_TOP, CONTACT, CONTACT_SPACE, 60)
    c.rect(LICON, -CONTACT // 2, starts[0], CONTACT // 2, starts[0] + CONTACT)
    c.rect(LI, -CONTACT // 2, TAP_WIDTH // 2, CONTACT // 2, starts[0] + CONTACT + 80)

    # upper row: an island a side, drains towards the axis
    c.pair(DIFF, ROW_START, ROW1_Y, ROW_END, ROW1_TOP)
    c.pair(NSDM, ROW_START - IMPLANT, ROW1_Y - IMPLANT, ROW_END + IMPLANT, ROW1_TOP + IMPLANT)

    for bottom, top in ((ROW2_Y, ROW2_TOP), (ROW1_Y, ROW1_TOP)):
        strip(c, DRAIN_X, bottom, top, metal=True)
        strip(c, INNER_VSS_X, bottom, top)
        strip(c, OUTER_VSS_X, bottom, top)

    # gates: inputs contacted outside the rows, feedback and dummies between them
    gate(c, INPUT_X, ROW2_Y, ROW2_TOP, ROW2_PAD_Y)
    poly_pad(c, INPUT_X, ROW2_PAD_Y)
    gate(c, INPUT_X, ROW1_Y, ROW1_TOP, ROW1_PAD_Y)
    poly_pad(c, INPUT_X, ROW1_PAD_Y, metal=False)
    gate(c, FEEDBACK_X, ROW2_Y, ROW2_TOP, FEEDBACK_PAD_Y)
    poly_pad(c, FEEDBACK_X, FEEDBACK_PAD_Y)
    c.pair(POLY, DUMMY_X - LENGTH // 2, ROW2_Y - 130, DUMMY_X + LENGTH // 2, ROW1_TOP + 130)
    poly_pad(c, DUMMY_X, FEEDBACK_PAD_Y, metal=False)

    # vss strips of both rows and the dummy gates tied in li to the side taps
    for x in (INNER_VSS_X, OUTER_VSS_X):
        c.pair(LI, x - CONTACT // 2, ROW2_TOP - 200, x + CONTACT // 2, ROW1_Y + 200)
    c.pair(LI, INNER_VSS_X - CONTACT // 2, FEEDBACK_PAD_Y - CONTACT // 2, TAP_IN + 100, FEEDBACK_PAD_Y + CONTACT // 2)


def draw_pmos(c):
    c.rect(DIFF, -P_END, PMOS_Y, P_END, PMOS_TOP)
    c.rect(PSDM, -P_END - IMPLANT, PMOS_Y - IMPLANT, P_END + IMPLANT, PMOS_TOP + IMPLANT)
    starts = cuts(PMOS_Y, PMOS_TOP, CONTACT, CONTACT_SPACE, 60)
    for y in starts:
        c.rect(LICON, -CONTACT // 2, y, CONTACT // 2, y + CONTACT)
    c.rect(LI, -CONTACT // 2, starts[0] - 80, CONTACT // 2, NTAP_Y + TAP_WIDTH // 2)
    strip(c, P_NODE_X, PMOS_Y, PMOS_TOP)
    strip(c, P_DRAIN_X, PMOS_Y, PMOS_TOP, metal=True)

    # gates contacted below the row, R on a pad of its own further down
    gate(c, P_INPUT_X, PMOS_Y, PMOS_TOP, P_INPUT_PAD_Y)
    poly_pad(c, P_INPUT_X, P_INPUT_PAD_Y, metal=False)
    c.pair(LI, P_INPUT_PAD_X - 85, P_INPUT_PAD_Y - 85, P_INPUT_X, P_INPUT_PAD_Y + 85)
    mcon(c, P_INPUT_PAD_X, P_INPUT_PAD_Y)
    via1(c, P_INPUT_PAD_X, P_INPUT_PAD_Y)
    gate(c, P_FEEDBACK_X, PMOS_Y, PMOS_TOP, P_FEEDBACK_PAD_Y)
    poly_pad(c, P_FEEDBACK_PAD_X, P_FEEDBACK_PAD_Y)
    c.pair(NPC, P_INPUT_X - 185, P_INPUT_PAD_Y - 185, P_FEEDBACK_PAD_X + 185, P_FEEDBACK_PAD_Y + 185)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    c = MirroredCell(layout, "srlatch")

    draw_nmos(c)
    draw_pmos(c)

    # inputs: lines across the cell in met2, drops in met3. R drops at the right to its
    # lower-row finger and the pmos and at the left to its upper-row finger; S the mirror
    # image. The lines differ only in height.
    for name, y, side in (("R", R_LINE_Y, 1), ("S", S_LINE_Y, -1)):
        c.rect(MET2, -HALF_WIDTH, y - 150, LONG_DROP_X + 200, y + 150)
        via2(c, -HALF_WIDTH + 270, y, mirror=False)
        c.rect(MET3, -HALF_WIDTH, y - 270, -HALF_WIDTH + 535, y + 270)
        c.label(MET3_LABEL, -HALF_WIDTH + 270, y, name)
        for x, top in ((side * INPUT_X, P_INPUT_PAD_Y), (-side * LONG_DROP_X, ROW1_PAD_Y)):
            via2(c, x, y, mirror=False)
            c.rect(MET3, x - DROP // 2, y - 200, x + DROP // 2, top + 200)
    stack(c, INPUT_X, ROW2_PAD_Y)
    stack(c, LONG_DROP_X, ROW1_PAD_Y)
    c.pair(LI, INPUT_X, ROW1_PAD_Y - 85, LONG_DROP_X + 85, ROW1_PAD_Y + 85)
    via2(c, INPUT_X, P_INPUT_PAD_Y)
    horizontal(c, MET2, P_INPUT_PAD_Y, P_INPUT_PAD_X, INPUT_X, 300)

    # outputs: QB's spine on the right joins its feedback gates and its upper-row drain,
    # and crosses to the left trunk; Q's is the mirror image, crossing one track lower
    vertical(c, MET1, SPINE_X, FEEDBACK_PAD_Y, P_FEEDBACK_PAD_Y)
    for y, x in ((QB_CROSS_Y, SPINE_X), (Q_CROSS_Y, -SPINE_X)):
        far = -TRUNK_X if x > 0 else TRUNK_X
        via1(c, x, y, mirror=False)
        c.rect(MET2, min(x, far), y - 150, max(x, far), y + 150)
        via2(c, far, y, mirror=False)

    # lower-row drains and pmos drains to the trunks on their own side
    for x, y in ((DRAIN_X, STUB_Y), (P_DRAIN_X, (PMOS_Y + PMOS_TOP) // 2)):
        via1(c, x, y)
        c.pair(MET2, x, y - 150, TRUNK_X, y + 150)
        via2(c, TRUNK_X, y)
    c.pair(MET3, TRUNK_X - TRUNK // 2, STUB_Y - 200, TRUNK_X + TRUNK // 2, TOP)
    # pads for the labels: at the top edge for both, at the right edge for Q
    middle = (STUB_Y + TOP) // 10 * 5
    c.pair(MET3, TRUNK_X - 300, TOP - 500, HALF_WIDTH, TOP)
    c.rect(MET3, TRUNK_X - 300, middle - 250, HALF_WIDTH, middle + 250)
    c.label(MET3_LABEL, TRUNK_X - 50, TOP - 250, "Q")
    c.label(MET3_LABEL, -TRUNK_X + 50, TOP - 250, "QB")
    c.label(MET3_LABEL, TRUNK_X - 50, middle, "Q")

    # substrate taps: a bar below and a column a side
    tap_bar(c, -HALF_WIDTH, 0, HALF_WIDTH, TAP_WIDTH, PSDM, mirror=False)
    tap_bar(c, TAP_IN, TAP_WIDTH, TAP_OUT, ROW1_TOP + 300, PSDM)
    via1(c, 0, TAP_WIDTH // 2, mirror=False)
    via2(c, 0, TAP_WIDTH // 2, mirror=False)
    c.rect(MET3, -300, 0, 300, 600)
    c.label(MET3_LABEL, 0, 300, "VSS")

    # well and its tap
    c.rect(NWELL, -HALF_WIDTH + 300, NWELL_Y, HALF_WIDTH - 300, TOP)
    tap_bar(c, -HALF_WIDTH + 480, NTAP_Y, HALF_WIDTH - 480, NTAP_Y + TAP_WIDTH, NSDM, mirror=False)
    middle = NTAP_Y + TAP_WIDTH // 2
    via1(c, 0, middle, mirror=False)
    via2(c, 0, middle, mirror=False)
    c.rect(MET3, -300, TOP - 600, 300, TOP)
    c.label(MET3_LABEL, 0, TOP - 300, "VDD")

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
