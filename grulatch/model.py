"""Behavioural model of the channel, one function a mechanism."""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

SECONDS_A_YEAR = 365.25 * 24 * 3600
F_CLK = 50e6


class ModelError(Exception):
    """A parameter file or a fit that the model cannot use."""


@dataclass(frozen=True)
class Params:
    corner: str
    vdd: float          # V
    gain: float         # preamplifier DC gain, differential
    tau_pre: float      # s, preamplifier output pole
    tau_in: float       # s, second pole: the input behind 2 kOhm
    vos_pre: float      # V, systematic input offset of preamplifier and DAC at code 0
    noise_in: float     # V rms, input-referred, .noise integrated to 10 GHz
    tau_r: float        # s, StrongARM regeneration time constant, delay law
    t0_rise: float      # s, delay law constant, OUT rising
    t0_fall: float      # s, delay law constant, OUT falling
    vos_rise: float     # V, StrongARM trip point at its input, OUT low before
    vos_fall: float     # V, the same, OUT high before
    tau_m: float        # s, metastable tail: the law's time constant below 0.3 mV
    t0_m: float         # s, metastable tail constant, the slower direction
    kick_sa: float      # V, differential kick at the StrongARM's input a decision
    rev_coupling: float  # input over output differential through the preamplifier, at 1/(2 pi tau_r)


def read_json(path: str | Path, table: str) -> dict:
    """A JSON file that must hold the named table."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ModelError(f"{path}: not a JSON file: {exc}") from exc
    if not isinstance(raw, dict) or not isinstance(raw.get(table), dict):
        raise ModelError(f"{path}: no {table!r} table")
    return raw


def load_params(path: str | Path) -> Params:
    """Parameters as the model bench wrote them; a missing or garbled file is an error."""
    path = Path(path)
    table = read_json(path, "params")["params"]
    out = {}
    for f in fields(Params):
        if f.name not in table:
            raise ModelError(f"{path}: parameter {f.name!r} missing")
        val = table[f.name]
        if f.name == "corner":
            out[f.name] = str(val)
            continue
        if not isinstance(val, (int, float)) or isinstance(val, bool) or not math.isfinite(val):
            raise ModelError(f"{path}: parameter {f.name!r} is not a finite number: {val!r}")
        out[f.name] = float(val)
    p = Params(**out)
    for name in ("vdd", "gain", "tau_pre", "tau_in", "noise_in", "tau_r", "tau_m"):
        if getattr(p, name) <= 0:
            raise ModelError(f"{path}: parameter {name!r} must be positive")
    return p


def save_params(path: str | Path, p: Params, extra: dict | None = None) -> None:
    body = {"params": asdict(p)}
    body.update(extra or {})
    Path(path).write_text(json.dumps(body, indent=1) + "\n")


# input

def effective_input(v_in: float, threshold: float, vos: float, hyst_width: float,
                    last_out: int) -> float:
    """Input less the threshold and the offset; the hysteresis moves the trip point half
    its width away from the last decision."""
    shift = 0.5 * hyst_width * (1 if last_out else -1)
    return v_in - threshold - vos - shift


# preamplifier

def step_residual(t: float | np.ndarray, tau1: float, tau2: float) -> np.ndarray:
    """Share of an input step not yet at the output a time t after it, two real poles."""
    t = np.asarray(t, float)
    if abs(tau1 - tau2) < 1e-3 * max(tau1, tau2):
        tau = 0.5 * (tau1 + tau2)
        return (1 + t / tau) * np.exp(-t / tau)
    return (tau1 * np.exp(-t / tau1) - tau2 * np.exp(-t / tau2)) / (tau1 - tau2)


def preamp_output(v_now: float, v_before: float, t_since_step: float, p: Params) -> float:
    """Differential output at the clock edge: gain times the settled input, less what the
    poles have not yet passed of the last step."""
    left = float(step_residual(t_since_step, p.tau_pre, p.tau_in))
    return p.gain * ((v_now - p.vos_pre) + (v_before - v_now) * left)


# StrongARM

def regeneration_delay(v_sa: float | np.ndarray, p: Params, rising: bool) -> np.ndarray:
    """Clock edge to OUT: t_d = t_0 + tau ln(V_swing / |v_sa - v_os,sa|), V_swing = VDD."""
    v = np.asarray(v_sa, float)
    od = v - p.vos_rise if rising else p.vos_fall - v
    t0 = p.t0_rise if rising else p.t0_fall
    with np.errstate(divide="ignore", invalid="ignore"):
        return t0 + p.tau_r * np.log(p.vdd / np.abs(od))


def channel_delay(v_now: float, v_before: float, t_since_step: float, p: Params) -> float:
    """Delay of one decision of the channel that toggles OUT, from its input history."""
    v_sa = preamp_output(v_now, v_before, t_since_step, p)
    return float(regeneration_delay(v_sa, p, rising=v_now > v_before))


def tail_delay(v_sa: float | np.ndarray, p: Params) -> np.ndarray:
    """Clock edge to OUT deep in the metastable tail, t_0m + tau_m ln(V_swing / |v_sa -
    v_trip|), the slower direction's constant."""
    od = np.abs(np.asarray(v_sa, float) - 0.5 * (p.vos_rise + p.vos_fall))
    with np.errstate(divide="ignore"):
        return p.t0_m + p.tau_m * np.log(p.vdd / od)


def fit_delay_law(v_sa: np.ndarray, t_d: np.ndarray, vdd: float,
                  against: np.ndarray | None = None, vos_span: float = 0.3e-3,
                  steps: int = 121, vos: tuple[float, float] | None = None) -> dict[str, float]:
    """tau, t0 and the trip point for each OUT direction, by least squares on
    t_d = t0 + tau ln(vdd / od), od = v - vos_rise (v > 0) or vos_fall - v (v < 0).
    Each decision toggled OUT; `against` holds overdrives decided the other way, which
    bound that direction's trip point. Given `vos`, the trip points are held there."""
    v = np.asarray(v_sa, float)
    t = np.asarray(t_d, float)
    bad = np.asarray([] if against is None else against, float)
    if v.shape != t.shape or v.ndim != 1:
        raise ModelError("overdrives and delays differ in shape")
    up, dn = v > 0, v < 0
    if np.count_nonzero(up) < 2 or np.count_nonzero(dn) < 2:
        raise ModelError("the delay law needs two overdrives of each sign")
    if not np.all(np.isfinite(t)):
        raise ModelError("a delay is not a finite number")
    grid = np.linspace(-vos_span, vos_span, steps)
    lo_r = max([x for x in bad if x > 0], default=-np.inf)
    hi_f = min([x for x in bad if x < 0], default=np.inf)
    rise = grid[(grid < v[up].min()) & (grid >= lo_r)]
    fall = grid[(grid > v[dn].max()) & (grid <= hi_f)]
    if vos is not None:
        rise, fall = np.array([vos[0]]), np.array([vos[1]])
        if not (vos[0] < v[up].min() and vos[1] > v[dn].max()):
            raise ModelError("a timed overdrive lies beyond its direction's trip point")
    best = None
    for vr in rise:
        for vf in fall:
            od = np.where(up, v - vr, vf - v)
            a = np.column_stack([np.log(vdd / od), up, dn]).astype(float)
            coef, *_ = np.linalg.lstsq(a, t, rcond=None)
            rms = float(np.sqrt(np.mean((a @ coef - t) ** 2)))
            if best is None or rms < best[0]:
                best = (rms, vr, vf, coef)
    if best is None:
        raise ModelError("no trip point fits both the timed and the lost decisions")
    rms, vr, vf, (tau, t0r, t0f) = best
    if tau <= 0:
        raise ModelError(f"fitted regeneration time constant is not positive: {tau:.3g} s")
    return {"tau_r": float(tau), "t0_rise": float(t0r), "t0_fall": float(t0f),
            "vos_rise": float(vr), "vos_fall": float(vf), "fit_rms": rms}


def unresolved_probability(t: float, v_in: float, p: Params, vos: float = 0.0) -> float:
    """Probability that a decision on input v_in is still unresolved t after the edge:
    the StrongARM input lies within V_swing exp(-(t - t0_m)/tau_m) of its trip point, by
    the metastable tail, with the input-referred noise gaussian."""
    w = p.vdd * math.exp(-(t - p.t0_m) / p.tau_m) / p.gain
    mu = v_in - vos - trip_point(p)
    return _phi((w - mu) / p.noise_in) - _phi((-w - mu) / p.noise_in)


def failures_a_year(t: float, p: Params, v_span: float, f_clk: float = F_CLK) -> float:
    """Decisions a year still unresolved t after the edge, the input uniform over
    +-v_span about the trip point: f_clk * (2 w / 2 v_span) seconds a year."""
    return 10 ** log10_failures_a_year(t, p, v_span, f_clk)


def log10_failures_a_year(t: float, p: Params, v_span: float, f_clk: float = F_CLK) -> float:
    """The same in decades, clear of underflow far into the tail."""
    log_w = math.log10(p.vdd / p.gain) - (t - p.t0_m) / p.tau_m / math.log(10)
    return math.log10(f_clk * SECONDS_A_YEAR) + min(0.0, log_w - math.log10(v_span))


def trip_point(p: Params) -> float:
    """Input at which the channel decides either way, hysteresis off, code 0."""
    return p.vos_pre + 0.5 * (p.vos_rise + p.vos_fall) / p.gain


# kickback

def kickback_at_input(p: Params) -> float:
    """Differential kick behind 2 kOhm: the StrongARM's kick at the preamplifier output,
    carried back by the preamplifier's reverse coupling."""
    return p.rev_coupling * p.kick_sa


# S-curve

def _phi(x: float) -> float:
    return 0.5 * math.erfc(-x / math.sqrt(2))


def s_curve(v_in: np.ndarray, mu: float, sigma: float) -> np.ndarray:
    """Probability of OUT = 1 against the input, for a gaussian spread of the trip point."""
    z = (np.asarray(v_in, float) - mu) / (sigma * math.sqrt(2))
    return 0.5 * (1 + np.vectorize(math.erf)(z))


def decide(v_in: np.ndarray, trip: np.ndarray, noise: float, rng: np.random.Generator) -> np.ndarray:
    """Decisions (0 or 1) of channels with the given trip points, each with fresh noise."""
    v = np.asarray(v_in, float)
    return (v - trip + rng.normal(0.0, noise, size=v.shape) > 0).astype(int)


def fit_s_curve(v_in: np.ndarray, p_one: np.ndarray, n: int) -> tuple[float, float]:
    """Trip point and sigma from counted decisions, by least squares on the probit of the
    points that are neither all 0 nor all 1, weighted by their binomial spread."""
    from statistics import NormalDist

    v = np.asarray(v_in, float)
    q = np.asarray(p_one, float)
    keep = (q > 0) & (q < 1)
    if np.count_nonzero(keep) < 3:
        raise ModelError("fewer than three input levels lie on the S-curve's slope")
    nd = NormalDist()
    z = np.array([nd.inv_cdf(x) for x in q[keep]])
    dens = np.array([nd.pdf(x) for x in z])
    w = dens / np.sqrt(q[keep] * (1 - q[keep]) / n)
    a = np.column_stack([v[keep], np.ones(np.count_nonzero(keep))])
    coef, *_ = np.linalg.lstsq(a * w[:, None], z * w, rcond=None)
    slope, icpt = coef
    if slope <= 0:
        raise ModelError("the S-curve does not rise with the input")
    return float(-icpt / slope), float(1 / slope)
