"""Preamplifier sizer from the gm/ID tables (python3 -m grulatch.sizer --tables DIR)."""

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from grulatch.gmid import Corner, TableError, read_corners

# budgets
I_TAIL = 60e-6
I_D = I_TAIL / 2
GMID_PAIR_TT = 15.5                         # the start; solved for GAIN_TT_TARGET
GAIN_TT_TARGET = 7.25
V_LOAD_TT = 0.48
GAIN_TT = (7.0, 7.5)
GAIN_MIN = 5.0
V_LOAD_MAX = {"ss_cold": 0.55, "ss_hot": 0.62}
V_LOAD_TRIP_MIN = 0.30                      # at the ff corners
I_DAC_FULL = 15 * 0.47e-6 + 0.88e-6         # threshold full scale plus hysteresis, one side
OFFSET_BUDGET_MV = 1.3
SIGMA_SA_MV = 4.0
PAIR_AREA_MIN = 60.0                        # um2 a device
LOAD_AREA_MIN = 23.0                        # um2 a resistor
TAU_OUT_MAX = 2e-9                          # s, at ss_hot
TAU_IN_MAX = 0.7e-9                         # s, 2 kOhm times the input capacitance
R_SENSOR = 2e3
C_NODE = 90e-15                             # F a output node in total
C_NODE_MIN = 50e-15                         # kT/C
# tables (grulatch.gmid): the pair at VDS 0.9 V, VSB 0.4 V; the tail at VDS 0.4 V
PAIR_TABLE = "nfet_01v8_lvt_vds900_vsb400.csv"
TAIL_TABLE = "nfet_01v8_vds400_vsb0.csv"

# kit (SKY130) numbers
A_VT_LVT = 5.456                            # mV*um, nfet_01v8_lvt
A_R_HIGH_PO = 2.06                          # %*um, res_high_po
# res_high_po body: 325 Ohm/sq, +45 (res high) / -48 (res low), tc1 0.514e-3, tc2 1.22e-6 about 30 C
RSH_NOM, RSH_DELTA = 325.0, {"high": 45.0, "low": -48.0, None: 0.0}
R_TC1, R_TC2, R_TNOM = 0.514e-3, 1.22e-6, 30.0
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # um, the kit's res_high_po widths
BIAS_UNIT = (2.0, 1.0, 10e-6)               # W, L, current of the bias block's unit
TAIL_UNITS = 6
PAIR_FINGERS = 4                            # separate instances a side, for the common centroid

FIELDS = ("l_um", "vgs_v", "id_a", "id_per_wl_a", "gm_per_id", "gds_per_id", "vdsat_v",
          "vth_v", "cgg_per_um2_f")


class SizingError(RuntimeError):
    """Budgets that the tables cannot meet."""


# tables
@dataclass
class Curve:
    """One length of one table: quantities against the normalised current ID/(W/L)."""
    l_um: float
    id_per_wl: np.ndarray       # increasing
    q: dict                     # name -> array on id_per_wl

    def at(self, name: str, id_per_wl: float) -> float:
        """A quantity at a normalised current (interpolated in log ID/(W/L))."""
        x = np.log(self.id_per_wl)
        xi = math.log(id_per_wl)
        if not x[0] <= xi <= x[-1]:
            raise SizingError(f"ID/(W/L) = {id_per_wl:.3g} A outside the table (L={self.l_um})")
        return float(np.interp(xi, x, self.q[name]))

    def id_per_wl_at_gmid(self, gmid: float) -> float:
        """The normalised current that gives a gm/ID, on the branch past the gm/ID peak."""
        g = self.q["gm_per_id"]
        k = int(np.argmax(g))
        gb, xb = g[k:], np.log(self.id_per_wl[k:])
        if not gb[-1] <= gmid <= gb[0]:
            raise SizingError(f"gm/ID = {gmid} outside {gb[-1]:.3g}..{gb[0]:.3g} (L={self.l_um})")
        # gm/ID falls with current past its peak: interpolate on the reversed arrays
        return float(math.exp(np.interp(gmid, gb[::-1], xb[::-1])))


@dataclass
class Table:
    path: Path
    curves: dict = field(default_factory=dict)     # L -> Curve

    @property
    def lengths(self) -> list[float]:
        return sorted(self.curves)

    def bracket(self, l_um: float) -> tuple[Curve, Curve, float]:
        """The two table lengths around L and the weight of the upper one."""
        ls = self.lengths
        if not ls[0] - 1e-9 <= l_um <= ls[-1] + 1e-9:
            raise SizingError(f"L = {l_um} um outside the table's {ls[0]}..{ls[-1]} um")
        for lo, hi in zip(ls, ls[1:]):
            if lo <= l_um <= hi:
                return self.curves[lo], self.curves[hi], (l_um - lo) / (hi - lo)
        return self.curves[ls[0]], self.curves[ls[0]], 0.0

    def at(self, name: str, l_um: float, id_per_wl: float) -> float:
        lo, hi, t = self.bracket(l_um)
        return (1 - t) * lo.at(name, id_per_wl) + t * hi.at(name, id_per_wl)

    def id_per_wl_at_gmid(self, l_um: float, gmid: float) -> float:
        lo, hi, t = self.bracket(l_um)
        return (1 - t) * lo.id_per_wl_at_gmid(gmid) + t * hi.id_per_wl_at_gmid(gmid)


def read_table(path: Path) -> Table:
    """Read a gm/ID table (grulatch.gmid format); a missing or garbled file is an error."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table not found: {path}")
    with path.open(newline="") as f:
        first = f.readline()
        if not first.startswith("#"):
            raise TableError(f"{path}: first line is not the '#' description line")
        reader = csv.DictReader(f)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise TableError(f"{path}: columns {reader.fieldnames}, expected {FIELDS}")
        rows: dict[float, list] = {}
        for n, row in enumerate(reader, start=3):
            try:
                values = {k: float(row[k]) for k in FIELDS}
            except (TypeError, ValueError) as e:
                raise TableError(f"{path}:{n}: unreadable row ({e})") from None
            if not all(math.isfinite(v) for v in values.values()):
                raise TableError(f"{path}:{n}: non-finite value")
            if values["id_per_wl_a"] <= 0 or values["gm_per_id"] <= 0:
                raise TableError(f"{path}:{n}: non-positive current or gm/ID")
            rows.setdefault(values["l_um"], []).append(values)
    table = Table(path)
    for l_um, rs in rows.items():
        if len(rs) < 5:
            raise TableError(f"{path}: only {len(rs)} points at L = {l_um}")
        rs.sort(key=lambda r: r["id_per_wl_a"])
        x = np.array([r["id_per_wl_a"] for r in rs])
        if np.any(np.diff(x) <= 0):
            raise TableError(f"{path}: ID/(W/L) not strictly increasing at L = {l_um}")
        q = {k: np.array([r[k] for r in rs]) for k in FIELDS}
        table.curves[l_um] = Curve(l_um, x, q)
    if not table.curves:
        raise TableError(f"{path}: no data rows")
    return table


def load_tables(tables: Path, corners: list[Corner]) -> dict:
    """(corner, device) -> Table, for the pair's and the tail's devices."""
    want = {"pair": PAIR_TABLE, "tail": TAIL_TABLE}
    return {(c.name, role): read_table(Path(tables) / c.name / name)
            for c in corners for role, name in want.items()}


# the equations
def sheet_resistance(corner: Corner) -> float:
    """res_high_po body sheet resistance at the corner (kit: rsh, tc1, tc2 about 30 C)."""
    dt = corner.temp - R_TNOM
    return (RSH_NOM + RSH_DELTA[corner.res]) * (1 + R_TC1 * dt + R_TC2 * dt * dt)


def gain(gmid: float, gds_per_id: float, v_load: float) -> float:
    """Differential gain gm (R || ro) = (gm/ID) V_load / (1 + (gds/ID) V_load)."""
    return gmid * v_load / (1 + gds_per_id * v_load)


def sigma_pair_mv(area_um2: float) -> float:
    return math.sqrt(2) * A_VT_LVT / math.sqrt(area_um2)


def sigma_loads_mv(area_r_um2: float, gmid_hot: float) -> float:
    """Relative load mismatch, input-referred through ID/gm = 1/(gm/ID)."""
    rel = math.sqrt(2) * A_R_HIGH_PO / 100 / math.sqrt(area_r_um2)
    return rel / gmid_hot * 1e3


def sigma_latch_mv(gain_min: float) -> float:
    return SIGMA_SA_MV / gain_min


def pair_area_for(sigma_mv: float) -> float:
    """W*L a device for a pair sigma: the inverse of sigma_pair_mv."""
    return 2 * (A_VT_LVT / sigma_mv) ** 2


# the sizing
@dataclass
class Pick:
    gmid_tt: float = 0.0
    pair_l: float = 0.0
    pair_w: float = 0.0
    finger_w: float = 0.0
    load_w: float = 0.0
    load_squares: float = 0.0
    r_tt: float = 0.0
    per_corner: dict = field(default_factory=dict)
    offset: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def pick_load() -> tuple[float, float, float]:
    """R for V_load(tt), then the narrowest kit width whose area meets the floor."""
    r_tt = V_LOAD_TT / I_D
    squares = r_tt / sheet_resistance(Corner("tt", "tt", 1.8, 27, None, 1.05))
    for w in RES_WIDTHS:
        if squares * w * w >= LOAD_AREA_MIN:
            return r_tt, squares, w
    raise SizingError("no res_high_po width meets the load area floor")


def pick_pair_length(table_tt: Table, gmid: float, area_req: float) -> tuple[float, float]:
    """Shortest L (0.05 um grid) at the gm/ID whose W*L meets the area; return L, W."""
    for l_um in np.arange(table_tt.lengths[0], table_tt.lengths[-1] + 1e-9, 0.05):
        l_um = round(float(l_um), 2)
        w_over_l = I_D / table_tt.id_per_wl_at_gmid(l_um, gmid)
        if w_over_l * l_um * l_um >= area_req:
            return l_um, w_over_l * l_um
    raise SizingError(f"pair area {area_req:.1f} um2 needs L beyond the tables")


def evaluate(pick: Pick, corners: list[Corner], tables: dict) -> None:
    """Gain, load drop, pair gm/ID, tail headroom and poles at every corner."""
    w_over_l = pick.pair_w / pick.pair_l
    n_pair = I_D / w_over_l
    tw, tl, i_unit = BIAS_UNIT
    n_tail = i_unit / (tw / tl)                 # the tail runs at the unit's density
    rsh_tt = sheet_resistance(corners[0])
    for c in corners:
        pair, tail = tables[(c.name, "pair")], tables[(c.name, "tail")]
        r = pick.r_tt * sheet_resistance(c) / rsh_tt
        v_load = r * I_D
        gmid = pair.at("gm_per_id", pick.pair_l, n_pair)
        gds = pair.at("gds_per_id", pick.pair_l, n_pair)
        vgs = pair.at("vgs_v", pick.pair_l, n_pair)
        cgg = pair.at("cgg_per_um2_f", pick.pair_l, n_pair) * pick.pair_w * pick.pair_l
        v_tail = c.vcm - vgs                    # tail drain = pair common source
        vdsat_tail = tail.at("vdsat_v", tl, n_tail)
        pick.per_corner[c.name] = {
            "gm/ID": gmid, "V_load": v_load,
            "V_load_trip": r * (I_TAIL - I_DAC_FULL) / 2,
            "gain": gain(gmid, gds, v_load), "R": r, "VGS_pair": vgs, "gds/ID": gds,
            "V_tail": v_tail, "tail_margin": v_tail - vdsat_tail,
            "gmid_tail": tail.at("gm_per_id", tl, n_tail),
            "tau_out": r * C_NODE, "tau_in": R_SENSOR * cgg, "temp": c.temp,
        }


def offset_terms(pick: Pick) -> dict:
    pc = pick.per_corner
    hot = [k for k in pc if pc[k]["temp"] >= 125]
    gmid_hot = min(pc[k]["gm/ID"] for k in hot)
    gain_min = min(pc[k]["gain"] for k in pc)
    terms = {
        "pair": sigma_pair_mv(pick.pair_w * pick.pair_l),
        "loads": sigma_loads_mv(pick.load_squares * pick.load_w ** 2, gmid_hot),
        "strongarm": sigma_latch_mv(gain_min),
    }
    terms["rss"] = math.sqrt(sum(v * v for v in terms.values()))
    terms["gmid_hot"] = gmid_hot
    terms["gain_min"] = gain_min
    terms["gain_min_at"] = min(pc, key=lambda k: pc[k]["gain"])
    return terms


def size(tables: dict, corners: list[Corner]) -> Pick:
    pick = Pick()
    pick.r_tt, pick.load_squares, pick.load_w = pick_load()
    area_req, pick.gmid_tt = PAIR_AREA_MIN, GMID_PAIR_TT
    for _ in range(30):
        pick.pair_l, pick.pair_w = pick_pair_length(tables[("tt", "pair")], pick.gmid_tt,
                                                    area_req)
        evaluate(pick, corners, tables)
        t = offset_terms(pick)
        others = t["loads"] ** 2 + t["strongarm"] ** 2
        if others >= OFFSET_BUDGET_MV ** 2:
            raise SizingError("loads and StrongARM alone exceed the offset budget")
        need = max(PAIR_AREA_MIN, pair_area_for(math.sqrt(OFFSET_BUDGET_MV ** 2 - others)))
        # gm/ID for the gain target, with the output conductance of the present size
        tt = pick.per_corner["tt"]
        gmid = GAIN_TT_TARGET * (1 + tt["gds/ID"] * tt["V_load"]) / tt["V_load"]
        if pick.pair_w * pick.pair_l >= need and abs(gmid - pick.gmid_tt) < 0.01:
            break
        area_req, pick.gmid_tt = max(area_req, need), gmid
    else:
        raise SizingError("pair area did not converge")
    pick.offset = t
    # fingers: the width rounded up to 0.01 um a finger
    pick.finger_w = math.ceil(pick.pair_w / PAIR_FINGERS * 100) / 100
    pick.pair_w = pick.finger_w * PAIR_FINGERS
    evaluate(pick, corners, tables)
    pick.offset = offset_terms(pick)
    check(pick)
    return pick


def check(pick: Pick) -> None:
    """The budgets; a miss is a note here and a non-zero exit from main."""
    pc = pick.per_corner
    g = pc["tt"]["gain"]
    if not GAIN_TT[0] <= g <= GAIN_TT[1]:
        pick.notes.append(f"MISS gain at tt {g:.2f} outside {GAIN_TT}")
    for k, v in pc.items():
        if v["gain"] < GAIN_MIN:
            pick.notes.append(f"MISS gain at {k} {v['gain']:.2f} < {GAIN_MIN}")
        if k in V_LOAD_MAX and v["V_load"] > V_LOAD_MAX[k]:
            pick.notes.append(f"MISS V_load at {k} {v['V_load']:.3f} > {V_LOAD_MAX[k]}")
        if k.startswith("ff") and v["V_load_trip"] < V_LOAD_TRIP_MIN:
            pick.notes.append(f"MISS V_load at the trip point at {k} {v['V_load_trip']:.3f}")
        if v["tail_margin"] < 0.1:
            pick.notes.append(f"MISS tail VDS - Vdsat at {k} {v['tail_margin']:.3f} < 0.1 V")
        if v["tau_in"] > TAU_IN_MAX:
            pick.notes.append(f"MISS input pole at {k}: 2k * Cgg = {v['tau_in'] * 1e9:.2f} ns")
    if pc["ss_hot"]["tau_out"] > TAU_OUT_MAX:
        pick.notes.append("MISS output tau at ss_hot")
    if pick.offset["rss"] > OFFSET_BUDGET_MV + 1e-9:
        pick.notes.append(f"MISS offset RSS {pick.offset['rss']:.3f} mV")


def report(pick: Pick) -> str:
    o, pc = pick.offset, pick.per_corner
    c_max = TAU_OUT_MAX / pc["ss_hot"]["R"]
    lines = [
        "Grulatch preamplifier sizing (gm/ID method, Cortes et al. Section 4)",
        f"  tail     nfet_01v8 W={BIAS_UNIT[0] * TAIL_UNITS:g} L={BIAS_UNIT[1]:g}: "
        f"{TAIL_UNITS} units of the bias W={BIAS_UNIT[0]:g} L={BIAS_UNIT[1]:g} at "
        f"{BIAS_UNIT[2] * 1e6:g} uA -> {I_TAIL * 1e6:g} uA; gm/ID {pc['tt']['gmid_tail']:.1f} at tt; "
        f"VDS - Vdsat >= {min(v['tail_margin'] for v in pc.values()):.3f} V "
        f"(worst {min(pc, key=lambda k: pc[k]['tail_margin'])})",
        f"  pair     nfet_01v8_lvt W={pick.pair_w:.2f} L={pick.pair_l:.2f} a side "
        f"({PAIR_FINGERS} fingers W={pick.finger_w:.2f}, separate instances), "
        f"W*L = {pick.pair_w * pick.pair_l:.1f} um2: gm/ID {pick.gmid_tt:.2f} at {I_D * 1e6:g} uA "
        f"at tt (solved for gain {GAIN_TT_TARGET}) sets W/L = {pick.pair_w / pick.pair_l:.1f}; "
        f"L is the shortest on a 0.05 um grid whose area meets the offset budget",
        f"  loads    res_high_po W={pick.load_w:g}, {pick.load_squares:.1f} body squares "
        f"(L about {pick.load_squares * pick.load_w:.1f} um before the kit's end corrections), "
        f"R = {pick.r_tt / 1e3:.2f} kOhm at tt for V_load {V_LOAD_TT} V at {I_D * 1e6:g} uA; "
        f"W*L = {pick.load_squares * pick.load_w ** 2:.1f} um2 >= {LOAD_AREA_MIN}",
        f"  node C   <= {c_max * 1e15:.0f} fF for tau <= 2 ns at ss_hot; "
        f"{C_NODE * 1e15:.0f} fF planned (>= {C_NODE_MIN * 1e15:.0f} fF for kT/C)",
        "  offset (sigma at the input, each at its worst corner):",
        f"    pair      {o['pair']:.3f} mV  sqrt(2)*{A_VT_LVT}/sqrt({pick.pair_w * pick.pair_l:.1f})",
        f"    loads     {o['loads']:.3f} mV  through gm/ID {o['gmid_hot']:.2f} at 125 C",
        f"    strongarm {o['strongarm']:.3f} mV  {SIGMA_SA_MV} mV over gain {o['gain_min']:.2f} "
        f"({o['gain_min_at']})",
        f"    RSS       {o['rss']:.3f} mV  (budget {OFFSET_BUDGET_MV})",
        "  corner    gm/ID  V_load  V_load@trip  gain  VGS_pair  V_tail  tail_margin  "
        "tau_out  tau_in",
    ]
    for k, v in pc.items():
        lines.append(
            f"  {k:8s} {v['gm/ID']:6.2f} {v['V_load']:7.3f} {v['V_load_trip']:12.3f} "
            f"{v['gain']:5.2f} {v['VGS_pair']:9.3f} {v['V_tail']:7.3f} {v['tail_margin']:12.3f} "
            f"{v['tau_out'] * 1e9:6.2f}ns {v['tau_in'] * 1e9:5.2f}ns")
    lines.append("  tau_in is 2 kOhm times the pair's Cgg alone; the neutralisers, the pair's "
                 "Cgd and wiring add about 10 % (preamp_r1 bench: tau_in_ns)")
    lines += ["  " + n for n in pick.notes] or ["  every budget met"]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Size the preamplifier from the gm/ID tables.")
    ap.add_argument("--tables", type=Path, default=Path("build/tables"))
    ap.add_argument("--limits", type=Path, default=Path("signoff/grulatch.limits.toml"))
    args = ap.parse_args(argv)
    try:
        corners = read_corners(args.limits)
        pick = size(load_tables(args.tables, corners), corners)
    except (TableError, SizingError, OSError, KeyError) as e:
        print(f"sizer: error: {e}", file=sys.stderr)
        return 1
    print(report(pick))
    return 1 if pick.notes else 0


if __name__ == "__main__":
    sys.exit(main())
