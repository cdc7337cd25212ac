import json
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from grulatch import model, plots

CASES = Path(__file__).resolve().parent / "cases"
CURVES = ("delay_overdrive", "s_curve", "metastability", "threshold_transfer", "hysteresis",
          "noise_density", "supply_current")
TEMPS = {"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_cold": -40, "ff_hot": 125}


def write_noise_raw(path: Path, gain: float) -> None:
    f = np.logspace(0, 10, 41)
    density = gain * (20e-9 * np.sqrt(1 + 1e5 / f)) / np.sqrt(1 + (f / 1e9) ** 2)
    head = ("Title: synthetic preamplifier noise\n"
            "Date: none\n"
            "Plotname: Noise Spectral Density Curves\n"
            "Flags: real\n"
            "No. Variables: 2\n"
            f"No. Points: {f.size}\n"
            "Variables:\n"
            "\t0\tfrequency\tfrequency grid=3\n"
            "\t1\tonoise_spectrum\tvoltage-density\n"
            "Binary:\n")
    data = np.column_stack([f, density]).astype("<f8").tobytes()
    path.write_bytes(head.encode() + data)


def write_model(folder: Path, corner: str) -> None:
    folder.mkdir(parents=True)
    p = model.Params(corner=corner, vdd=1.8, gain=7.3, tau_pre=2.0e-9, tau_in=0.7e-9,
                     tau_zero=-0.2e-9, vos_pre=0.0, noise_in=170e-6, tau_far=50e-12,
                     tau_m=120e-12, v_tail=1e-3, t0_rise=0.7e-9, t0_fall=0.65e-9,
                     vos_rise=50e-6, vos_fall=40e-6, kick_sa=0.017, rev_coupling=0.005)
    ods = [x for lv in (0.1e-3, 0.3e-3, 1e-3, 3e-3, 10e-3) for x in (lv, -lv)]
    delays = [float(model.regeneration_delay(v, p, v > 0)) for v in ods]
    cases = ("delay_p1", "delay_m1", "delay_p03", "delay_m03", "delay_p10", "delay_m10")
    model.save_params(folder / "model.json", p, {
        "strongarm_points": {"overdrive_v": ods, "delay_s": delays,
                             "rising": [v > 0 for v in ods]},
        "fit": {"law_rms_s": 1e-12},
        "channel_delay_s": {"transistors": {c: 1.1e-9 for c in cases},
                            "model": {c: 1.08e-9 for c in cases}},
    })
    write_noise_raw(folder / "model_preamp_noise.raw", p.gain)
    (folder / "header.spice").write_text(f"* {corner}\n.temp {TEMPS[corner]}\n")
    (folder / "command.log").write_text("gain = 7.3\ndelay_ns = 1.1\n")


def write_post(folder: Path, values: dict[str, float]) -> None:
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{k} = {v:.6g}\n" for k, v in values.items()))


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A synthetic run folder, its records and its configuration; the working folder is
    tmp_path, where the configuration's include is found."""
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "run"
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (folder / "run-name.txt").write_text("synthetic test run\n")
    (folder / "report.json").write_text(json.dumps({"name": "grulatch", "figures": {}}))
    for corner in plots.CORNERS:
        write_model(spec / "model" / corner, corner)
        write_post(spec / "hysteresis" / corner,
                   {"trip_up_mv": 2.1, "trip_down_mv": -2.0, "width_mv": 4.1})
    lsb = 1.2
    write_post(spec / "threshold" / "tt",
               {**{f"trip_{'m' if c < 0 else 'p'}{abs(c)}_mv": 0.05 + c * lsb * 1.01
                   for c in plots.THRESHOLD_CODES},
                "lsb_mv": lsb, "err_max_lsb": 0.15})
    lines = ["row,where,value,unit,netlist", "supply_current,tt,120.5,uA,layout"]
    lines += [f"supply_current_corners,{c},{110 + 8 * k},uA,layout"
              for k, c in enumerate(plots.CORNERS)]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    records = tmp_path / "records"
    shutil.copytree(CASES / "records", records)
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n\n[[spec]]\n'
                                          'name = "supply_current"\nmax = 160\n')
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "supply_current_corners"\n'
                                          'max = 160\n')
    return tmp_path


def draw(root: Path) -> int:
    return plots.main([str(root / "run"), str(root / "out"), "--records",
                       str(root / "records"), "--config", "config.toml"])


def png_size(path: Path) -> tuple[int, int]:
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_all_curves_drawn_small(run):
    assert draw(run) == 0
    for stem in CURVES:
        path = run / "out" / f"{stem}.png"
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000


MISSING = [
    "run/run-name.txt",
    "run/report.json",
    "run/spec/values.csv",
    "run/spec/model/ff_cold/model.json",
    "run/spec/model/ss_hot/model_preamp_noise.raw",
    "run/spec/model/tt/header.spice",
    "run/spec/threshold/tt/post.log",
    "run/spec/hysteresis/ff_hot/post.log",
    "records/s_curve.csv",
    "records/metastability.csv",
    "limits.toml",
]


@pytest.mark.parametrize("source", MISSING)
def test_missing_source_fails_and_draws_nothing(run, source, capsys):
    (run / source).unlink()
    assert draw(run) == 1
    assert Path(source).name in capsys.readouterr().err
    assert not (run / "out").exists()


def test_missing_figure_fails(run, capsys):
    log = run / "run/spec/threshold/tt/post.log"
    log.write_text("".join(ln + "\n" for ln in log.read_text().splitlines()
                           if not ln.startswith("trip_p8_mv")))
    assert draw(run) == 1
    assert "trip_p8_mv" in capsys.readouterr().err


def test_missing_corner_of_supply_current_fails(run, capsys):
    path = run / "run/spec/values.csv"
    path.write_text("".join(ln + "\n" for ln in path.read_text().splitlines()
                            if not ln.startswith("supply_current_corners,ss_cold")))
    assert draw(run) == 1
    assert "ss_cold" in capsys.readouterr().err


def test_record_of_another_run_fails(run, capsys):
    (run / "run/run-name.txt").write_text("a later run\n")
    assert draw(run) == 1
    assert "names the run 'a later run'" in capsys.readouterr().err
    assert not (run / "out").exists()
