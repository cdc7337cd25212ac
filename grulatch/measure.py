"""Measurements on the channel's waveforms; each refuses what it cannot decide."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Iterable, Sequence

import numpy as np


class MeasurementError(Exception):
    """The waveform does not show what the measurement needs."""


EDGES = ("rise", "fall", "both")


def crossings(t: np.ndarray, v: np.ndarray, level: float, edge: str = "both") -> np.ndarray:
    """Times at which v crosses `level` on the chosen edge, by linear interpolation.

    A rising crossing goes from below the level to at or above it; a falling one the
    other way. Samples that sit exactly on the level count once.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("time and value vectors differ in shape")
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        idx = idx[~above[idx] & above[idx + 1]]
    elif edge == "fall":
        idx = idx[above[idx] & ~above[idx + 1]]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t0 + frac * (t1 - t0)


def edge_near(t: np.ndarray, clk: np.ndarray, vdd: float, nominal: float,
              edge: str = "rise", window: float = 2e-9) -> float:
    """The clock's crossing of VDD/2 on `edge` nearest to `nominal`, within `window`."""
    times = crossings(t, clk, vdd / 2, edge)
    if times.size == 0:
        raise MeasurementError(f"the clock has no {edge} crossing of VDD/2")
    k = int(np.argmin(np.abs(times - nominal)))
    if abs(times[k] - nominal) > window:
        raise MeasurementError(
            f"no {edge} clock edge within {window * 1e9:.1f} ns of {nominal * 1e9:.2f} ns"
        )
    return float(times[k])


@dataclass
class Delay:
    delay: float      # s, clock edge to the last output crossing in the cycle
    crossings: int    # output crossings of VDD/2 in the cycle
    clock_edge: float  # s


def delay_after_edge(t: np.ndarray, clk: np.ndarray, out: np.ndarray, vdd: float,
                     nominal_edge: float, period: float) -> Delay:
    """Delay from the rising clock edge near `nominal_edge` (through VDD/2) to the last
    crossing of OUT through VDD/2 before the next rising edge."""
    t_edge = edge_near(t, clk, vdd, nominal_edge, "rise")
    out_x = crossings(t, out, vdd / 2, "both")
    in_cycle = out_x[(out_x >= t_edge) & (out_x < t_edge + period)]
    if in_cycle.size == 0:
        raise MeasurementError(
            f"OUT does not cross VDD/2 in the cycle after the edge at {t_edge * 1e9:.2f} ns"
        )
    return Delay(float(in_cycle[-1] - t_edge), int(in_cycle.size), t_edge)


def worst_case(values: dict[str, float], sense: str = "max") -> tuple[str, float]:
    """The worst of named cases: the largest for a figure bounded above ("max"), the
    smallest for one bounded below ("min"). Every value must be a finite number."""
    if not values:
        raise MeasurementError("no cases to pick the worst of")
    if sense not in ("max", "min"):
        raise ValueError("sense must be 'max' or 'min'")
    for name, val in values.items():
        if val is None or not np.isfinite(val):
            raise MeasurementError(f"case {name!r} has no finite value")
    pick = max if sense == "max" else min
    name = pick(values, key=lambda k: values[k])
    return name, float(values[name])


@dataclass
class Trip:
    trip: float   # input at which the decision flips, midpoint of the last bracket
    lo: float     # highest input decided 0
    hi: float     # lowest input decided 1
    trials: int


def trip_from_trials(trials: Iterable[tuple[float, int]], resolution: float) -> Trip:
    """Trip point from successive-approximation trials (input, decision 0 or 1).

    Every input decided 1 must lie above every input decided 0 (a monotonic
    comparator); both decisions must have been seen, and the bracket must be no wider
    than `resolution`.
    """
    trials = [(float(v), int(d)) for v, d in trials]
    if not trials:
        raise MeasurementError("the search recorded no trials")
    for v, d in trials:
        if d not in (0, 1):
            raise MeasurementError(f"trial at {v} has decision {d}, not 0 or 1")
    ones = [v for v, d in trials if d == 1]
    zeros = [v for v, d in trials if d == 0]
    if not ones:
        raise MeasurementError("no trial decided 1: the trip point lies above the searched range")
    if not zeros:
        raise MeasurementError("no trial decided 0: the trip point lies below the searched range")
    hi, lo = min(ones), max(zeros)
    if hi <= lo:
        raise MeasurementError(
            f"decisions are not monotonic: 1 at {hi} but 0 at {lo}"
        )
    if hi - lo > resolution * (1 + 1e-9):
        raise MeasurementError(
            f"the search ended with a bracket of {hi - lo:g}, wider than {resolution:g}"
        )
    return Trip((hi + lo) / 2, lo, hi, len(trials))


def read_trials(path) -> dict[int, list[tuple[float, int]]]:
    """Trial records written by benches/search.inc: lines
    `trial SEARCH K INPUT DECISION`, grouped by search index."""
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no trial records (did the search run?)")
    out: dict[int, list[tuple[float, int]]] = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 5 or parts[0] != "trial":
            raise MeasurementError(f"{path}:{n}: unparsed line {line!r}")
        try:
            search = int(round(float(parts[1])))
            out.setdefault(search, []).append((float(parts[3]), int(round(float(parts[4])))))
        except ValueError as exc:
            raise MeasurementError(f"{path}:{n}: unparsed line {line!r}") from exc
    return out


@dataclass
class DecisionCheck:
    correct: int
    total: int
    misses: list[str]


def check_decisions(t: np.ndarray, clk: np.ndarray, out: np.ndarray, vd: np.ndarray,
                    vdd: float, edges: Sequence[float], period: float,
                    hold_from: float = 5e-9) -> DecisionCheck:
    """Judge each decision: for the rising edge near each nominal time in `edges`, the
    sign of the input at the edge is the expected decision; OUT must stand at the
    expected level from `hold_from` after the edge to the next rising edge, and cross
    VDD/2 at most once in the cycle."""
    misses = []
    correct = 0
    out_x = crossings(t, out, vdd / 2, "both")
    for k, nominal in enumerate(edges):
        t_edge = edge_near(t, clk, vdd, nominal, "rise")
        v_in = float(np.interp(t_edge, t, vd))
        if v_in == 0:
            raise MeasurementError(f"decision {k}: the input is zero at the edge")
        want_high = v_in > 0
        t_next = t_edge + period
        window = (t >= t_edge + hold_from) & (t < t_next)
        if not np.any(window):
            raise MeasurementError(f"decision {k}: no samples in the hold window")
        level_ok = np.all(out[window] > vdd / 2) if want_high else np.all(out[window] < vdd / 2)
        n_x = int(np.count_nonzero((out_x >= t_edge) & (out_x < t_next)))
        if level_ok and n_x <= 1:
            correct += 1
        else:
            misses.append(
                f"decision {k} at {t_edge * 1e9:.2f} ns: input {v_in * 1e3:+.3f} mV, "
                f"OUT {'held' if level_ok else 'did not hold'} its level, {n_x} crossing(s)"
            )
    return DecisionCheck(correct, len(edges), misses)


def peak_abs(t: np.ndarray, v: np.ndarray, t_from: float, t_to: float) -> float:
    """Largest |v| between t_from and t_to."""
    window = (t >= t_from) & (t <= t_to)
    if not np.any(window):
        raise MeasurementError(
            f"no samples between {t_from * 1e9:.2f} and {t_to * 1e9:.2f} ns"
        )
    return float(np.max(np.abs(v[window])))
