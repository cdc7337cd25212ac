import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from grulatch import model

CASES = Path(__file__).parent / "cases"

PARAMS = model.Params(corner="tt", vdd=1.8, gain=7.0, tau_pre=1.2e-9, tau_in=0.6e-9,
                      vos_pre=0.0, noise_in=200e-6, tau_r=80e-12, t0_rise=0.45e-9,
                      t0_fall=0.40e-9, vos_rise=20e-6, vos_fall=10e-6, tau_m=120e-12,
                      t0_m=0.3e-9, kick_sa=12e-3, rev_coupling=2.5e-3)


def synthetic_law(tau=80e-12, t0r=0.5e-9, t0f=0.45e-9, vr=40e-6, vf=20e-6, jitter=1e-12):
    rng = np.random.default_rng(3)
    mags = np.array([0.03, 0.05, 0.1, 0.2, 0.3, 1, 3, 10]) * 1e-3
    v = np.concatenate([mags, -mags])
    od = np.where(v > 0, v - vr, vf - v)
    keep = od > 0
    t = np.where(v > 0, t0r, t0f) + tau * np.log(1.8 / np.abs(od)) + rng.normal(0, jitter, v.size)
    return v[keep], t[keep], v[~keep]


def test_delay_law_returns_its_time_constant():
    v, t, lost = synthetic_law()
    fit = model.fit_delay_law(v, t, 1.8, against=lost)
    assert fit["tau_r"] == pytest.approx(80e-12, rel=0.03)
    assert fit["t0_rise"] == pytest.approx(0.5e-9, abs=10e-12)
    assert fit["t0_fall"] == pytest.approx(0.45e-9, abs=10e-12)
    assert fit["vos_rise"] == pytest.approx(40e-6, abs=5e-6)
    assert fit["vos_fall"] == pytest.approx(20e-6, abs=5e-6)


def test_lost_decisions_bound_the_trip_point():
    v, t, lost = synthetic_law()
    assert lost.size == 1 and lost[0] == pytest.approx(0.03e-3)
    fit = model.fit_delay_law(v, t, 1.8, against=lost)
    assert fit["vos_rise"] > lost[0]


def test_delay_law_tells_two_time_constants_apart():
    v, t, lost = synthetic_law(tau=160e-12)
    assert model.fit_delay_law(v, t, 1.8, against=lost)["tau_r"] == pytest.approx(160e-12, rel=0.03)


def test_delay_law_needs_both_signs():
    v, t, _ = synthetic_law()
    with pytest.raises(model.ModelError):
        model.fit_delay_law(np.abs(v), t, 1.8)


def test_delay_law_refuses_a_non_finite_delay():
    v, t, _ = synthetic_law()
    t[2] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_delay_law(v, t, 1.8)


@pytest.mark.parametrize("sigma", [150e-6, 300e-6])
def test_s_curve_returns_its_sigma(sigma):
    rng = np.random.default_rng(11)
    levels = np.linspace(-1.5e-3, 1.5e-3, 61)
    n = 20_000
    p_one = np.array([model.decide(np.full(n, v), 0.1e-3, sigma, rng).mean() for v in levels])
    trip, fitted = model.fit_s_curve(levels, p_one, n)
    assert fitted == pytest.approx(sigma, rel=0.05)
    assert trip == pytest.approx(0.1e-3, abs=10e-6)


def test_s_curve_matches_the_gaussian():
    v = np.array([-1.0, 0.0, 1.0]) * 200e-6
    assert model.s_curve(v, 0.0, 200e-6) == pytest.approx([0.158655, 0.5, 0.841345], abs=1e-5)


def test_s_curve_fit_needs_a_slope():
    with pytest.raises(model.ModelError):
        model.fit_s_curve(np.array([-1, 0, 1.0]), np.array([0, 0, 1.0]), 100)


def test_step_residual_of_two_poles():
    assert float(model.step_residual(0.0, 1e-9, 0.5e-9)) == pytest.approx(1.0)
    # 2 e^-2 - e^-4 at t = 2 ns, poles 1 and 0.5 ns
    assert float(model.step_residual(2e-9, 1e-9, 0.5e-9)) == pytest.approx(
        2 * math.exp(-2) - math.exp(-4))
    # equal poles: (1 + t/tau) e^(-t/tau)
    assert float(model.step_residual(1e-9, 1e-9, 1e-9)) == pytest.approx(2 * math.exp(-1))


def test_channel_delay_follows_the_law():
    p = replace(PARAMS, vos_rise=0.0)
    t = 10e-9
    v_sa = p.gain * (1e-3 + (-10e-3 - 1e-3) * float(model.step_residual(t, p.tau_pre, p.tau_in)))
    expect = p.t0_rise + p.tau_r * math.log(p.vdd / v_sa)
    assert model.channel_delay(1e-3, -10e-3, t, p) == pytest.approx(expect)


def test_hysteresis_moves_the_trip_away_from_the_last_decision():
    assert model.effective_input(0.0, 0.0, 0.0, 4e-3, 1) == pytest.approx(-2e-3)
    assert model.effective_input(0.0, 0.0, 0.0, 4e-3, 0) == pytest.approx(2e-3)


def test_failures_a_year():
    p = PARAMS
    t = p.t0_m + 20 * p.tau_m
    w = p.vdd * math.exp(-20) / p.gain
    expect = model.F_CLK * model.SECONDS_A_YEAR * w / 2e-3
    assert model.failures_a_year(t, p, 2e-3) == pytest.approx(expect, rel=1e-9)


def test_unresolved_probability_falls_with_time_and_input():
    p = PARAMS
    early = model.unresolved_probability(1.2e-9, 0.0, p)
    late = model.unresolved_probability(1.5e-9, 0.0, p)
    away = model.unresolved_probability(1.2e-9, 1e-3, p)
    assert 0 < late < early <= 1
    assert away < early


def test_kickback_is_the_coupled_kick():
    assert model.kickback_at_input(PARAMS) == pytest.approx(30e-6)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.json"
    model.save_params(path, PARAMS, {"note": 1})
    assert model.load_params(path) == PARAMS


def test_missing_block_run_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.load_params(tmp_path / "model.json")


def test_garbled_block_run_file_fails():
    with pytest.raises(model.ModelError, match="not a JSON file"):
        model.load_params(CASES / "garbled_model.json")


def test_block_run_file_without_a_parameter_fails(tmp_path):
    body = json.loads(json.dumps({"params": PARAMS.__dict__}))
    del body["params"]["tau_r"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(body))
    with pytest.raises(model.ModelError, match="tau_r"):
        model.load_params(path)


def test_block_run_file_with_a_non_number_fails(tmp_path):
    body = {"params": dict(PARAMS.__dict__, gain="NaN")}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(body))
    with pytest.raises(model.ModelError, match="gain"):
        model.load_params(path)
