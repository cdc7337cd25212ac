"""Figures of the channel benches from their run folders, as a signoff post."""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from grulatch.measure import (
    MeasurementError,
    check_decisions,
    delay_after_edge,
    edge_near,
    peak_abs,
    read_trials,
    trip_from_trials,
    worst_case,
    crossings,
)
from grulatch.rawfile import RawFileError, read_raw

PERIOD = 20e-9          # s, 50 MHz
FIRST_EDGE = 10.05e-9   # s, first rising clock edge through VDD/2
RESOLUTION_MV = 0.05    # trip-point searches end no coarser than this


def edge(k: int) -> float:
    """Nominal time of the k-th rising clock edge (k = 0 is the first)."""
    return FIRST_EDGE + k * PERIOD


def _env(name: str) -> str:
    val = os.environ.get(name)
    if not val:
        raise MeasurementError(f"{name} is not set: run this as a signoff bench's post")
    return val


def run_dir() -> Path:
    return Path(_env("SIGNOFF_DIR"))


def vdd() -> float:
    return float(_env("SIGNOFF_VDD"))


def emit(name: str, value: float) -> None:
    print(f"{name} = {value:.6g}")


def channel_delays(raw: Path, vdd_v: float) -> dict[str, float]:
    """Delays of the delay bench's rising (-10 mV to +1 mV, edge 1) and falling (+10 mV to
    -1 mV, edge 3) output; each cycle must show exactly one OUT crossing."""
    w = read_raw(raw, need=["v(clk)", "v(out)"])
    t, clk, out = w.x, w["v(clk)"], w["v(out)"]
    found = {"rise": delay_after_edge(t, clk, out, vdd_v, edge(1), PERIOD),
             "fall": delay_after_edge(t, clk, out, vdd_v, edge(3), PERIOD)}
    for name, d in found.items():
        if d.crossings != 1:
            raise MeasurementError(
                f"OUT crossed VDD/2 {d.crossings} times in the {name} cycle; the delay "
                "bench requires exactly one"
            )
    return {name: d.delay for name, d in found.items()}


def post_delay() -> None:
    """delay_ns: the worse of the rising and falling output."""
    d = channel_delays(run_dir() / "delay.raw", vdd())
    _, worst = worst_case(d, "max")
    emit("delay_rise_ns", d["rise"] * 1e9)
    emit("delay_fall_ns", d["fall"] * 1e9)
    emit("delay_ns", worst * 1e9)


# the delay-against-overdrive bench's timed edges: edge, input before, input at the edge,
# mV; 1 mV after 10 mV the other way as in the delay bench
OVERDRIVE_EDGES = ((1, -10.0, 1.0), (3, 10.0, -1.0), (4, -1.0, 0.3), (5, 0.3, -0.3),
                   (6, -0.3, 10.0), (7, 10.0, -10.0))


def overdrive_name(mv: float) -> str:
    return f"delay_{'m' if mv < 0 else 'p'}{abs(mv):g}".replace(".", "")


def overdrive_delays(raw: Path, vdd_v: float) -> dict[str, float]:
    """Delay at each timed edge of the delay-against-overdrive bench, by name; each must
    show exactly one OUT crossing."""
    w = read_raw(raw, need=["v(clk)", "v(out)"])
    t, clk, out = w.x, w["v(clk)"], w["v(out)"]
    found = {}
    for k, _, mv in OVERDRIVE_EDGES:
        d = delay_after_edge(t, clk, out, vdd_v, edge(k), PERIOD)
        if d.crossings != 1:
            raise MeasurementError(f"OUT crossed VDD/2 {d.crossings} times at {mv:+g} mV")
        found[overdrive_name(mv)] = d.delay
    return found


def post_delay_overdrive() -> None:
    for name, delay in overdrive_delays(run_dir() / "delay_overdrive.raw", vdd()).items():
        emit(name + "_ns", delay * 1e9)


def post_decisions() -> None:
    """correct: of the 100 decisions on edges 1..100 (edge 0 is the set decision)."""
    w = read_raw(run_dir() / "decisions.raw", need=["v(clk)", "v(out)", "v(vd)"])
    res = check_decisions(w.x, w["v(clk)"], w["v(out)"], w["v(vd)"], vdd(),
                          [edge(k) for k in range(1, 101)], PERIOD)
    for miss in res.misses:
        print(f"miss: {miss}", file=sys.stderr)
    emit("total", res.total)
    emit("correct", res.correct)


def _trips(expected: int) -> list[float]:
    """Trip points (mV) of the searches that benches/search.inc recorded, in order."""
    records = read_trials(run_dir() / "searches.trials")
    if sorted(records) != list(range(expected)):
        raise MeasurementError(
            f"expected {expected} searches, found records of {sorted(records)}"
        )
    return [trip_from_trials(records[k], RESOLUTION_MV).trip for k in range(expected)]


def post_offset() -> None:
    (offset,) = _trips(1)
    emit("offset_mv", offset)


def post_hysteresis() -> None:
    up, down = _trips(2)
    emit("trip_up_mv", up)
    emit("trip_down_mv", down)
    emit("width_mv", up - down)


def post_hysteresis_codes() -> None:
    """width_p15_mv and width_m15_mv: the hysteresis at the end codes."""
    up_p, down_p, up_m, down_m = _trips(4)
    emit("width_p15_mv", up_p - down_p)
    emit("width_m15_mv", up_m - down_m)


HOLD_AGREEMENT_MV = 0.1


def post_hysteresis_hold() -> None:
    """Widths with trials held 1, 2 and 3 cycles; 1 and 3 must agree within 0.1 mV."""
    up1, down1, up2, down2, up3, down3 = _trips(6)
    w1, w2, w3 = up1 - down1, up2 - down2, up3 - down3
    emit("width_hold1_mv", w1)
    emit("width_hold2_mv", w2)
    emit("width_hold3_mv", w3)
    emit("width_diff_2_3_mv", abs(w2 - w3))
    emit("width_diff_mv", abs(w1 - w3))
    if abs(w1 - w3) > HOLD_AGREEMENT_MV:
        raise MeasurementError(
            f"hysteresis width {w1:.3f} mV with 1-cycle trials against {w3:.3f} mV with "
            f"3-cycle trials: they differ by more than {HOLD_AGREEMENT_MV} mV"
        )


# the threshold bench's codes, in the order of its searches
THRESHOLD_CODES = (0, 15, -15, 1, -1, 2, -2, 4, -4, 8, -8)
THRESHOLD_TOLERANCE_LSB = 0.3


def threshold_errors(trips: dict[int, float]) -> tuple[float, dict[int, float]]:
    """LSB from the end points, (trip(+15) - trip(-15)) / 30, and each code's error in
    LSB: (trip(code) - trip(0)) / LSB - code."""
    lsb = (trips[15] - trips[-15]) / 30
    if not lsb > 0:
        raise MeasurementError(
            f"code +15 trips at {trips[15]:.3f} mV, not above code -15 at {trips[-15]:.3f} mV"
        )
    return lsb, {c: (trips[c] - trips[0]) / lsb - c for c in trips}


def trip_or_bound(trials: list[tuple[float, int]]) -> tuple[float, bool]:
    """The trip point of a search, or, when every trial decided alike, the outermost
    trial as a bound on it (the trip lies beyond the bracket); the flag says which."""
    try:
        return trip_from_trials(trials, RESOLUTION_MV).trip, True
    except MeasurementError:
        decisions = {int(d) for _, d in trials}
        if decisions == {1}:
            return min(float(v) for v, _ in trials), False
        if decisions == {0}:
            return max(float(v) for v, _ in trials), False
        raise


def code_trips(codes: tuple[int, ...]) -> tuple[dict[int, float], list[int]]:
    """Trip points of a search a code, in the order of `codes`. Code 0 and the end points
    must be found; another code outside its bracket is judged at the bracket's edge and
    listed."""
    records = read_trials(run_dir() / "searches.trials")
    if sorted(records) != list(range(len(codes))):
        raise MeasurementError(
            f"expected {len(codes)} searches, found records of {sorted(records)}"
        )
    trips, outside = {}, []
    for k, code in enumerate(codes):
        if code in (0, 15, -15):
            trips[code] = trip_from_trials(records[k], RESOLUTION_MV).trip
        else:
            trips[code], found = trip_or_bound(records[k])
            if not found:
                outside.append(code)
    return trips, outside


def post_threshold() -> None:
    """err_max_lsb: the largest error of a code's trip-point shift against code * LSB.

    A code whose trip lies outside its bracket is judged at the bracket's edge. That
    understates its error, but the bracket's half width is over 0.6 LSB at every
    corner, beyond both rows that judge the figure. A miss is printed on stderr and
    left to the rows, so that a planted fault fails a row rather than voiding a run."""
    trips, outside = code_trips(THRESHOLD_CODES)
    lsb, errors = threshold_errors(trips)
    for code in THRESHOLD_CODES:
        name = f"trip_{'m' if code < 0 else 'p'}{abs(code)}_mv"
        emit(name, trips[code])
    worst = max(errors, key=lambda c: abs(errors[c]))
    emit("lsb_mv", lsb)
    emit("err_max_lsb", abs(errors[worst]))
    if outside:
        print("threshold transfer: the trip points of codes "
              + ", ".join(f"{c:+d}" for c in outside)
              + " lie outside their searched brackets", file=sys.stderr)
    if abs(errors[worst]) > THRESHOLD_TOLERANCE_LSB:
        print(f"threshold transfer: code {worst:+d} shifts the trip point by "
              f"{trips[worst] - trips[0]:+.3f} mV, expected {worst * lsb:+.3f} mV "
              f"({errors[worst]:+.2f} LSB off, tolerance {THRESHOLD_TOLERANCE_LSB} LSB)",
              file=sys.stderr)


# the steps bench's codes, in the order of its searches
STEP_CODES = (0, 15, -15, 1, -1)


def post_steps() -> None:
    """Steps of codes +-1 and +-15 from code 0, in mV, and the error of the +-1 steps in
    LSB of the run's own end points; a +-1 trip outside its bracket is judged at its edge."""
    trips, outside = code_trips(STEP_CODES)
    lsb, errors = threshold_errors(trips)
    for code in STEP_CODES[1:]:
        emit(f"step_{'m' if code < 0 else 'p'}{abs(code)}_mv", trips[code] - trips[0])
    emit("lsb_mv", lsb)
    emit("err_p1_lsb", errors[1])
    emit("err_m1_lsb", errors[-1])
    emit("err_max_lsb", max(abs(errors[1]), abs(errors[-1])))
    if outside:
        print("steps: the trip points of codes "
              + ", ".join(f"{c:+d}" for c in outside)
              + " lie outside their searched brackets; judged at the bracket's edge",
              file=sys.stderr)


def post_kickback() -> None:
    """peak_mv: worst over the cases of the peak differential difference of the pin
    voltages of the clocked and the idle copy, over the settled window."""
    cases, common = {}, {}
    for case in ("hold_pos", "hold_neg", "alternate", "alternate_nohyst"):
        w = read_raw(run_dir() / f"kick_{case}.raw",
                     need=["v(inp)", "v(inn)", "v(inp2)", "v(inn2)"])
        diff = (w["v(inp)"] - w["v(inn)"]) - (w["v(inp2)"] - w["v(inn2)"])
        cm = (w["v(inp)"] + w["v(inn)"] - w["v(inp2)"] - w["v(inn2)"]) / 2
        # settled: from the 5th rising edge's cycle start (4 cycles of settling) on
        t0 = edge(4) - PERIOD / 2
        cases[case] = peak_abs(w.x, diff, t0, w.x[-1]) * 1e3
        common[case] = peak_abs(w.x, cm, t0, w.x[-1]) * 1e3
        emit(f"peak_{case}_mv", cases[case])
    _, worst = worst_case(cases, "max")
    emit("peak_mv", worst)
    # the common-mode kick at the pins, for the datasheet; no row bounds it
    emit("peak_common_mv", worst_case(common, "max")[1])


def post_recovery() -> None:
    """margin_mv: the preamplifier's differential output at each deciding edge after an
    overload (edges 1 and 3), in the direction of the right decision, the less of the
    two; correct: of those two decisions."""
    w = read_raw(run_dir() / "recovery.raw",
                 need=["v(clk)", "v(out)", "v(vd)", "v(xdut.outp)", "v(xdut.outn)"])
    t, clk = w.x, w["v(clk)"]
    res = check_decisions(t, clk, w["v(out)"], w["v(vd)"], vdd(), [edge(1), edge(3)], PERIOD)
    outd = w["v(xdut.outp)"] - w["v(xdut.outn)"]
    margins = {}
    for k in (1, 3):
        t_edge = edge_near(t, clk, vdd(), edge(k), "rise")
        sign = np.sign(float(np.interp(t_edge, t, w["v(vd)"])))
        margins[k] = sign * float(np.interp(t_edge, t, outd)) * 1e3
        emit(f"margin_edge{k}_mv", margins[k])
    emit("margin_mv", min(margins.values()))
    emit("correct", res.correct)
    for miss in res.misses:
        print(f"after overload: {miss}", file=sys.stderr)


def post_current() -> None:
    """Checks that OUT toggled in every measured cycle (the deck's .meas gives idd)."""
    w = read_raw(run_dir() / "current.raw", need=["v(clk)", "v(out)"])
    t_from, t_to = edge(5) - PERIOD / 2, edge(15) - PERIOD / 2
    n = crossings(w.x, w["v(out)"], vdd() / 2, "both")
    n = int(np.count_nonzero((n >= t_from) & (n < t_to)))
    if n != 10:
        raise MeasurementError(f"OUT crossed VDD/2 {n} times in the 10 measured cycles, not 10")
    emit("out_toggles", n)


# the OUT load bench's added loads, fF, in the order of its runs
OUT_LOADS_FF = (0, 50, 100, 200, 500)


def post_out_load() -> None:
    """delay_ns at each added load on OUT, the worse of the rising and falling output."""
    for k, load in enumerate(OUT_LOADS_FF):
        d = channel_delays(run_dir() / f"out_load_{k}.raw", vdd())
        emit(f"delay_{load}ff_ns", max(d.values()) * 1e9)


def post_powerup() -> None:
    """OUT's level as VDD passes its 90 % point, and the time from there (negative:
    before it) to the first rising edge from which every decision to the end of the
    run is correct, with VDD at that edge."""
    w = read_raw(run_dir() / "powerup.raw", need=["v(vdd)", "v(clk)", "v(out)", "v(vd)"])
    t, supply = w.x, w["v(vdd)"]
    target = vdd()
    up = crossings(t, supply, 0.9 * target, "rise")
    if up.size == 0:
        raise MeasurementError("VDD never reaches 90 % of its final value")
    t90 = float(up[0])
    edges = crossings(t, w["v(clk)"], target / 2, "rise")
    edges = edges[edges < t[-1] - PERIOD]
    if edges.size == 0:
        raise MeasurementError("no whole clock cycle in the run")
    good = [check_decisions(t, w["v(clk)"], w["v(out)"], w["v(vd)"], target, [e], PERIOD).correct
            for e in edges]
    last_bad = max((k for k, g in enumerate(good) if not g), default=-1)
    if last_bad == len(good) - 1:
        raise MeasurementError("the last decision of the run is wrong")
    first = float(edges[last_bad + 1])
    emit("out_at_90pct_v", float(np.interp(t90, t, w["v(out)"])))
    emit("first_valid_ns", (first - t90) * 1e9)
    emit("vdd_at_first_valid_v", float(np.interp(first, t, supply)))
    emit("wrong_after_90pct", sum(1 for e, g in zip(edges, good) if e >= t90 and not g))


# the near-trip bench: 13 trials over +-0.05 mV, the decision at edge 1
NEAR_TRIP_TRIALS = 13
NEAR_TRIP_RESOLUTION_MV = 0.1 / 2 ** NEAR_TRIP_TRIALS


def near_trip_delays(folder: Path, vdd_v: float) -> tuple[float, list[tuple[float, float]]]:
    """The rising trip point (V) from the bisection's trials, and each trial that set OUT
    as (input beyond the trip point, V; delay, s)."""
    records = read_trials(folder / "near_trip.trials")
    if sorted(records) != [0] or len(records[0]) != NEAR_TRIP_TRIALS:
        raise MeasurementError(f"expected one bisection of {NEAR_TRIP_TRIALS} trials")
    trip = trip_from_trials(records[0], NEAR_TRIP_RESOLUTION_MV).trip * 1e-3
    timed = []
    for k, (mv, d) in enumerate(records[0]):
        if d != 1:
            continue
        w = read_raw(folder / f"near_trip_{k}.raw", need=["v(clk)", "v(out)"])
        found = delay_after_edge(w.x, w["v(clk)"], w["v(out)"], vdd_v, edge(1), PERIOD)
        if found.crossings != 1:
            raise MeasurementError(f"trial {k}: OUT crossed VDD/2 {found.crossings} times")
        timed.append((mv * 1e-3 - trip, found.delay))
    return trip, timed


def post_near_trip() -> None:
    """trip_uv and, for each trial that set OUT, its input beyond the trip point and its
    delay, nearest last."""
    trip, timed = near_trip_delays(run_dir(), vdd())
    emit("trip_uv", trip * 1e6)
    for n, (beyond, delay) in enumerate(sorted(timed, reverse=True)):
        emit(f"beyond_{n}_uv", beyond * 1e6)
        emit(f"delay_{n}_ns", delay * 1e9)


POSTS = {
    "delay": post_delay,
    "delay_overdrive": post_delay_overdrive,
    "decisions": post_decisions,
    "offset": post_offset,
    "hysteresis": post_hysteresis,
    "kickback": post_kickback,
    "current": post_current,
    "threshold": post_threshold,
    "recovery": post_recovery,
    "hysteresis_hold": post_hysteresis_hold,
    "steps": post_steps,
    "powerup": post_powerup,
    "out_load": post_out_load,
    "hysteresis_codes": post_hysteresis_codes,
    "near_trip": post_near_trip,
}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m grulatch.post {{{'|'.join(POSTS)}}}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[0]]()
    except (MeasurementError, RawFileError) as exc:
        print(f"grulatch.post {argv[0]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
