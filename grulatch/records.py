"""The model's long records from one sign-off run, checked against the transistors."""

from __future__ import annotations

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from grulatch import model
from grulatch.post import OVERDRIVE_EDGES, edge, overdrive_name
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


def corner_params(run: Path) -> dict[str, model.Params]:
    return {c: model.load_params(run / "spec" / "model" / c / "model.json") for c in CORNERS}


def s_curve_record(p: model.Params, offset_sigma: float, rng: np.random.Generator):
    """Counted decisions against the input: one channel (its own noise about its
    systematic trip) and the population (a fresh mismatch offset each decision)."""
    levels = np.round(np.arange(-S_SPAN_MV, S_SPAN_MV + S_STEP_MV / 2, S_STEP_MV), 4)
    trip = model.trip_point(p)
    channel, population = [], []
    for mv in levels:
        v = np.full(S_DECISIONS, mv * 1e-3)
        channel.append(model.decide(v, trip, p.noise_in, rng).mean())
        trips = trip + rng.normal(0.0, offset_sigma, S_DECISIONS)
        population.append(model.decide(v, trips, p.noise_in, rng).mean())
    return levels, np.array(channel), np.array(population)


def metastable_record(p: model.Params):
    """Probability unresolved against time, at inputs a few uV from the trip point."""
    trip = model.trip_point(p)
    rows = []
    for uv in META_INPUTS_UV:
        for t in META_TIMES_NS:
            rows.append((t, uv, model.unresolved_probability(t * 1e-9, trip + uv * 1e-6, p)))
    return rows


def metastable_count(p: model.Params, t: float, rng: np.random.Generator) -> float:
    """Counted share of decisions unresolved at t, the input uniform over +-META_SPAN, each
    decision's resolution time from the delay law on its StrongARM overdrive."""
    v = rng.uniform(-META_SPAN, META_SPAN, META_DECISIONS)
    v_sa = p.gain * (v + rng.normal(0.0, p.noise_in, v.size) - p.vos_pre)
    td = model.tail_delay(v_sa, p)
    return float(np.mean(td > t))


def transistor_delays(folder: Path, corner: str) -> dict[str, float]:
    """The delay-against-overdrive bench's printed figures at one corner."""
    path = folder / "spec" / "delay_overdrive" / corner / "post.log"
    if not path.is_file():
        raise model.ModelError(f"{path}: no delay-against-overdrive run")
    out = {}
    for line in path.read_text().splitlines():
        name, _, val = line.partition(" = ")
        try:
            out[name.strip()] = float(val)
        except ValueError as exc:
            raise model.ModelError(f"{path}: unparsed line {line!r}") from exc
    return out


def delay_checks(p: model.Params, measured: dict[str, float]) -> list[tuple]:
    """Model against transistors at each timed edge; the input steps 10 ns before."""
    rows = []
    for k, before, now in OVERDRIVE_EDGES:
        key = overdrive_name(now) + "_ns"
        if key not in measured:
            raise model.ModelError(f"{key} missing from the delay-against-overdrive run")
        since = edge(k) - (edge(k - 1) + 10e-9)
        mod = model.channel_delay(now * 1e-3, before * 1e-3, since, p)
        tran = measured[key] * 1e-9
        rows.append((p.corner, fmt(now), fmt(tran * 1e9), fmt(mod * 1e9),
                     fmt(100 * (mod - tran) / tran)))
    return rows


def fmt(x: float) -> str:
    return f"{x:.6g}"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="grulatch.records")
    ap.add_argument("run", type=Path, help="a sign-off run folder (build/signoff/grulatch)")
    ap.add_argument("transistors", type=Path,
                    help="a signoff sim folder of the delay_overdrive bench at the five corners")
    ap.add_argument("out", type=Path, help="folder for the records")
    args = ap.parse_args(argv)
    try:
        name = run_name(args.run)
        params = corner_params(args.run)
        offset, noise_row, delay_row = (
            {c: v[0] for c, v in row_values(args.run, row).items()}
            for row in ("offset_sigma", "noise", "delay"))
        measured = {c: transistor_delays(args.transistors, c) for c in CORNERS}
    except (model.ModelError, RunError) as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 1
    missing = [c for c in CORNERS if c not in offset]
    if missing:
        print(f"records: offset_sigma has no figure at {missing}", file=sys.stderr)
        return 1

    rng = np.random.default_rng(SEED)
    args.out.mkdir(parents=True, exist_ok=True)
    head = [f"# generated by grulatch.records from {name}; do not edit",
            f"# model parameters from spec/model/<corner>/model.json, seed {SEED}"]

    s_rows, m_rows, c_rows, summary = [], [], [], []
    for c in CORNERS:
        p = params[c]
        levels, ch, pop = s_curve_record(p, offset[c] * 1e-3, rng)
        _, sig_ch = model.fit_s_curve(levels * 1e-3, ch, S_DECISIONS)
        _, sig_pop = model.fit_s_curve(levels * 1e-3, pop, S_DECISIONS)
        s_rows += [(c, fmt(v), fmt(a), fmt(b)) for v, a, b in zip(levels, ch, pop)]
        m_rows += [(c, fmt(t), fmt(uv), fmt(pr)) for t, uv, pr in metastable_record(p)]
        try:
            c_rows += delay_checks(p, measured[c])
        except model.ModelError as exc:
            print(f"records: {exc}", file=sys.stderr)
            return 1
        # the counted tail against the law where about 1 % of decisions are still open
        t_check = p.t0_m + p.tau_m * math.log(p.vdd / (p.gain * META_SPAN * 0.01))
        counted = metastable_count(p, t_check, rng)
        law = 10 ** (model.log10_failures_a_year(t_check, p, META_SPAN)
                     - math.log10(model.F_CLK * model.SECONDS_A_YEAR))
        summary.append({
            "corner": c,
            "noise_model_uv": fmt(p.noise_in * 1e6),
            "noise_row_uv": fmt(noise_row[c]) if c in noise_row else "",
            "s_curve_sigma_channel_uv": fmt(sig_ch * 1e6),
            "offset_sigma_row_mv": fmt(offset[c]),
            "s_curve_sigma_population_mv": fmt(sig_pop * 1e3),
            "tau_r_ps": fmt(p.tau_r * 1e12),
            "tau_m_ps": fmt(p.tau_m * 1e12),
            "check_time_ns": fmt(t_check * 1e9),
            "unresolved_counted": fmt(counted),
            "unresolved_law": fmt(law),
            "failures_a_year_10ns": fmt(model.failures_a_year(10e-9, p, META_SPAN)),
            "delay_row_ns": fmt(delay_row[c]) if c in delay_row else "",
        })

    def write(fname: str, cols: list[str], rows) -> None:
        with (args.out / fname).open("w", newline="") as fh:
            fh.write("\n".join(head) + "\n")
            w = csv.writer(fh)
            w.writerow(cols)
            w.writerows(rows)

    write("s_curve.csv", ["corner", "input_mv", "p_one_channel", "p_one_population"], s_rows)
    write("metastability.csv", ["corner", "time_ns", "input_uv", "p_unresolved"], m_rows)
    write("delay_checks.csv", ["corner", "input_mv", "transistor_ns", "model_ns", "error_pct"],
          c_rows)
    cols = list(summary[0])
    write("summary.csv", cols, [[s[k] for k in cols] for s in summary])
    for s in summary:
        print(", ".join(f"{k}={v}" for k, v in s.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
