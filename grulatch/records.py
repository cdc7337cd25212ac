"""The model's long records from one sign-off run, checked against the transistors."""

from __future__ import annotations

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

from grulatch import model
from grulatch.post import OVERDRIVE_EDGES, overdrive_name
from grulatch.results import RunError, row_values, run_name

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SEED = 7

# S-curve: input levels and decisions a level
S_SPAN_MV = 5.0
S_STEP_MV = 0.05
S_DECISIONS = 100_000

# metastability: inputs at the StrongARM-referred trip point, times after the edge
META_INPUTS_UV = (0.0, 1.0, 10.0, 100.0)
META_TIMES_NS = np.round(np.arange(0.0, 10.01, 0.25), 2)
META_DECISIONS = 2_000_000
META_SPAN = 2e-3   # input uniform over +-2 mV, the decision row's inputs

# the near-trip bench: the corner, and the decision before each trial, V
NEAR_TRIP_CORNER = "ss_cold"
NEAR_TRIP_BEFORE = -1e-3
NEAR_TRIP_SINCE = 10e-9


class RecordError(Exception):
    """A source of a record that is missing or cannot be read."""


def corner_params(run: Path) -> dict[str, model.Params]:
    return {c: model.load_params(run / "spec" / "model" / c / "model.json") for c in CORNERS}


def printed(path: Path) -> dict[str, float]:
    """What a bench printed as 'name = value'."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        name, sep, val = line.partition(" = ")
        if not sep:
            continue
        try:
            out[name.strip()] = float(val)
        except ValueError as exc:
            raise RecordError(f"{path}: unparsed line {line!r}") from exc
    return out


def noise_runs(folder: Path) -> dict[str, dict[str, float]]:
    """The model noise bench at each corner, run on the schematic cells."""
    out = {}
    for c in CORNERS:
        vals = printed(folder / "spec" / "model_noise" / c / "command.log")
        for key in ("preamp_uv", "strongarm_uv", "strongarm_in_uv", "input_uv"):
            if key not in vals:
                raise RecordError(f"model_noise at {c}: no {key}")
        out[c] = vals
    return out


def s_curve_record(p: model.Params, noise: float, offset_sigma: float,
                   rng: np.random.Generator):
    """Counted decisions against the input: one channel (its own noise about its
    systematic trip) and the population (a fresh mismatch offset each decision)."""
    levels = np.round(np.arange(-S_SPAN_MV, S_SPAN_MV + S_STEP_MV / 2, S_STEP_MV), 4)
    trip = model.trip_point(p)
    channel, population = [], []
    for mv in levels:
        v = np.full(S_DECISIONS, mv * 1e-3)
        channel.append(model.decide(v, trip, noise, rng).mean())
        trips = trip + rng.normal(0.0, offset_sigma, S_DECISIONS)
        population.append(model.decide(v, trips, noise, rng).mean())
    return levels, np.array(channel), np.array(population)


def metastable_record(p: model.Params):
    """Decades of the probability unresolved against time, at inputs a few uV from the
    trip point."""
    trip = model.trip_point(p)
    return [(t, uv, model.log10_unresolved_probability(t * 1e-9, trip + uv * 1e-6, p))
            for uv in META_INPUTS_UV for t in META_TIMES_NS]


def metastable_count(p: model.Params, t: float, rng: np.random.Generator) -> float:
    """Counted share of decisions unresolved at t, the input uniform over +-META_SPAN, each
    decision's resolution time from the delay law, in the slower direction, on its
    StrongARM overdrive."""
    v = rng.uniform(-META_SPAN, META_SPAN, META_DECISIONS)
    v_sa = p.gain * (v + rng.normal(0.0, p.noise_in, v.size) - p.vos_pre)
    od = np.abs(v_sa - 0.5 * (p.vos_rise + p.vos_fall))
    return float(np.mean(model.law_delay(od, max(p.t0_rise, p.t0_fall), p) > t))


def delay_checks(p: model.Params, table: dict, path: Path) -> list[tuple]:
    """Model against transistors at each timed edge of the model bench's channel run."""
    try:
        tran = table["channel_delay_s"]["transistors"]
        mod = table["channel_delay_s"]["model"]
    except (KeyError, TypeError) as exc:
        raise RecordError(f"{path}: no channel delays") from exc
    rows = []
    for _, before, now in OVERDRIVE_EDGES:
        name = overdrive_name(now)
        if name not in tran or name not in mod:
            raise RecordError(f"{path}: no channel delay {name}")
        t, m = float(tran[name]), float(mod[name])
        rows.append((p.corner, fmt(now), fmt(before), fmt(t * 1e9), fmt(m * 1e9),
                     fmt(100 * (m - t) / t)))
    return rows


def near_trip_checks(p: model.Params, folder: Path) -> list[tuple]:
    """The channel's decisions within uV of its rising trip point against the law's tail,
    the StrongARM overdrive being what the preamplifier makes of the input beyond it."""
    vals = printed(folder / "spec" / "near_trip" / NEAR_TRIP_CORNER / "post.log")
    rows = []
    n = 0
    while f"beyond_{n}_uv" in vals:
        beyond, tran = vals[f"beyond_{n}_uv"] * 1e-6, vals[f"delay_{n}_ns"] * 1e-9
        if beyond <= 0:
            raise RecordError(f"near_trip: trial {n} set OUT at {beyond:g} V below the trip")
        od = beyond * p.gain * (1 - float(model.step_residual(
            NEAR_TRIP_SINCE, p.tau_pre, p.tau_in, p.tau_zero)))
        mod = float(model.law_delay(od, p.t0_rise, p))
        rows.append((p.corner, fmt(beyond * 1e6), fmt(od * 1e6), fmt(tran * 1e9),
                     fmt(mod * 1e9), fmt(100 * (mod - tran) / tran)))
        n += 1
    if n < 3:
        raise RecordError(f"near_trip: {n} timed decisions, fewer than three")
    return rows


def fmt(x: float) -> str:
    return f"{x:.6g}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="grulatch.records")
    ap.add_argument("run", type=Path, help="a sign-off run folder (build/signoff/grulatch)")
    ap.add_argument("noise", type=Path,
                    help="a signoff sim folder of the model_noise bench at the five corners, "
                         "on the schematic cells")
    ap.add_argument("near", type=Path,
                    help="a signoff sim folder of the near_trip bench at ss_cold")
    ap.add_argument("out", type=Path, help="folder for the records")
    args = ap.parse_args(argv)
    try:
        name = run_name(args.run)
        params = corner_params(args.run)
        tables = {c: json.loads((args.run / "spec" / "model" / c / "model.json").read_text())
                  for c in CORNERS}
        offset, noise_row, delay_row, kick_row = (
            {c: v[0] for c, v in row_values(args.run, row).items()}
            for row in ("offset_sigma", "noise", "delay", "kickback"))
        noise = noise_runs(args.noise)
        missing = [c for c in CORNERS if c not in offset]
        if missing:
            raise RecordError(f"offset_sigma has no figure at {missing}")
        c_rows, t_rows = [], []
        for c in CORNERS:
            c_rows += delay_checks(params[c], tables[c],
                                   args.run / "spec" / "model" / c / "model.json")
        t_rows = near_trip_checks(params[NEAR_TRIP_CORNER], args.near)
    except (model.ModelError, RunError, RecordError, OSError, ValueError) as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 1

    rng = np.random.default_rng(SEED)
    args.out.mkdir(parents=True, exist_ok=True)
    head = [f"# generated by grulatch.records from {name}; do not edit",
            f"# model parameters from spec/model/<corner>/model.json, seed {SEED}"]
    noise_head = ["# a model record: the channel's noise is the schematic preamplifier's .noise, "
                  "the bound while the extracted netlist counts a tied junction twice, and the "
                  "StrongARM's over the gain, from the model_noise bench on the schematic cells"]

    s_rows, m_rows, summary = [], [], []
    for c in CORNERS:
        p = params[c]
        total = noise[c]["input_uv"] * 1e-6
        levels, ch, pop = s_curve_record(p, total, offset[c] * 1e-3, rng)
        _, sig_ch = model.fit_s_curve(levels * 1e-3, ch, S_DECISIONS)
        _, sig_pop = model.fit_s_curve(levels * 1e-3, pop, S_DECISIONS)
        s_rows += [(c, fmt(v), fmt(a), fmt(b)) for v, a, b in zip(levels, ch, pop)]
        m_rows += [(c, fmt(t), fmt(uv), fmt(lp)) for t, uv, lp in metastable_record(p)]
        # the counted tail against the law where about 1 % of decisions are still open
        t_check = float(model.law_delay(p.gain * META_SPAN * 0.01,
                                        max(p.t0_rise, p.t0_fall), p))
        counted = metastable_count(p, t_check, rng)
        law = 10 ** (model.log10_failures_a_year(t_check, p, META_SPAN)
                     - math.log10(model.F_CLK * model.SECONDS_A_YEAR))
        summary.append({
            "corner": c,
            "noise_preamp_extracted_uv": fmt(p.noise_in * 1e6),
            "noise_preamp_schematic_uv": fmt(noise[c]["preamp_uv"]),
            "noise_strongarm_uv": fmt(noise[c]["strongarm_uv"]),
            "noise_strongarm_at_input_uv": fmt(noise[c]["strongarm_in_uv"]),
            "noise_total_uv": fmt(noise[c]["input_uv"]),
            "noise_row_uv": fmt(noise_row[c]) if c in noise_row else "",
            "s_curve_sigma_channel_uv": fmt(sig_ch * 1e6),
            "offset_sigma_row_mv": fmt(offset[c]),
            "s_curve_sigma_population_mv": fmt(sig_pop * 1e3),
            "tau_far_ps": fmt(p.tau_far * 1e12),
            "tau_m_ps": fmt(p.tau_m * 1e12),
            "v_tail_mv": fmt(p.v_tail * 1e3),
            "t0_rise_ns": fmt(p.t0_rise * 1e9),
            "t0_fall_ns": fmt(p.t0_fall * 1e9),
            "tau_law_ps": fmt(model.law_time_constant(p) * 1e12),
            "check_time_ns": fmt(t_check * 1e9),
            "unresolved_counted": fmt(counted),
            "unresolved_law": fmt(law),
            "log10_failures_a_year_10ns": fmt(model.log10_failures_a_year(10e-9, p, META_SPAN)),
            "kick_model_mv": fmt(model.kickback_at_input(p) * 1e3),
            "kick_row_mv": fmt(kick_row[c]) if c in kick_row else "",
            "delay_row_ns": fmt(delay_row[c]) if c in delay_row else "",
        })

    def write(fname: str, cols: list[str], rows, extra: list[str] = ()) -> None:
        with (args.out / fname).open("w", newline="") as fh:
            fh.write("\n".join(head + list(extra)) + "\n")
            w = csv.writer(fh)
            w.writerow(cols)
            w.writerows(rows)

    write("s_curve.csv", ["corner", "input_mv", "p_one_channel", "p_one_population"], s_rows,
          noise_head)
    write("metastability.csv", ["corner", "time_ns", "input_uv", "log10_p_unresolved"], m_rows,
          ["# decades of the probability, from the delay law's window and the input-referred "
           "noise of model.json"])
    write("delay_checks.csv", ["corner", "input_mv", "before_mv", "transistor_ns", "model_ns",
                               "error_pct"], c_rows,
          ["# the model bench's channel run (benches/delay_overdrive.sp) against the model"])
    write("near_trip.csv", ["corner", "beyond_trip_uv", "strongarm_overdrive_uv",
                            "transistor_ns", "model_ns", "error_pct"], t_rows,
          [f"# the near_trip bench at {NEAR_TRIP_CORNER}: the channel's bisection trials that "
           "set OUT, against the law's tail"])
    cols = list(summary[0])
    write("summary.csv", cols, [[s[k] for k in cols] for s in summary], noise_head)
    for s in summary:
        print(", ".join(f"{k}={v}" for k, v in s.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
