import math
from pathlib import Path

import pytest

from grulatch import sizer

CASES = Path(__file__).parent / "cases"
SQUARE_LAW = CASES / "square_law_k200u.csv"
K_PRIME = 200e-6            # A/V2, the synthetic device's mu*Cox
LENGTHS = (1.0, 2.0, 4.0)   # um


def square_law_rows():
    """Strong-inversion square law: ID/(W/L) = (k'/2) Vov^2, gm/ID = 2/Vov.

    Vov from 0.05 to 0.80 V in 10 mV steps, the same curve at every length; the other
    columns are plain placeholders (gds/ID 0.1 /V, Vdsat = Vov, Vth 0.4 V, 5 fF/um2)."""
    rows = []
    for l_um in LENGTHS:
        for k in range(5, 81):
            vov = k / 100
            rows.append((l_um, 0.4 + vov, K_PRIME / 2 * vov ** 2 * 1.0, K_PRIME / 2 * vov ** 2,
                         2 / vov, 0.1, vov, 0.4, 5e-15))
    return rows


def write_square_law(path):
    with open(path, "w") as f:
        f.write("# written by the Grulatch project (tests/test_sizer.py:write_square_law): "
                "synthetic square-law table, k' = 200 uA/V2, W/L = 1\n")
        f.write(",".join(sizer.FIELDS) + "\n")
        for r in square_law_rows():
            f.write(",".join(f"{v:.9g}" for v in r) + "\n")


def test_committed_case_is_the_named_function(tmp_path):
    fresh = tmp_path / "t.csv"
    write_square_law(fresh)
    assert fresh.read_text() == SQUARE_LAW.read_text()


def test_known_sizing_from_square_law():
    # hand check: gm/ID = 10 -> Vov = 0.2 V -> ID/(W/L) = 100u * 0.04 = 4 uA;
    # 30 uA -> W/L = 7.5; at L = 1 um, W = 7.5 um
    table = sizer.read_table(SQUARE_LAW)
    n = table.id_per_wl_at_gmid(1.0, 10.0)
    assert n == pytest.approx(4e-6, rel=1e-6)
    assert 30e-6 / n == pytest.approx(7.5, rel=1e-6)
    # between table lengths the same curve gives the same answer
    assert table.id_per_wl_at_gmid(1.5, 10.0) == pytest.approx(4e-6, rel=1e-6)
    # and gm/ID read back at that current
    assert table.at("gm_per_id", 1.0, 4e-6) == pytest.approx(10.0, rel=1e-6)


def test_pair_length_grows_for_area():
    # W/L = 7.5 at 30 uA; W*L = 7.5 L^2 >= 60 um2 -> L >= 2.83 -> 2.85 on the 0.05 um grid
    table = sizer.read_table(SQUARE_LAW)
    old = sizer.I_D
    try:
        sizer.I_D = 30e-6
        l_um, w_um = sizer.pick_pair_length(table, 10.0, 60.0)
    finally:
        sizer.I_D = old
    assert l_um == pytest.approx(2.85)
    assert w_um == pytest.approx(7.5 * 2.85, rel=1e-6)


def test_offset_terms():
    assert sizer.sigma_pair_mv(60.0) == pytest.approx(math.sqrt(2) * 5.456 / math.sqrt(60))
    assert sizer.pair_area_for(sizer.sigma_pair_mv(73.0)) == pytest.approx(73.0)
    # 23 um2 resistors through gm/ID 12.5: sqrt(2) * 2.06 % / sqrt(23) / 12.5 = 0.486 mV
    assert sizer.sigma_loads_mv(23.0, 12.5) == pytest.approx(0.4858, abs=1e-3)
    assert sizer.sigma_latch_mv(5.0) == pytest.approx(0.8)


def test_gain_equation():
    assert sizer.gain(15.5, 0.0, 0.48) == pytest.approx(7.44)
    assert sizer.gain(16.0, 0.125, 0.48) == pytest.approx(16 * 0.48 / 1.06)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(sizer.TableError, match="not found"):
        sizer.read_table(tmp_path / "nothing.csv")


def test_garbled_table_is_an_error():
    with pytest.raises(sizer.TableError, match="unreadable row"):
        sizer.read_table(CASES / "garbled_table.csv")


def test_table_without_description_line_is_an_error(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text(",".join(sizer.FIELDS) + "\n1,0.5,1e-6,1e-6,10,0.1,0.1,0.4,5e-15\n")
    with pytest.raises(sizer.TableError, match="first line"):
        sizer.read_table(bad)


def test_wrong_columns_are_an_error(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("# x\nl_um,vgs_v,gm_per_id\n1,0.5,10\n")
    with pytest.raises(sizer.TableError, match="columns"):
        sizer.read_table(bad)


def test_empty_table_is_an_error(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("# x\n" + ",".join(sizer.FIELDS) + "\n")
    with pytest.raises(sizer.TableError, match="no data"):
        sizer.read_table(bad)


def test_main_fails_on_missing_tables(tmp_path, capsys):
    assert sizer.main(["--tables", str(tmp_path)]) != 0
    assert "error" in capsys.readouterr().err
