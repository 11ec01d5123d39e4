import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from gopeli.harmonics import HarmonicsError, measure_harmonics  # noqa: E402

CASES = REPO / "tests" / "cases" / "harmonics"
F0 = 20e3
PERIOD = 1.0 / F0
FIGURE = re.compile(r"^(\w+) = (\S+)$")
DECK_COLUMNS = ("time", "v(outp)", "v(outn)")
ORDERS = pytest.mark.parametrize("hd2,hd3", [(-80.0, -86.0), (-86.0, -80.0)], ids=["hd2_high", "hd3_high"])


def exact_thd_dbc(*hd_dbc):
    return 10.0 * math.log10(sum(10.0 ** (h / 10.0) for h in hd_dbc))


def diff_signal(t, hd2_dbc, hd3_dbc, peak=1.0, dc=3e-3, f0=F0):
    w = 2.0 * math.pi * f0
    a2 = peak * 10.0 ** (hd2_dbc / 20.0)
    a3 = peak * 10.0 ** (hd3_dbc / 20.0)
    return dc + peak * np.sin(w * t + 0.3) + a2 * np.sin(2 * w * t + 1.1) + a3 * np.sin(3 * w * t - 0.7)


def outputs(t, x, vcm=1.5, f0=F0):
    # Put a 10 mV common-mode second harmonic on both outputs; it cancels only in vp - vn.
    cm = vcm + 10e-3 * np.sin(2 * 2.0 * math.pi * f0 * t + 0.4)
    return cm + x / 2.0, cm - x / 2.0


def uniform_grid(step, t_end):
    return np.arange(int(round(t_end / step)) + 1) * step


def grid(name):
    if name == "fits":
        return uniform_grid(20e-9, 5 * PERIOD)
    if name == "does_not_fit":
        return uniform_grid(30e-9, 237.3e-6)
    steps = 25e-9 * (1 + 0.4 * np.random.default_rng(7).uniform(-1, 1, 9999))
    return np.concatenate([[0.0], np.cumsum(steps)])


@ORDERS
@pytest.mark.parametrize("name,resampled", [("fits", False), ("does_not_fit", True), ("jittered", True)])
def test_recovers_known_harmonics(name, resampled, hd2, hd3):
    t = grid(name)
    result = measure_harmonics(t, diff_signal(t, hd2, hd3), F0, 4)
    assert result.resampled is resampled
    assert result.hd2_dbc == pytest.approx(hd2, abs=0.5)
    assert result.hd3_dbc == pytest.approx(hd3, abs=0.5)
    assert result.thd_dbc == pytest.approx(exact_thd_dbc(hd2, hd3), abs=0.5)
    assert result.fund_peak == pytest.approx(1.0, rel=0.01)
    assert result.fund_vppd == pytest.approx(2.0, rel=0.01)


def test_thd_counts_harmonics_up_to_9_only():
    t = uniform_grid(20e-9, 4 * PERIOD)
    w = 2 * math.pi * F0
    x = np.sin(w * t) + 1e-4 * np.sin(5 * w * t) + 1e-4 * np.sin(9 * w * t) + 1e-2 * np.sin(10 * w * t)
    result = measure_harmonics(t, x, F0, 4)
    assert result.hmax_used == 9
    assert result.thd_dbc == pytest.approx(exact_thd_dbc(-80.0, -80.0), abs=0.05)
    assert result.hd2_dbc < -200
    assert result.hd3_dbc < -200


def test_uses_the_last_whole_periods():
    t = uniform_grid(20e-9, 6 * PERIOD)
    start_up = np.where(t < PERIOD, 0.5 * np.exp(-t / 5e-6), 0.0)
    result = measure_harmonics(t, diff_signal(t, -80.0, -86.0) + start_up, F0, 4)
    assert result.hd2_dbc == pytest.approx(-80.0, abs=0.05)
    assert result.hd3_dbc == pytest.approx(-86.0, abs=0.05)


@pytest.mark.parametrize(
    "t,f0,periods,match",
    [
        (uniform_grid(20e-9, 3.5 * PERIOD), F0, 4, "3.5000 periods"),
        (np.array([0.0, 1e-6, 1e-6, 2e-6]), F0, 1, "strictly increasing"),
        (uniform_grid(PERIOD / 40.5, 5 * PERIOD), F0, 4, "cannot be resampled"),
        (uniform_grid(20e-9, 5 * PERIOD), F0 / 2, 2, "no dominant tone"),
    ],
    ids=["too_few_periods", "not_increasing", "too_coarse", "wrong_f0"],
)
def test_rejects_bad_records(t, f0, periods, match):
    with pytest.raises(HarmonicsError, match=match):
        measure_harmonics(t, diff_signal(t, -80.0, -86.0), f0, periods)


def write_wrdata(path, names, columns):
    # ngspice-45 wrdata layout
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f"{v: .8e} " for v in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def wave_file(tmp_path, hd2=-80.0, hd3=-86.0, step=20e-9, t_end=5 * PERIOD, names=DECK_COLUMNS,
              f0=F0, name="thd_wave.txt"):
    t = uniform_grid(step, t_end)
    vp, vn = outputs(t, diff_signal(t, hd2, hd3, f0=f0), f0=f0)
    columns = {"time": t, "v(outp)": vp, "v(outn)": vn, "v(vocm)": np.full_like(t, 1.5)}
    return write_wrdata(tmp_path / name, names, [columns[name] for name in names])


def run_module(*args, signoff_dir=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(REPO) + os.pathsep + env.get("PYTHONPATH", "")
    env.setdefault("OPENBLAS_NUM_THREADS", "1")
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "gopeli.harmonics", *map(str, args)],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=60,
    )


def run_cli(*args, signoff_dir=None):
    return run_module(*args, "--f0", "20e3", "--periods", "4", signoff_dir=signoff_dir)


def figures(proc, names=("thd_dbc", "hd2_dbc", "hd3_dbc", "fund_vppd")):
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    found = {}
    for line in proc.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stdout line not 'name = number': {line!r}"
        found[match.group(1)] = float(match.group(2))
    assert list(found) == list(names)
    return found


def assert_figures(found, hd2, hd3, tag=""):
    suffix = f"_{tag}" if tag else ""
    assert found[f"hd2{suffix}_dbc"] == pytest.approx(hd2, abs=0.5)
    assert found[f"hd3{suffix}_dbc"] == pytest.approx(hd3, abs=0.5)
    assert found[f"thd{suffix}_dbc"] == pytest.approx(exact_thd_dbc(hd2, hd3), abs=0.5)
    assert found[f"fund{suffix}_vppd"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize(
    "step,names",
    [(20e-9, DECK_COLUMNS), (30e-9, ("time", "v(vocm)", "v(outn)", "v(outp)"))],
    ids=["deck_layout", "reordered_30ns"],
)
def test_cli_round_trip(tmp_path, step, names):
    path = wave_file(tmp_path, step=step, names=names)
    assert_figures(figures(run_cli(path)), -80.0, -86.0)


def test_cli_reads_signoff_dir(tmp_path):
    wave_file(tmp_path, hd2=-86.0, hd3=-80.0)
    assert_figures(figures(run_cli(signoff_dir=tmp_path)), -86.0, -80.0)


def bad_file(tmp_path, case):
    path = tmp_path / "thd_wave.txt"
    if case == "garbled":
        return CASES / "garbled_wave.txt"
    if case == "empty":
        path.write_text("")
    elif case == "no_header":
        wave_file(tmp_path)
        path.write_text(path.read_text().split("\n", 1)[1])
    elif case == "too_short":
        wave_file(tmp_path, t_end=3 * PERIOD)
    elif case == "not_resamplable":
        wave_file(tmp_path, step=PERIOD / 40.5)
    elif case == "no_singlescale":
        t = uniform_grid(20e-9, 5 * PERIOD)
        vp, vn = outputs(t, diff_signal(t, -80.0, -86.0))
        write_wrdata(path, ["time", "v(outp)", "time", "v(outn)"], [t, vp, t, vn])
    elif case == "missing_column":
        wave_file(tmp_path, names=("time", "v(outp)"))
    return path


FAILURES = {
    "missing": "thd_wave.txt: no such file",
    "empty": "file is empty",
    "garbled": "line 5: not a number",
    "no_header": "line 1: no header of vector names",
    "too_short": "3.0000 periods",
    "not_resamplable": "cannot be resampled",
    "no_singlescale": "names 'time' 2 times",
    "missing_column": r"no column 'v\(outn\)'",
}


@pytest.mark.parametrize("case", FAILURES)
def test_cli_fails_cleanly(tmp_path, case):
    proc = run_cli(bad_file(tmp_path, case))
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert re.search(FAILURES[case], proc.stderr), proc.stderr


def test_cli_needs_a_file_or_signoff_dir():
    proc = run_cli()
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert "SIGNOFF_DIR is not set" in proc.stderr


def test_real_ngspice_wrdata(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH; the thd bench needs it, so install it"

    # 30 ns steps do not divide the period
    deck = tmp_path / "thd.cir"
    deck.write_text(
        "* sine with known harmonics\n"
        "vp1 outp a1 dc 0 sin(0 0.5 20k)\n"
        "vp2 a1 a2 dc 0 sin(0 5.0119e-5 40k)\n"
        "vp3 a2 a3 dc 0 sin(0 1e-4 60k)\n"
        "vp4 a3 0 dc 1.5\n"
        "vn outn 0 dc 1.5 sin(1.5 -0.5 20k)\n"
        "rp outp 0 1k\nrn outn 0 1k\n"
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\ntran 30n 250u 0 30n\n"
        "linearize v(outp) v(outn)\nwrdata thd_wave.txt v(outp) v(outn)\nquit\n.endc\n.end\n"
    )
    proc = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]

    path = tmp_path / "thd_wave.txt"
    assert tuple(path.read_text().split("\n", 1)[0].split()) == DECK_COLUMNS
    assert_figures(figures(run_cli(path)), -86.0, -80.0)


# tagged records, as the distortion bench runs them
F1 = 1e6


def record_files(tmp_path):
    low = wave_file(tmp_path, hd2=-80.0, hd3=-86.0, name="dist_20k.txt")
    high = wave_file(tmp_path, hd2=-92.0, hd3=-74.0, step=2e-9, t_end=5 / F1, f0=F1, name="dist_1m.txt")
    return low, high


def tagged(*tags):
    return [f"{figure}_{tag}_{unit}" for tag in tags
            for figure, unit in (("thd", "dbc"), ("hd2", "dbc"), ("hd3", "dbc"), ("fund", "vppd"))]


def test_records_name_figures_by_tag(tmp_path):
    low, high = record_files(tmp_path)
    proc = run_module("--periods", "4", "--record", "20k", "20e3", low, "--record", "1m", "1e6", high)
    found = figures(proc, tagged("20k", "1m"))
    assert_figures(found, -80.0, -86.0, "20k")
    assert_figures(found, -92.0, -74.0, "1m")


def test_records_print_in_the_order_given(tmp_path):
    low, high = record_files(tmp_path)
    proc = run_module("--record", "1m", "1e6", high, "--record", "20k", "20e3", low)
    found = figures(proc, tagged("1m", "20k"))
    assert_figures(found, -92.0, -74.0, "1m")
    assert_figures(found, -80.0, -86.0, "20k")


def test_record_at_the_wrong_f0_fails(tmp_path):
    low, high = record_files(tmp_path)
    proc = run_module("--record", "20k", "1e6", low, "--record", "1m", "20e3", high)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert "20k:" in proc.stderr and "1m:" in proc.stderr


@pytest.mark.parametrize("broken", ["20k", "1m"])
def test_one_missing_record_fails(tmp_path, broken):
    low, high = record_files(tmp_path)
    (low if broken == "20k" else high).unlink()
    proc = run_module("--record", "20k", "20e3", low, "--record", "1m", "1e6", high)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert re.search(rf"error: {broken}: .*dist_{broken}.txt: no such file", proc.stderr), proc.stderr


def test_garbled_record_fails(tmp_path):
    low, _ = record_files(tmp_path)
    proc = run_module("--record", "20k", "20e3", low, "--record", "1m", "20e3", CASES / "garbled_wave.txt")
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert "1m: " in proc.stderr and "line 5: not a number" in proc.stderr


@pytest.mark.parametrize(
    "args,match",
    [
        (("--record", "20k", "20e3", "A", "--record", "20k", "1e6", "B"), "given twice"),
        (("--record", "20_k", "20e3", "A"), "letters and digits only"),
        (("--record", "20k", "fast", "A"), "must be a frequency"),
        (("--record", "20k", "0", "A"), "positive frequency"),
        (("--f0", "20e3", "--record", "20k", "20e3", "A"), "cannot be given with it"),
        (("A", "--record", "20k", "20e3", "B"), "cannot be given with it"),
        (("A",), "--f0 is required"),
    ],
    ids=["duplicate_tag", "bad_tag", "bad_f0", "zero_f0", "with_f0", "with_file", "no_f0"],
)
def test_bad_record_arguments_fail(args, match):
    proc = run_module(*args)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert match in proc.stderr, proc.stderr
