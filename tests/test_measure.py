"""Tests of grulatch.measure: crossings, delay from the right clock edge, worst cases,
trip points from search records, decision checks."""

import numpy as np
import pytest

from grulatch.measure import (
    MeasurementError,
    check_decisions,
    crossings,
    delay_after_edge,
    peak_abs,
    read_trials,
    trip_from_trials,
    worst_case,
)

VDD = 1.8


def trapezoid(t, t_rise, t_fall, edge=100e-12):
    """A 0/VDD pulse rising at t_rise and falling at t_fall, with linear edges."""
    up = np.clip((t - t_rise) / edge, 0, 1)
    down = np.clip((t - t_fall) / edge, 0, 1)
    return VDD * (up - down)


def test_ramp_crossing_on_chosen_edge():
    t = np.linspace(0, 10e-9, 1001)
    v = VDD * t / 10e-9          # crosses VDD/2 at 5 ns exactly
    assert crossings(t, v, VDD / 2, "rise") == pytest.approx([5e-9], abs=1e-15)
    assert crossings(t, v, VDD / 2, "fall").size == 0
    assert crossings(t, v[::-1], VDD / 2, "fall") == pytest.approx([5e-9], abs=1e-15)


def test_delay_is_timed_from_the_rising_clock_edge_not_the_falling_one():
    # Clock rises at 10 ns (through VDD/2 at 10.05 ns) and falls at 20 ns; OUT ramps
    # through VDD/2 at 11.5 ns. Timed from the falling edge, the answer would be
    # negative or absent; from the rising edge it is 1.45 ns.
    t = np.linspace(0, 30e-9, 30001)
    clk = trapezoid(t, 10e-9, 20e-9)
    out = np.clip((t - 11e-9) / 1e-9, 0, 1) * VDD   # VDD/2 at 11.5 ns
    d = delay_after_edge(t, clk, out, VDD, 10.05e-9, 20e-9)
    assert d.delay == pytest.approx(1.45e-9, abs=2e-12)
    assert d.crossings == 1
    # Asking for a rising edge where only a falling one is refuses, not mis-times.
    with pytest.raises(MeasurementError):
        delay_after_edge(t, clk, out, VDD, 20.05e-9, 20e-9)


def test_delay_counts_a_glitch_and_times_the_last_crossing():
    t = np.linspace(0, 30e-9, 30001)
    clk = trapezoid(t, 10e-9, 20e-9)
    # OUT dips through VDD/2 at about 10.5 ns, returns at 11 ns, then falls at 12 ns.
    out = VDD - trapezoid(t, 10.45e-9, 10.95e-9) - trapezoid(t, 11.95e-9, 40e-9)
    d = delay_after_edge(t, clk, out, VDD, 10.05e-9, 20e-9)
    assert d.crossings == 3
    assert d.delay == pytest.approx(12.0e-9 - 10.05e-9, abs=2e-12)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_case_is_picked_in_both_orders(order):
    values = {"a": 1.2, "b": 3.4}
    ordered = {k: values[k] for k in order}
    assert worst_case(ordered, "max") == ("b", 3.4)
    assert worst_case(ordered, "min") == ("a", 1.2)


def test_worst_case_refuses_a_missing_value():
    with pytest.raises(MeasurementError):
        worst_case({"a": 1.0, "b": float("nan")})
    with pytest.raises(MeasurementError):
        worst_case({})


def test_trip_point_from_a_search():
    # A comparator that trips at +0.71 mV, searched over -12.8..12.8 in 10 trials.
    lo, hi, trials = -12.8, 12.8, []
    for _ in range(10):
        mid = (lo + hi) / 2
        d = int(mid > 0.71)
        trials.append((mid, d))
        lo, hi = (lo, mid) if d else (mid, hi)
    trip = trip_from_trials(trials, 0.05)
    assert abs(trip.trip - 0.71) <= 0.0125 + 1e-12
    assert trip.hi - trip.lo == pytest.approx(0.025)


def test_trip_point_outside_the_range_or_too_coarse_is_refused():
    with pytest.raises(MeasurementError, match="above"):
        trip_from_trials([(0.0, 0), (6.4, 0), (9.6, 0)], 0.05)
    with pytest.raises(MeasurementError, match="wider"):
        trip_from_trials([(0.0, 0), (6.4, 1)], 0.05)
    with pytest.raises(MeasurementError, match="monotonic"):
        trip_from_trials([(0.0, 1), (0.01, 0)], 0.05)
    with pytest.raises(MeasurementError):
        trip_from_trials([(0.0, 0), (0.01, -1)], 0.05)


def test_trial_records_are_parsed_strictly(tmp_path):
    good = tmp_path / "good.trials"
    good.write_text("trial 0 0 0 1\ntrial 0 1 -6.4 0\ntrial 1 0 3.2 1\n")
    assert read_trials(good) == {0: [(0.0, 1), (-6.4, 0)], 1: [(3.2, 1)]}
    bad = tmp_path / "bad.trials"
    bad.write_text("trial 0 0 0 1\ngarbage here\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        read_trials(bad)
    with pytest.raises(MeasurementError, match="no trial records"):
        read_trials(tmp_path / "missing.trials")


def test_decision_check_catches_a_glitch_on_a_repeated_decision():
    period = 20e-9
    t = np.linspace(0, 70e-9, 70001)
    clk = sum(trapezoid(t, 10e-9 + k * period, 20e-9 + k * period) for k in range(3))
    vd = np.full_like(t, 2e-3)
    # OUT high throughout, but with a dip through VDD/2 after the edge at 30 ns.
    out = VDD - trapezoid(t, 30.5e-9, 31.0e-9)
    res = check_decisions(t, clk, out, vd, VDD, [30.05e-9, 50.05e-9], period)
    assert res.correct == 1 and len(res.misses) == 1
    assert "2 crossing" in res.misses[0]
    # The same OUT without the dip: both correct.
    res = check_decisions(t, clk, np.full_like(t, VDD), vd, VDD, [30.05e-9, 50.05e-9], period)
    assert res.correct == 2


def test_decision_check_catches_a_wrong_level():
    period = 20e-9
    t = np.linspace(0, 50e-9, 50001)
    clk = sum(trapezoid(t, 10e-9 + k * period, 20e-9 + k * period) for k in range(2))
    vd = np.full_like(t, -2e-3)
    res = check_decisions(t, clk, np.full_like(t, VDD), vd, VDD, [30.05e-9], period)
    assert res.correct == 0


def test_peak_abs_window():
    t = np.linspace(0, 10e-9, 101)
    v = np.where(t < 3e-9, 5.0, 0.0) + np.where(np.isclose(t, 7e-9), -2.0, 0.0)
    assert peak_abs(t, v, 4e-9, 10e-9) == pytest.approx(2.0)
    with pytest.raises(MeasurementError):
        peak_abs(t, v, 20e-9, 30e-9)
