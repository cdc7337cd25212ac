from pathlib import Path

import pytest

from grulatch.wireloads import WireLoadError, capacitors, wire_loads

CASES = Path(__file__).resolve().parent / "cases" / "wireloads"


def test_macro_less_the_leaves_share():
    loads = wire_loads(CASES / "macro.spice", CASES / "extracted", CASES / "cells")
    assert loads["OUTP"] == pytest.approx((7.0, 4.5))
    assert loads["OUTN"] == pytest.approx((6.5, 4.5))
    assert loads["OUTP-OUTN"] == pytest.approx((2.0, 1.5))
    assert loads["VBN"] == pytest.approx((1.0, 0.25))


def test_netlist_without_capacitors_is_refused(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt x A\n.ends\n")
    with pytest.raises(WireLoadError, match="no capacitor"):
        capacitors(empty)


def test_garbled_value_is_refused(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("C0 A VSS 3q\n")
    with pytest.raises(WireLoadError, match="not a capacitance"):
        capacitors(bad)
