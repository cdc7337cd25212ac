"""The sign-off's results table, written into README.md between its markers."""

from __future__ import annotations

import csv
import json
import sys
from datetime import datetime, timezone
from pathlib import Path

BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


class RunError(Exception):
    """A sign-off run's folder lacks what is read from it."""


def run_name(run: Path) -> str:
    """The run's name, which make writes beside the report after the run."""
    path = run / "run-name.txt"
    if not path.is_file():
        raise RunError(f"{path}: missing; the run is unnamed (make writes it after the run)")
    name = path.read_text(errors="replace").strip()
    if not name or "\n" in name:
        raise RunError(f"{path}: must hold the run's name on one line")
    return name


def row_values(run: Path, row: str) -> dict[str, tuple[float, str, str]]:
    """Value, unit and netlist of a row of the run's spec/values.csv, by corner."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: missing")
    with path.open(newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{path}: columns {reader.fieldnames}, not row, where, value, "
                           "unit, netlist")
        out = {}
        for line in reader:
            if line["row"] != row:
                continue
            corner = line["where"].split(",")[0].split()[0]
            if corner in out:
                raise RunError(f"{path}: row {row} has more than one figure at {corner}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as exc:
                raise RunError(f"{path}: row {row} at {line['where']}: value "
                               f"{line['value']!r}") from exc
            out[corner] = (value, line["unit"], line["netlist"])
    if not out:
        raise RunError(f"{path}: no row {row!r}")
    return out


def commit(report: Path) -> str:
    """The commit that the run was made at, from its name."""
    rev = run_name(report.parent).split()[-1]
    dirty = rev.endswith("-dirty")
    return rev.removesuffix("-dirty") + (" with uncommitted changes" if dirty else "")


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
