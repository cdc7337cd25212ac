import sys

import klayout.db as db

from sky130 import *

# sizes in nm
GAP = 1500
CHANNEL = 3500
MARGIN = 4500
WIRE = 300
WIRE_SPACE = 300
PAD = 500
PIN = 1000
JOG = 1200
HOP = 2400
BESIDE = 1500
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
SPACE = {VIA1: 170, VIA2: 200, VIA3: 200, MET2: 140, MET3: 300, MET4: WIRE_SPACE, MET5: STRAP_SPACE}
LABELS = {MET1_LABEL: MET1, MET2_LABEL: MET2, MET3_LABEL: MET3, MET4_LABEL: MET4}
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
        for layer in (MET1, MET2, MET3, MET4, MET5, VIA1, VIA2, VIA3, VIA4):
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
        # the net's metal reached from its labels through met1 to met4
        pieces = {metal: db.Region() for metal in (MET1, MET2, MET3, MET4)}
        for metal, point in self.labels[net]:
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            pieces[metal] += self.regions[metal].interacting(probe)
        count = -1
        while count != sum(piece.count() for piece in pieces.values()):
            count = sum(piece.count() for piece in pieces.values())
            for lower, via, upper in ((MET1, VIA1, MET2), (MET2, VIA2, MET3), (MET3, VIA3, MET4)):
                pieces[upper] = (pieces[upper] + self.regions[upper].interacting(
                    self.regions[via].interacting(pieces[lower]))).merged()
                pieces[lower] = (pieces[lower] + self.regions[lower].interacting(
                    self.regions[via].interacting(pieces[upper]))).merged()
        return {metal: piece for metal, piece in pieces.items() if not piece.is_empty()}


class Macro:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("grulatch")
        self.leaves = {}
        self.drawn = {MET4: {}, MET5: {}}
        self.cuts = db.Region()
        self.outline = None
        # the leaves' own met4 and met5, and the part of it known to be each net's
        self.foreign = {MET4: db.Region(), MET5: db.Region()}
        self.owned = {}

    def place(self, name, trans):
        self.cell.insert(db.CellInstArray(self.layout.cell(name).cell_index(), trans))
        leaf = self.leaves[name] = Leaf(self.layout, name, trans)
        for layer in self.foreign:
            self.foreign[layer] += leaf.regions[layer]
        self.cuts += leaf.regions[VIA3]
        return leaf

    def rect(self, layer, box, net=None):
        if net is not None:
            others = self.foreign[layer] - self.owned.get(net, db.Region())
            for other, region in self.drawn[layer].items():
                if other != net:
                    others += region
            clash = others.interacting(db.Region(box.enlarged(SPACE[layer] - 1, SPACE[layer] - 1)))
            if not clash.is_empty():
                raise ValueError(f"{net} on {layer} at {box} meets {clash.bbox()}")
            self.drawn[layer].setdefault(net, db.Region()).insert(box)
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def blocked(self, net, layer, margin):
        region = self.foreign[layer] - self.owned.get(net, db.Region())
        for other, shapes in self.drawn[layer].items():
            if other != net:
                region += shapes
        return region.sized(margin)

    def fits(self, leaf, piece, top, point, net, pad):
        x, y = point.x, point.y
        if top == MET4:
            # the leaf's own met4: the wire ends on it without a via
            inside = (db.Region(square(x, y, WIRE)) - piece).is_empty()
            return inside and self.blocked(net, MET4, WIRE_SPACE - 1).interacting(db.Region(square(x, y, WIRE))).is_empty()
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
        if not self.cuts.interacting(db.Region(square(x, y, 200 + 2 * SPACE[VIA3] - 2))).is_empty():
            return False
        return self.blocked(net, MET4, WIRE_SPACE - 1).interacting(db.Region(square(x, y, pad))).is_empty()

    def spot(self, leaf, net, target, within=None, pad=PAD, port=None, anywhere=False):
        # A point of the net's own metal where a stack up to met4 clears every other net:
        # on its highest metal, or anywhere, the nearest to the target on any of them.
        found = self.spots(leaf, net, target, within, pad, port, anywhere)
        if not found:
            raise ValueError(f"{leaf.name}: no room for a stack on {net} near {target}")
        return min(found, key=lambda spot: spot[0].distance(target))

    def spots(self, leaf, net, target, within=None, pad=PAD, port=None, anywhere=True):
        # the nearest such point on each metal of the net
        pieces = leaf.piece(port or net)
        found = []
        for top in sorted(pieces) if anywhere else [max(pieces)]:
            try:
                found.append(self.spot_on(leaf, net, target, within, pad, pieces[top], top))
            except ValueError:
                pass
        return found

    def spot_on(self, leaf, net, target, within, pad, piece, top):
        if top == MET4:
            self.owned[net] = self.owned.get(net, db.Region()) + piece
            room = piece.sized(-(WIRE // 2 - 2))
            pad = WIRE
        else:
            via, size, low, high, upper, upper_pad = STACK[top]
            half = size // 2
            room = piece.sized(-(half + low - 2), -(half + high - 2), 2) + piece.sized(-(half + high - 2), -(half + low - 2), 2)
        layer = top
        while layer < MET3:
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
                inside = within is None or not within.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
                if point not in tried and inside and self.fits(leaf, piece, top, point, net, pad):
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
            if via == VIA3:
                self.cuts.insert(square(x, y, size))
            self.rect(upper, square(x, y, pad if upper == MET4 else upper_pad), net if upper == MET4 else None)
            layer = upper

    def port(self, leaf, net, target, port=None):
        point, top = self.spot(leaf, net, target, port=port)
        self.stack(net, top, point)
        return point

    def wire(self, net, points, layer=MET4, width=WIRE):
        for a, b in zip(points, points[1:]):
            box = db.Box(a, b).enlarged(width // 2, width // 2)
            if self.outline is not None:
                box &= self.outline
            self.rect(layer, box, net)

    def label(self, net, point, layer=MET4_LABEL):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(net, db.Trans(point.x, point.y)))

    def route(self, net, legs):
        # legs of met4 and met5 that meet at a via4
        for layer, points in legs:
            self.wire(net, points, layer, WIRE if layer == MET4 else STRAP)
        for (layer, points), (_, after) in zip(legs, legs[1:]):
            self.rect(MET4, square(points[-1].x, points[-1].y, VIA4_PAD), net)
            self.rect(VIA4, square(points[-1].x, points[-1].y, VIA4_SIZE))


def snap(value):
    return round(value / GRID) * GRID


def mirrored(point, axis):
    return db.Point(point.x, 2 * axis - point.y)


def length(legs):
    return sum(abs(b.x - a.x) + abs(b.y - a.y) for layer, points in legs for a, b in zip(points, points[1:]))


def pair(macro, nets, routes):
    # a differential pair's wires: the same length on each layer, the same vias
    shapes = [{layer: length([leg for leg in legs if leg[0] == layer]) for layer, points in legs} for legs in routes]
    shapes = [(totals, len(legs)) for totals, legs in zip(shapes, routes)]
    if shapes[0] != shapes[1]:
        raise ValueError(f"{nets[0]} and {nets[1]} differ: {shapes}")
    for net, legs in zip(nets, routes):
        macro.route(net, legs)
        layer, points = max(legs, key=lambda leg: length([leg]))
        a, b = max(zip(points, points[1:]), key=lambda ends: ends[0].distance(ends[1]))
        macro.label(net, db.Point(snap((a.x + b.x) / 2), snap((a.y + b.y) / 2)))


def finger(macro, leaf, net, outline):
    # A met5 finger from the supply's buses to a tap on the leaf's own metal, clear of
    # all other met5 along its way. It passes over no other analog leaf, whose
    # halves it would load unequally.
    reach = STRAP // 2 + STRAP_SPACE + STRAP // 2
    obstacles = [(box.bbox(), reach) for region in macro.drawn[MET5].values() for box in region.each()]
    obstacles += [(other.box, STRAP // 2) for other in macro.leaves.values()
                  if other is not leaf and other.name in ("preamp", "strongarm", "srlatch")]
    # nor runs alongside the preamplifier's outputs
    beside = [box.bbox() for pair in ("OUTP", "OUTN") for box in macro.drawn[MET4].get(pair, db.Region()).each()]
    best = None
    for side in ("bottom", "left") if net == "VSS" else ("top", "right"):
        shadow = db.Region()
        upright = side in ("bottom", "top")
        along = [(box, STRAP // 2 + BESIDE) for box in beside if (box.height() > box.width()) == upright]
        for box, margin in obstacles + along:
            box = box.enlarged(margin, margin)
            if side == "bottom":
                box = db.Box(box.left, box.bottom, box.right, outline.top)
            elif side == "top":
                box = db.Box(box.left, outline.bottom, box.right, box.top)
            elif side == "left":
                box = db.Box(box.left, box.bottom, outline.right, box.top)
            else:
                box = db.Box(outline.left, box.bottom, box.right, box.top)
            shadow.insert(box)
        edge = {"bottom": leaf.box.bottom, "top": leaf.box.top, "left": leaf.box.left, "right": leaf.box.right}[side]
        label = leaf.label(net)
        target = db.Point(label.x, edge) if side in ("bottom", "top") else db.Point(edge, label.y)
        try:
            point, top = macro.spot(leaf, net, target, within=db.Region(outline) - shadow, pad=VIA4_PAD)
        except ValueError:
            continue
        end = {"bottom": db.Point(point.x, outline.bottom), "top": db.Point(point.x, outline.top),
               "left": db.Point(outline.left, point.y), "right": db.Point(outline.right, point.y)}[side]
        if best is None or point.distance(end) < best[0].distance(best[1]):
            best = (point, end, top)
    if best is None:
        raise ValueError(f"{leaf.name}: no finger reaches {net}")
    point, end, top = best
    macro.stack(net, top, point, pad=VIA4_PAD)
    macro.rect(VIA4, square(point.x, point.y, VIA4_SIZE))
    macro.wire(net, [point, end], MET5, STRAP)
    return point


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
    turned = layout.cell("strongarm").bbox().transformed(db.Trans(db.Trans.R270, 0, 0))
    arm = macro.place("strongarm", db.Trans(db.Trans.R270, snap(preamp_box.right + GAP - turned.left),
                                            snap(axis - turned.center().y)))

    # NOR latch east of the StrongARM, its S and R about the axis
    latch_cell = layout.cell("srlatch")
    latch_pins = Leaf(layout, "srlatch", db.Trans(0, 0))
    latch_y = snap(axis - (latch_pins.label("S").y + latch_pins.label("R").y) / 2)
    latch = macro.place("srlatch", db.Trans(snap(arm.box.right + GAP - latch_cell.bbox().left), latch_y))

    # top row: the DAC above the preamplifier and the StrongARM, its OUTP and OUTN about
    # the middle of the preamplifier's upper trunks
    dac_cell = layout.cell("thdac")
    dac_pins = Leaf(layout, "thdac", db.Trans(0, 0))
    row = max(preamp.box.top, arm.box.top, latch.box.top) + CHANNEL
    dac_middle = (dac_pins.label("OUTP").x + dac_pins.label("OUTN").x) / 2
    trunks = (preamp.label("OUTP").x + preamp.label("OUTN").x) / 2
    dac = macro.place("thdac", db.Trans(snap(trunks - dac_middle), snap(row - dac_cell.bbox().bottom)))

    # The bias west of the DAC, bottoms level, its VBP and VBPC on two columns between
    # them. Where the two pins lie in the other order on the DAC, the net with the lower
    # pin there crosses the other's column in met5.
    ends = {net: macro.port(dac, net, dac.label(net)) for net in ("VBP", "VBPC")}
    low, high = sorted(ends, key=lambda net: ends[net].y)
    bias_cell = layout.cell("bias")
    bias_pins = Leaf(layout, "bias", db.Trans(0, 0))
    crossed = bias_pins.label(low).y > bias_pins.label(high).y
    inner = snap(min(end.x for end in ends.values()) - 1100)
    outer = inner - 1100
    columns = {high: inner, low: outer} if crossed else {low: inner, high: outer}
    bias = macro.place("bias", db.Trans(snap(outer - 1000 - bias_cell.bbox().right), snap(row - bias_cell.bbox().bottom)))
    for net, x in columns.items():
        start = macro.port(bias, net, bias.label(net))
        end = ends[net]
        if crossed and net == low:
            macro.route(net, [(MET4, [start, db.Point(x, start.y), db.Point(x, end.y)]),
                              (MET5, [db.Point(x, end.y), end]), (MET4, [end, end])])
        else:
            macro.wire(net, [start, db.Point(x, start.y), db.Point(x, end.y), end])
        macro.label(net, db.Point(x, snap((start.y + end.y) / 2)))

    # macro outline
    outline = db.Box()
    for leaf in macro.leaves.values():
        outline += leaf.box
    outline = outline.enlarged(MARGIN, MARGIN)
    outline = db.Box(snap(outline.left - GRID // 2), snap(outline.bottom - GRID // 2),
                     snap(outline.right + GRID // 2), snap(outline.top + GRID // 2))
    macro.outline = outline

    # preamplifier outputs to the StrongARM's inputs, mirror images about the axis
    ip = macro.port(arm, "OUTP", arm.label("IP"), "IP")
    outp = macro.port(preamp, "OUTP", db.Point(preamp.label("OUTP").x, ip.y))
    in_ = macro.port(arm, "OUTN", mirrored(ip, axis), "IN")
    outn = macro.port(preamp, "OUTN", mirrored(outp, axis))
    if in_ != mirrored(ip, axis) or outn != mirrored(outp, axis):
        raise ValueError(f"StrongARM inputs {ip} {in_} or preamplifier outputs {outp} {outn} are not mirrored")
    pair(macro, ("OUTP", "OUTN"), ([(MET4, [outp, ip])], [(MET4, [outn, in_])]))

    # DAC outputs down onto the preamplifier's own output metal, each straight below its
    # pin where the two land in the DAC's order; the shorter takes up the difference in a
    # hairpin. Landed in the other order, each net jogs outwards in met4 and comes back
    # across in met5 on its own track, one crossing over the other's drop.
    level = min(preamp.label("OUTP").y, preamp.label("OUTN").y)
    drop_n = macro.port(dac, "OUTN", dac.label("OUTN"))
    drop_p = macro.port(dac, "OUTP", db.Point(2 * trunks - drop_n.x, drop_n.y))

    def reach(drop, land):
        return length([(MET4, [drop, land[0]])])

    # of the landings on each metal, the two that land in the DAC's order, then the
    # shortest longer drop
    choices = [(p, n) for p in macro.spots(preamp, "OUTP", db.Point(drop_p.x, level))
               for n in macro.spots(preamp, "OUTN", db.Point(drop_n.x, level))]
    (land_p, top_p), (land_n, top_n) = min(choices, key=lambda pn: (
        (drop_p.x < drop_n.x) != (pn[0][0].x < pn[1][0].x), max(reach(drop_p, pn[0]), reach(drop_n, pn[1]))))
    if (reach(drop_p, (land_p,)) - reach(drop_n, (land_n,))) % (2 * GRID):
        # a hairpin evens only whole pairs of grid steps
        row_off = db.Region(outline) - db.Region(db.Box(outline.left, land_p.y - 2, outline.right, land_p.y + 2))
        land_p, top_p = macro.spot_on(preamp, "OUTP", db.Point(drop_p.x, level), row_off, PAD,
                                      preamp.piece("OUTP")[top_p], top_p)
    macro.stack("OUTP", top_p, land_p)
    macro.stack("OUTN", top_n, land_n)
    jog, upper, lower = row - 1000, row - 2500, row - 2500 - 2 * STRAP
    if (drop_p.x < drop_n.x) == (land_p.x < land_n.x):
        lengths = {"OUTP": length([(MET4, [drop_p, land_p])]), "OUTN": length([(MET4, [drop_n, land_n])])}
        extra = abs(lengths["OUTP"] - lengths["OUTN"])
        routes = []
        for net, drop, end, other in (("OUTP", drop_p, land_p, drop_n), ("OUTN", drop_n, land_n, drop_p)):
            points = [drop]
            if extra and lengths[net] < max(lengths.values()):
                side = 1 if drop.x > other.x else -1
                points += [db.Point(drop.x, jog), db.Point(drop.x + side * extra // 2, jog),
                           db.Point(drop.x + side * extra // 2, jog - 600), db.Point(drop.x, jog - 600)]
            points += [db.Point(drop.x, upper), db.Point(end.x, upper), end]
            routes.append([(MET4, points)])
    else:
        outward = JOG if drop_p.x > drop_n.x else -JOG
        routes = [[(MET4, [drop, db.Point(drop.x, jog), db.Point(drop.x + side, jog), db.Point(drop.x + side, track)]),
                   (MET5, [db.Point(drop.x + side, track), db.Point(end.x, track)]),
                   (MET4, [db.Point(end.x, track), end])]
                  for drop, end, side, track in ((drop_p, land_p, outward, upper), (drop_n, land_n, -outward, lower))]
    pair(macro, ("OUTP", "OUTN"), routes)

    # StrongARM outputs to the NOR latch, mirror images about the axis
    s_arm = macro.port(arm, "S", arm.label("S"))
    r_arm = macro.port(arm, "R", mirrored(s_arm, axis))
    s_latch = macro.port(latch, "S", latch.label("S"))
    r_latch = macro.port(latch, "R", mirrored(s_latch, axis))
    column = snap((arm.box.right + latch.box.left) / 2)
    pair(macro, ("S", "R"), (
        [(MET4, [s_arm, db.Point(column, s_arm.y), db.Point(column, s_latch.y), s_latch])],
        [(MET4, [r_arm, db.Point(column, r_arm.y), db.Point(column, r_latch.y), r_latch])]))

    # Decision back up to the DAC, on two tracks under it: the net whose pin lies west on
    # the DAC on the lower one. Where the latch has the two the other way round, the other
    # net hops that track in met5 and the first has a hop of the same length below its
    # own. The shorter takes up the difference in a hairpin under the DAC.
    ends = {"OUT": (macro.port(dac, "OUT", dac.label("Q"), "Q"),
                    macro.port(latch, "OUT", db.Point(latch.label("Q").x, latch.box.top), "Q"))}
    ends["QB"] = (macro.port(dac, "QB", db.Point(dac.label("QB").x, ends["OUT"][0].y)),
                  macro.port(latch, "QB", db.Point(latch.label("QB").x, ends["OUT"][1].y)))
    west, east = sorted(ends, key=lambda net: ends[net][0].x)
    crossed = ends[west][1].x > ends[east][1].x
    span = {net: abs(ends[net][1].x - ends[net][0].x) for net in ends}
    short = min(ends, key=lambda net: span[net])
    extra = abs(span["OUT"] - span["QB"])
    bend = row - 1000
    tracks = {west: row - 3400, east: row - 2200}
    routes = []
    for net in (west, east):
        top, bottom = ends[net]
        track = tracks[net]
        points = [top]
        if net == short and extra:
            side = 1 if top.x > ends[east if net == west else west][0].x else -1
            points += [db.Point(top.x, bend), db.Point(top.x + side * extra // 2, bend),
                       db.Point(top.x + side * extra // 2, bend - 600), db.Point(top.x, bend - 600)]
        points += [db.Point(top.x, track), db.Point(bottom.x, track)]
        if not crossed:
            routes.append([(MET4, points + [bottom])])
            continue
        hop = (tracks[west] - 600, tracks[west] - 600 - HOP) if net == west else (tracks[west] + HOP // 2, tracks[west] - HOP // 2)
        routes.append([(MET4, points + [db.Point(bottom.x, hop[0])]),
                       (MET5, [db.Point(bottom.x, hop[0]), db.Point(bottom.x, hop[1])]),
                       (MET4, [db.Point(bottom.x, hop[1]), bottom])])
    pair(macro, (west, east), routes)

    # bias for the preamplifier's tail
    vbn_bias = macro.port(bias, "VBN", bias.label("VBN"))
    vbn = macro.port(preamp, "VBN", preamp.label("VBN"))
    track = row - 1000
    macro.wire("VBN", [vbn_bias, db.Point(vbn_bias.x, track), db.Point(vbn.x, track), vbn])
    macro.label("VBN", db.Point(vbn.x, track))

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

    # supply: VSS buses in met5 along the south and west edges, VDD buses along the north
    # and east edges, and from them a finger to a tap on each leaf
    buses = {
        "VSS": [db.Box(outline.left, outline.bottom, outline.right - BUS - STRAP_SPACE, outline.bottom + BUS),
                db.Box(outline.left, outline.bottom, outline.left + BUS, outline.top - BUS - STRAP_SPACE)],
        "VDD": [db.Box(outline.left + BUS + STRAP_SPACE, outline.top - BUS, outline.right, outline.top),
                db.Box(outline.right - BUS, outline.bottom + BUS + STRAP_SPACE, outline.right, outline.top)],
    }
    taps = []
    for name in ("srlatch", "strongarm", "preamp", "bias", "thdac"):
        for net in ("VSS", "VDD"):
            taps.append(finger(macro, macro.leaves[name], net, outline))
    for net, boxes in buses.items():
        for box in boxes:
            macro.rect(MET5, box, net)

    # supply pins under the south and north buses, clear of the signal pins and the taps
    cuts = db.Region()
    for point in taps:
        cuts.insert(square(point.x, point.y, VIA4_SIZE))
    for net, boxes in buses.items():
        box = boxes[0]
        middle = box.center()
        for step in range(box.width() // PAD):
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
    layout.write(out)


if __name__ == "__main__":
    assemble(sys.argv[1], sys.argv[2:])
