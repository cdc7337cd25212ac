import sys

import klayout.db as db

from sky130 import *

# sizes in nm
GAP = 1500
CHANNEL = 3000
MARGIN = 1500
WIRE = 300
WIRE_SPACE = 300
PAD = 500
PIN = 1000
STRAP = 1600
STRAP_SPACE = 1600
BUS = 2000
VIA4_SIZE = 800
VIA4_PAD = 1180
GRID = 5

# a via up from each metal: cut, its enclosure by that metal on all sides and on one
# pair of sides, the metal above and its pad there
STACK = {
    MET1: (VIA1, VIA1_SIZE, 55, 85, MET2, 370),
    MET2: (VIA2, VIA2_SIZE, 40, 85, MET3, PAD),
    MET3: (VIA3, 200, 60, 90, MET4, PAD),
}
SPACE = {VIA1: 170, VIA2: 200, MET2: 140, MET3: 300, MET4: WIRE_SPACE, MET5: STRAP_SPACE}
LABELS = {MET1_LABEL: MET1, MET2_LABEL: MET2, MET3_LABEL: MET3}
PORTS = ["VDD", "VSS", "INP", "INN", "CLK", "IBIAS", "TH_NEG", "TH3", "TH2", "TH1", "TH0", "HYST_EN", "OUT"]
STATIC = ["TH_NEG", "TH3", "TH2", "TH1", "TH0", "HYST_EN"]


def square(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def closest(region, target):
    best = None
    for polygon in region.each():
        if polygon.inside(target):
            return target
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            t = ((target.x - edge.p1.x) * dx + (target.y - edge.p1.y) * dy) / max(1, dx * dx + dy * dy)
            t = min(1.0, max(0.0, t))
            point = db.Point(round(edge.p1.x + t * dx), round(edge.p1.y + t * dy))
            if best is None or point.sq_distance(target) < best.sq_distance(target):
                best = point
    return best


class Leaf:
    def __init__(self, layout, name, trans):
        self.name = name
        self.cell = layout.cell(name)
        self.trans = trans
        self.box = self.cell.bbox().transformed(trans)
        self.regions = {}
        for layer in (MET1, MET2, MET3, VIA1, VIA2):
            shapes = self.cell.begin_shapes_rec(layout.layer(*layer))
            self.regions[layer] = db.Region(shapes).transformed(trans).merged()
        self.labels = {}
        for label_layer, metal in LABELS.items():
            for shape in self.cell.shapes(layout.layer(*label_layer)).each():
                if shape.is_text():
                    point = trans * shape.text.trans.disp.to_p()
                    self.labels.setdefault(shape.text.string, []).append((metal, point))

    def label(self, net):
        return self.labels[net][0][1]

    def piece(self, net):
        # the net's metal reached from its labels through met1 to met3
        pieces = {metal: db.Region() for metal in (MET1, MET2, MET3)}
        for metal, point in self.labels[net]:
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            pieces[metal] += self.regions[metal].interacting(probe)
        count = -1
        while count != sum(piece.count() for piece in pieces.values()):
            count = sum(piece.count() for piece in pieces.values())
            for lower, via, upper in ((MET1, VIA1, MET2), (MET2, VIA2, MET3)):
                pieces[upper] = (pieces[upper] + self.regions[upper].interacting(
                    self.regions[via].interacting(pieces[lower]))).merged()
                pieces[lower] = (pieces[lower] + self.regions[lower].interacting(
                    self.regions[via].interacting(pieces[upper]))).merged()
        top = max(metal for metal in pieces if not pieces[metal].is_empty())
        return pieces[top], top


class Macro:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("grulatch")
        self.leaves = {}
        self.drawn = {MET4: {}, MET5: {}}

    def place(self, name, trans):
        self.cell.insert(db.CellInstArray(self.layout.cell(name).cell_index(), trans))
        self.leaves[name] = Leaf(self.layout, name, trans)
        return self.leaves[name]

    def rect(self, layer, box, net=None):
        if net is not None:
            others = db.Region()
            for other, region in self.drawn[layer].items():
                if other != net:
                    others += region
            clash = others.interacting(db.Region(box.enlarged(SPACE[layer] - 1, SPACE[layer] - 1)))
            if not clash.is_empty():
                raise ValueError(f"{net} on {layer} at {box} meets {clash.bbox()}")
            self.drawn[layer].setdefault(net, db.Region()).insert(box)
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def blocked(self, net, layer, margin):
        region = db.Region()
        for other, shapes in self.drawn[layer].items():
            if other != net:
                region += shapes
        return region.sized(margin)

    def fits(self, leaf, piece, top, point, net, pad):
        x, y = point.x, point.y
        via, size, low, high, upper, upper_pad = STACK[top]
        cut = square(x, y, size)
        if not any((db.Region(cut.enlarged(a, b)) - piece).is_empty() for a, b in ((low, high), (high, low))):
            return False
        layer = top
        while layer != MET3:
            via, size, low, high, upper, upper_pad = STACK[layer]
            if not leaf.regions[via].interacting(db.Region(square(x, y, size + 2 * SPACE[via] - 2))).is_empty():
                return False
            if not leaf.regions[upper].interacting(db.Region(square(x, y, upper_pad + 2 * SPACE[upper] - 2))).is_empty():
                return False
            layer = upper
        return self.blocked(net, MET4, WIRE_SPACE - 1).interacting(db.Region(square(x, y, pad))).is_empty()

    def spot(self, leaf, net, target, within=None, pad=PAD, port=None):
        # a point of the net's own metal where a stack up to met4 clears every other net
        piece, top = leaf.piece(port or net)
        via, size, low, high, upper, upper_pad = STACK[top]
        half = size // 2
        room = piece.sized(-(half + low - 2), -(half + high - 2), 2) + piece.sized(-(half + high - 2), -(half + low - 2), 2)
        layer = top
        while layer != MET3:
            via, size, low, high, upper, upper_pad = STACK[layer]
            room -= leaf.regions[via].sized(SPACE[via] + size // 2 - 2)
            room -= leaf.regions[upper].sized(SPACE[upper] + upper_pad // 2 - 2)
            layer = upper
        room -= self.blocked(net, MET4, WIRE_SPACE + pad // 2 - 2)
        if within is not None:
            room &= within
        tried = set()
        while not room.is_empty():
            near = closest(room, target)
            x0, y0 = round(near.x / GRID) * GRID, round(near.y / GRID) * GRID
            steps = sorted(((dx, dy) for dx in range(-6, 7) for dy in range(-6, 7)), key=lambda d: d[0] ** 2 + d[1] ** 2)
            for dx, dy in steps:
                point = db.Point(x0 + dx * GRID, y0 + dy * GRID)
                if point not in tried and self.fits(leaf, piece, top, point, net, pad):
                    return point, top
                tried.add(point)
            room -= db.Region(square(near.x, near.y, 30 * GRID))
        raise ValueError(f"{leaf.name}: no room for a stack on {net} near {target}")

    def stack(self, net, top, point, pad=PAD):
        x, y = point.x, point.y
        layer = top
        while layer != MET4:
            via, size, low, high, upper, upper_pad = STACK[layer]
            self.rect(via, square(x, y, size))
            self.rect(upper, square(x, y, pad if upper == MET4 else upper_pad), net if upper == MET4 else None)
            layer = upper

    def port(self, leaf, net, target, port=None):
        point, top = self.spot(leaf, net, target, port=port)
        self.stack(net, top, point)
        return point

    def wire(self, net, points, layer=MET4, width=WIRE):
        for a, b in zip(points, points[1:]):
            box = db.Box(a, b).enlarged(width // 2, width // 2)
            self.rect(layer, box, net)

    def label(self, net, point, layer=MET4_LABEL):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(net, db.Trans(point.x, point.y)))


def snap(value):
    return round(value / GRID) * GRID


def mirrored(point, axis):
    return db.Point(point.x, 2 * axis - point.y)


def length(points):
    return sum(abs(b.x - a.x) + abs(b.y - a.y) for a, b in zip(points, points[1:]))


def pair(macro, nets, routes):
    # a differential pair's wires: equal length, with a pad and a via at each end
    lengths = [length(points) for points in routes]
    if lengths[0] != lengths[1]:
        raise ValueError(f"{nets[0]} and {nets[1]} differ in length: {lengths}")
    for net, points in zip(nets, routes):
        macro.wire(net, points)
        middle = points[len(points) // 2 - 1]
        after = points[len(points) // 2]
        macro.label(net, db.Point(snap((middle.x + after.x) / 2), snap((middle.y + after.y) / 2)))


def assemble(out, paths):
    layout = db.Layout()
    layout.dbu = 0.001
    for path in paths:
        layout.read(path)
    macro = Macro(layout)

    # the preamplifier's axis at y = 0, the StrongARM turned a quarter clockwise with its
    # axis on the preamplifier's, its input pair facing the output trunks
    preamp_box = layout.cell("preamp").bbox()
    axis = preamp_box.center().y
    preamp = macro.place("preamp", db.Trans(0, 0))
    arm_box = layout.cell("strongarm").bbox()
    turn = db.Trans(db.Trans.R270, 0, 0)
    turned = arm_box.transformed(turn)
    arm = macro.place("strongarm", db.Trans(db.Trans.R270, snap(preamp_box.right + GAP - turned.left),
                                            snap(axis - turned.center().y)))

    # preamplifier outputs to the StrongARM's inputs, mirror images about the axis
    ip = macro.port(arm, "OUTP", arm.label("IP"), "IP")
    outp = macro.port(preamp, "OUTP", db.Point(preamp.label("OUTP").x, ip.y))
    in_ = macro.port(arm, "OUTN", mirrored(ip, axis), "IN")
    outn = macro.port(preamp, "OUTN", mirrored(outp, axis))
    if in_ != mirrored(ip, axis) or outn != mirrored(outp, axis):
        raise ValueError(f"StrongARM inputs {ip} {in_} or preamplifier outputs {outp} {outn} are not mirrored")
    pair(macro, ("OUTP", "OUTN"), ([outp, ip], [outn, in_]))

    # top row: the DAC above the preamplifier and the StrongARM, its OUTP and OUTN about
    # the middle of the preamplifier's upper trunks; the bias west of it
    dac_cell = layout.cell("thdac")
    dac_pins = Leaf(layout, "thdac", db.Trans(0, 0))
    latch_cell = layout.cell("srlatch")
    latch_pins = Leaf(layout, "srlatch", db.Trans(0, 0))
    latch_y = snap(axis - (latch_pins.label("S").y + latch_pins.label("R").y) / 2)
    row = max(preamp.box.top, arm.box.top, latch_y + latch_cell.bbox().top) + CHANNEL
    dac_middle = (dac_pins.label("OUTP").x + dac_pins.label("OUTN").x) // 2
    trunks = (preamp.label("OUTP").x + preamp.label("OUTN").x) // 2
    dac = macro.place("thdac", db.Trans(snap(trunks - dac_middle), snap(row - dac_cell.bbox().bottom)))
    bias_box = layout.cell("bias").bbox()
    bias = macro.place("bias", db.Trans(snap(dac.box.left - GAP - bias_box.right), snap(row - bias_box.bottom)))

    # NOR latch east of the StrongARM, its S and R about the axis, its Q and QB under the
    # DAC's where the StrongARM leaves room
    latch_q = (latch_pins.label("Q").x + latch_pins.label("QB").x) // 2
    latch_x = max(arm.box.right + GAP - latch_cell.bbox().left,
                  (dac.label("Q").x + dac.label("QB").x) // 2 - latch_q)
    latch = macro.place("srlatch", db.Trans(snap(latch_x), latch_y))

    # macro outline
    outline = db.Box()
    for leaf in macro.leaves.values():
        outline += leaf.box
    outline = outline.enlarged(MARGIN, MARGIN)
    outline = db.Box(snap(outline.left - GRID // 2), snap(outline.bottom - GRID // 2),
                     snap(outline.right + GRID // 2), snap(outline.top + GRID // 2))
    track = snap(row - CHANNEL / 2)

    # DAC outputs down onto the preamplifier's upper trunks
    land = min(preamp.label("OUTP").y, preamp.label("OUTN").y)
    drop_p = macro.port(dac, "OUTP", dac.label("OUTP"))
    drop_n = macro.port(dac, "OUTN", dac.label("OUTN"))
    land_p = macro.port(preamp, "OUTP", db.Point(preamp.label("OUTP").x, land))
    land_n = macro.port(preamp, "OUTN", db.Point(preamp.label("OUTN").x, land))
    pair(macro, ("OUTP", "OUTN"), (
        [drop_p, db.Point(drop_p.x, track), db.Point(land_p.x, track), land_p],
        [drop_n, db.Point(drop_n.x, track), db.Point(land_n.x, track), land_n]))

    # StrongARM outputs to the NOR latch, mirror images about the axis
    s_arm = macro.port(arm, "S", arm.label("S"))
    r_arm = macro.port(arm, "R", mirrored(s_arm, axis))
    s_latch = macro.port(latch, "S", latch.label("S"))
    r_latch = macro.port(latch, "R", mirrored(s_latch, axis))
    column = snap((arm.box.right + latch.box.left) / 2)
    pair(macro, ("S", "R"), (
        [s_arm, db.Point(column, s_arm.y), db.Point(column, s_latch.y), s_latch],
        [r_arm, db.Point(column, r_arm.y), db.Point(column, r_latch.y), r_latch]))

    # decision back up to the DAC
    q_latch = macro.port(latch, "OUT", db.Point(latch.label("Q").x, latch.box.top), "Q")
    qb_latch = macro.port(latch, "QB", db.Point(latch.label("QB").x, latch.box.top))
    q_dac = macro.port(dac, "OUT", dac.label("Q"), "Q")
    qb_dac = macro.port(dac, "QB", dac.label("QB"))
    pair(macro, ("OUT", "QB"), (
        [q_latch, db.Point(q_latch.x, track), db.Point(q_dac.x, track), q_dac],
        [qb_latch, db.Point(qb_latch.x, track), db.Point(qb_dac.x, track), qb_dac]))

    # bias lines
    vbn_bias = macro.port(bias, "VBN", bias.label("VBN"))
    vbn = macro.port(preamp, "VBN", preamp.label("VBN"))
    macro.wire("VBN", [vbn_bias, db.Point(vbn_bias.x, track), db.Point(vbn.x, track), vbn])
    macro.label("VBN", db.Point(vbn.x, track))
    columns = {"VBP": snap(bias.box.right + GAP / 3), "VBPC": snap(bias.box.right + 2 * GAP / 3)}
    for net, x in columns.items():
        start = macro.port(bias, net, bias.label(net))
        end = macro.port(dac, net, dac.label(net))
        macro.wire(net, [start, db.Point(x, start.y), db.Point(x, end.y), end])
        macro.label(net, db.Point(x, snap((start.y + end.y) / 2)))

    # signal pins
    edges = [
        ("INP", preamp, lambda p: db.Point(outline.left, p.y)),
        ("INN", preamp, lambda p: db.Point(outline.left, p.y)),
        ("IBIAS", bias, lambda p: db.Point(outline.left, p.y)),
        ("CLK", arm, lambda p: db.Point(p.x, outline.bottom)),
        ("OUT", latch, lambda p: db.Point(outline.right, p.y)),
    ] + [(net, dac, lambda p: db.Point(p.x, outline.top)) for net in STATIC]
    targets = {
        "INP": db.Point(outline.left, preamp.label("INP").y),
        "IBIAS": db.Point(outline.left, bias.label("IBIAS").y),
        "CLK": db.Point(arm.box.center().x, outline.bottom),
        "OUT": db.Point(outline.right, max(point for metal, point in latch.labels["Q"]).y),
    }
    for net in STATIC:
        targets[net] = db.Point(dac.label(net).x, outline.top)
    leaf_net = {"OUT": "Q"}
    spots = {}
    for net, leaf, edge in edges:
        target = targets.get(net) or mirrored(spots["INP"], axis)
        spots[net] = macro.port(leaf, net, target, leaf_net.get(net))
        end = edge(spots[net])
        macro.wire(net, [spots[net], end])
        pin = db.Box(end, db.Point(end.x + (spots[net].x > end.x) * PIN - (spots[net].x < end.x) * PIN,
                                   end.y + (spots[net].y > end.y) * PIN - (spots[net].y < end.y) * PIN))
        pin = pin.enlarged(WIRE // 2 * (pin.width() == 0), WIRE // 2 * (pin.height() == 0))
        macro.rect(MET4, pin, net)
        macro.label(net, pin.center())
    if spots["INN"] != mirrored(spots["INP"], axis):
        raise ValueError(f"INP {spots['INP']} and INN {spots['INN']} are not mirrored")

    # supply: VSS fingers in met5 up from a bus along the south edge, VDD fingers down
    # from one along the north edge, each tapping the leaves beneath it
    fingers = []
    for leaf in macro.leaves.values():
        for net in ("VSS", "VDD"):
            low = net == "VSS"
            target = db.Point(leaf.label(net).x, leaf.box.bottom if low else leaf.box.top)
            point = None
            for finger in fingers:
                if finger[0] == net:
                    band = db.Region(db.Box(finger[1] - 2, outline.bottom, finger[1] + 2, outline.top))
                    try:
                        point, top = macro.spot(leaf, net, target, within=band, pad=VIA4_PAD)
                        break
                    except ValueError:
                        pass
            if point is None:
                room = db.Region(outline)
                for finger in fingers:
                    room -= db.Region(db.Box(finger[1] - STRAP - STRAP_SPACE + 1, outline.bottom,
                                             finger[1] + STRAP + STRAP_SPACE - 1, outline.top))
                point, top = macro.spot(leaf, net, target, within=room, pad=VIA4_PAD)
            macro.stack(net, top, point, pad=VIA4_PAD)
            macro.rect(VIA4, square(point.x, point.y, VIA4_SIZE))
            fingers.append((net, point.x, point.y))
    reach = {}
    for net, x, y in fingers:
        low, high = reach.get((net, x), (y, y))
        reach[(net, x)] = (min(low, y), max(high, y))
    for (net, x), (low, high) in reach.items():
        if net == "VSS":
            box = db.Box(x - STRAP // 2, outline.bottom, x + STRAP // 2, high + STRAP // 2)
        else:
            box = db.Box(x - STRAP // 2, low - STRAP // 2, x + STRAP // 2, outline.top)
        macro.rect(MET5, box, net)
    buses = {
        "VSS": db.Box(outline.left, outline.bottom, outline.right, outline.bottom + BUS),
        "VDD": db.Box(outline.left, outline.top - BUS, outline.right, outline.top),
    }
    for net, box in buses.items():
        macro.rect(MET5, box, net)

    # supply pins under the buses, clear of the signal pins and the taps
    cuts = db.Region()
    for net, x, y in fingers:
        cuts.insert(square(x, y, VIA4_SIZE))
    for net, box in buses.items():
        middle = box.center()
        for step in range(outline.width() // PAD):
            x = snap(middle.x + (step + 1) // 2 * PAD * (1 if step % 2 else -1))
            pin = db.Box(x - VIA4_PAD // 2, box.bottom, x + VIA4_PAD // 2, box.top)
            cut = square(x, middle.y, VIA4_SIZE)
            clear = macro.blocked(net, MET4, WIRE_SPACE - 1).interacting(db.Region(pin)).is_empty()
            if clear and cuts.interacting(db.Region(cut.enlarged(VIA4_SIZE - 1, VIA4_SIZE - 1))).is_empty():
                macro.rect(MET4, pin, net)
                macro.rect(VIA4, cut)
                macro.label(net, db.Point(x, middle.y))
                break
        else:
            raise ValueError(f"no room for the {net} pin")

    # origin at the lower left
    macro.cell.transform(db.Trans(-outline.left, -outline.bottom))
    layout.write(out, db.SaveLayoutOptions())


if __name__ == "__main__":
    assemble(sys.argv[1], sys.argv[2:])
