"""Capacitance between the blocks: the macro's extracted wiring less the leaves' own."""

from __future__ import annotations

import re
import sys
from collections import Counter
from pathlib import Path

LEAVES = ("bias", "preamp", "thdac", "strongarm", "srlatch")
NETS = ("OUTP", "OUTN", "INP", "INN", "VBN", "VBP", "VBPC", "IBIAS", "S", "R", "OUT", "QB", "CLK")
SCALE = {"f": 1.0, "a": 1e-3, "p": 1e3, "": 1e15}


class WireLoadError(Exception):
    """A netlist cannot be read as the comparison needs."""


def farads(text: str) -> float:
    m = re.fullmatch(r"([\d.]+(?:[eE][+-]?\d+)?)([a-zA-Z]*)", text)
    if not m or m.group(2)[:1].lower() not in SCALE:
        raise WireLoadError(f"not a capacitance: {text}")
    return float(m.group(1)) * SCALE[m.group(2)[:1].lower()]


def capacitors(path: Path) -> tuple[Counter, Counter]:
    """fF on each net, and between each pair of nets, from the C lines of a netlist."""
    total, pair = Counter(), Counter()
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            a, b = words[1].upper(), words[2].upper()
            value = farads(words[3])
            total[a] += value
            total[b] += value
            pair[frozenset((a, b))] += value
    if not total:
        raise WireLoadError(f"{path} holds no capacitor")
    return total, pair


def ports(path: Path, name: str) -> list[str]:
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word.upper() for word in words[2:]]
    raise WireLoadError(f"{path} has no subcircuit {name}")


def instances(path: Path) -> list[tuple[str, list[str]]]:
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found.append((words[-1], [word.upper() for word in words[1:-1]]))
    return found


def wire_loads(macro: Path, extracted: Path, cells: Path) -> dict[str, tuple[float, float]]:
    """Each net's macro total and the leaves' share, and the same for OUTP to OUTN."""
    top, top_pair = capacitors(macro)
    share, share_pair = Counter(), 0.0
    for cell, nets in instances(cells / "grulatch.spice"):
        if cell not in LEAVES:
            raise WireLoadError(f"the channel instantiates {cell}, which is no leaf")
        own, own_pair = capacitors(extracted / f"{cell}.spice")
        mapping = dict(zip(ports(cells / f"{cell}.spice", cell), nets))
        for port, net in mapping.items():
            share[net] += own[port]
        for key, value in own_pair.items():
            ends = sorted(key)
            if len(ends) == 2 and all(end in mapping for end in ends) \
                    and {mapping[end] for end in ends} == {"OUTP", "OUTN"}:
                share_pair += value
    loads = {net: (top[net], share[net]) for net in NETS}
    loads["OUTP-OUTN"] = (top_pair[frozenset(("OUTP", "OUTN"))], share_pair)
    return loads


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m grulatch.wireloads MACRO.spice EXTRACTED_DIR CELLS_DIR", file=sys.stderr)
        return 2
    try:
        loads = wire_loads(Path(argv[0]), Path(argv[1]), Path(argv[2]))
    except (OSError, WireLoadError) as exc:
        print(f"grulatch.wireloads: {exc}", file=sys.stderr)
        return 1
    print("| Net | Macro extracted | Leaves' share | Between the blocks |")
    print("|---|---|---|---|")
    for net, (macro, share) in loads.items():
        print(f"| {net} | {macro:.2f} | {share:.2f} | {macro - share:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
