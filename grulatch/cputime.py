"""CPU seconds a run of each bench at the given corners, as a Markdown table."""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# sign-off time budget: an offset sample, any other run
BUDGET_S = {"offset": 12.0}
DEFAULT_BUDGET_S = 45.0


def benches(config: Path) -> list[str]:
    data = tomllib.loads(config.read_text())
    return [b["name"] for b in data.get("bench", [])]


def cpu_seconds(cmd: list[str]) -> tuple[float, int, str]:
    proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = proc.stdout.read()
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime, proc.returncode, out


def run(config: Path, bench: str, corner: str) -> tuple[str, str, float, int, str]:
    out_dir = Path("build/cputime") / f"{bench}_{corner}"
    cmd = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out_dir)]
    if bench == "offset":
        cmd += ["--samples", "0"]  # one nominal run costs what a sample costs
    secs, code, out = cpu_seconds(cmd)
    first = out.strip().splitlines()[0] if out.strip() else ""
    # a row with samples runs the deck once a sample: report CPU seconds a run
    runs = len([d for d in (out_dir / "spec" / bench).glob(f"{corner}*") if d.is_dir()])
    return bench, corner, secs / max(runs, 1), code, first


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="signoff/grulatch.toml", type=Path)
    ap.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    ap.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args(argv)

    jobs = [(b, c) for b in benches(args.config) for c in args.corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda bc: run(args.config, *bc), jobs))

    failed = 0
    print("| Bench | " + " | ".join(f"{c} CPU s" for c in args.corners) + " | Budget s |")
    print("|---|" + "---|" * len(args.corners) + "---|")
    by = {(b, c): (s, code) for b, c, s, code, _ in results}
    for b in benches(args.config):
        cells = []
        for c in args.corners:
            s, code = by[(b, c)]
            cells.append(f"{s:.1f}" if code == 0 else f"{s:.1f} (run failed)")
            failed += code != 0
        budget = BUDGET_S.get(b, DEFAULT_BUDGET_S)
        print(f"| {b} | " + " | ".join(cells) + f" | {budget:g} |")
    for b, c, _, code, first in results:
        if code != 0:
            print(f"failed: {b} at {c}: {first}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
