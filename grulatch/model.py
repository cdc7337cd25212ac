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
    tau_pre: float      # s, preamplifier's slower pole
    tau_in: float       # s, its faster pole
    tau_zero: float     # s, the zero of its response
    vos_pre: float      # V, systematic input offset of preamplifier and DAC at code 0
    noise_in: float     # V rms, input-referred, .noise integrated to 10 GHz
    tau_far: float      # s, StrongARM regeneration time constant far from the trip point
    tau_m: float        # s, regeneration near the trip point, from the latch's waveform
    v_tail: float       # V, StrongARM overdrive about which the law turns from tau_far to tau_m
    t0_rise: float      # s, delay law constant, OUT rising
    t0_fall: float      # s, delay law constant, OUT falling
    vos_rise: float     # V, StrongARM trip point at its input, OUT low before
    vos_fall: float     # V, the same, OUT high before
    kick_sa: float      # V, differential kick at the StrongARM's input a decision
    rev_coupling: float  # input over output differential through the preamplifier, at 1/(2 pi tau_far)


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
    for name in ("vdd", "gain", "tau_pre", "tau_in", "noise_in", "tau_far", "tau_m", "v_tail",
                 "t0_rise", "t0_fall"):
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

def step_residual(t: float | np.ndarray, tau1: float, tau2: float,
                  tau_zero: float = 0.0) -> np.ndarray:
    """Share of an input step not yet at the output a time t after it, for two real poles
    and a zero: H(s) = (1 + s tau_zero) / ((1 + s tau1)(1 + s tau2))."""
    t = np.asarray(t, float)
    if abs(tau1 - tau2) < 1e-3 * max(tau1, tau2):
        tau = 0.5 * (tau1 + tau2)
        return (1 + t * (tau - tau_zero) / tau ** 2) * np.exp(-t / tau)
    return ((tau1 - tau_zero) * np.exp(-t / tau1)
            - (tau2 - tau_zero) * np.exp(-t / tau2)) / (tau1 - tau2)


def preamp_output(v_now: float, v_before: float, t_since_step: float, p: Params) -> float:
    """Differential output at the clock edge: gain times the settled input, less what the
    poles and the zero have not yet passed of the last step."""
    left = float(step_residual(t_since_step, p.tau_pre, p.tau_in, p.tau_zero))
    return p.gain * ((v_now - p.vos_pre) + (v_before - v_now) * left)


# StrongARM

def law_delay(od: float | np.ndarray, t0: float, p: Params) -> np.ndarray:
    """Clock edge to OUT at an overdrive od beyond the trip point:
    t_d = t_0 + tau_far ln(V_swing / od) + (tau_m - tau_far) ln(1 + v_tail / od), with
    V_swing = VDD. Far from the trip point the latch regenerates with tau_far while its
    outputs are still falling; a decision that waits for them to settle regenerates at the
    metastable point, with tau_m."""
    od = np.asarray(od, float)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (t0 + p.tau_far * np.log(p.vdd / od)
                + (p.tau_m - p.tau_far) * np.log1p(p.v_tail / od))


def law_delay_log(log_od: float, t0: float, p: Params) -> float:
    """The law at od = exp(log_od), for overdrives below the smallest float."""
    return (t0 + p.tau_far * (math.log(p.vdd) - log_od)
            + (p.tau_m - p.tau_far) * float(np.logaddexp(0.0, math.log(p.v_tail) - log_od)))


def law_time_constant(p: Params, low: float = 0.3e-3, high: float = 10e-3) -> float:
    """The law's mean time constant between two overdrives: its fall in delay over
    ln(high / low)."""
    return float(law_delay(low, 0.0, p) - law_delay(high, 0.0, p)) / math.log(high / low)


def regeneration_delay(v_sa: float | np.ndarray, p: Params, rising: bool) -> np.ndarray:
    """Clock edge to OUT at the StrongARM input v_sa, beyond its trip point for the
    direction."""
    v = np.asarray(v_sa, float)
    od = v - p.vos_rise if rising else p.vos_fall - v
    return law_delay(od, p.t0_rise if rising else p.t0_fall, p)


def channel_delay(v_now: float, v_before: float, t_since_step: float, p: Params) -> float:
    """Delay of one decision of the channel that toggles OUT, from its input history."""
    v_sa = preamp_output(v_now, v_before, t_since_step, p)
    return float(regeneration_delay(v_sa, p, rising=v_now > v_before))


def log_overdrive_at(t: float, p: Params) -> float:
    """Natural log of the StrongARM overdrive whose decision, in the slower direction,
    takes t: the law inverted by bisection on ln(od)."""
    t0 = max(p.t0_rise, p.t0_fall)
    hi = math.log(p.vdd)
    if law_delay_log(hi, t0, p) >= t:
        return hi
    lo = hi - 10
    while law_delay_log(lo, t0, p) <= t:
        lo = hi - 2 * (hi - lo)
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if law_delay_log(mid, t0, p) > t:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def _law_columns(od: np.ndarray, up: np.ndarray, tau_m: float, v_tail: float,
                 vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """Design columns (tau_far, t0 rising, t0 falling) and the fixed part tau_m ln(1 + v_tail
    / od) of the law, over any leading grid axes."""
    tail = np.log1p(v_tail / od)
    cols = np.stack([np.log(vdd / od) - tail, np.broadcast_to(up, od.shape),
                     np.broadcast_to(~up, od.shape)], axis=-1).astype(float)
    return cols, tau_m * tail


def fit_delay_law(v_sa: np.ndarray, t_d: np.ndarray, rising: np.ndarray, vdd: float,
                  tau_m: float, held_low: np.ndarray | None = None,
                  held_high: np.ndarray | None = None, vos_span: float = 0.3e-3,
                  step: float = 5e-6, tails: np.ndarray | None = None) -> dict[str, float]:
    """tau_far, t0 of each OUT direction, v_tail and the trip points, by least squares on the
    law of law_delay with tau_m given, od = v - vos_rise (OUT rising) or vos_fall - v
    (falling). Inputs at which OUT stayed low (`held_low`) bound vos_rise from below, those
    at which it stayed high bound vos_fall from above. The trip points are searched within
    +-vos_span, v_tail over `tails` (by default up to the largest overdrive). Only
    solutions with a positive tau and positive t0 compete; with none, the fit is refused."""
    v = np.asarray(v_sa, float)
    t = np.asarray(t_d, float)
    up = np.asarray(rising, bool)
    if v.shape != t.shape or v.shape != up.shape or v.ndim != 1:
        raise ModelError("overdrives, delays and directions differ in shape")
    if np.count_nonzero(up) < 3 or np.count_nonzero(~up) < 3:
        raise ModelError("the delay law needs three decisions in each direction")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ModelError("a delay or an overdrive is not a finite number")
    if not (math.isfinite(tau_m) and tau_m > 0):
        raise ModelError(f"the metastable time constant is not positive: {tau_m:.3g} s")
    grid = np.arange(-vos_span, vos_span + step / 2, step)
    lo_r = max(np.asarray([] if held_low is None else held_low, float), default=-np.inf)
    hi_f = min(np.asarray([] if held_high is None else held_high, float), default=np.inf)
    rise = grid[(grid < v[up].min()) & (grid >= lo_r)]
    fall = grid[(grid > v[~up].max()) & (grid <= hi_f)]
    if rise.size == 0 or fall.size == 0:
        raise ModelError("no trip point fits both the timed and the held decisions")
    if tails is None:
        tails = np.geomspace(1e-6, np.abs(v).max(), 64)

    # every pair of trip points at once, axes rise, fall, point; one tail at a time
    od = np.where(up, v - rise[:, None, None], fall[None, :, None] - v)
    best = least = None
    for v_tail in tails:
        cols, fixed = _law_columns(od, up, tau_m, v_tail, vdd)
        rhs = t - fixed
        gram = np.einsum("...ki,...kj->...ij", cols, cols)
        proj = np.einsum("...ki,...k->...i", cols, rhs)
        coef = np.einsum("...ij,...j->...i", np.linalg.pinv(gram), proj)
        resid = np.einsum("...ki,...i->...k", cols, coef) - rhs
        rms = np.sqrt(np.mean(resid ** 2, axis=-1))
        if least is None or rms.min() < least[0]:
            i, j = np.unravel_index(int(np.argmin(rms)), rms.shape)
            least = (float(rms[i, j]), coef[i, j])
        # only a law with a positive tau and t0 is a latch's
        rms = np.where(np.all(coef > 0, axis=-1), rms, np.inf)
        i, j = np.unravel_index(int(np.argmin(rms)), rms.shape)
        if np.isfinite(rms[i, j]) and (best is None or rms[i, j] < best[0]):
            best = (float(rms[i, j]), rise[i], fall[j], v_tail, coef[i, j])
    if best is None:
        tau, t0r, t0f = least[1]
        raise ModelError(f"no trip points and tail give a positive tau and t0: the closest fit "
                         f"has tau {tau:.3g} s, t0 rising {t0r:.3g} s, falling {t0f:.3g} s, "
                         f"not positive")
    rms, vr, vf, v_tail, (tau, t0r, t0f) = best
    return {"tau_far": float(tau), "t0_rise": float(t0r), "t0_fall": float(t0f),
            "vos_rise": float(vr), "vos_fall": float(vf), "v_tail": float(v_tail),
            "fit_rms": rms}


def regeneration_time_constant(t: np.ndarray, dv: np.ndarray, low: float,
                               high: float) -> tuple[float, float, float]:
    """Time constant of the exponential growth of |dv| through its last rise from below
    `low` to `high`: the least-squares slope of ln|dv| against time. Returns the time
    constant, the time that the rise took and the rms misfit of ln|dv|."""
    t = np.asarray(t, float)
    x = np.abs(np.asarray(dv, float))
    above = np.nonzero(x >= high)[0]
    if above.size == 0:
        raise ModelError(f"the latch outputs never part by {high:g} V")
    end = above[0]
    below = np.nonzero(x[:end] < low)[0]
    if below.size == 0:
        raise ModelError(f"the latch outputs are never within {low:g} V before they part")
    start = below[-1]
    seg = slice(start, end + 1)
    if end - start < 3:
        raise ModelError("too few samples on the latch's exponential growth")
    slope, icpt = np.polyfit(t[seg], np.log(np.maximum(x[seg], 1e-300)), 1)
    if slope <= 0:
        raise ModelError("the latch outputs do not grow apart")
    misfit = np.log(np.maximum(x[seg], 1e-300)) - (slope * t[seg] + icpt)
    return float(1 / slope), float(t[end] - t[start]), float(np.sqrt(np.mean(misfit ** 2)))


# metastability and noise

def log_window_probability(log_w: float, mu: float, sigma: float) -> float:
    """Natural log of P(|mu + n| < w), w = exp(log_w), n gaussian of rms sigma. A window
    far below sigma is integrated in logs, clear of the rounding of two near values of the
    normal distribution."""
    if sigma <= 0:
        raise ModelError("the noise must be positive")
    z = mu / sigma
    if log_w < math.log(sigma) - 3 * math.log(10):
        # density at mu times 2w, times its curvature over the window
        w = math.exp(log_w)
        a = w * abs(mu) / sigma ** 2
        shape = a * a / 6 if a < 1e-4 else math.log(math.sinh(a) / a)
        return (math.log(2) + log_w - math.log(sigma) - 0.5 * math.log(2 * math.pi)
                - 0.5 * z * z + shape - (w / sigma) ** 2 / 6)
    w = math.exp(log_w)
    hi, lo = (abs(mu) - w) / (sigma * math.sqrt(2)), (abs(mu) + w) / (sigma * math.sqrt(2))
    if hi <= 0:
        return math.log(0.5 * (math.erf(-hi) + math.erf(lo)))
    return _log_erfc(hi) + math.log(0.5) + math.log1p(-math.exp(_log_erfc(lo) - _log_erfc(hi)))


def _log_erfc(x: float) -> float:
    """ln erfc(x), with the asymptotic series where erfc underflows."""
    if x < 25:
        return math.log(math.erfc(x))
    return -x * x - math.log(x * math.sqrt(math.pi)) + math.log1p(-0.5 / (x * x) + 0.75 / x ** 4)


def log10_unresolved_probability(t: float, v_in: float, p: Params, vos: float = 0.0) -> float:
    """Decades of the probability that a decision on input v_in is still unresolved t after
    the edge: the StrongARM input lies within the overdrive that the law resolves at t of
    its trip point, with the input-referred noise gaussian."""
    log_w = log_overdrive_at(t, p) - math.log(p.gain)
    mu = v_in - vos - trip_point(p)
    return log_window_probability(log_w, mu, p.noise_in) / math.log(10)


def unresolved_probability(t: float, v_in: float, p: Params, vos: float = 0.0) -> float:
    return 10 ** log10_unresolved_probability(t, v_in, p, vos)


def failures_a_year(t: float, p: Params, v_span: float, f_clk: float = F_CLK) -> float:
    """Decisions a year still unresolved t after the edge, the input uniform over
    +-v_span about the trip point: f_clk * (2 w / 2 v_span) seconds a year."""
    return 10 ** log10_failures_a_year(t, p, v_span, f_clk)


def log10_failures_a_year(t: float, p: Params, v_span: float, f_clk: float = F_CLK) -> float:
    """The same in decades, clear of underflow far into the tail."""
    log_w = (log_overdrive_at(t, p) - math.log(p.gain)) / math.log(10)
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
