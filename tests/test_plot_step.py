import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from gopeli.plot_step import StepWaveError, read_runs, read_wave, window  # noqa: E402

COLUMNS = ("time", "in_dm", "out_dm", "out_cm")
STEP = 5e-9
EDGE = 10e-9


def ramp(t, start, low, high):
    return low + (high - low) * np.clip((t - start) / EDGE, 0.0, 1.0)


def wave_columns(first=1.0e-6, second=3.0e-6, rising_first=True, kick=0.05):
    t = np.arange(int(round(4.5e-6 / STEP)) + 1) * STEP
    sign = 1.0 if rising_first else -1.0
    in_dm = -sign * 0.5 + ramp(t, first, 0.0, sign) - ramp(t, second, 0.0, sign)
    out_dm = 2.0 * in_dm

    # common-mode pulse 20 ns after each edge
    def pulse(start):
        return kick * ((t >= start + 20e-9) & (t < start + 60e-9))

    out_cm = 1.5 + pulse(first) + pulse(second)
    return {"time": t, "in_dm": in_dm, "out_dm": out_dm, "out_cm": out_cm}


def write_wave(folder, names=COLUMNS, **kwargs):
    # ngspice-45 wrdata layout
    folder.mkdir(parents=True, exist_ok=True)
    columns = wave_columns(**kwargs)
    lines = ["".join(f" {name:<17s}" for name in names)]
    lines += ["".join(f"{v: .10e} " for v in row) for row in zip(*(columns[n] for n in names))]
    path = folder / "step_wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    env = dict(os.environ)
    env["PYTHONPATH"] = str(REPO) + os.pathsep + env.get("PYTHONPATH", "")
    env.setdefault("OPENBLAS_NUM_THREADS", "1")
    return subprocess.run(
        [sys.executable, "-m", "gopeli.plot_step", *map(str, args)],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=120,
    )


def test_finds_both_edges_at_their_midpoints(tmp_path):
    wave = read_wave(write_wave(tmp_path / "tt"))
    assert wave.rise == pytest.approx(1.005e-6, abs=0.1e-9)
    assert wave.fall == pytest.approx(3.005e-6, abs=0.1e-9)


def test_edges_are_not_swapped_when_the_fall_comes_first(tmp_path):
    wave = read_wave(write_wave(tmp_path / "tt", rising_first=False))
    assert wave.fall == pytest.approx(1.005e-6, abs=0.1e-9)
    assert wave.rise == pytest.approx(3.005e-6, abs=0.1e-9)


def test_reads_columns_in_any_order(tmp_path):
    path = write_wave(tmp_path / "tt", names=("time", "out_cm", "in_dm", "out_dm"))
    wave = read_wave(path)
    assert np.max(wave.out_dm) == pytest.approx(1.0)
    assert np.min(wave.out_cm) == pytest.approx(1.5)


def test_window_aligns_to_the_edge_in_ns_and_mv(tmp_path):
    wave = read_wave(write_wave(tmp_path / "tt", kick=0.05))
    time_ns, dm, cm_mv = window(wave, wave.rise)
    assert time_ns[0] == pytest.approx(-100.0, abs=STEP * 1e9)
    assert time_ns[-1] == pytest.approx(600.0, abs=STEP * 1e9)
    assert dm[0] == pytest.approx(-1.0)
    assert dm[-1] == pytest.approx(1.0)
    assert np.max(cm_mv) == pytest.approx(50.0)
    assert cm_mv[0] == pytest.approx(0.0)


@pytest.mark.parametrize(
    "layout,expected",
    [("ff_cold", "ff_cold"), ("run_a/spec/step/ss_hot", "ss_hot")],
    ids=["wave_folder", "signoff_out_folder"],
)
def test_corner_name_from_the_folder(tmp_path, layout, expected):
    write_wave(tmp_path / layout)
    run = tmp_path / layout.split("/")[0]
    [wave] = read_runs([run])
    assert wave.corner == expected


def test_corner_names_from_the_option(tmp_path):
    write_wave(tmp_path / "a" / "spec" / "step" / "tt")
    write_wave(tmp_path / "b" / "spec" / "step" / "tt")
    waves = read_runs([tmp_path / "a", tmp_path / "b"], ["ss_cold", "ff_cold"])
    assert [wave.corner for wave in waves] == ["ss_cold", "ff_cold"]
    with pytest.raises(StepWaveError, match="1 names for 2 run folders"):
        read_runs([tmp_path / "a", tmp_path / "b"], ["ss_cold"])


def garble(path):
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-", "#-", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "case,match",
    [
        ("missing_file", "no step_wave.txt"),
        ("missing_folder", "no such folder"),
        ("garbled", "line 5: not a number"),
        ("missing_column", "no column 'out_cm'"),
        ("no_step", "no step"),
        ("short_record", "does not hold"),
    ],
)
def test_bad_input_fails(tmp_path, case, match):
    run = tmp_path / "tt"
    if case == "missing_file":
        run.mkdir()
    elif case == "garbled":
        garble(write_wave(run))
    elif case == "missing_column":
        write_wave(run, names=COLUMNS[:3])
    elif case == "no_step":
        path = write_wave(run)
        columns = wave_columns()
        lines = [" time in_dm out_dm out_cm"]
        lines += [f"{t:.10e} 0.0 0.0 1.5" for t in columns["time"]]
        path.write_text("\n".join(lines) + "\n")
    elif case == "short_record":
        write_wave(run, second=4.0e-6)
    with pytest.raises(StepWaveError, match=match):
        read_runs([run])

    proc = run_cli(run, "--out", tmp_path / "step.png")
    assert proc.returncode != 0
    assert "gopeli.plot_step: error" in proc.stderr
    assert not (tmp_path / "step.png").exists()


def test_cli_draws_a_small_png(tmp_path):
    write_wave(tmp_path / "tt")
    write_wave(tmp_path / "ss_hot")
    out = tmp_path / "images" / "step.png"
    proc = run_cli(tmp_path / "tt", tmp_path / "ss_hot", "--out", out)
    assert proc.returncode == 0, proc.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000
