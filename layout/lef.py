import re
import sys

import klayout.db as db

from sky130 import *

# lef layer names of the drawn metals
METALS = [("li1", LI), ("met1", MET1), ("met2", MET2), ("met3", MET3), ("met4", MET4), ("met5", MET5)]
PIN_LAYER = ("met4", MET4, MET4_LABEL)
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"supply": "INOUT", "input": "INPUT", "output": "OUTPUT"}
EDGE = 1000


def ports(spice, name):
    for line in open(spice):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"{spice} has no subcircuit {name}")


def pin_table(datasheet, names):
    # "| VDD, VSS | supply | ..." and "| TH_NEG, TH3 to TH0 | input, static | ..."
    directions = {}
    for line in open(datasheet):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2 or cells[1].split(",")[0] not in DIRECTIONS:
            continue
        for item in cells[0].split(","):
            item = item.strip()
            span = re.fullmatch(r"([A-Z_]+)(\d+) to \1(\d+)", item)
            members = [item]
            if span:
                low, high = sorted((int(span.group(2)), int(span.group(3))))
                members = [f"{span.group(1)}{k}" for k in range(low, high + 1)]
            for member in members:
                directions[member] = DIRECTIONS[cells[1].split(",")[0]]
    missing = [name for name in names if name not in directions]
    if missing:
        raise ValueError(f"{datasheet} gives no direction for {' '.join(missing)}")
    return directions


def rects(region):
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids():
            yield part.bbox()


def write(gds, spice, datasheet, out):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell("grulatch")
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{gds}: the cell's lower left is at {box.p1}, not at the origin")
    names = ports(spice, "grulatch")
    directions = pin_table(datasheet, names)
    um = layout.dbu

    def text(value):
        return f"{value * um:.3f}"

    def rect(b):
        return f"RECT {text(b.left)} {text(b.bottom)} {text(b.right)} {text(b.top)} ;"

    # pins: the labelled net's metal within a band along the edge
    lef_name, metal, label_layer = PIN_LAYER
    drawn = db.Region(cell.begin_shapes_rec(layout.layer(*metal))).merged()
    band = db.Region(box) - db.Region(box.enlarged(-EDGE, -EDGE))
    pins = {}
    for shape in cell.shapes(layout.layer(*label_layer)).each():
        if shape.is_text() and shape.text.string in names:
            point = shape.text.trans.disp.to_p()
            net = drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            pins.setdefault(shape.text.string, db.Region())
            pins[shape.text.string] += net & band
    missing = [name for name in names if name not in pins or pins[name].is_empty()]
    if missing:
        raise ValueError(f"{gds}: no {lef_name} at the edge for {' '.join(missing)}")
    taken = db.Region()
    for region in pins.values():
        taken += region

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "MACRO grulatch",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN grulatch 0 0 ;",
        f"  SIZE {text(box.width())} BY {text(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for name in names:
        lines += [
            f"  PIN {name}",
            f"    DIRECTION {directions[name]} ;",
            f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;",
            "    PORT",
            f"      LAYER {lef_name} ;",
        ]
        lines += [f"        {rect(b)}" for b in rects(pins[name])]
        lines += ["    END", f"  END {name}"]

    # obstruction: the lower layers whole, the pin layer and met5 as drawn
    lines.append("  OBS")
    for name, layer in METALS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        if region.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        if layer == MET4:
            lines += [f"      {rect(b)}" for b in rects(region - taken)]
        elif layer == MET5:
            lines += [f"      {rect(b)}" for b in rects(region)]
        else:
            lines.append(f"      {rect(box)}")
    lines += ["  END", "END grulatch", "", "END LIBRARY", ""]
    with open(out, "w") as file:
        file.write("\n".join(lines))


if __name__ == "__main__":
    write(*sys.argv[1:5])
