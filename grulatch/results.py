"""The sign-off's results table, written into README.md between its markers."""

from __future__ import annotations

import json
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                             text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return out.stdout.strip() + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"


def verdict(report: Path) -> str:
    data = json.loads(report.read_text())
    for key in ("verdict", "result", "status"):
        if isinstance(data.get(key), str):
            return data[key]
    raise ValueError(f"{report}: no verdict in the report")


def render(table: str, run_line: str) -> str:
    return f"{BEGIN}\n{run_line}\n\n{table.strip()}\n{END}"


def update(readme: Path, table: Path, report: Path) -> None:
    for p in (readme, table, report):
        if not p.is_file():
            raise FileNotFoundError(f"{p}: missing (run `signoff run signoff/grulatch.toml` first)")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise ValueError(f"{readme}: no results markers")
    stamp = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)
    run_line = (f"From `signoff run signoff/grulatch.toml`, {stamp:%Y-%m-%d %H:%M} UTC, "
                f"commit {commit()}, verdict {verdict(report)}.")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + render(table.read_text(), run_line) + tail)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m grulatch.results README.md spec/table.md REPORT.json",
              file=sys.stderr)
        return 2
    try:
        update(*(Path(a) for a in argv))
    except (OSError, ValueError) as exc:
        print(f"grulatch.results: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
