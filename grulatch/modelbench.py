"""The model's command bench: block runs at one corner, the fits, and the channel's delay."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from grulatch import model
from grulatch.measure import MeasurementError, delay_after_edge
from grulatch.post import PERIOD, edge, channel_delays
from grulatch.rawfile import RawFileError, read_raw

ROOT = Path.cwd()
STD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# the kit's cells that the block decks use: the output load and the clock buffer
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_2")

# the StrongARM bench's cycles: overdrive at the StrongARM input, V, and whether it is
# timed; each timed small overdrive follows a cycle that set OUT the other way
SA_SET = 30e-3
SA_TAIL = [0.03e-3, 0.05e-3, 0.1e-3, 0.2e-3, 0.3e-3]
SA_LARGE = [1e-3, 3e-3, 10e-3]
SA_CYCLES = ([(-SA_SET, False)]
             + [c for lv in SA_TAIL for c in ((lv, True), (SA_SET, False), (-lv, True),
                                              (-SA_SET, False))]
             + [c for lv in SA_LARGE for c in ((lv, True), (-lv, True))])
# the delay law where the channel's decisions at 0.3 to 10 mV put the StrongARM; the
# metastable tail below
LAW_RANGE = (0.3e-3, 10e-3)
TAIL_RANGE = (0.03e-3, 0.3e-3)
SA_INPUT_CHANGE = 5e-9   # s after each edge
KICK_OVERDRIVE = 10e-3   # about the gain times the kickback bench's 2 mV
# metastability: a decision unresolved when the clock falls is lost; the input uniform
# over the decision row's +-2 mV
RESOLVE_TIME = 10e-9
METASTABLE_SPAN = 2e-3

# the delay bench's two decisions: input before, input at the edge, time since the step
DELAY_CASES = {"rise": (-10e-3, 1e-3, edge(1) - 20.05e-9),
               "fall": (10e-3, -1e-3, edge(3) - 60.05e-9)}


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


def run_deck(deck: Path, name: str, folder: Path, params: dict[str, float] | None = None,
             load_cell: str = "") -> dict[str, float]:
    """Write DECK with the corner's header and netlist, run it in batch, and return the
    values that it echoes as 'model: NAME = VALUE'."""
    lines = inline(deck, ROOT)
    head = [lines[0],
            f".include {_env('SIGNOFF_HEADER')}",
            f".include {_env('SIGNOFF_NETLIST')}"]
    if load_cell:
        head.append(load_cell)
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


def preamp_params(folder: Path) -> dict[str, float]:
    """Gain, poles, offset and noise of copy a; output impedance and reverse coupling of
    copy b."""
    vals = run_deck(ROOT / "benches/blocks/model_preamp.sp", "model_preamp", folder)
    for key in ("vod0", "vocm", "onoise_total"):
        if key not in vals:
            raise BenchError(f"model_preamp: {key} not printed")
    ac = read_raw(folder / "model_preamp_ac.raw",
                  need=["v(outp)", "v(outn)", "v(inp2)", "v(inn2)", "v(outp2)", "v(outn2)"])
    f = np.real(ac.x)
    s = 2j * np.pi * f
    h = ac["v(outp)"] - ac["v(outn)"]
    gain = float(abs(h[0]))
    # two poles: 1/H = (1 + s (t1 + t2) + s^2 t1 t2) / A, up to twice the -3 dB frequency
    f3 = corner_frequency(f, np.abs(h), "gain")
    band = f <= 2 * f3
    a = np.column_stack([s[band], s[band] ** 2])
    rhs = gain / h[band] - 1
    coef, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]),
                               np.concatenate([rhs.real, rhs.imag]), rcond=None)
    tsum, tprod = coef
    disc = tsum ** 2 - 4 * tprod
    if tsum <= 0 or tprod <= 0:
        raise BenchError(f"model_preamp: no two-pole fit (sum {tsum:.3g}, product {tprod:.3g})")
    # complex poles: the critically damped pair of the same sum
    root = np.sqrt(max(disc, 0.0))
    tau_pre, tau_in = (tsum + root) / 2, (tsum - root) / 2
    zd = ac["v(outp2)"] - ac["v(outn2)"]
    rd = float(abs(zd[0]))
    fz = corner_frequency(f, np.abs(zd), "output impedance")
    cd = 1 / (2 * np.pi * fz * rd)
    hrev = (ac["v(inp2)"] - ac["v(inn2)"]) / zd
    return {"gain": gain, "tau_pre": float(tau_pre), "tau_in": float(tau_in),
            "f3db": f3, "vos_pre": -vals["vod0"] / gain, "vocm": vals["vocm"],
            "noise_in": vals["onoise_total"] / gain, "rdrv": rd / 2, "cdrv": 2 * cd,
            "_hrev": (f, hrev)}


def decided_against(t: np.ndarray, q: np.ndarray, vdd: float, k: int, od: float) -> bool:
    """OUT sits at the level against the overdrive both before edge k and before the next."""
    before, after = (float(np.interp(edge(j) - 1e-9, t, q)) for j in (k, k + 1))
    against = (lambda v: v < 0.1 * vdd) if od > 0 else (lambda v: v > 0.9 * vdd)
    return against(before) and against(after)


def strongarm_points(folder: Path, pre: dict, vdd: float,
                     load: str) -> tuple[np.ndarray, np.ndarray, float, list[float]]:
    run_deck(ROOT / "benches/blocks/model_strongarm.sp", "model_strongarm", folder,
             {"vic": pre["vocm"], "rdrv": pre["rdrv"], "cdrv": pre["cdrv"]}, load)
    w = read_raw(folder / "model_strongarm.raw", need=["v(clk)", "v(q)", "v(ip)", "v(in)"])
    t, clk, q = w.x, w["v(clk)"], w["v(q)"]
    vd = w["v(ip)"] - w["v(in)"]
    ods, delays, kicks, wrong = [], [], [], []
    for k, (od, timed) in enumerate(SA_CYCLES):
        if not timed:
            continue
        if decided_against(t, q, vdd, k, od):
            # within the StrongARM's own offset
            wrong.append(od)
            continue
        d = delay_after_edge(t, clk, q, vdd, edge(k), PERIOD)
        if d.crossings != 1:
            raise BenchError(f"model_strongarm: OUT crossed VDD/2 {d.crossings} times at "
                             f"{od * 1e3:g} mV")
        ods.append(od)
        delays.append(d.delay)
        if abs(od) == KICK_OVERDRIVE:
            win = (t >= d.clock_edge) & (t < d.clock_edge + SA_INPUT_CHANGE - 0.2e-9)
            base = float(np.interp(d.clock_edge, t, vd))
            kicks.append(float(np.max(np.abs(vd[win] - base))))
    if not kicks:
        raise BenchError("model_strongarm: no cycle at the kick's overdrive")
    if any(abs(x) >= 1e-3 for x in wrong):
        raise BenchError(f"model_strongarm: decided against overdrives {wrong} V")
    return np.array(ods), np.array(delays), float(np.mean(kicks)), wrong


def fit_range(ods: np.ndarray, delays: np.ndarray, wrong: list[float], vdd: float,
              span: tuple[float, float], vos: tuple[float, float] | None = None) -> dict[str, float]:
    """The law over one range of overdrives; the trip points come from the tail, where
    they tell."""
    sel = (np.abs(ods) >= span[0] * 0.999) & (np.abs(ods) <= span[1] * 1.001)
    return model.fit_delay_law(ods[sel], delays[sel], vdd, against=np.array(wrong), vos=vos)


def transistor_delays(folder: Path, vdd: float, load: str) -> dict[str, float]:
    run_deck(ROOT / "benches/delay.sp", "channel_delay", folder, None, load)
    return channel_delays(folder / "delay.raw", vdd)


def main() -> int:
    try:
        folder = Path(_env("SIGNOFF_DIR"))
        vdd = float(_env("SIGNOFF_VDD"))
        corner = _env("SIGNOFF_CORNER")
        load = load_cell_text(Path(_env("PDK_ROOT")))

        pre = preamp_params(folder)
        ods, delays, kick, wrong = strongarm_points(folder, pre, vdd, load)
        tail = fit_range(ods, delays, wrong, vdd, TAIL_RANGE)
        law = fit_range(ods, delays, wrong, vdd, LAW_RANGE, (tail["vos_rise"], tail["vos_fall"]))
        f, hrev = pre.pop("_hrev")
        f_kick = 1 / (2 * np.pi * law["tau_r"])
        rev = float(np.interp(f_kick, f, np.abs(hrev)))
        p = model.Params(corner=corner, vdd=vdd, gain=pre["gain"], tau_pre=pre["tau_pre"],
                         tau_in=pre["tau_in"], vos_pre=pre["vos_pre"],
                         noise_in=pre["noise_in"], tau_r=law["tau_r"],
                         t0_rise=law["t0_rise"], t0_fall=law["t0_fall"],
                         vos_rise=law["vos_rise"], vos_fall=law["vos_fall"],
                         tau_m=tail["tau_r"], t0_m=max(tail["t0_rise"], tail["t0_fall"]),
                         kick_sa=kick, rev_coupling=rev)

        tran = transistor_delays(folder, vdd, load)
        mod = {name: model.channel_delay(now, before, dt, p)
               for name, (before, now, dt) in DELAY_CASES.items()}
        err = {name: abs(mod[name] - tran[name]) / tran[name] for name in mod}
        worst_tran = max(tran.values())
        worst_mod = max(mod.values())
        model.save_params(folder / "model.json", p, {
            "strongarm_points": {"overdrive_v": ods.tolist(), "delay_s": delays.tolist(),
                                  "decided_against_v": wrong},
            "fit": {"law_range_v": LAW_RANGE, "law_rms_s": law["fit_rms"],
                    "tail_range_v": TAIL_RANGE, "tail_rms_s": tail["fit_rms"],
                    "tail_t0_rise_s": tail["t0_rise"], "tail_t0_fall_s": tail["t0_fall"]},
            "drive": {"rdrv_ohm": pre["rdrv"], "cdrv_f": pre["cdrv"], "vic_v": pre["vocm"]},
            "channel_delay_s": {"transistors": tran, "model": mod},
        })
    except (BenchError, MeasurementError, RawFileError, model.ModelError, OSError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        return 1

    def emit(name: str, value: float) -> None:
        print(f"{name} = {value:.6g}")

    emit("gain", p.gain)
    emit("tau_pre_ns", p.tau_pre * 1e9)
    emit("tau_in_ns", p.tau_in * 1e9)
    emit("noise_uv", p.noise_in * 1e6)
    emit("tau_r_ps", p.tau_r * 1e12)
    emit("t0_rise_ns", p.t0_rise * 1e9)
    emit("t0_fall_ns", p.t0_fall * 1e9)
    emit("fit_rms_ps", law["fit_rms"] * 1e12)
    emit("tau_m_ps", p.tau_m * 1e12)
    emit("tail_rms_ps", tail["fit_rms"] * 1e12)
    emit("kick_in_mv", model.kickback_at_input(p) * 1e3)
    emit("mtbf_log10_years",
         -model.log10_failures_a_year(RESOLVE_TIME, p, METASTABLE_SPAN))
    emit("delay_rise_ns", tran["rise"] * 1e9)
    emit("delay_fall_ns", tran["fall"] * 1e9)
    emit("model_rise_ns", mod["rise"] * 1e9)
    emit("model_fall_ns", mod["fall"] * 1e9)
    emit("delay_ns", worst_tran * 1e9)
    emit("model_delay_ns", worst_mod * 1e9)
    # stricter than the worse delays' difference: the worse of the two directions' errors
    emit("delay_error_pct", 100 * max(err.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
