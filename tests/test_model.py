import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from grulatch import model

CASES = Path(__file__).parent / "cases"

PARAMS = model.Params(corner="tt", vdd=1.8, gain=7.0, tau_pre=1.2e-9, tau_in=0.6e-9,
                      tau_zero=-0.2e-9, vos_pre=0.0, noise_in=200e-6, tau_far=50e-12,
                      tau_m=120e-12, v_tail=2e-3, t0_rise=0.45e-9, t0_fall=0.40e-9,
                      vos_rise=40e-6, vos_fall=10e-6, kick_sa=12e-3, rev_coupling=2.5e-3)
TAIL = np.array([0.03, 0.05, 0.1, 0.2]) * 1e-3
LAW = 7.0 * np.array([0.1, 0.3, 1, 3, 10]) * 1e-3


def synthetic_law(p=PARAMS, jitter=0.5e-12):
    """Decisions as the model bench times them: each level both ways, those within the
    trip point held, and the inputs at which OUT stayed low or high."""
    rng = np.random.default_rng(3)
    mags = np.concatenate([TAIL, LAW])
    v = np.concatenate([mags, -mags])
    up = v > 0
    od = np.where(up, v - p.vos_rise, p.vos_fall - v)
    keep = od > 0
    t = np.where(up, model.regeneration_delay(v, p, True), model.regeneration_delay(v, p, False))
    t = t + rng.normal(0, jitter, v.size)
    held_low = v[~keep & up]
    return v[keep], t[keep], up[keep], held_low


def test_delay_law_returns_its_parameters():
    v, t, up, held_low = synthetic_law()
    fit = model.fit_delay_law(v, t, up, 1.8, PARAMS.tau_m, held_low=held_low)
    assert fit["tau_far"] == pytest.approx(PARAMS.tau_far, rel=0.05)
    assert fit["v_tail"] == pytest.approx(PARAMS.v_tail, rel=0.25)
    assert fit["t0_rise"] == pytest.approx(PARAMS.t0_rise, abs=10e-12)
    assert fit["t0_fall"] == pytest.approx(PARAMS.t0_fall, abs=10e-12)
    assert fit["vos_rise"] == pytest.approx(PARAMS.vos_rise, abs=5e-6)
    assert fit["vos_fall"] == pytest.approx(PARAMS.vos_fall, abs=5e-6)
    assert fit["fit_rms"] < 2e-12


def test_held_decisions_bound_the_trip_point():
    v, t, up, held_low = synthetic_law()
    assert held_low.size == 1 and held_low[0] == pytest.approx(0.03e-3)
    fit = model.fit_delay_law(v, t, up, 1.8, PARAMS.tau_m, held_low=held_low)
    assert fit["vos_rise"] >= held_low[0]


def test_delay_law_tells_two_time_constants_apart():
    p = replace(PARAMS, tau_far=100e-12, tau_m=300e-12)
    v, t, up, held_low = synthetic_law(p)
    fit = model.fit_delay_law(v, t, up, 1.8, p.tau_m, held_low=held_low)
    assert fit["tau_far"] == pytest.approx(100e-12, rel=0.05)


def test_delay_law_refuses_a_negative_t0():
    # the law with tau_m tripled can only meet the points by starting before the edge
    v, t, up, held_low = synthetic_law()
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_delay_law(v, t - 0.6e-9, up, 1.8, PARAMS.tau_m, held_low=held_low)


def test_delay_law_needs_both_directions():
    v, t, up, _ = synthetic_law()
    with pytest.raises(model.ModelError):
        model.fit_delay_law(v[up], t[up], up[up], 1.8, PARAMS.tau_m)


def test_delay_law_refuses_a_non_finite_delay():
    v, t, up, _ = synthetic_law()
    t[2] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_delay_law(v, t, up, 1.8, PARAMS.tau_m)


def test_law_turns_from_one_time_constant_to_the_other():
    p = PARAMS
    slope = lambda od: float(model.law_delay(od / 1.01, 0, p) - model.law_delay(od, 0, p)) \
        / math.log(1.01)
    assert slope(1e-9) == pytest.approx(p.tau_m, rel=1e-3)
    assert slope(1.0) == pytest.approx(p.tau_far, rel=0.01)
    assert p.tau_far < slope(p.v_tail) < p.tau_m


def test_law_in_logs_matches_the_law():
    for od in (1e-12, 1e-6, 1e-3, 0.1):
        assert model.law_delay_log(math.log(od), 0.3e-9, PARAMS) == pytest.approx(
            float(model.law_delay(od, 0.3e-9, PARAMS)), rel=1e-12)


def test_law_time_constant_of_a_pure_log_law():
    p = replace(PARAMS, tau_m=PARAMS.tau_far)
    assert model.law_time_constant(p) == pytest.approx(p.tau_far)


def test_overdrive_at_inverts_the_law():
    p = PARAMS
    for od in (1e-3, 1e-9, 1e-60, 1e-200):
        t = model.law_delay_log(math.log(od), max(p.t0_rise, p.t0_fall), p)
        assert model.log_overdrive_at(t, p) == pytest.approx(math.log(od), abs=1e-6)
    # long after the edge, far below the smallest float
    assert model.log_overdrive_at(100e-9, p) < math.log(1e-308)


def test_regeneration_time_constant_of_an_exponential():
    t = np.arange(0, 3e-9, 5e-12)
    # a linear start, a turn, then growth with 80 ps
    dv = np.where(t < 0.5e-9, 1e-5 * t / 0.5e-9, 1e-5 * np.exp((t - 0.5e-9) / 80e-12))
    dv = np.minimum(dv, 1.8)
    tau, span, misfit = model.regeneration_time_constant(t, -dv, 1e-3, 0.18)
    assert tau == pytest.approx(80e-12, rel=1e-3)
    assert span == pytest.approx(80e-12 * math.log(180), abs=10e-12)
    assert misfit < 1e-3


def test_regeneration_time_constant_needs_the_growth():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(model.ModelError, match="never part"):
        model.regeneration_time_constant(t, np.full(t.size, 1e-4), 1e-3, 0.18)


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


@pytest.mark.parametrize("tau_zero", [-0.2e-9, 0.3e-9])
@pytest.mark.parametrize("poles", [(2e-9, 0.7e-9), (1e-9, 1e-9)])
def test_step_residual_with_a_zero_solves_the_circuit(tau_zero, poles):
    # x1' = (u - x1) / t1, x2' = (x1 - x2) / t2, y = x2 + tz x2'
    t1, t2 = poles
    dt, x1, x2 = 1e-13, 0.0, 0.0
    out = {}
    for n in range(1, 60001):
        x1 += dt * (1 - x1) / t1
        d2 = (x1 - x2) / t2
        x2 += dt * d2
        if n % 10000 == 0:
            out[n * dt] = 1 - (x2 + tau_zero * (x1 - x2) / t2)
    for t, left in out.items():
        assert float(model.step_residual(t, t1, t2, tau_zero)) == pytest.approx(left, abs=2e-4)


def test_channel_delay_follows_the_law():
    p = replace(PARAMS, vos_rise=0.0)
    t = 10e-9
    left = float(model.step_residual(t, p.tau_pre, p.tau_in, p.tau_zero))
    v_sa = p.gain * (1e-3 + (-10e-3 - 1e-3) * left)
    assert model.channel_delay(1e-3, -10e-3, t, p) == pytest.approx(
        float(model.law_delay(v_sa, p.t0_rise, p)))


def test_hysteresis_moves_the_trip_away_from_the_last_decision():
    assert model.effective_input(0.0, 0.0, 0.0, 4e-3, 1) == pytest.approx(-2e-3)
    assert model.effective_input(0.0, 0.0, 0.0, 4e-3, 0) == pytest.approx(2e-3)


def test_failures_a_year_deep_in_the_tail():
    p = PARAMS
    log_od = math.log(1e-30)
    t = model.law_delay_log(log_od, max(p.t0_rise, p.t0_fall), p)
    expect = (math.log10(model.F_CLK * model.SECONDS_A_YEAR)
              + (log_od - math.log(p.gain)) / math.log(10) - math.log10(2e-3))
    assert model.log10_failures_a_year(t, p, 2e-3) == pytest.approx(expect, abs=1e-6)


def test_window_probability_agrees_with_the_normal_distribution():
    sigma = 150e-6
    for w in (2e-7, 1e-6, 1e-5, 1e-4, 1e-3):
        for mu in (0.0, 50e-6, -300e-6, 1e-3):
            phi = lambda x: 0.5 * math.erfc(-x / math.sqrt(2))
            expect = phi((w - mu) / sigma) - phi((-w - mu) / sigma)
            got = math.exp(model.log_window_probability(math.log(w), mu, sigma))
            assert got == pytest.approx(expect, rel=1e-6)


def test_window_probability_is_continuous_where_its_method_changes():
    sigma, mu = 150e-6, 80e-6
    edge = math.log(sigma) - 3 * math.log(10)
    below = model.log_window_probability(edge - 1e-9, mu, sigma)
    above = model.log_window_probability(edge + 1e-9, mu, sigma)
    assert below == pytest.approx(above, abs=1e-8)


def test_window_probability_reaches_far_below_the_rounding_of_the_cdf():
    sigma, mu = 150e-6, 40e-6
    log_w = math.log(1e-60)
    lp = model.log_window_probability(log_w, mu, sigma) / math.log(10)
    density = math.exp(-0.5 * (mu / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
    assert lp == pytest.approx(math.log10(2e-60 * density), abs=1e-9)
    assert lp < -50
    # the same window, far out in the noise's tail
    far = model.log_window_probability(math.log(1e-6), 60 * sigma, sigma) / math.log(10)
    assert -800 < far < -780


def test_unresolved_probability_in_decades():
    p = PARAMS
    trip = model.trip_point(p)
    early = model.log10_unresolved_probability(1.2e-9, trip, p)
    late = model.log10_unresolved_probability(1.5e-9, trip, p)
    away = model.log10_unresolved_probability(1.2e-9, trip + 1e-3, p)
    assert 0 >= early > late and away < early
    # deep in the tail each tau_m takes a factor e off the window, 1/ln(10) decades
    t1, t2 = 8e-9, 9e-9
    slope = (model.log10_unresolved_probability(t2, trip, p)
             - model.log10_unresolved_probability(t1, trip, p)) / (t2 - t1)
    assert slope == pytest.approx(-1 / (p.tau_m * math.log(10)), rel=1e-6)
    assert model.log10_unresolved_probability(10e-9, trip, p) < -17
    assert model.unresolved_probability(1.2e-9, trip, p) == pytest.approx(10 ** early)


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
    del body["params"]["tau_m"]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(body))
    with pytest.raises(model.ModelError, match="tau_m"):
        model.load_params(path)


def test_block_run_file_with_a_non_number_fails(tmp_path):
    body = {"params": dict(PARAMS.__dict__, gain="NaN")}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(body))
    with pytest.raises(model.ModelError, match="gain"):
        model.load_params(path)
