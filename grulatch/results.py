"""The sign-off's results table, written into README.md between its markers."""

from __future__ import annotations

import json
import sys
from datetime import datetime, timezone
from pathlib import Path

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def commit(report: Path) -> str:
    """The commit that the run was made at, from the name that make gave it."""
    name = report.parent / "run-name.txt"
    if not name.is_file():
        raise FileNotFoundError(f"{name}: the run has no name (make writes it after the run)")
    rev = name.read_text().split()[-1]
    return rev.removesuffix("-dirty") + (" with uncommitted changes" if rev.endswith("-dirty") else "")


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
                f"commit {commit(report)}, verdict {verdict(report)}.")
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
