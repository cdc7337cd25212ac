import sys

import klayout.db as db

from sky130 import *

# sizes in nm, as in cells/thdac.spice
UNIT = (8000, 1000)
HYSTERESIS = (8250, 1000)
CASCODE = (1075, 600)
STEER = (4000, 500)
DUMP = (1000, 500)
SWITCH = (420, 150)
INVERTER_P = (840, 150)
PASS = (420, 10000)
CAPACITOR = (20000, 10000)
RES_W = 350
RES_L = 50000

PAD = 330
NEAR = 450
GAP = 600
STUB = 260
NARROW = 140
TRACK = 260
TRACK_PITCH = 500
TRUNK = 400
OUTPUT_TRUNK = 300
# the outputs' channel: a met1 track beside the lower row, SH's in met2 halfway up, a
# met2 track beside the upper row
OUTPUT_FOOT = 120
OUTPUT_GAP = 2600
OUTPUT_SH = 1300
# the outputs' trunks either side of the middle, over drains of their own
OUTPUT_SIDE = 5340
TRUNK_PITCH = 800
PORT_PAD = 500
SLOT_WIDTH = 190
SLOT_LENGTH = 2000
HEAD = 2100
RES_PITCH = 1000
RES_STAGGER = 2800
TAP_STRIP = 410
UPPER_TAP = 1050
END = 500

# the rows start right of the two trunks of the left edge's ports
X_ROWS = 2000

VDD, VSS = "VDD", "VSS"
OUTPUTS = ("OUTP", "OUTN")
# internal nets labelled for the matching check
NAMED = ["G0", "G1", "G2", "G3", "STH0", "STH1", "STH2", "STH3", "SH",
         "GTN0", "GTN1", "GTN2", "GTN3", "GTP0", "GTP1", "GTP2", "GTP3"]
TOP_PORTS = ["TH_NEG", "TH3", "TH2", "TH1", "TH0", "HYST_EN", VDD, VSS]
BOTTOM_PORTS = ["OUTN", "OUTP", "Q", "QB", VDD, VSS]
LEFT_PORTS = ["VBPC", "VBP"]
OPPOSITES = {"Q": ["QB", "GHN", "GHP"], "QB": ["Q", "GHN", "GHP"],
             "GHP": ["GHN", "Q", "QB"], "GHN": ["GHP", "Q", "QB"],
             "xup": ["xun", "xdn"], "xun": ["xup", "xdp"],
             "xdp": ["xdn", "xun"], "xdn": ["xdp", "xup"]}


class Island:
    # one diffusion: strips and gates alternate from the left, all gates of one size
    def __init__(self, strips, gates, size, rising=()):
        self.strips = strips
        self.gates = gates
        self.width, self.length = size
        # nets of the strips that go up to the gates' channel
        self.rising = set(rising)

    def span(self):
        return len(self.strips) * SOURCE_DRAIN + len(self.gates) * self.length


def device(drain, gate, source, size):
    return Island([source, drain], [gate], size)


def folded(drain, gate, source, size):
    # two fingers about one drain; size is a finger's
    return Island([source, drain, source], [gate, gate], size)


def dummy(size, rising=()):
    return Island([VDD, VDD], [VDD], size, rising)


def cascodes(bit, pattern, size):
    # ABBA: A is a unit to OUTN, B one to OUTP, each two fingers about its drain, all
    # sharing the bit's sources. The sources go up between the gate contacts, so that no
    # source stub runs beside a drain's on its way down.
    source = f"STH{bit}"
    strips, gates = [source], []
    for side in pattern:
        drain, gate = ("OUTN", f"GTN{bit}") if side == "A" else ("OUTP", f"GTP{bit}")
        strips += [drain, source]
        gates += [gate, gate]
    return Island(strips, gates, size, rising=[source])


def cascode_row(left, right):
    # bits 3 to 1 from the ends inwards, half of each bit's units on the left and half
    # on the right, one of bit 0's two diffusions in the middle
    ends = [cascodes(bit, left * (2 ** bit // 2), CASCODE) for bit in (3, 2, 1)]
    middle = cascodes_bit0(CASCODE)[0 if left == "A" else 1]
    starts = [cascodes(bit, right * (2 ** bit // 2), CASCODE) for bit in (1, 2, 3)]
    return [dummy(CASCODE, [VDD])] + ends + [middle] + starts


def cascodes_bit0(size):
    # Bit 0 has one unit a side: its four fingers stand ABBA over two diffusions, one in
    # each row, each with an OUTN and an OUTP drain at its ends about the shared source.
    return [Island(["OUTN", "STH0", "OUTP"], ["GTN0", "GTP0"], size, rising=["STH0"]),
            Island(["OUTP", "STH0", "OUTN"], ["GTP0", "GTN0"], size, rising=["STH0"])]


def unit_row():
    # Slots -8 to 8 about bit 0 in the middle: each bit's units and the hysteresis
    # source's two fingers stand in pairs mirrored about it, so all share one centroid.
    slots = {1: 3, 2: 2, 3: 3, 4: "H", 5: 3, 6: 2, 7: 3, 8: 1}
    islands = {0: device("STH0", "G0", VDD, UNIT)}
    for slot, bit in slots.items():
        for side in (-1, 1):
            if bit == "H":
                island = device("SH", "VBP", VDD, HYSTERESIS)
            else:
                island = device(f"STH{bit}", f"G{bit}", VDD, UNIT)
            if side < 0:
                island.strips.reverse()
            islands[side * slot] = island
    return [dummy(UNIT)] + [islands[slot] for slot in range(-8, 9)] + [dummy(UNIT)]


def logic_p_bits():
    row = []
    for k in range(4):
        th, thb = f"TH{k}", f"TH{k}B"
        row += [
            device(thb, th, VDD, INVERTER_P),
            device(f"G{k}", thb, "VBP", SWITCH),
            device(f"G{k}", th, VDD, SWITCH),
            device(f"GTN{k}", thb, "GTN", SWITCH),
            device(f"GTN{k}", th, VDD, SWITCH),
            device(f"GTP{k}", thb, "GTP", SWITCH),
            device(f"GTP{k}", th, VDD, SWITCH),
        ]
    return row


def logic_p_steering():
    return [
        device("NEGB", "TH_NEG", VDD, INVERTER_P),
        device("GTN", "TH_NEG", "VBPT", SWITCH),
        device("GTN", "NEGB", VDD, SWITCH),
        device("GTP", "NEGB", "VBPT", SWITCH),
        device("GTP", "TH_NEG", VDD, SWITCH),
        device("VBPT", VSS, "VBPC", PASS),
    ]


def driver_p():
    # pull-ups and pass gates first, under the resistors' heads of their nets
    return [
        device("xup", "apsel", VDD, (1000, 150)),
        device("xdp", "npsel", "VBPC", (2000, 150)),
        device("xun", "ansel", VDD, (1000, 150)),
        device("xdn", "nnsel", "VBPC", (2000, 150)),
        device("apsel", "npsel", VDD, INVERTER_P),
        device("npsel", "Q", VDD, SWITCH),
        device("npsel", "HYST_EN", VDD, SWITCH),
        device("ansel", "nnsel", VDD, INVERTER_P),
        device("nnsel", "QB", VDD, SWITCH),
        device("nnsel", "HYST_EN", VDD, SWITCH),
        device(VSS, "HYST_EN", "SH", DUMP),
    ]


def driver_n():
    return [
        device("xdp", "apsel", "VBPC", (2000, 150)),
        device("xdn", "ansel", "VBPC", (2000, 150)),
        device("apsel", "npsel", VSS, SWITCH),
        device("npsel", "Q", "ndpx", SWITCH),
        device("ndpx", "HYST_EN", VSS, SWITCH),
        device("ansel", "nnsel", VSS, SWITCH),
        device("nnsel", "QB", "ndnx", SWITCH),
        device("ndnx", "HYST_EN", VSS, SWITCH),
    ]


def logic_n_bits():
    row = []
    for k in range(4):
        th, thb = f"TH{k}", f"TH{k}B"
        row += [
            device(thb, th, VSS, SWITCH),
            device(f"G{k}", th, "VBP", SWITCH),
            device(f"GTN{k}", th, "GTN", SWITCH),
            device(f"GTP{k}", th, "GTP", SWITCH),
        ]
    return row


def logic_n_steering():
    return [
        device("NEGB", "TH_NEG", VSS, SWITCH),
        device("GTN", "NEGB", "VBPT", SWITCH),
        device("GTP", "TH_NEG", "VBPT", SWITCH),
        device("VBPT", VDD, "VBPC", PASS),
    ]


class Row:
    # order: nets whose tracks come first in the channel below, nearest the row;
    # centred: islands on the row's axis, else on its bottom edge
    # tap_above: the row's tap above its gates, none below, so that the drains reach
    # their channel directly
    # flipped: drawn upside down, gates below and strips above, its upper channel shared
    # with the next row's lower one
    def __init__(self, kind, islands, order=(), centred=True, tap_above=False, flipped=False):
        self.kind = kind
        self.islands = islands
        self.order = list(order)
        self.centred = centred
        self.tap_above = tap_above
        self.flipped = flipped
        self.height = max(island.width for island in islands)
        self.shift(0)

    def shift(self, dx):
        x = X_ROWS + 1000 + dx
        self.places = []
        for island in self.islands:
            self.places.append(x)
            x += island.span() + GAP
        self.right = x - GAP

    def tall(self):
        return self.height > 12000

    def crown(self):
        # from the top of the diffusions to the channel above
        return UPPER_TAP + TAP_STRIP + 600 if self.tall() or self.tap_above else NEAR + 600

    def foot(self):
        # from the channel below to the bottom of the diffusions
        return OUTPUT_FOOT if self.tap_above else 400 + TAP_STRIP + GAP


class Resistors:
    # four horizontal segments stacked, each row of heads right of the one below, so
    # that every head comes down to the channel beside the heads below it
    kind = "res"
    ends = [("xup", "GHP"), ("xdp", "GHP"), ("xun", "GHN"), ("xdn", "GHN")]

    def __init__(self):
        self.left = X_ROWS + 1000
        self.height = 3 * RES_PITCH + RES_W
        self.right = self.left + 3 * RES_STAGGER + RES_L + 2 * HEAD


class Channel:
    def __init__(self, order=(), outputs=False):
        self.stubs = []
        self.tracks = {}
        self.order = list(order)
        self.outputs = outputs

    def add(self, net, x, y=None):
        self.stubs.append([net, x, y])

    def nets(self):
        # tracks from the row outwards; None in the order leaves a track empty
        present = {stub[0] for stub in self.stubs}
        seen = [net for net in self.order if net is None or net in present]
        for net, _, _ in self.stubs:
            if net not in seen:
                seen.append(net)
        return seen

    def place(self, bottom):
        self.bottom = bottom
        if self.outputs:
            # both outputs reach their trunks on the lower track
            assert {stub[0] for stub in self.stubs} <= {"OUTP", "OUTN", "SH"}
            self.low = bottom + OUTPUT_FOOT
            self.high = self.low + OUTPUT_GAP
            self.tracks = {"OUTP": self.low, "OUTN": self.low, "SH": self.low + OUTPUT_SH}
            self.top = self.high + OUTPUT_FOOT
            return self.top
        # the first net nearest the row above, whose strips come down to this channel
        nets = self.nets()[::-1]
        for k, net in enumerate(nets):
            if net is not None:
                self.tracks[net] = bottom + 400 + k * TRACK_PITCH
        self.top = bottom + 400 + max(len(nets) - 1, 0) * TRACK_PITCH + 400
        return self.top


def strip(cell, x, bottom, top, rising):
    # li along the strip, met1 only over its end nearest the channel: no met1 stands
    # beside the next strip along the finger
    starts = cuts(bottom, top, CONTACT, CONTACT_SPACE, 60)
    for y in starts:
        cell.rect(LICON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    li_bottom, li_top = starts[0] - 80, starts[-1] + CONTACT + 80
    cell.rect(LI, x - CONTACT // 2, li_bottom, x + CONTACT // 2, li_top)
    if rising:
        end = max(li_bottom, li_top - END)
        window = end, li_top
    else:
        end = min(li_top, li_bottom + END)
        window = li_bottom, end
    for y in cuts(window[0], window[1], CONTACT, MCON_SPACE, 60):
        cell.rect(MCON, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    return window


def poly_contact(cell, x, y):
    cell.square(POLY, x, y, PAD)
    cell.square(LICON, x, y, CONTACT)
    cell.square(NPC, x, y, 370)
    cell.rect(LI, x - CONTACT // 2 - 80, y - CONTACT // 2, x + CONTACT // 2 + 80, y + CONTACT // 2)
    cell.square(MCON, x, y, CONTACT)
    cell.square(MET1, x, y, 320)


def tap_strip(cell, x0, x1, y, implant):
    # a tap along the row, contacted to met1 at its left end only
    cell.rect(TAP, x0, y, x1, y + TAP_STRIP)
    cell.rect(implant, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP_STRIP + IMPLANT)
    middle = y + TAP_STRIP // 2
    for x in cuts(x0, x1, CONTACT, 330, 120):
        cell.rect(LICON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
    cell.rect(LI, x0 + 40, middle - CONTACT // 2, x1 - 40, middle + CONTACT // 2)
    contact = x0 + 300
    cell.square(MCON, contact, middle, CONTACT)
    cell.square(MET1, contact, middle, 320)
    return contact, middle


def draw_row(cell, row, y, below, above):
    # diffusions centred on the row's axis; sources and drains come down in met1 to the
    # channel below, gates go up to the channel above
    axis = y + row.height // 10 * 5
    implant, tap_implant = (PSDM, NSDM) if row.kind == "p" else (NSDM, PSDM)
    for island, x in zip(row.islands, row.places):
        bottom = axis - island.width // 10 * 5 if row.centred else y
        top = bottom + island.width
        cell.rect(DIFF, x, bottom, x + island.span(), top)
        at = x
        for k, net in enumerate(island.strips):
            middle = at + SOURCE_DRAIN // 2
            rising = net in island.rising
            low, high = strip(cell, middle, bottom, top, rising)
            if rising:
                above.add(net, middle, low)
            else:
                below.add(net, middle, high)
            at += SOURCE_DRAIN
            if k == len(island.gates):
                break
            gate = island.gates[k]
            cell.rect(POLY, at, bottom - 130, at + island.length, top + NEAR)
            poly_contact(cell, at + island.length // 2, top + NEAR)
            above.add(gate, at + island.length // 2, top + NEAR)
            at += island.length
    low = axis - row.height // 10 * 5
    high = low + row.height
    cell.rect(implant, row.places[0] - IMPLANT, low - IMPLANT, row.right + IMPLANT, high + IMPLANT)
    supply = VDD if row.kind == "p" else VSS
    if not row.tap_above:
        contact, middle = tap_strip(cell, row.places[0] - 900, row.right, low - GAP - TAP_STRIP, tap_implant)
        below.add(supply, contact, middle)
    if row.tall() or row.tap_above:
        # a second tap above a tall row, within the latch-up reach of its upper half
        contact, middle = tap_strip(cell, row.places[0] - 900, row.right, high + UPPER_TAP, tap_implant)
        above.add(supply, contact, middle)


def draw_resistors(cell, block, y, below):
    for k, (left_net, right_net) in enumerate(block.ends):
        left = block.left + k * RES_STAGGER
        right = left + RES_L + 2 * HEAD
        middle = y + k * RES_PITCH + RES_W // 2
        cell.rect(POLY, left, middle - RES_W // 2, right, middle + RES_W // 2)
        # the marker runs from one slot's inner edge to the other's, which Magic reads as L
        cell.rect(POLY_RESISTOR, left + HEAD, middle - RES_W // 2, right - HEAD, middle + RES_W // 2)
        for slot, net in ((left + HEAD - SLOT_LENGTH, left_net), (right - HEAD, right_net)):
            cell.rect(LICON, slot, middle - SLOT_WIDTH // 2, slot + SLOT_LENGTH, middle + SLOT_WIDTH // 2)
            cell.rect(LI, slot - 80, middle - 175, slot + SLOT_LENGTH + 80, middle + 175)
            for x in cuts(slot - 80, slot + SLOT_LENGTH + 80, CONTACT, MCON_SPACE, 60):
                cell.rect(MCON, x, middle - CONTACT // 2, x + CONTACT, middle + CONTACT // 2)
            cell.rect(MET1, slot - 80, middle - 160, slot + SLOT_LENGTH + 80, middle + 160)
            below.add(net, slot + SLOT_LENGTH // 2, middle)
    for layer in (RPM, NPC, PSDM):
        cell.rect(layer, block.left - 200, y - 200, block.right - HEAD + HEAD + 200, y + block.height + 200)


def draw_stubs(cell, channel):
    # met1 from each strip, head or gate contact to its net's track, via1 there
    if channel.outputs:
        draw_output_stubs(cell, channel)
        return
    for net, x, y in channel.stubs:
        track = channel.tracks[net]
        if y < track:
            cell.rect(MET1, x - STUB // 2, y, x + STUB // 2, track + 160)
        else:
            cell.rect(MET1, x - STUB // 2, track - 160, x + STUB // 2, y)
        cell.square(VIA1, x, track, VIA1_SIZE)


def draw_output_stubs(cell, channel):
    # The upper row's drains land with via1 on the met2 track above, the lower row's
    # join the met1 track below; SH crosses to its met2 track between them.
    for net, x, y in channel.stubs:
        # y is the far end of the strip's contacts, which run END towards the channel
        from_below = y < channel.low
        step = 1 if from_below else -1
        window_end = y + step * END
        cell.rect(MET1, x - STUB // 2, y, x + STUB // 2, window_end)
        if net == "SH" and from_below:
            # up to met2 on the strip's contacts, across the met1 track
            via = window_end - 160
            cell.square(VIA1, x, via, VIA1_SIZE)
            landing(cell, x, via, MET2)
            cell.rect(MET2, x - NARROW // 2, via, x + NARROW // 2, channel.tracks[net])
        elif net == "SH":
            track = channel.tracks[net]
            cell.rect(MET1, x - NARROW // 2, window_end, x + NARROW // 2, track)
            landing(cell, x, track, MET1)
            cell.square(VIA1, x, track, VIA1_SIZE)
        elif from_below:
            cell.rect(MET1, x - NARROW // 2, window_end, x + NARROW // 2, channel.low)
        else:
            cell.rect(MET1, x - NARROW // 2, window_end, x + NARROW // 2, channel.high)
            landing(cell, x, channel.high, MET1)
            cell.square(VIA1, x, channel.high, VIA1_SIZE)


def draw_output_tracks(cell, channel, middle, columns):
    # Left of the middle OUTP's drains face the lower track and OUTN's the upper, right
    # of it the other way round. The two cross once at the middle: OUTN drops in met1
    # under OUTP's met2, which rises after it.
    stubs = [(net, x, y) for net, x, y in channel.stubs if net in OUTPUTS]
    low, high = channel.low, channel.high
    left = min(x for _, x, _ in stubs) - 300
    right = max(x for _, x, _ in stubs) + 300
    for net, x, y in stubs:
        if (x < middle) != ((net == "OUTP") == (y < low)):
            raise RuntimeError(f"{net} drain at {x} on the wrong side of the middle")
    drop, turn, rise = middle, middle - 450, middle + 400

    # OUTN: met2 above, met1 below
    cell.rect(MET2, left, high - NARROW // 2, drop, high + NARROW // 2)
    landing(cell, drop, high, MET1)
    landing(cell, drop, high, MET2)
    cell.square(VIA1, drop, high, VIA1_SIZE)
    cell.rect(MET1, drop - NARROW // 2, low - NARROW // 2, drop + NARROW // 2, high)
    cell.rect(MET1, drop - NARROW // 2, low - NARROW // 2, right, low + NARROW // 2)

    # OUTP: met1 below, met2 across the drop and up
    cell.rect(MET1, left, low - NARROW // 2, turn, low + NARROW // 2)
    landing(cell, turn, low, MET1)
    landing(cell, turn, low, MET2)
    cell.square(VIA1, turn, low, VIA1_SIZE)
    cell.rect(MET2, turn, low - NARROW // 2, rise + NARROW // 2, low + NARROW // 2)
    cell.rect(MET2, rise - NARROW // 2, low - NARROW // 2, rise + NARROW // 2, high + NARROW // 2)
    cell.rect(MET2, rise - NARROW // 2, high - NARROW // 2, right, high + NARROW // 2)

    # pads of the upper row's vias, joined where nearer than a spacing
    xs = sorted(x for _, x, y in stubs if y > low)
    for k, x in enumerate(xs):
        reach = xs[k + 1] if k + 1 < len(xs) and xs[k + 1] - x < 320 + 140 else x
        cell.rect(MET2, x - 160, high - 130, reach + 160, high + 130)

    # down to the trunks from the met1 track
    for net in OUTPUTS:
        x = columns[net]
        landing(cell, x, low, MET1)
        cell.square(VIA1, x, low, VIA1_SIZE)
        cell.square(MET2, x, low, 370)
        cell.square(VIA2, x, low, VIA2_SIZE)


def landing(cell, x, y, layer):
    # a via1's pad, its long sides across the stub
    cell.rect(layer, x - 160, y - 130, x + 160, y + 130)


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = Cell(layout, "thdac")

    # rows, bottom to top: the sign cascodes nearest the outputs' edge, the steering
    # drivers and their resistors, the units, the switches, the capacitors; nmos rows
    # above the well
    rows = [
        # The sign cascodes of each bit stand in both rows about one channel, OUTP's units
        # left of the middle in the lower row and right of it in the upper, OUTN's the
        # other way round: each bit's halves share one centroid, and every drain reaches
        # a track beside its row. The lower row is drawn upside down.
        Row("p", cascode_row("B", "A") + [folded("OUTN", "GHN", "SH", STEER), dummy(CASCODE, [VDD])],
            centred=False, tap_above=True, flipped=True),
        Row("p", cascode_row("A", "B") + [folded("OUTP", "GHP", "SH", STEER), dummy(CASCODE, [VDD])],
            centred=False, tap_above=True),
        # Each steering turn-on dumps the charge of GHP or GHN, of xdp or xdn and of xup or
        # xun into VBPC: the resistors and drivers stand right above the steering cascodes,
        # so that these nets stay short.
        Resistors(),
        Row("n", driver_n()),
        Row("p", driver_p()),
        Row("p", unit_row()),
        Row("p", logic_p_bits()),
        Row("p", logic_p_steering()),
        Row("p", [device(VDD, "VBPT", VDD, CAPACITOR), device(VDD, "VBPC", VDD, CAPACITOR)]),
        Row("n", logic_n_bits()),
        Row("n", logic_n_steering()),
    ]

    # first pass: which nets each channel holds, drawn into a scratch cell; a row's
    # channels below and above it
    scratch = Cell(db.Layout(), "scratch")
    templates = []
    for row in rows:
        below, above = Channel(), Channel()
        if row.kind == "res":
            draw_resistors(scratch, row, 0, below)
        else:
            draw_row(scratch, row, 0, below, above)
        templates.append((above, below) if getattr(row, "flipped", False) else (below, above))

    # second pass: channels and rows stacked
    y = 0
    well = []
    placed = []
    shared = None
    for k, row in enumerate(rows):
        lower, upper = templates[k]
        if shared is not None:
            below = shared
        else:
            below = Channel(getattr(row, "order", ()))
            y = channels_place(below, [lower], y)
        if row.kind == "res":
            row_bottom = y + 600
            draw_resistors(cell, row, row_bottom, below)
            y = row_bottom + row.height + 600
            placed.append((below, below, row))
            continue
        under, over = (row.crown(), row.foot()) if row.flipped else (row.foot(), row.crown())
        row_bottom = y + under
        if row.flipped:
            following = rows[k + 1]
            above = Channel(following.order, outputs=True)
            top = channels_place(above, [upper, templates[k + 1][0]], row_bottom + row.height + over)
            following.shift(clear_shift(upper, templates[k + 1][0], above))
            shared = above
        else:
            above = Channel()
            top = channels_place(above, [upper], row_bottom + row.height + over)
            shared = None
        if row.flipped:
            draw_flipped(cell, row, row_bottom, below, above)
        else:
            draw_row(cell, row, row_bottom, below, above)
        if row.kind == "p":
            well.append((k, y, top - 300, row.right))
        y = top
        placed.append((below, above, row))

    # a well over each run of pmos rows and the channels between them
    right = max(row.right for row in rows)
    runs = []
    for k, low, high, row_right in well:
        if runs and runs[-1][0] == k - 1:
            runs[-1] = [k, min(runs[-1][1], low), max(runs[-1][2], high), max(runs[-1][3], row_right)]
        else:
            runs.append([k, low, high, row_right])
    for _, low, high, row_right in runs:
        cell.rect(NWELL, X_ROWS - 300, low, row_right + 600, high)

    # stubs and tracks
    all_channels = []
    for below, above, row in placed:
        if below not in all_channels:
            draw_stubs(cell, below)
            all_channels.append(below)
        if row.kind != "res" and above not in all_channels:
            draw_stubs(cell, above)
            all_channels.append(above)

    # trunks: every net in two channels or more, and every port, gets a met3 column
    uses = {}
    for channel in all_channels:
        for net in channel.tracks:
            uses.setdefault(net, []).append(channel)
    ports = set(TOP_PORTS + BOTTOM_PORTS + LEFT_PORTS)
    trunked = [net for net in uses if len(uses[net]) > 1 or net in ports]
    columns = {"VBPC": 250, "VBP": 250 + TRUNK_PITCH}
    free = list(range(250 + 2 * TRUNK_PITCH, right, TRUNK_PITCH))

    def wanted(net):
        xs = [x for channel in uses[net] for stub_net, x, _ in channel.stubs if stub_net == net]
        return sum(xs) / len(xs)

    # The outputs' trunks stand mirrored about the middle of the cascode rows, OUTP's on
    # the left and OUTN's on the right where each has its met1 track, so that each
    # crosses the same wiring on its way to the bottom edge. No other column comes
    # within four pitches of them. SH takes the free column nearest its strips in the
    # outputs' channel, clear of the outputs' crossing.
    k = [island.strips for island in rows[0].islands].index(["OUTP", "STH0", "OUTN"])
    middle = rows[0].places[k] + rows[0].islands[k].span() // 2
    columns["OUTP"], columns["OUTN"] = middle - OUTPUT_SIDE, middle + OUTPUT_SIDE
    free = [x for x in free if min(abs(x - columns["OUTN"]), abs(x - columns["OUTP"])) >= 4 * TRUNK_PITCH]
    outputs = next(channel for channel in all_channels if channel.outputs)
    sh = [x for net, x, _ in outputs.stubs if net == "SH"]
    columns["SH"] = min(free, key=lambda x: abs(x - sum(sh) / len(sh)))
    free.remove(columns["SH"])
    order = sorted((net for net in trunked if net not in columns),
                   key=lambda net: -sum(len(c.stubs) for c in uses[net]))
    # Nets of the cascodes' gate channels rise clear of the cascode rows, right of them:
    # a column over the rows would couple to the outputs' drains and cross their tracks.
    # So do Q and QB, which come up from the bottom edge to the drivers.
    cascode_channels = [placed[0][0], placed[1][1]]
    clear = max(rows[0].right, rows[1].right) + 1000
    # A column's x serves again for a net whose tracks all lie above or below its span.
    taken = {}

    def span(net):
        ys = [channel.tracks[net] for channel in uses[net]]
        low, high = min(ys) - 200, max(ys) + 200
        if net in BOTTOM_PORTS:
            low = -10 ** 9
        if net in TOP_PORTS:
            high = 10 ** 9
        return low, high

    def open_at(x, net):
        low, high = span(net)
        return all(high + 1000 <= below or above + 1000 <= low for below, above in taken.get(x, []))

    for net in order:
        spots = [x for x in free if open_at(x, net)]
        crossing = any(channel in cascode_channels for channel in uses[net]) or net in ("Q", "QB")
        if crossing and net not in (VDD, VSS):
            spots = [x for x in spots if x >= clear]
        # no column beside its opposite, which moves the other way
        spots = [x for x in spots if all(abs(x - columns.get(other, -TRUNK_PITCH * 9)) > TRUNK_PITCH for other in OPPOSITES.get(net, ()))]
        x = min(spots, key=lambda x: abs(x - wanted(net)))
        columns[net] = x
        taken.setdefault(x, []).append(span(net))

    # tracks in met2; the outputs' channel draws its own
    for channel in all_channels:
        spans = {}
        for net, track in channel.tracks.items():
            xs = [x for stub_net, x, _ in channel.stubs if stub_net == net]
            if net in columns:
                xs.append(columns[net])
            spans[net] = [min(xs) - 300, max(xs) + 300]
        if channel.outputs:
            draw_output_tracks(cell, channel, middle, columns)
            del spans["OUTP"], spans["OUTN"]
            if spans["SH"][0] < middle + 1000:
                raise RuntimeError("SH's track over the outputs' crossing")
        for net, (x0, x1) in spans.items():
            track = channel.tracks[net]
            cell.rect(MET2, x0, track - TRACK // 2, x1, track + TRACK // 2)
            if net in columns:
                x = columns[net]
                cell.square(VIA2, x, track, VIA2_SIZE)
                cell.square(MET2, x, track, 370)

    # labels of the internal nets on one stub each, for the matching check
    labelled = set()
    for channel in all_channels:
        if channel.outputs:
            continue
        for net, x, _ in channel.stubs:
            if net in NAMED and net not in labelled:
                cell.label(MET1_LABEL, x, channel.tracks[net], net)
                labelled.add(net)

    # the cell's edges before the trunks reach them
    box = cell.cell.bbox()
    top, bottom = box.top, box.bottom
    for net, x in columns.items():
        ys = [channel.tracks[net] for channel in uses[net]]
        low, high = min(ys) - 200, max(ys) + 200
        if net in BOTTOM_PORTS:
            low = bottom
        if net in TOP_PORTS:
            high = top
        if net in OUTPUTS:
            # The outputs' trunks run in met4 at the least width, over the lower row and its
            # channel, with via3 onto met3 pads at the track and at the square port.
            cell.rect(MET4, x - OUTPUT_TRUNK // 2, bottom, x + OUTPUT_TRUNK // 2, high)
            for y in (max(ys), bottom + PORT_PAD // 2):
                cell.square(MET3, x, y, 490)
                cell.square(VIA3, x, y, 200)
                cell.square(MET4, x, y, 330)
            cell.rect(MET3, x - PORT_PAD // 2, bottom, x + PORT_PAD // 2, bottom + PORT_PAD)
            cell.label(MET3_LABEL, x, bottom + PORT_PAD // 2, net)
            continue
        cell.rect(MET3, x - TRUNK // 2, low, x + TRUNK // 2, high)
        if net in BOTTOM_PORTS:
            cell.rect(MET3, x - PORT_PAD // 2, bottom, x + PORT_PAD // 2, bottom + 2 * PORT_PAD)
            cell.label(MET3_LABEL, x, bottom + PORT_PAD // 2, net)
        if net in TOP_PORTS:
            cell.rect(MET3, x - PORT_PAD // 2, top - 2 * PORT_PAD, x + PORT_PAD // 2, top)
            cell.label(MET3_LABEL, x, top - PORT_PAD // 2, net)
        if net in LEFT_PORTS:
            y = (low + high) // 2
            cell.rect(MET3, x - PORT_PAD // 2, y - PORT_PAD, x + PORT_PAD // 2, y + PORT_PAD)
            cell.label(MET3_LABEL, x, y, net)

    layout.write(path)


def channels_place(channel, templates, y):
    channel.stubs = [list(stub) for template in templates for stub in template.stubs]
    top = channel.place(y)
    channel.stubs = []
    return top


def clear_shift(lower, upper, channel):
    # The shared channel takes stubs rising from the row below and falling from the row
    # above. The upper row moves right by the shift, up to 8 um, that leaves no falling
    # stub beside a rising one of another net closer than the met1 pitch, and of those
    # the one that keeps such passing stubs furthest apart.
    def cost(dx):
        total = 0
        for net_low, x_low, _ in lower.stubs:
            for net_high, x_high, _ in upper.stubs:
                if net_high == net_low:
                    continue
                if channel.tracks[net_high] < channel.tracks[net_low]:
                    gap = abs(x_high + dx - x_low)
                    if gap < STUB + 145:
                        return None
                    total += max(0, 2000 - gap)
        return total
    if channel.outputs:
        # the rows stand aligned, each bit's halves one above the other
        if cost(0) is None:
            raise RuntimeError("the outputs' rows clash unshifted")
        return 0
    costs = [(cost(dx), dx) for dx in range(0, 8000, 5)]
    clear = [(total, dx) for total, dx in costs if total is not None]
    if not clear:
        raise RuntimeError("no clear shift for the shared channel")
    return min(clear)[1]


def draw_flipped(cell, row, bottom, below, above):
    # the row drawn upright in a cell of its own, then mirrored into place
    layout = cell.layout
    upright = Cell(layout, "upright")
    strips, gates = Channel(), Channel()
    draw_row(upright, row, 0, strips, gates)
    top = bottom + row.height
    cell.cell.insert(db.CellInstArray(upright.cell.cell_index(), db.Trans(db.Trans.M0, 0, top)))
    cell.cell.flatten(True)
    for net, x, y in strips.stubs:
        above.add(net, x, top - y)
    for net, x, y in gates.stubs:
        below.add(net, x, top - y)


if __name__ == "__main__":
    draw(sys.argv[1])
