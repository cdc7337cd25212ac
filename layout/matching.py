import sys
from collections import namedtuple

GROUND = "VSS"
SUPPLY = "VDD"

# kind is nmos, pmos or res; nets are a MOS finger's source and drain or a segment's ends;
# x, y and area are those of its gate or body, in um and um2
Finger = namedtuple("Finger", "kind gate nets x y area bottom top")

# a MOS half holds the fingers of its kind with this gate and these nets on source or drain;
# a resistor half holds the segments in series from this net
Half = namedtuple("Half", "gate nets")
Group = namedtuple("Group", "name kind halves")

GROUPS = {
    "preamp": [
        Group("pair", "nmos", (Half("INP", {"OUTN"}), Half("INN", {"OUTP"}))),
        Group("neutralisers", "nmos", (Half("INP", {"OUTP"}), Half("INN", {"OUTN"}))),
        Group("loads", "res", (Half("OUTP", set()), Half("OUTN", set()))),
    ],
    "strongarm": [
        Group("pair", "nmos", (Half("IP", set()), Half("IN", set()))),
        Group("cross_nmos", "nmos", (Half("DN", {"DP"}), Half("DP", {"DN"}))),
        Group("cross_pmos", "pmos", (Half("DN", {"DP", SUPPLY}), Half("DP", {"DN", SUPPLY}))),
    ],
    "thdac": [
        Group("bit3_bit2", "pmos", (Half("G3", {"STH3"}), Half("G2", {"STH2"}))),
        Group("bit3_bit1", "pmos", (Half("G3", {"STH3"}), Half("G1", {"STH1"}))),
        Group("bit3_bit0", "pmos", (Half("G3", {"STH3"}), Half("G0", {"STH0"}))),
        Group("bit3_hysteresis", "pmos", (Half("G3", {"STH3"}), Half("VBP", {"SH"}))),
    ] + [
        Group(f"sign{bit}", "pmos", (Half(f"GTN{bit}", {"OUTN"}), Half(f"GTP{bit}", {"OUTP"})))
        for bit in range(4)
    ],
    "bias": [
        Group("vbn_mirror", "nmos", (Half("VBN", {"nd1"}), Half("VBN", {"nd3"}))),
        Group("cascodes", "nmos", (Half("IBIAS", {"VBN"}), Half("IBIAS", {"VBP"}))),
        # one half: the reference's own row, judged by its ends
        Group("reference", "pmos", (Half("VBP", {"ps1", SUPPLY}),)),
    ],
    "srlatch": [
        Group("pulldown", "nmos", (Half("R", {"Q"}), Half("S", {"QB"}))),
    ],
}


class MatchingError(Exception):
    pass


def polygon_centroid(points):
    # shoelace formula; points in order around a simple polygon
    twice_area = 0.0
    cx = cy = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        twice_area += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    if twice_area == 0:
        raise MatchingError("a gate or body of zero area")
    return abs(twice_area) / 2, cx / (3 * twice_area), cy / (3 * twice_area)


def centroid(fingers):
    area = sum(finger.area for finger in fingers)
    x = sum(finger.x * finger.area for finger in fingers) / area
    y = sum(finger.y * finger.area for finger in fingers) / area
    return x, y


def internal(net, fingers):
    # an unlabelled node between two resistor segments and nothing else
    if not net.startswith("$"):
        return False
    touching = [finger for finger in fingers if net in finger.nets or finger.gate == net]
    return len(touching) == 2 and all(finger.kind == "res" for finger in touching)


def series(fingers, start):
    chain = []
    nets = [start]
    seen = {start}
    while nets:
        net = nets.pop()
        for finger in fingers:
            if finger.kind == "res" and net in finger.nets and finger not in chain:
                chain.append(finger)
                for other in finger.nets:
                    if other not in seen and internal(other, fingers):
                        seen.add(other)
                        nets.append(other)
    return chain


def halves(fingers, group):
    if group.kind == "res":
        return [series(fingers, half.gate) for half in group.halves]
    return [
        [f for f in fingers if f.kind == group.kind and f.gate == half.gate and half.nets <= set(f.nets)]
        for half in group.halves
    ]


def rows(fingers):
    # fingers of one kind whose gates or bodies overlap in y, left to right
    found = []
    for kind in sorted({finger.kind for finger in fingers}):
        row, top = [], None
        for finger in sorted((f for f in fingers if f.kind == kind), key=lambda f: f.bottom):
            if row and finger.bottom < top:
                row.append(finger)
                top = max(top, finger.top)
            else:
                if row:
                    found.append(sorted(row, key=lambda f: f.x))
                row, top = [finger], finger.top
        if row:
            found.append(sorted(row, key=lambda f: f.x))
    return found


def dummy(finger, members):
    if finger.kind == "nmos":
        return finger.gate == GROUND
    if finger.kind == "pmos":
        return finger.gate == SUPPLY
    return finger not in members


def open_ends(fingers, members):
    count = 0
    for row in rows(fingers):
        if any(finger in members for finger in row):
            count += sum(not dummy(end, members) for end in (row[0], row[-1]))
    return count


def measure(fingers, group):
    found = halves(fingers, group)
    if not any(found):
        raise MatchingError(f"no device of the group {group.name}")
    for half, members in zip(group.halves, found):
        if not members:
            raise MatchingError(f"the {half.gate} half of the group {group.name} is empty")
    if len(found) == 1:
        return {f"{group.name}_open_ends": open_ends(fingers, found[0])}
    first, second = found
    (x0, y0), (x1, y1) = centroid(first), centroid(second)
    return {
        f"{group.name}_dx_um": round(abs(x1 - x0), 4),
        f"{group.name}_dy_um": round(abs(y1 - y0), 4),
        f"{group.name}_open_ends": open_ends(fingers, first + second),
    }


def netlist_kinds(lines):
    # devices of each kind in a flat SPICE netlist, by the kit's model names
    kinds = {}
    for line in lines:
        for word in line.split():
            if word.startswith("sky130_fd_pr__"):
                kind = "nmos" if "nfet" in word else "pmos" if "pfet" in word else "res" if "__res" in word else None
                if kind:
                    kinds[kind] = kinds.get(kind, 0) + 1
    return kinds


def finger_kinds(fingers):
    kinds = {}
    for finger in fingers:
        kinds[finger.kind] = kinds.get(finger.kind, 0) + 1
    return kinds


def extract(path):
    try:
        import klayout.db as db
    except ImportError as exc:
        raise MatchingError(f"{sys.executable} has no klayout module") from exc

    from sky130 import (DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET2, MET3, MET3_LABEL, MET4,
                        NSDM, NWELL, POLY, POLY_RESISTOR, PSDM, TAP, VIA1, VIA2, VIA3)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise MatchingError(f"cannot read {path}: {exc}") from exc
    if not layout.top_cells():
        raise MatchingError(f"{path} holds no cell")
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer, name):
        return l2n.make_layer(layout.layer(*layer), name)

    nwell, diff, tap, poly = drawn(NWELL, "nwell"), drawn(DIFF, "diff"), drawn(TAP, "tap"), drawn(POLY, "poly")
    nsdm, psdm, marker = drawn(NSDM, "nsdm"), drawn(PSDM, "psdm"), drawn(POLY_RESISTOR, "marker")
    conductors = [drawn(layer, name) for layer, name in (
        (LICON, "licon"), (LI, "li"), (MCON, "mcon"), (MET1, "met1"),
        (VIA1, "via1"), (MET2, "met2"), (VIA2, "via2"), (MET3, "met3"),
        (VIA3, "via3"), (MET4, "met4"))]
    labels = [l2n.make_text_layer(layout.layer(*layer), name)
              for layer, name in ((MET1_LABEL, "met1_label"), (MET3_LABEL, "met3_label"))]

    # devices
    gate = (poly & diff) - marker
    regions = {
        "nmos": (gate & nsdm) - nwell,
        "pmos": gate & psdm & nwell,
        "res": poly & marker,
    }
    nsd = (diff & nsdm) - poly - nwell
    psd = (diff & psdm & nwell) - poly
    wire = poly - marker
    for name, region in list(regions.items()) + [("nsd", nsd), ("psd", psd), ("wire", wire)]:
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nmos"), {"SD": nsd, "G": regions["nmos"], "P": wire})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pmos"), {"SD": psd, "G": regions["pmos"], "P": wire})
    l2n.extract_devices(db.DeviceExtractorResistor("res", 1.0), {"R": regions["res"], "C": wire})

    # nets, named by the met1 and met3 labels
    licon, li, mcon, met1, via1, met2, via2, met3, via3, met4 = conductors
    stack = [licon, li, mcon, met1, via1, met2, via2, met3, via3, met4]
    for below, above in zip(stack, stack[1:]):
        l2n.connect(below, above)
    for layer in [nsd, psd, tap, wire] + stack:
        l2n.connect(layer)
    for layer in (nsd, psd, tap, wire):
        l2n.connect(layer, licon)
    l2n.connect(met1, labels[0])
    l2n.connect(met3, labels[1])
    l2n.extract_netlist()

    # each device's gate or body, found by the centre of its bounding box
    dbu = layout.dbu
    shapes = {}
    for kind, region in regions.items():
        for polygon in region.each():
            box = polygon.bbox()
            shapes[(kind, box.left + box.right, box.bottom + box.top)] = polygon
    fingers = []
    circuit = next(l2n.netlist().each_circuit_top_down())
    for device in circuit.each_device():
        kind = device.device_class().name
        centre = device.trans.disp
        # A device stands at its gate's centre rounded to the grid, half a step off where
        # the gate spans an odd number of steps, so the keys one step either side count too.
        x2, y2 = round(2 * centre.x / dbu), round(2 * centre.y / dbu)
        keys = [(kind, x2 + dx, y2 + dy) for dx in (0, -1, 1) for dy in (0, -1, 1)]
        key = next((key for key in keys if key in shapes), None)
        if key is None:
            raise MatchingError(f"no {kind} gate or body at ({centre.x}, {centre.y})")
        polygon = shapes[key]
        points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        area, x, y = polygon_centroid(points)
        box = polygon.bbox()
        terminals = ("S", "D") if kind in ("nmos", "pmos") else ("A", "B")
        fingers.append(Finger(
            kind,
            device.net_for_terminal("G").expanded_name() if kind != "res" else None,
            tuple(device.net_for_terminal(name).expanded_name() for name in terminals),
            x, y, area, box.bottom * dbu, box.top * dbu))
    return top.name, fingers


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: matching.py CELL.gds [EXTRACTED.spice]", file=sys.stderr)
        return 2
    try:
        cell, fingers = extract(argv[0])
        if cell not in GROUPS:
            raise MatchingError(f"no matched groups are named for the cell {cell}")
        if len(argv) == 2:
            # the sign-off's own extraction of the cell must hold the same devices
            with open(argv[1]) as netlist:
                extracted = netlist_kinds(netlist)
            if extracted != finger_kinds(fingers):
                raise MatchingError(f"{argv[0]} holds {finger_kinds(fingers)}, {argv[1]} holds {extracted}")
        for group in GROUPS[cell]:
            for name, value in measure(fingers, group).items():
                print(f"{name} = {value:g}")
    except MatchingError as exc:
        print(f"matching: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
