"""ngspice raw files, refused when missing, garbled, empty or short of a trace."""

from __future__ import annotations

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """The raw file cannot give the traces a measurement needs."""


class Waves:
    """The traces of one plot of an ngspice raw file, by lower-case name."""

    def __init__(self, path: Path, axis: str, traces: dict[str, np.ndarray]):
        self.path = path
        self.axis = axis
        self._traces = traces

    @property
    def names(self) -> list[str]:
        return list(self._traces)

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self._traces:
            raise RawFileError(
                f"{self.path}: no trace {name!r}; the file has {', '.join(self.names)}"
            )
        return self._traces[key]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self._traces

    @property
    def x(self) -> np.ndarray:
        """The sweep axis (time for a transient)."""
        return self._traces[self.axis]


def read_raw(path: str | Path, need: list[str] | tuple[str, ...] = ()) -> Waves:
    """Read an ngspice raw file and return its traces.

    `need` names traces that must be present; any missing one is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file (did the simulation run?)")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: the raw file is empty")
    with path.open("rb") as fh:
        head = fh.read(64)
    if not (head.startswith(b"Title:") or head.startswith(b"Plotname:")):
        raise RawFileError(f"{path}: no ngspice raw header (garbled or not a raw file)")

    # late import: the refusals above need no spicelib
    from spicelib import RawRead

    traces: dict[str, np.ndarray] = {}
    try:
        raw = RawRead(str(path), verbose=False, dialect="ngspice")
        names = list(raw.get_trace_names())
        for k, name in enumerate(names):
            wave = np.asarray(raw.get_trace(name).get_wave(0))
            # ac: complex traces over a real frequency axis
            if np.iscomplexobj(wave) and (k == 0 or not np.any(wave.imag)):
                wave = wave.real
            traces[name.lower()] = wave if np.iscomplexobj(wave) else wave.astype(float)
    except Exception as exc:  # spicelib raises several types, lazily
        raise RawFileError(f"{path}: unreadable raw file: {exc}") from exc
    if not names:
        raise RawFileError(f"{path}: the raw file holds no traces")
    axis = names[0].lower()
    npts = len(traces[axis])
    if npts < 2:
        raise RawFileError(f"{path}: the raw file holds {npts} point(s)")
    for name, wave in traces.items():
        if len(wave) != npts or not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: trace {name!r} is short or holds non-finite values")
    waves = Waves(path, axis, traces)
    for name in need:
        waves[name]  # raises when missing
    return waves
