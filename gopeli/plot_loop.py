from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gopeli.harmonics import HarmonicsError, read_wrdata

# files and columns written by the ac and stb benches
CLOSED_LOOP_FILE = "closed_loop.txt"
LOOP_GAIN_FILE = "loop_gain.txt"
FREQUENCY = "frequency"
GAIN_DB = "gain_db"
LOOPS = {"differential": ("tdm_db", "tdm_ph"), "common mode": ("tcm_db", "tcm_ph")}

# image sizes at 100 dpi
DPI = 100
CLOSED_LOOP_SIZE = (8.0, 5.0)
LOOP_GAIN_SIZE = (8.0, 7.0)


class PlotError(ValueError):
    pass


@dataclass(frozen=True)
class ClosedLoop:
    corner: str
    frequency: np.ndarray
    gain_db: np.ndarray
    reference_db: float
    f3db: float


@dataclass(frozen=True)
class Loop:
    frequency: np.ndarray
    magnitude_db: np.ndarray
    phase_deg: np.ndarray
    crossover: float
    margin_deg: float


@dataclass(frozen=True)
class LoopGain:
    corner: str
    loops: dict[str, Loop]


def falling_crossing(f, y, level: float) -> float:
    # Interpolate linearly in frequency, as ngspice's meas does, so the marks match the printed figures.
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    falls = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    if falls.size == 0:
        raise PlotError(
            f"response never falls through {level:.4g} dB between {f[0]:.4g} Hz and {f[-1]:.4g} Hz"
        )
    i = int(falls[0])
    return float(f[i] + (f[i + 1] - f[i]) * (y[i] - level) / (y[i] - y[i + 1]))


def value_at(f, y, at: float) -> float:
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    i = int(np.clip(np.searchsorted(f, at) - 1, 0, f.size - 2))
    return float(y[i] + (y[i + 1] - y[i]) * (at - f[i]) / (f[i + 1] - f[i]))


def bandwidth(f, gain_db) -> tuple[float, float]:
    reference = float(gain_db[0])
    return reference, falling_crossing(f, gain_db, reference - 3.0)


def phase_margin(f, magnitude_db, phase_deg) -> tuple[float, float]:
    crossover = falling_crossing(f, magnitude_db, 0.0)
    return crossover, 180.0 + value_at(f, phase_deg, crossover)


def _columns(path: Path, names) -> dict[str, np.ndarray]:
    try:
        columns = read_wrdata(path, [FREQUENCY, *names])
    except HarmonicsError as exc:
        raise PlotError(str(exc)) from None
    f = columns[FREQUENCY]
    if f.size < 2:
        raise PlotError(f"{path}: {f.size} frequency point, a response needs at least 2")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise PlotError(f"{path}: frequencies are not positive and strictly increasing")
    return columns


def find_files(folder, name: str) -> list[tuple[str, Path]]:
    # A signoff run folder keeps each run in spec/BENCH/CORNER, so the corner is the file's own folder.
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    hits = [folder / name] if (folder / name).is_file() else sorted(folder.rglob(name))
    if not hits:
        raise PlotError(f"{folder}: no {name} in it or below it")
    return [(hit.parent.name, hit) for hit in hits]


def read_closed_loop(path, corner: str = "") -> ClosedLoop:
    path = Path(path)
    columns = _columns(path, [GAIN_DB])
    f, gain_db = columns[FREQUENCY], columns[GAIN_DB]
    try:
        reference, f3db = bandwidth(f, gain_db)
    except PlotError as exc:
        raise PlotError(f"{path}: {exc}") from None
    return ClosedLoop(corner or path.parent.name, f, gain_db, reference, f3db)


def read_loop_gain(path, corner: str = "") -> LoopGain:
    path = Path(path)
    columns = _columns(path, [name for pair in LOOPS.values() for name in pair])
    f = columns[FREQUENCY]
    loops = {}
    for loop, (magnitude, phase) in LOOPS.items():
        try:
            crossover, margin = phase_margin(f, columns[magnitude], columns[phase])
        except PlotError as exc:
            raise PlotError(f"{path}: {loop} loop: {exc}") from None
        loops[loop] = Loop(f, columns[magnitude], columns[phase], crossover, margin)
    return LoopGain(corner or path.parent.name, loops)


def _collect(folders, name: str, reader) -> list:
    results = []
    for folder in folders:
        for corner, path in find_files(folder, name):
            if any(result.corner == corner for result in results):
                raise PlotError(f"{path}: corner {corner} is given twice")
            results.append(reader(path, corner))
    return results


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def draw_closed_loop(responses: list[ClosedLoop], path: Path) -> None:
    plt = _pyplot()
    fig, axis = plt.subplots(figsize=CLOSED_LOOP_SIZE, dpi=DPI)
    for k, response in enumerate(responses):
        color = f"C{k}"
        axis.semilogx(response.frequency, response.gain_db, color=color, linewidth=1.2,
                      label=f"{response.corner}, -3 dB at {response.f3db / 1e6:.1f} MHz")
        axis.plot(response.f3db, response.reference_db - 3.0, "o", color=color, markersize=5)
    axis.axhline(min(r.reference_db for r in responses) - 3.0, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_ylim(-40, 15)
    axis.set_xlim(responses[0].frequency[0], responses[0].frequency[-1])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain from the source (dB)")
    axis.set_title("Closed-loop response, OUTP - OUTN over the differential source")
    axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axis.legend(loc="lower left", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def draw_loop_gain(results: list[LoopGain], path: Path) -> None:
    plt = _pyplot()
    fig, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=LOOP_GAIN_SIZE, dpi=DPI)
    styles = {"differential": "-", "common mode": "--"}
    for k, result in enumerate(results):
        color = f"C{k}"
        for name, loop in result.loops.items():
            label = f"{result.corner} {'DM' if name == 'differential' else 'CM'}, PM {loop.margin_deg:.1f} deg"
            magnitude.semilogx(loop.frequency, loop.magnitude_db, styles[name], color=color,
                               linewidth=1.1, label=label)
            phase.semilogx(loop.frequency, loop.phase_deg, styles[name], color=color, linewidth=1.1)
            magnitude.plot(loop.crossover, 0.0, "o", color=color, markersize=4)
            phase.plot(loop.crossover, loop.margin_deg - 180.0, "o", color=color, markersize=4)
    magnitude.axhline(0.0, color="0.4", linewidth=0.8)
    phase.axhline(-180.0, color="0.4", linewidth=0.8)
    highest = max(float(np.max(loop.magnitude_db)) for result in results for loop in result.loops.values())
    magnitude.set_ylim(-40, 20 * np.ceil(highest / 20 + 0.05))
    phase.set_ylim(-270, 30)
    phase.set_yticks(np.arange(-270, 31, 45))
    sweep = results[0].loops["differential"].frequency
    magnitude.set_xlim(sweep[0], sweep[-1])
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("Loop gain, differential (solid) and common mode (dashed)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.4, alpha=0.5)
    magnitude.legend(loc="lower left", fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m gopeli.plot_loop",
        description="Closed-loop response and loop gain plots from signoff run folders of the ac and stb benches.",
    )
    parser.add_argument("--ac", nargs="+", default=[], metavar="RUNDIR", help=f"folders holding {CLOSED_LOOP_FILE}")
    parser.add_argument("--stb", nargs="+", default=[], metavar="RUNDIR", help=f"folders holding {LOOP_GAIN_FILE}")
    parser.add_argument("--out-dir", required=True, help="folder for closed_loop.png and loop_gain.png")
    args = parser.parse_args(argv)
    if not args.ac and not args.stb:
        parser.error("give --ac, --stb or both")

    out = Path(args.out_dir)
    try:
        responses = _collect(args.ac, CLOSED_LOOP_FILE, read_closed_loop)
        loop_gains = _collect(args.stb, LOOP_GAIN_FILE, read_loop_gain)
        if not out.is_dir():
            raise PlotError(f"{out}: no such output folder")
    except PlotError as exc:
        print(f"gopeli.plot_loop: error: {exc}", file=sys.stderr)
        return 1

    # picked figures
    for response in responses:
        print(f"{response.corner}: bw_mhz = {response.f3db / 1e6:.4f}")
    for result in loop_gains:
        dm, cm = result.loops["differential"], result.loops["common mode"]
        print(f"{result.corner}: pm_dm_deg = {dm.margin_deg:.3f} fc_dm_mhz = {dm.crossover / 1e6:.4f} "
              f"pm_cm_deg = {cm.margin_deg:.3f} fc_cm_mhz = {cm.crossover / 1e6:.4f}")

    if responses:
        draw_closed_loop(responses, out / "closed_loop.png")
    if loop_gains:
        draw_loop_gain(loop_gains, out / "loop_gain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
