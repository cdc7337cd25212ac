import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

spec = importlib.util.spec_from_file_location("matching", ROOT / "layout" / "matching.py")
matching = importlib.util.module_from_spec(spec)
spec.loader.exec_module(matching)

SWAP = {"INP": "INN", "INN": "INP", "OUTP": "OUTN", "OUTN": "OUTP"}


def finger(gate, nets, x, y, kind="nmos", area=1.0, height=2.0):
    return matching.Finger(kind, gate, tuple(nets), x, y, area, y - height / 2, y + height / 2)


def pair_rows(upper=None):
    # dummy, INN neutraliser, INP, INN, INP neutraliser, INN, INP, dummy; the lower row
    # mirrors the upper with the nets exchanged
    upper = upper or [
        ("VSS", ("VSS", "VSS"), 1.0),
        ("INN", ("OUTN", "OUTN"), 0.2),
        ("INP", ("OUTN", "CS"), 1.0),
        ("INN", ("CS", "OUTP"), 1.0),
        ("INP", ("OUTP", "OUTP"), 0.2),
        ("INN", ("OUTP", "CS"), 1.0),
        ("INP", ("CS", "OUTN"), 1.0),
        ("VSS", ("VSS", "VSS"), 1.0),
    ]
    fingers = []
    for x, (gate, nets, area) in enumerate(upper):
        fingers.append(finger(gate, nets, x, 5.0, area=area))
        fingers.append(finger(SWAP.get(gate, gate), [SWAP.get(n, n) for n in nets], x, -5.0, area=area))
    return fingers


def loads(columns):
    # vertical segments side by side, each column's two ends
    return [finger(None, nets, x, 0.0, kind="res", height=20.0) for x, nets in enumerate(columns)]


ABBA_LOADS = [("VSS", "VSS"), ("OUTP", "$1"), ("OUTN", "$2"), ("VDD", "$2"), ("VDD", "$1"), ("VSS", "VSS")]


def preamp_group(name):
    return next(group for group in matching.GROUPS["preamp"] if group.name == name)


def test_centroid_of_a_rectangle_and_an_l():
    assert matching.polygon_centroid([(0, 0), (4, 0), (4, 2), (0, 2)]) == pytest.approx((8, 2, 1))
    area, x, y = matching.polygon_centroid([(0, 0), (3, 0), (3, 1), (1, 1), (1, 3), (0, 3)])
    assert (area, x, y) == pytest.approx((5, 1.1, 1.1))


def test_centroid_weights_each_finger_by_its_area():
    fingers = [finger("A", (), 0.0, 0.0, area=3.0), finger("A", (), 4.0, 2.0, area=1.0)]
    assert matching.centroid(fingers) == pytest.approx((1.0, 0.5))


def test_abba_over_baab_with_end_dummies_is_matched():
    fingers = pair_rows()
    for name in ("pair", "neutralisers"):
        figures = matching.measure(fingers, preamp_group(name))
        assert figures == {f"{name}_dx_um": 0, f"{name}_dy_um": 0, f"{name}_open_ends": 0}


def test_neutralisers_in_rows_of_their_own_side_are_apart_in_y():
    fingers = [f if f.area == 1.0 or f.y > 0 else f._replace(gate="INP", nets=("OUTP", "OUTP"))
               for f in pair_rows()]
    fingers = [f._replace(gate="INN", nets=("OUTN", "OUTN")) if f.area < 1 and f.y > 0 else f
               for f in fingers]
    assert matching.measure(fingers, preamp_group("neutralisers"))["neutralisers_dy_um"] == 10


def test_pair_side_by_side_is_apart_in_x():
    row = [("VSS", ("VSS", "VSS"), 1.0), ("INP", ("OUTN", "CS"), 1.0), ("INP", ("CS", "OUTN"), 1.0),
           ("INN", ("OUTP", "CS"), 1.0), ("INN", ("CS", "OUTP"), 1.0), ("VSS", ("VSS", "VSS"), 1.0)]
    fingers = [finger(gate, nets, x, 0.0) for x, (gate, nets, _) in enumerate(row)]
    assert matching.measure(fingers, preamp_group("pair"))["pair_dx_um"] == 2


def test_a_dropped_dummy_leaves_its_row_end_open():
    fingers = pair_rows()
    dropped = [f for f in fingers if not (f.x == 0 and f.y > 0)]
    assert matching.measure(dropped, preamp_group("pair"))["pair_open_ends"] == 1
    assert matching.measure(dropped, preamp_group("neutralisers"))["neutralisers_open_ends"] == 1


def test_a_pmos_dummy_sits_on_the_supply():
    row = [finger("VDD", ("VDD", "VDD"), 0, 0, kind="pmos"), finger("DN", ("DP", "VDD"), 1, 0, kind="pmos"),
           finger("DP", ("DN", "VDD"), 2, 0, kind="pmos"), finger("VSS", ("VDD", "VDD"), 3, 0, kind="pmos")]
    group = matching.GROUPS["strongarm"][2]
    assert matching.measure(row, group)["cross_pmos_open_ends"] == 1


def test_a_one_half_group_gives_its_row_ends_only():
    group = next(g for g in matching.GROUPS["bias"] if g.name == "reference")
    fingers = [finger("VBP", ("VDD", "ps1"), x, 0.0, kind="pmos") for x in range(1, 4)]
    ends = [finger("VDD", ("VDD", "VDD"), x, 0.0, kind="pmos") for x in (0, 4)]
    assert matching.measure(fingers + ends, group) == {"reference_open_ends": 0}
    assert matching.measure(fingers + ends[:1], group) == {"reference_open_ends": 1}


def test_rows_split_by_height_and_kind():
    fingers = [finger("A", (), 0, 0.0), finger("A", (), 1, 0.5), finger("A", (), 2, 10.0),
               finger("A", (), 3, 0.0, kind="pmos")]
    assert [[f.x for f in row] for row in matching.rows(fingers)] == [[0, 1], [2], [3]]


def test_load_halves_follow_the_series_segments():
    fingers = loads(ABBA_LOADS)
    first, second = matching.halves(fingers, preamp_group("loads"))
    assert sorted(f.x for f in first) == [1, 4]
    assert sorted(f.x for f in second) == [2, 3]
    assert matching.measure(fingers, preamp_group("loads")) == {"loads_dx_um": 0, "loads_dy_um": 0,
                                                               "loads_open_ends": 0}


def test_loads_side_by_side_without_dummies():
    fingers = loads([("VDD", "OUTP"), ("VDD", "OUTN")])
    assert matching.measure(fingers, preamp_group("loads")) == {"loads_dx_um": 1, "loads_dy_um": 0,
                                                               "loads_open_ends": 2}


def test_a_named_node_ends_the_series_chain():
    fingers = loads([("VSS", "VSS"), ("OUTP", "TAP"), ("OUTN", "$2"), ("VDD", "$2"), ("VDD", "TAP"), ("VSS", "VSS")])
    first, _ = matching.halves(fingers, preamp_group("loads"))
    assert [f.x for f in first] == [1]


def test_cross_pmos_leaves_out_the_output_inverters():
    fingers = [finger("DN", ("DP", "VDD"), 0, 0, kind="pmos"), finger("DP", ("DN", "VDD"), 1, 0, kind="pmos"),
               finger("DP", ("S", "DN"), 2, 0, kind="pmos"), finger("DN", ("R", "DP"), 3, 0, kind="pmos")]
    first, second = matching.halves(fingers, matching.GROUPS["strongarm"][2])
    assert [f.x for f in first] == [0] and [f.x for f in second] == [1]


def test_an_empty_half_or_group_is_an_error():
    fingers = [f for f in pair_rows() if f.gate != "INN"]
    with pytest.raises(matching.MatchingError, match="INN half"):
        matching.measure(fingers, preamp_group("pair"))
    with pytest.raises(matching.MatchingError, match="no device"):
        matching.measure(loads([("VSS", "VSS")]), preamp_group("loads"))


EXTRACTED = """* cell, extracted by Magic
.subckt cell VDD VSS A B Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=1
X3 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X4 VDD net_1 VSS sky130_fd_pr__res_high_po_0p69 l=16.3
X5 net_1 Y VSS sky130_fd_pr__res_high_po_0p69 l=16.3
Cw0 A Y 1.2e-15
.ends cell
"""


def test_device_kinds_of_an_extracted_netlist():
    assert matching.netlist_kinds(EXTRACTED.splitlines()) == {"nmos": 3, "pmos": 1, "res": 2}


def test_a_missing_gds_fails(tmp_path, capsys):
    assert matching.main([str(tmp_path / "no_such.gds")]) == 1
    assert "matching:" in capsys.readouterr().err


# the leftmost diffusion above the axis is the upper row's left dummy
DROP_DUMMY = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
diff = top.shapes(layout.layer(65, 20))
upper = [shape for shape in diff.each() if shape.bbox().bottom > 0]
diff.erase(min(upper, key=lambda shape: shape.bbox().left))
layout.write(sys.argv[1])
"""


def run(args, **kwargs):
    try:
        return subprocess.run([PYTHON_EXE] + args, capture_output=True, text=True, **kwargs)
    except FileNotFoundError:
        pytest.fail(f"{PYTHON_EXE} is missing: the drawn cell cannot be checked")


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.fixture(scope="module")
def drawn_preamp(tmp_path_factory):
    gds = tmp_path_factory.mktemp("preamp") / "preamp.gds"
    proc = run([str(ROOT / "layout" / "preamp.py"), str(gds)])
    if proc.returncode != 0:
        pytest.fail(f"the preamplifier was not drawn: {proc.stderr.strip()}")
    return gds


def test_the_drawn_preamp_is_matched(drawn_preamp):
    proc = run([str(ROOT / "layout" / "matching.py"), str(drawn_preamp)])
    assert proc.returncode == 0, proc.stderr
    values = figures(proc.stdout)
    assert len(values) == 9
    assert all(value == 0 for value in values.values())


def test_a_dummy_deleted_from_the_drawn_preamp_opens_a_row_end(drawn_preamp, tmp_path):
    gds = tmp_path / "preamp.gds"
    gds.write_bytes(drawn_preamp.read_bytes())
    proc = run(["-c", DROP_DUMMY, str(gds)])
    assert proc.returncode == 0, proc.stderr
    proc = run([str(ROOT / "layout" / "matching.py"), str(gds)])
    assert proc.returncode == 0, proc.stderr
    values = figures(proc.stdout)
    assert values["pair_open_ends"] == 1
    assert values["neutralisers_open_ends"] == 1
    assert values["pair_dx_um"] == 0 and values["pair_dy_um"] == 0
