from pathlib import Path

import pytest

from grulatch.wired import WiredError, subckt_body, wired

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = """.subckt grulatch VDD VSS A B
xa VDD VSS A N1 blocka
xb VDD VSS N1 B blockb
.ends grulatch
"""


def test_wired_keeps_every_instance_and_adds_the_caps():
    out = wired(CHANNEL, "* label\ncw1 N1 VSS 2f\ncw2 A B 1f\n")
    head, body = subckt_body(out, "grulatch_wired")
    assert head.split()[2:] == ["VDD", "VSS", "A", "B"]
    assert [ln for ln in body if ln.startswith("x")] == ["xa VDD VSS A N1 blocka",
                                                          "xb VDD VSS N1 B blockb"]
    assert "cw1 N1 VSS 2f" in body and "cw2 A B 1f" in body


def test_unknown_net_is_refused():
    with pytest.raises(WiredError, match="N9"):
        wired(CHANNEL, "cw1 N9 VSS 2f\n")


def test_non_capacitor_is_refused():
    with pytest.raises(WiredError, match="not a capacitor"):
        wired(CHANNEL, "rw1 N1 VSS 2k\n")


def test_empty_wire_list_is_refused():
    with pytest.raises(WiredError, match="no capacitor"):
        wired(CHANNEL, "* nothing\n")


def test_project_channel_wires():
    out = wired((ROOT / "cells/grulatch.spice").read_text(),
                (ROOT / "benches/wires.inc").read_text())
    _, body = subckt_body(out, "grulatch_wired")
    _, bare = subckt_body((ROOT / "cells/grulatch.spice").read_text(), "grulatch")
    assert [ln for ln in body if ln[:1] in "xX"] == [ln for ln in bare if ln[:1] in "xX"]
