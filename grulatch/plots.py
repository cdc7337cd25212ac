"""The datasheet's curves from one whole sign-off run."""

from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.axes import Axes
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter

from grulatch import model
from grulatch.modelbench import CHANNEL_CASES
from grulatch.rawfile import RawFileError, read_raw
from grulatch.results import RunError, row_values, run_name

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
          "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
THRESHOLD_CODES = (-15, -8, -4, -2, -1, 0, 1, 2, 4, 8, 15)
SIZE_IN = (6.4, 4.0)
DPI = 100
SMALL = 7
FLOOR_DECADES = -60.0
PLAIN = FuncFormatter(lambda x, _: f"{x:g}")


class PlotError(Exception):
    """A source of a curve that is missing or cannot be read."""


# sources

def check_report(run: Path) -> None:
    """The report marks a whole run. Its figures are each row's worst value only, so a
    corner's printed figures are read from that corner's log."""
    try:
        model.read_json(run / "report.json", "figures")
    except model.ModelError as exc:
        raise PlotError(f"{exc} (has the whole sign-off run finished?)") from exc


def printed(run: Path, bench: str, corner: str) -> tuple[Path, dict[str, float]]:
    """What a bench printed at one corner as 'name = value'."""
    log = run / "spec" / bench / corner / ("command.log" if bench == "model" else "post.log")
    if not log.is_file():
        raise PlotError(f"{log}: missing (did the {bench} bench run at {corner}?)")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise PlotError(f"{log}: unreadable value in {line.strip()!r}") from exc
    return log, values


def figure(source: tuple[Path, dict[str, float]], name: str) -> float:
    log, values = source
    if name not in values or not math.isfinite(values[name]):
        raise PlotError(f"{log}: no figure {name!r}")
    return values[name]


def spec_bound(config: Path, row: str, bound: str) -> float:
    """A row's limit from the configuration or the file it includes."""
    seen = []
    path = config
    while True:
        if not path.is_file():
            raise PlotError(f"{path}: missing")
        try:
            data = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
            raise PlotError(f"{path}: unreadable: {exc}") from exc
        for spec in data.get("spec", []):
            if spec.get("name") == row and bound in spec:
                return float(spec[bound])
        seen.append(str(path))
        if "include" not in data:
            raise PlotError(f"no {bound} of row {row!r} in {', '.join(seen)}")
        path = Path(data["include"])


def model_run(run: Path, corner: str) -> tuple[model.Params, dict, Path]:
    path = run / "spec" / "model" / corner / "model.json"
    params = model.load_params(path)
    return params, json.loads(path.read_text()), path


def series(table: dict, keys: tuple[str, ...], path: Path) -> np.ndarray:
    """A list of finite numbers at table[keys[0]][keys[1]]..."""
    val = table
    for key in keys:
        if not isinstance(val, dict) or key not in val:
            raise PlotError(f"{path}: no {'.'.join(keys)}")
        val = val[key]
    try:
        arr = np.asarray(val, float)
    except (TypeError, ValueError) as exc:
        raise PlotError(f"{path}: {'.'.join(keys)} is not numbers") from exc
    if arr.size == 0 or not np.all(np.isfinite(arr)):
        raise PlotError(f"{path}: {'.'.join(keys)} is empty or not finite")
    return arr


def corner_temperature(run: Path, corner: str) -> float:
    path = run / "spec" / "model" / corner / "header.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    m = re.search(r"^\.temp\s+(\S+)", path.read_text(errors="replace"), re.M | re.I)
    if not m:
        raise PlotError(f"{path}: no .temp line")
    return float(m.group(1))


def read_record(path: Path, columns: tuple[str, ...], name: str) -> dict[str, np.ndarray]:
    """A long record of the run: '#' comment lines, one naming the run, then CSV with a
    header."""
    if not path.is_file():
        raise PlotError(f"{path}: missing (make records writes the long records)")
    lines = path.read_text(errors="replace").splitlines()
    comments = [ln for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    if not any(f"from {name}" in ln for ln in comments):
        raise PlotError(f"{path}: no comment line names the run {name!r}; the record is "
                        "from another run or unnamed")
    reader = csv.DictReader(body)
    if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
        raise PlotError(f"{path}: columns {reader.fieldnames}, need {', '.join(columns)}")
    rows = list(reader)
    if not rows:
        raise PlotError(f"{path}: no data")
    out = {"corner": np.array([r["corner"] for r in rows])}
    for col in columns:
        if col == "corner":
            continue
        try:
            out[col] = np.array([float(r[col]) for r in rows])
        except (TypeError, ValueError) as exc:
            raise PlotError(f"{path}: column {col} holds a value that is not a number") from exc
        if not np.all(np.isfinite(out[col])):
            raise PlotError(f"{path}: column {col} is not finite")
    unknown = sorted(set(out["corner"]) - set(CORNERS))
    if unknown:
        raise PlotError(f"{path}: unknown corners {', '.join(unknown)}")
    return out


# drawing

def new_figure(name: str) -> tuple[Figure, Axes]:
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    ax = fig.add_subplot()
    fig.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.16)
    fig.text(0.01, 0.012, f"generated by grulatch.plots from {name}", fontsize=6,
             color="0.4")
    ax.tick_params(labelsize=SMALL + 1)
    ax.set_axisbelow(True)
    ax.grid(True, which="major", lw=0.4, color="0.85")
    return fig, ax


def corner_handles(corners) -> list[Line2D]:
    return [Line2D([], [], color=COLORS[c], lw=1.5, label=c) for c in corners]


def two_legends(ax: Axes, corners, key: list[Line2D], corner_place: dict,
                key_place: dict) -> None:
    """The corners' colours and the line styles, each in its own box."""
    first = ax.legend(handles=corner_handles(corners), fontsize=SMALL, **corner_place)
    ax.add_artist(first)
    ax.legend(handles=key, fontsize=SMALL, **key_place)


def delay_overdrive(run: Path, name: str) -> Figure:
    fig, ax = new_figure(name)
    for corner in CORNERS:
        p, extra, path = model_run(run, corner)
        v = series(extra, ("strongarm_points", "overdrive_v"), path)
        delay = series(extra, ("strongarm_points", "delay_s"), path)
        rising = series(extra, ("strongarm_points", "rising"), path).astype(bool)
        if not v.shape == delay.shape == rising.shape:
            raise PlotError(f"{path}: overdrives, delays and directions differ in number")
        color = COLORS[corner]
        for up, marker, style in ((True, "^", "-"), (False, "v", "--")):
            if not np.any(rising == up):
                raise PlotError(f"{path}: no point with OUT {'rising' if up else 'falling'}")
            od = v[rising == up] - p.vos_rise if up else p.vos_fall - v[rising == up]
            ax.plot(od * 1e3, delay[rising == up] * 1e9, marker, color=color, ms=4, mfc="none")
            x = np.geomspace(1e-6, 0.1, 80)
            ax.plot(x * 1e3, model.law_delay(x, p.t0_rise if up else p.t0_fall, p) * 1e9,
                    style, color=color, lw=0.8)

        # the channel's decisions, placed at the StrongARM overdrive that the model gives them
        for case, (before, now, since) in CHANNEL_CASES.items():
            t = series(extra, ("channel_delay_s", "transistors", case), path)
            v_sa = model.preamp_output(now, before, since, p)
            od = v_sa - p.vos_rise if now > before else p.vos_fall - v_sa
            ax.plot(od * 1e3, float(t) * 1e9, "*", color=color, mec="black", mew=0.5, ms=8)

    ax.set_xscale("log")
    ax.xaxis.set_major_formatter(PLAIN)
    ax.set_xlabel("overdrive beyond the trip point at the StrongARM input (mV)",
                  fontsize=SMALL + 1)
    ax.set_ylabel("clock edge to OUT (ns)", fontsize=SMALL + 1)
    ax.set_title("StrongARM and NOR latch delay against overdrive", fontsize=SMALL + 2)
    key = [Line2D([], [], ls="none", marker="^", mfc="none", color="0.3", label="OUT rising"),
           Line2D([], [], ls="none", marker="v", mfc="none", color="0.3", label="OUT falling"),
           Line2D([], [], color="0.3", lw=0.8, label="model law, rising"),
           Line2D([], [], color="0.3", lw=0.8, ls="--", label="model law, falling"),
           Line2D([], [], ls="none", marker="*", color="0.6", mec="black", mew=0.5, ms=8,
                  label="channel at 0.3, 1, 10 mV")]
    # the key beside the axes: the five corners' curves fill them
    fig.subplots_adjust(right=0.76)
    two_legends(ax, CORNERS, key, {"loc": "upper left", "bbox_to_anchor": (1.01, 1)},
                {"loc": "lower left", "bbox_to_anchor": (1.01, 0)})
    return fig


def s_curve(records: Path, name: str) -> Figure:
    path = records / "s_curve.csv"
    rec = read_record(path, ("corner", "input_mv", "p_one_channel", "p_one_population"), name)
    fig, ax = new_figure(name)
    corners = [c for c in CORNERS if c in set(rec["corner"])]
    for corner in corners:
        sel = rec["corner"] == corner
        order = np.argsort(rec["input_mv"][sel])
        x = rec["input_mv"][sel][order]
        ax.plot(x, rec["p_one_channel"][sel][order], "-", color=COLORS[corner], lw=1)
        ax.plot(x, rec["p_one_population"][sel][order], "--", color=COLORS[corner], lw=1)
    ax.set_ylim(-0.02, 1.02)
    ax.set_xlabel("differential input (mV)", fontsize=SMALL + 1)
    ax.set_ylabel("P(OUT = 1)", fontsize=SMALL + 1)
    ax.set_title("S-curve of the model: one channel and the population", fontsize=SMALL + 2)
    key = [Line2D([], [], color="0.3", label="one channel"),
           Line2D([], [], color="0.3", ls="--", label="population")]
    two_legends(ax, corners, key, {"loc": "upper left"}, {"loc": "lower right"})
    return fig


def metastability(records: Path, name: str) -> Figure:
    path = records / "metastability.csv"
    rec = read_record(path, ("corner", "time_ns", "input_uv", "log10_p_unresolved"), name)
    fig, ax = new_figure(name)
    corners = [c for c in CORNERS if c in set(rec["corner"])]
    inputs = sorted(set(rec["input_uv"]))
    styles = ["-", "--", ":", "-."]
    if len(inputs) > len(styles):
        raise PlotError(f"{path}: {len(inputs)} input levels, more than the "
                        f"{len(styles)} line styles of one plot")
    for corner in corners:
        for level, style in zip(inputs, styles):
            sel = (rec["corner"] == corner) & (rec["input_uv"] == level)
            order = np.argsort(rec["time_ns"][sel])
            ax.plot(rec["time_ns"][sel][order], rec["log10_p_unresolved"][sel][order], style,
                    color=COLORS[corner], lw=1)
    # decades far below one failure in 1e9 years would only squeeze the plot
    low = rec["log10_p_unresolved"].min(initial=0.0)
    ax.set_ylim(max(low, FLOOR_DECADES) - 2, 2)
    ax.yaxis.set_major_formatter(FuncFormatter(lambda x, _: f"1e{x:g}"))
    ax.set_xlabel("time after the clock edge (ns)", fontsize=SMALL + 1)
    ax.set_ylabel("probability unresolved", fontsize=SMALL + 1)
    ax.set_title("Metastability: decisions unresolved after the edge", fontsize=SMALL + 2)
    key = [Line2D([], [], color="0.3", ls=style, label=f"input {level:g} uV")
           for level, style in zip(inputs, styles)]
    two_legends(ax, corners, key, {"loc": "upper right"}, {"loc": "lower left"})
    return fig


def threshold_transfer(run: Path, name: str) -> Figure:
    source = printed(run, "threshold", "tt")
    trips = np.array([figure(source, f"trip_{'m' if c < 0 else 'p'}{abs(c)}_mv")
                      for c in THRESHOLD_CODES])
    lsb = figure(source, "lsb_mv")
    codes = np.array(THRESHOLD_CODES)
    ideal = trips[codes == 0][0] + codes * lsb
    fig, ax = new_figure(name)
    ax.plot(codes, ideal, "-", color="0.6", lw=1, label=f"ideal, end-point LSB {lsb:.3g} mV")
    ax.plot(codes, trips, "o", color=COLORS["tt"], ms=4, label="trip point, tt")
    ax.set_xticks(codes)
    ax.set_xlabel("threshold code", fontsize=SMALL + 1)
    ax.set_ylabel("trip point (mV)", fontsize=SMALL + 1)
    ax.set_title("Threshold transfer at tt, hysteresis off", fontsize=SMALL + 2)
    ax.legend(fontsize=SMALL, loc="upper left")
    return fig


def hysteresis(run: Path, name: str) -> Figure:
    up, down = [], []
    for corner in CORNERS:
        source = printed(run, "hysteresis", corner)
        up.append(figure(source, "trip_up_mv"))
        down.append(figure(source, "trip_down_mv"))
    x = np.arange(len(CORNERS))
    fig, ax = new_figure(name)
    ax.vlines(x, down, up, color="0.8", lw=3)
    ax.plot(x, up, "^", color="tab:red", ms=6, label="input rising (trip up)")
    ax.plot(x, down, "v", color="tab:blue", ms=6, label="input falling (trip down)")
    for k in x:
        ax.text(k + 0.06, 0.5 * (up[k] + down[k]), f"width\n{up[k] - down[k]:.2f} mV",
                fontsize=SMALL, va="center")
    ax.margins(y=0.25)
    ax.set_xticks(x, CORNERS)
    ax.set_xlim(-0.5, len(CORNERS) - 0.5)
    ax.set_xlabel("corner", fontsize=SMALL + 1)
    ax.set_ylabel("trip point (mV)", fontsize=SMALL + 1)
    ax.set_title("Hysteresis: rising and falling trip points", fontsize=SMALL + 2)
    ax.legend(fontsize=SMALL, loc="upper center", ncol=2)
    return fig


def noise_density(run: Path, name: str) -> Figure:
    fig, ax = new_figure(name)
    handles = []
    for corner in CORNERS:
        p, _, _ = model_run(run, corner)
        raw = run / "spec" / "model" / corner / "model_preamp_noise.raw"
        waves = read_raw(raw, need=["onoise_spectrum"])
        density = np.abs(waves["onoise_spectrum"]) / p.gain
        temp = corner_temperature(run, corner)
        ax.plot(np.real(waves.x), density * 1e9, color=COLORS[corner], lw=1)
        handles.append(Line2D([], [], color=COLORS[corner], label=f"{corner}, {temp:g} C"))
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.yaxis.set_major_formatter(PLAIN)
    ax.set_xlabel("frequency (Hz)", fontsize=SMALL + 1)
    ax.set_ylabel(r"input-referred noise (nV/$\sqrt{\mathrm{Hz}}$)", fontsize=SMALL + 1)
    ax.set_title("Preamplifier noise density, each corner at its own temperature",
                 fontsize=SMALL + 2)
    ax.legend(handles=handles, fontsize=SMALL, loc="upper right")
    return fig


def supply_current(run: Path, config: Path, name: str) -> Figure:
    corners_row = row_values(run, "supply_current_corners")
    typical = row_values(run, "supply_current")
    limit = spec_bound(config, "supply_current_corners", "max")
    missing = [f"supply_current_corners at {c}" for c in CORNERS if c not in corners_row]
    missing += [] if "tt" in typical else ["supply_current at tt"]
    if missing:
        raise PlotError(f"{run / 'spec' / 'values.csv'}: no {', '.join(missing)}")
    rows = [corners_row[c] for c in CORNERS] + [typical["tt"]]
    if any(unit != "uA" for _, unit, _ in rows):
        raise PlotError(f"{run / 'spec' / 'values.csv'}: supply current not in uA")
    x = np.arange(len(CORNERS))
    fig, ax = new_figure(name)
    ax.bar(x, [corners_row[c][0] for c in CORNERS], width=0.5,
           color=[COLORS[c] for c in CORNERS], alpha=0.8)
    for k, corner in enumerate(CORNERS):
        ax.annotate(f"{corners_row[corner][0]:.1f}", (k, corners_row[corner][0]),
                    xytext=(0, 6), textcoords="offset points", ha="center", fontsize=SMALL)
    ax.plot(0, typical["tt"][0], "D", color="white", mec="black", ms=5,
            label="row supply_current, tt")
    ax.axhline(limit, color="tab:red", ls="--", lw=1, label=f"limit {limit:g} uA")
    ax.set_xticks(x, CORNERS)
    ax.set_ylim(0, 1.3 * max(limit, max(v for v, _, _ in rows)))
    ax.set_xlabel("corner", fontsize=SMALL + 1)
    ax.set_ylabel("supply current (uA)", fontsize=SMALL + 1)
    ax.set_title("Supply current at 50 MHz", fontsize=SMALL + 2)
    ax.legend(fontsize=SMALL, loc="upper left", ncol=2)
    return fig


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m grulatch.plots")
    parser.add_argument("run", type=Path, help="the sign-off run's folder")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--records", type=Path, default=Path("doc/records"))
    parser.add_argument("--config", type=Path, default=Path("signoff/grulatch.toml"))
    args = parser.parse_args(argv)

    # every source is read before any file is written, so that a failure leaves none
    try:
        name = run_name(args.run)
        check_report(args.run)
        figures = {
            "delay_overdrive": delay_overdrive(args.run, name),
            "s_curve": s_curve(args.records, name),
            "metastability": metastability(args.records, name),
            "threshold_transfer": threshold_transfer(args.run, name),
            "hysteresis": hysteresis(args.run, name),
            "noise_density": noise_density(args.run, name),
            "supply_current": supply_current(args.run, args.config, name),
        }
    except (PlotError, RunError, model.ModelError, RawFileError, OSError) as exc:
        print(f"grulatch.plots: {exc}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for stem, fig in figures.items():
        fig.savefig(args.out / f"{stem}.png", dpi=DPI)
    return 0


if __name__ == "__main__":
    sys.exit(main())
