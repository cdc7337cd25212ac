"""The model's command bench: block runs at one corner, the fits, and the channel's delay."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from grulatch import model
from grulatch.measure import MeasurementError, delay_after_edge, edge_near
from grulatch.post import OVERDRIVE_EDGES, PERIOD, edge, overdrive_delays, overdrive_name
from grulatch.rawfile import RawFileError, read_raw
from grulatch.wired import WiredError, wire_lines

ROOT = Path.cwd()
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# the kit's cells that the block decks use: the output load and the clock buffer
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_2")
WIRES = "benches/wires.inc"
# the channel's nets in the block decks, for their wire loads
PREAMP_NETS = ("INP", "INN", "VBN", "VBP", "VBPC", "IBIAS")
STRONGARM_NETS = ("OUTP", "OUTN", "CLK", "S", "R", "OUT", "QB", "VBN", "VBP", "VBPC", "IBIAS")

# the StrongARM bench's cycles: a decision that sets OUT low, then alternating signs, so
# that each decision toggles OUT unless the one before went against its overdrive; the
# first is small, so that the next input settles from it
SA_SET = 1e-3
# near the StrongARM's trip point, V at its input
SA_TAIL = (0.03e-3, 0.05e-3, 0.1e-3, 0.2e-3)
# where the channel puts the StrongARM: these inputs at the channel times the gain
LAW_INPUTS = (0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3)
# the kick is read on the cycles at 3 mV, between the kickback bench's 2 and 5 mV
KICK_INPUT = 3e-3
SA_INPUT_CHANGE = 5e-9   # s after each edge
# the regeneration time constant: ln|V(DP) - V(DN)| from 1 mV to a tenth of the supply,
# on the decision that lingers longest there, the one nearest the trip point
REGENERATION_FROM = 1e-3
REGENERATION_TO = 0.1
# the StrongARM's noise: white above its flicker corner, from .noise, read at 1 to 3 GHz;
# its S-curve from 15 decisions at each of eight levels at its input, 8 ns a decision
WHITE_BAND = (1e9, 3e9)
SCURVE_LEVELS = (-0.6e-3, -0.3e-3, -0.15e-3, -0.05e-3, 0.05e-3, 0.15e-3, 0.3e-3, 0.6e-3)
SCURVE_CYCLES = 15
SCURVE_PERIOD = 8e-9
SCURVE_FIRST_EDGE = 2.55e-9
SCURVE_READ = 2.8e-9     # s after the edge, before CLK falls
NOISE_SAMPLE = 20e-12
# metastability: a decision unresolved when the clock falls is lost; the input uniform
# over the decision row's +-2 mV
RESOLVE_TIME = 10e-9
METASTABLE_SPAN = 2e-3

# the channel's timed decisions in benches/delay_overdrive.sp, by name: input before and
# at the edge, V, and the time since the step, s
CHANNEL_CASES = {
    overdrive_name(now): (before * 1e-3, now * 1e-3, edge(k) - edge(k - 1) - 10e-9)
    for k, before, now in OVERDRIVE_EDGES}
# rows: the locked one at 1 mV, the law's ends at 0.3 and 10 mV, the slope between them
ERROR_ROWS = {"delay_error_pct": ("delay_p1", "delay_m1"),
              "error_0p3mv_pct": ("delay_p03", "delay_m03"),
              "error_10mv_pct": ("delay_p10", "delay_m10")}
SLOPES = (("delay_p03", "delay_p10"), ("delay_m03", "delay_m10"))


def sa_overdrives(gain: float) -> list[float]:
    """Overdrive at the StrongARM of each cycle; all but the first are timed."""
    levels = list(SA_TAIL) + [gain * v for v in LAW_INPUTS]
    return [-SA_SET] + [s * v for v in levels for s in (1, -1)]


class BenchError(Exception):
    """A block run that failed or printed what the bench cannot read."""


def _env(name: str) -> str:
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"{name} is not set: run this as signoff's command bench")
    return val


def inline(path: Path, root: Path) -> list[str]:
    """A deck's lines with its project includes written out; the kit's standard-cell
    library is left out (the load cell is written in from it)."""
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and "sky130_fd_sc_hd.spice" in m.group(1):
            continue
        if m and m.group(1).startswith("$ROOT/"):
            out += inline(root / m.group(1)[len("$ROOT/"):], root)
            continue
        out.append(line.replace("$ROOT", str(root)))
    return out


def load_cell_text(pdk_root: Path) -> str:
    text = (pdk_root / STD_CELLS).read_text()
    found = []
    for name in KIT_CELLS:
        m = re.search(rf"^\.subckt {name}\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not m:
            raise BenchError(f"{name} not found in the kit's standard cells")
        found.append(m.group(0))
    return "\n".join(found)


def wire_loads(nets: dict[str, str], tag: str = "") -> list[str]:
    """The channel's wire capacitors of benches/wires.inc on the nets that a block deck
    models, renamed to the deck's nets (channel net: deck net); VSS is the deck's ground."""
    out = []
    for cap in wire_lines((ROOT / WIRES).read_text()):
        name, a, b, val = cap.split()
        ends = [n.upper() for n in (a, b)]
        if all(n == "VSS" or n in nets for n in ends):
            a, b = ("0" if n == "VSS" else nets[n] for n in ends)
            out.append(f"{name}{tag} {a} {b} {val}")
    return out


def run_deck(deck: Path, name: str, folder: Path, params: dict[str, float] | None = None,
             load_cell: str = "", wires: list[str] | None = None) -> dict[str, float]:
    """Write DECK with the corner's header and netlist, run it in batch, and return the
    values that it echoes as 'model: NAME = VALUE'."""
    lines = inline(deck, ROOT)
    head = [lines[0],
            f".include {_env('SIGNOFF_HEADER')}",
            f".include {_env('SIGNOFF_NETLIST')}"]
    if load_cell:
        head.append(load_cell)
    head += wires or []
    for key, val in (params or {}).items():
        head.append(f".param {key}={val:.9g}")
    run = folder / f"{name}.sp"
    run.write_text("\n".join(head + lines[1:]) + "\n")
    log = folder / f"{name}.log"
    with log.open("w") as fh:
        rc = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|simulation\(s\) aborted|timestep too small", ln, re.I)]
    if rc != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {rc}; {bad[:3]} (see {log})")
    values = {}
    for m in re.finditer(r"^model: (\w+) = (\S+)", text, re.M):
        try:
            values[m.group(1)] = float(m.group(2))
        except ValueError as exc:
            raise BenchError(f"{name}: unreadable value {m.group(0)!r}") from exc
    return values


def corner_frequency(f: np.ndarray, mag: np.ndarray, name: str) -> float:
    """First frequency at which a response falls 3 dB under its value at the lowest one."""
    below = np.nonzero(mag < mag[0] / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise BenchError(f"model_preamp: the {name} does not fall 3 dB within the sweep")
    return float(f[below[0]])


def fit_poles_zero(f: np.ndarray, h: np.ndarray, f_max: float) -> tuple[float, float, float]:
    """Two poles and a zero of H = A (1 + s tz) / ((1 + s t1)(1 + s t2)) up to f_max, A
    being H at the lowest frequency, by linear least squares on
    A (1 + s tz) - H s (t1 + t2) - H s^2 t1 t2 = H. Complex poles give the critically
    damped pair of the same sum. Returns t1 >= t2 and tz."""
    gain = float(abs(h[0]))
    band = f <= f_max
    s = 2j * np.pi * f[band]
    a = np.column_stack([gain * s, -h[band] * s, -h[band] * s ** 2])
    rhs = h[band] - gain
    coef, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]),
                               np.concatenate([rhs.real, rhs.imag]), rcond=None)
    tau_zero, tsum, tprod = (float(x) for x in coef)
    if tsum <= 0 or tprod <= 0:
        raise BenchError(f"model_preamp: no two-pole fit (sum {tsum:.3g}, product {tprod:.3g})")
    root = np.sqrt(max(tsum ** 2 - 4 * tprod, 0.0))
    return (tsum + root) / 2, (tsum - root) / 2, tau_zero


def preamp_params(folder: Path) -> dict[str, float]:
    """Gain, poles, offset and noise of copy a; output impedance and reverse coupling of
    copy b."""
    # copy b's outputs stand for the preamplifier alone: the StrongARM bench adds their
    # wires with the StrongARM
    wires = (wire_loads({n: n for n in PREAMP_NETS + ("OUTP", "OUTN")})
             + wire_loads({n: n + "2" for n in PREAMP_NETS}, "2"))
    vals = run_deck(ROOT / "benches/blocks/model_preamp.sp", "model_preamp", folder,
                    wires=wires)
    for key in ("vod0", "vocm", "onoise_total"):
        if key not in vals:
            raise BenchError(f"model_preamp: {key} not printed")
    ac = read_raw(folder / "model_preamp_ac.raw",
                  need=["v(outp)", "v(outn)", "v(inp2)", "v(inn2)", "v(outp2)", "v(outn2)"])
    f = np.real(ac.x)
    h = ac["v(outp)"] - ac["v(outn)"]
    gain = float(abs(h[0]))
    f3 = corner_frequency(f, np.abs(h), "gain")
    tau_pre, tau_in, tau_zero = fit_poles_zero(f, h, 2 * f3)
    zd = ac["v(outp2)"] - ac["v(outn2)"]
    rd = float(abs(zd[0]))
    fz = corner_frequency(f, np.abs(zd), "output impedance")
    cd = 1 / (2 * np.pi * fz * rd)
    hrev = (ac["v(inp2)"] - ac["v(inn2)"]) / zd
    return {"gain": gain, "tau_pre": tau_pre, "tau_in": tau_in, "tau_zero": tau_zero,
            "f3db": f3, "vos_pre": -vals["vod0"] / gain, "vocm": vals["vocm"],
            "noise_in": vals["onoise_total"] / gain, "rdrv": rd / 2, "cdrv": 2 * cd,
            "_hrev": (f, hrev)}


@dataclass
class Decision:
    level: float               # V, the overdrive set
    v_edge: float              # V, the StrongARM's differential input at the clock edge
    high_before: bool          # OUT before the edge
    high_after: bool           # OUT before the next edge
    delay: float | None        # s, when OUT toggled
    regeneration: tuple[float, float, float] | None   # tau, span, misfit


def out_levels(t: np.ndarray, q: np.ndarray, vdd: float, k: int) -> tuple[bool, bool]:
    """OUT high before edge k, and before the next."""
    levels = []
    for j in (k, k + 1):
        x = float(np.interp(edge(j) - 1e-9, t, q))
        if 0.1 * vdd <= x <= 0.9 * vdd:
            raise BenchError(f"model_strongarm: OUT between the rails before edge {j}")
        levels.append(x > 0.5 * vdd)
    return levels[0], levels[1]


def strongarm_points(folder: Path, pre: dict, vdd: float, load: str) -> list[Decision]:
    levels = sa_overdrives(pre["gain"])
    params = {"vic": pre["vocm"], "rdrv": pre["rdrv"], "cdrv": pre["cdrv"]}
    params.update({f"od{k}": od for k, od in enumerate(levels)})
    deck = ROOT / "benches/blocks/model_strongarm.sp"
    text = deck.read_text()
    if f"{{od{len(levels) - 1}}}" not in text or f"{{od{len(levels)}}}" in text:
        raise BenchError(f"{deck.name}: its cycles are not the bench's {len(levels)}")
    run_deck(deck, "model_strongarm", folder, params, load,
             wire_loads({n: n for n in STRONGARM_NETS}))
    w = read_raw(folder / "model_strongarm.raw",
                 need=["v(clk)", "v(out)", "v(outp)", "v(outn)", "v(xsa.dp)", "v(xsa.dn)"])
    t, clk, q = w.x, w["v(clk)"], w["v(out)"]
    vd = w["v(outp)"] - w["v(outn)"]
    latch = w["v(xsa.dp)"] - w["v(xsa.dn)"]
    out = []
    for k, od in enumerate(levels):
        if k == 0:
            continue
        t_edge = edge_near(t, clk, vdd, edge(k))
        before, after = out_levels(t, q, vdd, k)
        delay = None
        if before != after:
            d = delay_after_edge(t, clk, q, vdd, edge(k), PERIOD)
            if d.crossings != 1:
                raise BenchError(f"model_strongarm: OUT crossed VDD/2 {d.crossings} times "
                                 f"at {od * 1e3:g} mV")
            delay = d.delay
        high = (t >= t_edge) & (t < t_edge + PERIOD / 2)
        try:
            regen = model.regeneration_time_constant(t[high], latch[high], REGENERATION_FROM,
                                                     REGENERATION_TO * vdd)
        except model.ModelError:
            regen = None
        out.append(Decision(od, float(np.interp(t_edge, t, vd)), before, after, delay, regen))
    wrong = [d.v_edge for d in out if abs(d.v_edge) >= 1e-3 and (d.v_edge > 0) != d.high_after]
    if wrong:
        raise BenchError(f"model_strongarm: decided against inputs {wrong} V")
    return out


def strongarm_kick(folder: Path, gain: float, vdd: float) -> float:
    """Peak differential kick at the StrongARM's input in the cycles at KICK_INPUT, from
    the clock edge until the input changes."""
    w = read_raw(folder / "model_strongarm.raw", need=["v(clk)", "v(outp)", "v(outn)"])
    t = w.x
    vd = w["v(outp)"] - w["v(outn)"]
    kicks = []
    for k, od in enumerate(sa_overdrives(gain)):
        if k == 0 or abs(abs(od) - gain * KICK_INPUT) > 1e-9:
            continue
        t_edge = edge_near(t, w["v(clk)"], vdd, edge(k))
        win = (t >= t_edge) & (t < t_edge + SA_INPUT_CHANGE - 0.2e-9)
        kicks.append(float(np.max(np.abs(vd[win] - np.interp(t_edge, t, vd)))))
    if not kicks:
        raise BenchError("model_strongarm: no cycle at the kick's overdrive")
    return float(np.mean(kicks))


def metastable_tau(decisions: list[Decision]) -> tuple[float, float, float]:
    """The regeneration time constant of the decision whose latch outputs took longest to
    part, with that time and the misfit."""
    seen = [d.regeneration for d in decisions if d.regeneration is not None]
    if not seen:
        raise BenchError("model_strongarm: no decision shows the latch's exponential growth")
    return max(seen, key=lambda r: r[1])


def transistor_delays(folder: Path, vdd: float, load: str) -> dict[str, float]:
    run_deck(ROOT / "benches/delay_overdrive.sp", "channel_delay", folder, None, load)
    return overdrive_delays(folder / "delay_overdrive.raw", vdd)


def model_rows(model_delay: dict[str, float], tran: dict[str, float]) -> dict[str, float]:
    """The rows' figures, model against transistors: the worse direction's error in delay
    at 1, 0.3 and 10 mV, and in the delay's fall from 0.3 to 10 mV, in percent."""
    rows = {name: 100 * max(abs(model_delay[c] - tran[c]) / tran[c] for c in cases)
            for name, cases in ERROR_ROWS.items()}
    rows["slope_error_pct"] = 100 * max(
        abs((model_delay[a] - model_delay[b]) - (tran[a] - tran[b])) / (tran[a] - tran[b])
        for a, b in SLOPES)
    return rows


def strongarm_noise(folder: Path, vic: float, vdd: float, load: str) -> dict[str, float]:
    """The StrongARM's input-referred noise: its white density from a .noise in the
    sampling phase, the rms that this density moves its decisions by from an S-curve of
    repeated decisions, and the flicker part below the bandwidth that the S-curve implies,
    integrated from 1 Hz."""
    wires = wire_loads({"S": "S", "R": "R"})
    run_deck(ROOT / "benches/blocks/model_strongarm_noise.sp", "model_strongarm_noise", folder,
             {"vic": vic}, "", wires)
    w = read_raw(folder / "model_strongarm_noise.raw", need=["inoise_spectrum"])
    f = np.real(w.x)
    density = np.abs(w["inoise_spectrum"])
    band = (f >= WHITE_BAND[0]) & (f <= WHITE_BAND[1])
    if not np.any(band):
        raise BenchError("model_strongarm_noise: no points in the white band")
    white = float(np.min(density[band]))

    params = {"vic": vic, "en": white / np.sqrt(2 * NOISE_SAMPLE)}
    params.update({f"lv{k}": lv for k, lv in enumerate(SCURVE_LEVELS)})
    run_deck(ROOT / "benches/blocks/model_strongarm_scurve.sp", "model_strongarm_scurve",
             folder, params, load, wires)
    w = read_raw(folder / "model_strongarm_scurve.raw", need=["v(clk)", "v(xsa.dp)", "v(xsa.dn)"])
    t, latch = w.x, w["v(xsa.dp)"] - w["v(xsa.dn)"]
    ones = []
    for lv in range(len(SCURVE_LEVELS)):
        count = 0
        for k in range(lv * SCURVE_CYCLES, (lv + 1) * SCURVE_CYCLES):
            t_edge = edge_near(t, w["v(clk)"], vdd, SCURVE_FIRST_EDGE + k * SCURVE_PERIOD,
                               window=1e-9)
            # a decision still regenerating has its sign already
            x = float(np.interp(t_edge + SCURVE_READ, t, latch))
            if abs(x) < 0.05 * vdd:
                raise BenchError(f"model_strongarm_scurve: decision {k} unresolved")
            # OUT high: DP falls first
            count += x < 0
        ones.append(count / SCURVE_CYCLES)
    try:
        trip, sigma = model.fit_s_curve(np.array(SCURVE_LEVELS), np.array(ones), SCURVE_CYCLES)
    except model.ModelError as exc:
        raise BenchError(f"model_strongarm_scurve: {exc}; decided 1 in {ones}") from exc
    bandwidth = sigma ** 2 / white ** 2
    low = (f >= 1.0) & (f <= bandwidth)
    flicker = float(np.trapezoid(np.maximum(density[low] ** 2 - white ** 2, 0.0), f[low]))
    return {"white_nv": white * 1e9, "scurve_uv": sigma * 1e6, "scurve_trip_uv": trip * 1e6,
            "bandwidth_ghz": bandwidth * 1e-9, "flicker_uv": np.sqrt(flicker) * 1e6,
            "sigma": float(np.hypot(sigma, np.sqrt(flicker)))}


def noise_main() -> int:
    """The channel's input-referred noise: the preamplifier's .noise, and the StrongARM's
    over the gain."""
    try:
        folder = Path(_env("SIGNOFF_DIR"))
        vdd = float(_env("SIGNOFF_VDD"))
        load = load_cell_text(Path(_env("PDK_ROOT")))
        pre = preamp_params(folder)
        sa = strongarm_noise(folder, pre["vocm"], vdd, load)
    except (BenchError, MeasurementError, RawFileError, WiredError, model.ModelError,
            OSError) as exc:
        print(f"model noise bench: {exc}", file=sys.stderr)
        return 1
    print(f"gain = {pre['gain']:.6g}")
    print(f"preamp_uv = {pre['noise_in'] * 1e6:.6g}")
    for name in ("white_nv", "scurve_uv", "scurve_trip_uv", "bandwidth_ghz", "flicker_uv"):
        print(f"strongarm_{name} = {sa[name]:.6g}")
    print(f"strongarm_uv = {sa['sigma'] * 1e6:.6g}")
    print(f"strongarm_in_uv = {sa['sigma'] / pre['gain'] * 1e6:.6g}")
    print(f"input_uv = {np.hypot(pre['noise_in'], sa['sigma'] / pre['gain']) * 1e6:.6g}")
    return 0


def main() -> int:
    try:
        folder = Path(_env("SIGNOFF_DIR"))
        vdd = float(_env("SIGNOFF_VDD"))
        corner = _env("SIGNOFF_CORNER")
        load = load_cell_text(Path(_env("PDK_ROOT")))

        pre = preamp_params(folder)
        decisions = strongarm_points(folder, pre, vdd, load)
        tau_m, span_m, misfit_m = metastable_tau(decisions)
        timed = [d for d in decisions if d.delay is not None]
        held_low = [d.v_edge for d in decisions if not (d.high_before or d.high_after)]
        held_high = [d.v_edge for d in decisions if d.high_before and d.high_after]
        law = model.fit_delay_law(np.array([d.v_edge for d in timed]),
                                  np.array([d.delay for d in timed]),
                                  np.array([d.high_after for d in timed]), vdd, tau_m,
                                  held_low=held_low, held_high=held_high)
        kick = strongarm_kick(folder, pre["gain"], vdd)
        f, hrev = pre.pop("_hrev")
        f_kick = 1 / (2 * np.pi * law["tau_far"])
        rev = float(np.interp(f_kick, f, np.abs(hrev)))
        p = model.Params(corner=corner, vdd=vdd, gain=pre["gain"], tau_pre=pre["tau_pre"],
                         tau_in=pre["tau_in"], tau_zero=pre["tau_zero"], vos_pre=pre["vos_pre"],
                         noise_in=pre["noise_in"], tau_far=law["tau_far"], tau_m=tau_m,
                         v_tail=law["v_tail"], t0_rise=law["t0_rise"], t0_fall=law["t0_fall"],
                         vos_rise=law["vos_rise"], vos_fall=law["vos_fall"],
                         kick_sa=kick, rev_coupling=rev)

        tran = transistor_delays(folder, vdd, load)
        mod = {name: model.channel_delay(now, before, since, p)
               for name, (before, now, since) in CHANNEL_CASES.items()}
        rows = model_rows(mod, tran)
        model.save_params(folder / "model.json", p, {
            "strongarm_points": {
                "overdrive_v": [d.v_edge for d in timed],
                "delay_s": [d.delay for d in timed],
                "rising": [d.high_after for d in timed],
                "set_v": [d.level for d in timed],
                "held_low_v": held_low, "held_high_v": held_high},
            "fit": {"law_rms_s": law["fit_rms"], "tau_m_span_s": span_m,
                    "tau_m_misfit": misfit_m},
            "drive": {"rdrv_ohm": pre["rdrv"], "cdrv_f": pre["cdrv"], "vic_v": pre["vocm"]},
            "channel_cases": {name: list(case) for name, case in CHANNEL_CASES.items()},
            "channel_delay_s": {"transistors": tran, "model": mod},
        })
    except (BenchError, MeasurementError, RawFileError, WiredError, model.ModelError,
            OSError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        return 1

    def emit(name: str, value: float) -> None:
        print(f"{name} = {value:.6g}")

    emit("gain", p.gain)
    emit("tau_pre_ns", p.tau_pre * 1e9)
    emit("tau_in_ns", p.tau_in * 1e9)
    emit("tau_zero_ns", p.tau_zero * 1e9)
    emit("noise_uv", p.noise_in * 1e6)
    emit("tau_far_ps", p.tau_far * 1e12)
    emit("tau_m_ps", p.tau_m * 1e12)
    # the regeneration row's figure, as the law before it was fitted at 0.3 to 10 mV
    emit("tau_r_ps", model.law_time_constant(p) * 1e12)
    emit("v_tail_mv", p.v_tail * 1e3)
    emit("t0_rise_ns", p.t0_rise * 1e9)
    emit("t0_fall_ns", p.t0_fall * 1e9)
    emit("fit_rms_ps", law["fit_rms"] * 1e12)
    emit("kick_in_mv", model.kickback_at_input(p) * 1e3)
    emit("mtbf_log10_years",
         -model.log10_failures_a_year(RESOLVE_TIME, p, METASTABLE_SPAN))
    for name in CHANNEL_CASES:
        emit(f"{name}_ns", tran[name] * 1e9)
        emit(f"model_{name}_ns", mod[name] * 1e9)
    emit("delay_ns", max(tran[c] for c in ERROR_ROWS["delay_error_pct"]) * 1e9)
    emit("model_delay_ns", max(mod[c] for c in ERROR_ROWS["delay_error_pct"]) * 1e9)
    for name, value in rows.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(noise_main() if sys.argv[1:] == ["noise"] else main())
