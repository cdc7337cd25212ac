"""gm/ID tables of the kit's devices at the sign-off corners (python3 -m grulatch.gmid --out DIR)."""

from __future__ import annotations

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/grulatch.limits.toml")

# sweep
W_UM = 10.0
VGS_STEP = 0.005


@dataclass(frozen=True)
class Device:
    name: str            # kit name without the sky130_fd_pr__ prefix
    polarity: int        # +1 NMOS, -1 PMOS
    lengths: tuple       # um
    bias: tuple          # (|VDS|, VSB) pairs in V

    @property
    def subckt(self) -> str:
        return f"sky130_fd_pr__{self.name}"


# devices, lengths and (|VDS|, VSB) points; the pair and the tail have their own bias points
# nfet_01v8_lvt has no model under L = 0.35 um or W = 0.42 um
DEVICES = (
    Device("nfet_01v8_lvt", +1, (0.35, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0),
           ((0.6, 0.0), (0.9, 0.4))),
    Device("nfet_01v8", +1, (0.15, 0.5, 1.0, 2.0), ((0.6, 0.0), (0.4, 0.0))),
    Device("pfet_01v8", -1, (0.15, 0.5, 1.0, 2.0), ((0.6, 0.0),)),
)

PARAMS = ("id", "gm", "gds", "vdsat", "vth", "cgg")


class TableError(RuntimeError):
    """A sweep that failed, or a table that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None      # poly resistor corner ("high", "low"; None is typical)
    vcm: float = 1.05           # input common mode, the corner's parameter vcm


def read_corners(limits: Path = LIMITS) -> list[Corner]:
    """The corners of the locked limits file (process, temperature, supply, resistor
    corner, input common mode)."""
    limits = Path(limits)
    if not limits.is_file():
        raise TableError(f"limits file not found: {limits}")
    with limits.open("rb") as f:
        data = tomllib.load(f)
    corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                      c.get("res"), float(c.get("params", {}).get("vcm", 1.05)))
               for c in data.get("corner", [])]
    if not corners:
        raise TableError(f"no [[corner]] in {limits}")
    return corners


def bias_tag(vds: float, vsb: float) -> str:
    return f"vds{round(vds * 1000)}_vsb{round(vsb * 1000)}"


def instance_name(dev: Device, l_um: float, vds: float, vsb: float) -> str:
    return f"x{dev.name}_l{round(l_um * 1000)}_{bias_tag(vds, vsb)}"


def probe(dev: Device, l_um: float, vds: float, vsb: float, param: str) -> str:
    """ngspice name of a device parameter inside the kit's subcircuit."""
    return f"@m.{instance_name(dev, l_um, vds, vsb)}.m{dev.subckt}[{param}]"


def deck(corner: Corner, pdk_root: str, data_file: str) -> str:
    """One deck per corner: every device, length and bias point on one swept gate voltage."""
    lib = f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [
        f"grulatch gm/ID sweep, corner {corner.name}",
        f".lib {lib} {corner.process}",
        f".temp {corner.temp}",
        "* NMOS: source 0, drain +VDS, gate g, body -VSB.",
        "* PMOS: source 0, drain -VDS, gate gp = -v(g), body +VSB.",
        "vg g 0 0",
        "eg gp 0 g 0 -1",
    ]
    saves = []
    nodes = set()
    diff = 0.29  # um, source/drain diffusion length for ad/as/pd/ps
    for dev in DEVICES:
        for vds, vsb in dev.bias:
            tag = f"{'n' if dev.polarity > 0 else 'p'}{bias_tag(vds, vsb)}"
            dnode, bnode = f"d{tag}", f"b{tag}"
            if tag not in nodes:
                nodes.add(tag)
                lines.append(f"vd{tag} {dnode} 0 {dev.polarity * vds}")
                lines.append(f"vb{tag} {bnode} 0 {-dev.polarity * vsb}")
            g = "g" if dev.polarity > 0 else "gp"
            for l_um in dev.lengths:
                lines.append(
                    f"{instance_name(dev, l_um, vds, vsb)} {dnode} {g} 0 {bnode} {dev.subckt} "
                    f"W={W_UM} L={l_um} ad={W_UM * diff:.4g} as={W_UM * diff:.4g} "
                    f"pd={2 * (W_UM + diff):.4g} ps={2 * (W_UM + diff):.4g}")
                saves += [probe(dev, l_um, vds, vsb, p) for p in PARAMS]
    lines.append(".save v(g) " + " ".join(saves))
    lines += [
        f".dc vg 0 {corner.vdd} {VGS_STEP}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {data_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_corner(corner: Corner, out: Path, pdk_root: str) -> Path:
    """Run the corner's sweep; return the path of its raw data file."""
    run = out / corner.name / "run"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    data = run / "sweep.dat"
    if data.exists():
        data.unlink()
    (run / "sweep.sp").write_text(deck(corner, pdk_root, data.name))
    with (run / "sweep.log").open("w") as log:
        rc = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (run / "sweep.log").read_text(errors="replace")
    if rc != 0:
        raise TableError(f"{corner.name}: ngspice exited {rc}, see {run / 'sweep.log'}")
    for bad in ("Error", "error:", "could not find a valid modelname"):
        if bad in text:
            raise TableError(f"{corner.name}: '{bad}' in {run / 'sweep.log'}")
    if not data.is_file() or data.stat().st_size == 0:
        raise TableError(f"{corner.name}: ngspice wrote no data ({data})")
    return data


def read_sweep(data: Path) -> dict[str, list[float]]:
    """wrdata file (single scale, vector names) -> columns by name."""
    with data.open() as f:
        header = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if not header or not rows:
        raise TableError(f"empty sweep data: {data}")
    cols = {name: [] for name in header}
    for row in rows:
        if len(row) != len(header):
            raise TableError(f"{data}: a row has {len(row)} fields, header {len(header)}")
        for name, value in zip(header, row):
            cols[name].append(float(value))
    return cols


def column(cols: dict, name: str) -> list[float]:
    for key in (name, name.lower()):
        if key in cols:
            return cols[key]
    raise TableError(f"sweep data lacks {name}")


def table_rows(cols: dict, dev: Device, vds: float, vsb: float) -> list[dict]:
    """The table of one device at one bias point: every length, points with ID > 1 pA."""
    vgs = next(iter(cols.values()))   # the first column is the sweep's scale (v-sweep)
    rows = []
    for l_um in dev.lengths:
        c = {p: column(cols, probe(dev, l_um, vds, vsb, p)) for p in PARAMS}
        for i, v in enumerate(vgs):
            i_d = abs(c["id"][i])
            if i_d < 1e-12:
                continue
            gm, gds, cgg = abs(c["gm"][i]), abs(c["gds"][i]), abs(c["cgg"][i])
            values = (i_d, gm, gds, cgg, c["vdsat"][i], c["vth"][i])
            if not all(math.isfinite(x) for x in values):
                raise TableError(f"{dev.name} L={l_um}: non-finite value at VGS={v}")
            rows.append({
                "l_um": l_um,
                "vgs_v": round(abs(v), 6),
                "id_a": i_d,
                "id_per_wl_a": i_d / (W_UM / l_um),
                "gm_per_id": gm / i_d,
                "gds_per_id": gds / i_d,
                "vdsat_v": abs(c["vdsat"][i]),
                "vth_v": abs(c["vth"][i]),
                "cgg_per_um2_f": cgg / (W_UM * l_um),
            })
    if not rows:
        raise TableError(f"{dev.name} VDS={vds} VSB={vsb}: no points")
    return rows


FIELDS = ("l_um", "vgs_v", "id_a", "id_per_wl_a", "gm_per_id", "gds_per_id", "vdsat_v",
          "vth_v", "cgg_per_um2_f")


def table_path(out: Path, corner: str, device: str, vds: float, vsb: float) -> Path:
    return Path(out) / corner / f"{device}_{bias_tag(vds, vsb)}.csv"


def write_table(path: Path, corner: Corner, dev: Device, vds: float, vsb: float,
                rows: list[dict]):
    with path.open("w", newline="") as f:
        f.write(f"# grulatch.gmid table: {dev.subckt}, corner {corner.name} "
                f"(process {corner.process}, {corner.temp:g} C, VDD {corner.vdd:g} V), "
                f"|VDS| = {vds:g} V, VSB = {vsb:g} V, W = {W_UM:g} um\n")
        w = csv.DictWriter(f, fieldnames=FIELDS)
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{r[k]:.6g}" if isinstance(r[k], float) else r[k]) for k in FIELDS})


def make_tables(out: Path, limits: Path = LIMITS, jobs: int = 2) -> list[Path]:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "sky130A").is_dir():
        raise TableError("PDK_ROOT is not set to a folder holding sky130A")
    corners = read_corners(limits)
    out = Path(out)
    # at most two simulations at once: the machine's cores are shared
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        datas = list(pool.map(lambda c: run_corner(c, out, pdk_root), corners))
    written = []
    for corner, data in zip(corners, datas):
        cols = read_sweep(data)
        for dev in DEVICES:
            for vds, vsb in dev.bias:
                path = table_path(out, corner.name, dev.name, vds, vsb)
                write_table(path, corner, dev, vds, vsb, table_rows(cols, dev, vds, vsb))
                written.append(path)
    return written


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", type=Path, default=Path("build/tables"))
    ap.add_argument("--limits", type=Path, default=LIMITS)
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (at most 2)")
    args = ap.parse_args(argv)
    try:
        written = make_tables(args.out, args.limits, args.jobs)
    except (TableError, OSError, KeyError, ValueError) as e:
        print(f"gmid: error: {e}", file=sys.stderr)
        return 1
    for p in written:
        print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
