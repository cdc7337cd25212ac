import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from grulatch import model, modelbench

CASES = Path(__file__).parent / "cases"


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


def test_wire_loads_follow_the_floorplan_list():
    caps = modelbench.wire_loads({"OUTP": "OUTP", "OUTN": "OUTN"})
    names = [c.split()[0] for c in caps]
    assert names == ["cw_outp", "cw_outn", "cw_outpn"]
    assert caps[2].split()[1:3] == ["OUTP", "OUTN"] and caps[0].split()[2] == "0"
    renamed = modelbench.wire_loads({"INP": "INP2"}, "2")
    assert renamed == ["cw_inp2 INP2 0 4.39f"]


@pytest.mark.parametrize("poles", [(2.2e-9, 0.75e-9, -0.2e-9), (1.5e-9, 1.5e-9, 0.1e-9)])
def test_two_poles_and_a_zero_from_an_ac_response(poles):
    t1, t2, tz = poles
    f = np.logspace(0, 10, 201)
    s = 2j * np.pi * f
    h = 7.5 * (1 + s * tz) / ((1 + s * t1) * (1 + s * t2))
    f3 = f[np.nonzero(np.abs(h) < 7.5 / np.sqrt(2))[0][0]]
    got = modelbench.fit_poles_zero(f, h, 2 * f3)
    assert got == pytest.approx(poles, rel=1e-3, abs=1e-13)


def test_rows_of_a_model_that_meets_the_channel():
    tran = {c: 1e-9 + 0.1e-9 * k for k, c in enumerate(CASE_NAMES)}
    rows = modelbench.model_rows(dict(tran), tran)
    assert rows == {"delay_error_pct": 0, "error_0p3mv_pct": 0, "error_10mv_pct": 0,
                    "slope_error_pct": 0}


def test_slope_row_sees_a_flat_model():
    tran = {"delay_p1": 1.2e-9, "delay_m1": 1.1e-9, "delay_p03": 1.3e-9, "delay_m03": 1.2e-9,
            "delay_p10": 1.0e-9, "delay_m10": 0.9e-9}
    flat = {c: 1.1e-9 for c in tran}
    rows = modelbench.model_rows(flat, tran)
    assert rows["slope_error_pct"] == pytest.approx(100)
    assert rows["error_0p3mv_pct"] == pytest.approx(100 * 0.2 / 1.3)


CASE_NAMES = ("delay_p1", "delay_m1", "delay_p03", "delay_m03", "delay_p10", "delay_m10")
RUN_CASE = CASES / "model_ss_cold.json"


def case_points():
    body = json.loads(RUN_CASE.read_text())
    pts = body["strongarm_points"]
    return (model.load_params(RUN_CASE), np.array(pts["overdrive_v"]),
            np.array(pts["delay_s"]), np.array(pts["rising"], bool), pts,
            body["channel_delay_s"]["transistors"])


def rows_of(p, delay_at):
    """The rows' figures of a delay law delay_at(v_sa, rising) on the run's channel."""
    mod = {name: delay_at(model.preamp_output(now, before, since, p), now > before)
           for name, (before, now, since) in modelbench.CHANNEL_CASES.items()}
    return modelbench.model_rows(mod, case_points()[5])


def refit_t0(p, v, t, up, scale):
    """The law with both time constants scaled, t0 and v_tail fitted again."""
    best = None
    for v_tail in np.geomspace(1e-6, np.abs(v).max(), 64):
        q = replace(p, tau_far=scale * p.tau_far, tau_m=scale * p.tau_m, v_tail=v_tail)
        od = np.where(up, v - p.vos_rise, p.vos_fall - v)
        rest = t - model.law_delay(od, 0.0, q)
        t0r, t0f = rest[up].mean(), rest[~up].mean()
        rms = np.sqrt(np.mean((rest - np.where(up, t0r, t0f)) ** 2))
        if best is None or rms < best[0]:
            best = (rms, replace(q, t0_rise=t0r, t0_fall=t0f))
    return best[1]


def test_the_fitted_law_meets_the_rows():
    p, v, t, up, pts, _ = case_points()
    fit = model.fit_delay_law(v, t, up, p.vdd, p.tau_m, held_low=pts["held_low_v"],
                              held_high=pts["held_high_v"])
    q = replace(p, **{k: fit[k] for k in ("tau_far", "t0_rise", "t0_fall", "vos_rise",
                                          "vos_fall", "v_tail")})
    rows = rows_of(q, lambda v_sa, r: float(model.regeneration_delay(v_sa, q, r)))
    assert max(rows.values()) < 20


@pytest.mark.parametrize("law", ["constant", "linear", "tripled tau"])
def test_other_laws_fitted_to_the_same_points_fail_a_row(law):
    p, v, t, up, _, _ = case_points()
    od = np.where(up, v - p.vos_rise, p.vos_fall - v)
    if law == "tripled tau":
        q = refit_t0(p, v, t, up, 3.0)
        delay_at = lambda v_sa, r: float(model.regeneration_delay(v_sa, q, r))
    else:
        cols = [up, ~up] + ([od] if law == "linear" else [])
        c, *_ = np.linalg.lstsq(np.column_stack(cols).astype(float), t, rcond=None)
        slope = c[2] if law == "linear" else 0.0
        delay_at = lambda v_sa, r: (c[0] if r else c[1]) + slope * (
            v_sa - p.vos_rise if r else p.vos_fall - v_sa)
    rows = rows_of(p, delay_at)
    assert max(rows.values()) > 20, rows
