import math
import os
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from gopeli.plot_loop import (  # noqa: E402
    PlotError,
    bandwidth,
    find_files,
    phase_margin,
    read_closed_loop,
    read_loop_gain,
)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LOOP_COLUMNS = ("frequency", "tdm_db", "tdm_ph", "tcm_db", "tcm_ph")


def sweep(points_per_decade=50, start=1.0, stop=1e9):
    decades = round(math.log10(stop / start))
    return start * 10.0 ** (np.arange(decades * points_per_decade + 1) / points_per_decade)


def poles(f, dc_gain, *corners):
    response = np.full(f.shape, complex(dc_gain))
    for corner in corners:
        response = response / (1 + 1j * f / corner)
    return response


def db(response):
    return 20 * np.log10(np.abs(response))


def degrees(response):
    return np.degrees(np.unwrap(np.angle(response)))


def one_pole_crossover(dc_gain, pole):
    return pole * math.sqrt(dc_gain**2 - 1)


def crossover_by_bisection(dc_gain, *corners, low=1.0, high=1e9):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(poles(np.array([middle]), dc_gain, *corners)[0]) > 1:
            low = middle
        else:
            high = middle
    return low


# The second pole sits at 30 MHz over tan(30 deg), so the margin is near 60 deg.
DM_LOOP = (1e4, 3e3, 30e6 / math.tan(math.radians(30)))


def write_wrdata(path, names, columns):
    # ngspice-45 wrdata layout
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f"{v: .8e} " for v in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_file(path, dm, cm, f):
    return write_wrdata(path, LOOP_COLUMNS, [f, db(dm), degrees(dm), db(cm), degrees(cm)])


def closed_loop_file(path, response, f):
    return write_wrdata(path, ("frequency", "gain_db"), [f, db(response)])


# known responses

def test_one_pole_loop():
    f = sweep()
    dc_gain, pole = 1e4, 3e3
    crossover, margin = phase_margin(f, db(poles(f, dc_gain, pole)), degrees(poles(f, dc_gain, pole)))
    expected = one_pole_crossover(dc_gain, pole)
    assert crossover == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / pole)), abs=0.1)


def test_two_pole_loop_margin():
    f = sweep()
    _, first, second = DM_LOOP
    loop = poles(f, *DM_LOOP)
    expected = crossover_by_bisection(*DM_LOOP)
    expected_margin = 180 - math.degrees(math.atan(expected / first) + math.atan(expected / second))

    crossover, margin = phase_margin(f, db(loop), degrees(loop))
    assert crossover == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 55 < margin < 65


def test_closed_loop_bandwidth():
    f = sweep(start=1e3)
    gain, pole = 2000 / 1050, 20e6
    reference, f3db = bandwidth(f, db(poles(f, gain, pole)))
    assert reference == pytest.approx(20 * math.log10(gain), abs=1e-4)
    assert f3db == pytest.approx(pole * math.sqrt(10**0.3 - 1), rel=2e-3)


def test_first_fall_is_taken():
    # A notch below the crossover climbs back over 0 dB and must not be taken as the crossover.
    f = sweep()
    magnitude = 60 - 20 * np.log10(f / 1e3).clip(0)
    magnitude[(f > 10e3) & (f < 20e3)] = -5.0
    crossover, _ = phase_margin(f, magnitude, np.full(f.shape, -90.0))
    assert crossover == pytest.approx(10e3, rel=0.05)


def test_no_crossover_fails():
    f = sweep()
    with pytest.raises(PlotError, match="never falls through 0 dB"):
        phase_margin(f, np.full(f.shape, 20.0), np.zeros(f.shape))


# reader

def test_reads_loop_gain_file(tmp_path):
    f = sweep()
    dm, cm = poles(f, *DM_LOOP), poles(f, 3e3, 2e3)
    result = read_loop_gain(loop_file(tmp_path / "spec" / "stb" / "ss_hot" / "loop_gain.txt", dm, cm, f))
    assert result.corner == "ss_hot"
    assert result.loops["differential"].crossover == pytest.approx(crossover_by_bisection(*DM_LOOP), rel=2e-3)
    assert result.loops["common mode"].crossover == pytest.approx(one_pole_crossover(3e3, 2e3), rel=2e-3)
    assert result.loops["differential"].margin_deg < result.loops["common mode"].margin_deg


def test_finds_each_corner_below_a_run_folder(tmp_path):
    f = sweep(start=1e3)
    for k, corner in enumerate(CORNERS):
        closed_loop_file(tmp_path / corner / "spec" / "ac" / corner / "closed_loop.txt",
                         poles(f, 1.9, (k + 1) * 5e6), f)
    found = [find_files(tmp_path / corner, "closed_loop.txt") for corner in CORNERS]
    assert [hits[0][0] for hits in found] == list(CORNERS)
    bandwidths = [read_closed_loop(hits[0][1]).f3db for hits in found]
    assert bandwidths == sorted(bandwidths)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PlotError, match="no loop_gain.txt in it or below it"):
        find_files(tmp_path, "loop_gain.txt")
    with pytest.raises(PlotError, match="no such file"):
        read_loop_gain(tmp_path / "loop_gain.txt")


def garbled(path):
    f = sweep()
    loop_file(path, poles(f, 1e4, 3e3), poles(f, 3e3, 2e3), f)
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e+", "#+", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize(
    "case,match",
    [
        ("garbled", "line 8: not a number"),
        ("short_row", "line 4: 4 fields"),
        ("no_column", "no column 'tcm_ph'"),
        ("reversed", "strictly increasing"),
    ],
)
def test_bad_loop_file_fails(tmp_path, case, match):
    path = tmp_path / "loop_gain.txt"
    f = sweep()
    dm, cm = poles(f, 1e4, 3e3), poles(f, 3e3, 2e3)
    if case == "garbled":
        garbled(path)
    elif case == "short_row":
        loop_file(path, dm, cm, f)
        lines = path.read_text().splitlines()
        lines[3] = lines[3].rsplit(maxsplit=1)[0]
        path.write_text("\n".join(lines) + "\n")
    elif case == "no_column":
        write_wrdata(path, LOOP_COLUMNS[:-1], [f, db(dm), degrees(dm), db(cm)])
    elif case == "reversed":
        loop_file(path, dm[::-1], cm[::-1], f[::-1])
    with pytest.raises(PlotError, match=match):
        read_loop_gain(path)


# command line

def run_cli(*args):
    env = dict(os.environ)
    env["PYTHONPATH"] = str(REPO) + os.pathsep + env.get("PYTHONPATH", "")
    env.setdefault("OPENBLAS_NUM_THREADS", "1")
    return subprocess.run(
        [sys.executable, "-m", "gopeli.plot_loop", *map(str, args)],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=120,
    )


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def run_folders(tmp_path):
    ac, stb = [], []
    f_ac, f_stb = sweep(start=1e3), sweep()
    for k, corner in enumerate(CORNERS):
        closed_loop_file(tmp_path / f"ac_{corner}" / "spec" / "ac" / corner / "closed_loop.txt",
                         poles(f_ac, 1.9, (k + 2) * 5e6), f_ac)
        loop_file(tmp_path / f"stb_{corner}" / "spec" / "stb" / corner / "loop_gain.txt",
                  poles(f_stb, 1e4, 3e3, (k + 2) * 20e6), poles(f_stb, 3e3, 2e3, 10e6), f_stb)
        ac.append(tmp_path / f"ac_{corner}")
        stb.append(tmp_path / f"stb_{corner}")
    return ac, stb


def test_cli_draws_both_images(tmp_path):
    ac, stb = run_folders(tmp_path)
    out = tmp_path / "images"
    out.mkdir()
    proc = run_cli("--ac", *ac, "--stb", *stb, "--out-dir", out)
    assert proc.returncode == 0, proc.stderr
    assert [line.split(":")[0] for line in proc.stdout.splitlines()] == list(CORNERS) * 2
    assert png_size(out / "closed_loop.png") == (800, 500)
    assert png_size(out / "loop_gain.png") == (800, 700)
    for name in ("closed_loop.png", "loop_gain.png"):
        assert (out / name).stat().st_size < 150_000


@pytest.mark.parametrize("case", ["missing", "garbled", "twice"])
def test_cli_fails_cleanly(tmp_path, case):
    ac, stb = run_folders(tmp_path)
    out = tmp_path / "images"
    out.mkdir()
    if case == "missing":
        next(stb[2].rglob("loop_gain.txt")).unlink()
        match = "stb_ss_hot: no loop_gain.txt"
    elif case == "garbled":
        garbled(next(stb[1].rglob("loop_gain.txt")))
        match = "line 8: not a number"
    else:
        stb.append(stb[0])
        match = "corner tt is given twice"
    proc = run_cli("--ac", *ac, "--stb", *stb, "--out-dir", out)
    assert proc.returncode != 0
    assert match in proc.stderr, proc.stderr
    assert list(out.iterdir()) == []
