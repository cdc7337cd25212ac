import klayout.db as db

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
VIA4 = (71, 44)
MET5 = (72, 20)
MET5_LABEL = (72, 5)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# rule sizes in nm
SOURCE_DRAIN = 290
CONTACT = 170
CONTACT_SPACE = 170
MCON_SPACE = 190
STRIP_MET1 = 260
VIA1_SIZE = 150
VIA2_SIZE = 200
IMPLANT = 125
TAP_WIDTH = 500


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def cuts(low, high, size, space, margin):
    room = high - low - 2 * margin
    count = max(1, (room + space) // (size + space))
    used = count * size + (count - 1) * space
    first = low + (high - low - used) // 2
    first -= first % 5
    return [first + k * (size + space) for k in range(count)]


def tap_bar(c, x0, y0, x1, y1, implant, metal=True):
    c.rect(TAP, x0, y0, x1, y1)
    c.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    c.rect(LI, x0, y0, x1, y1)
    if metal:
        c.rect(MET1, x0, y0, x1, y1)
    if x1 - x0 >= y1 - y0:
        middle = (y0 + y1) // 2
        for x in cuts(x0, x1, CONTACT, 330, 120):
            c.rect(LICON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
            if metal:
                c.rect(MCON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
    else:
        middle = (x0 + x1) // 2
        for y in cuts(y0, y1, CONTACT, 330, 120):
            c.rect(LICON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)
            if metal:
                c.rect(MCON, middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT)
