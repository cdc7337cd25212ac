import pytest

from grulatch import modelbench


@pytest.fixture
def corner_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def deck(folder, body):
    path = folder / "deck.sp"
    path.write_text("test deck\n" + body + ".end\n")
    return path


def test_block_run_returns_what_it_echoes(corner_files):
    d = deck(corner_files, "v1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n"
                           "let vb = v(b)\necho \"model: vb = $&vb\"\n.endc\n")
    vals = modelbench.run_deck(d, "half", corner_files)
    assert vals["vb"] == pytest.approx(0.9)


def test_block_run_that_fails_is_an_error(corner_files):
    d = deck(corner_files, "v1 a 0 {vdd}\nr1 a b 1k\n.control\nop\n"
                           "let vb = v(nonode)\necho \"model: vb = $&vb\"\n.endc\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.run_deck(d, "broken", corner_files)


def test_block_run_needs_the_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    d = deck(tmp_path, "r1 a 0 1k\n")
    with pytest.raises(modelbench.BenchError, match="SIGNOFF_HEADER"):
        modelbench.run_deck(d, "nocorner", tmp_path)
