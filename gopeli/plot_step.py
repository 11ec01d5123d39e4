from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gopeli.harmonics import HarmonicsError, read_wrdata

WAVE_FILE = "step_wave.txt"
COLUMNS = ("time", "in_dm", "out_dm", "out_cm")

# window around each input edge, in seconds
BEFORE = 0.1e-6
AFTER = 0.6e-6

# the input must swing at least this far, in volts, to count as a step
LEAST_STEP = 0.1


class StepWaveError(ValueError):
    pass


@dataclass(frozen=True)
class StepWave:
    corner: str
    path: Path
    time: np.ndarray
    in_dm: np.ndarray
    out_dm: np.ndarray
    out_cm: np.ndarray
    rise: float
    fall: float


def find_wave(run: Path) -> Path:
    direct = run / WAVE_FILE
    if direct.is_file():
        return direct
    found = sorted(run.glob(f"spec/step/*/{WAVE_FILE}"))
    if len(found) == 1:
        return found[0]
    if not found:
        raise StepWaveError(f"{run}: no {WAVE_FILE} in the folder or under spec/step/")
    raise StepWaveError(
        f"{run}: {len(found)} runs under spec/step/ ({', '.join(p.parent.name for p in found)}), name one folder"
    )


def edge_time(time: np.ndarray, signal: np.ndarray, level: float, rising: bool) -> float:
    above = signal > level
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    if hits.size != 1:
        word = "rising" if rising else "falling"
        raise StepWaveError(f"input has {hits.size} {word} edges where one is expected")
    k = hits[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def read_wave(path, corner: str | None = None) -> StepWave:
    path = Path(path)
    try:
        columns = read_wrdata(path, COLUMNS)
    except HarmonicsError as exc:
        raise StepWaveError(str(exc)) from None

    time = columns["time"]
    if time.size < 4:
        raise StepWaveError(f"{path}: only {time.size} data rows")
    if np.any(np.diff(time) <= 0):
        k = int(np.argmax(np.diff(time) <= 0))
        raise StepWaveError(f"{path}: time does not increase at line {k + 3}")

    # edges at the 50 % point of the input
    in_dm = columns["in_dm"]
    low, high = float(np.min(in_dm)), float(np.max(in_dm))
    if high - low < LEAST_STEP:
        raise StepWaveError(f"{path}: input swings only {(high - low) * 1e3:.3g} mV, no step")
    middle = (low + high) / 2
    try:
        rise = edge_time(time, in_dm, middle, rising=True)
        fall = edge_time(time, in_dm, middle, rising=False)
    except StepWaveError as exc:
        raise StepWaveError(f"{path}: {exc}") from None

    for name, edge in (("rising", rise), ("falling", fall)):
        if edge - BEFORE < time[0] or edge + AFTER > time[-1]:
            raise StepWaveError(
                f"{path}: the record ({time[0]:.4g} s to {time[-1]:.4g} s) does not hold "
                f"{BEFORE * 1e6:g} us before and {AFTER * 1e6:g} us after the {name} edge at {edge:.4g} s"
            )

    if corner is None:
        corner = path.parent.name
    return StepWave(corner, path, time, in_dm, columns["out_dm"], columns["out_cm"], rise, fall)


def read_runs(runs, names=None) -> list[StepWave]:
    if names is not None and len(names) != len(runs):
        raise StepWaveError(f"{len(names)} names for {len(runs)} run folders")
    waves = []
    for k, run in enumerate(runs):
        run = Path(run)
        if not run.is_dir():
            raise StepWaveError(f"{run}: no such folder")
        waves.append(read_wave(find_wave(run), None if names is None else names[k]))
    return waves


def window(wave: StepWave, edge: float):
    inside = (wave.time >= edge - BEFORE) & (wave.time <= edge + AFTER)
    before = (wave.time >= edge - BEFORE) & (wave.time < edge)
    cm_before = float(np.mean(wave.out_cm[before]))
    return (wave.time[inside] - edge) * 1e9, wave.out_dm[inside], (wave.out_cm[inside] - cm_before) * 1e3


def draw(waves: list[StepWave], out: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, sharex=True, sharey="row", figsize=(8, 5), dpi=100)
    styles = ["-", "--", "-.", ":"]
    for k, wave in enumerate(waves):
        style = styles[k % len(styles)]
        for column, edge in enumerate((wave.rise, wave.fall)):
            time_ns, dm, cm_mv = window(wave, edge)
            axes[0, column].plot(time_ns, dm, style, linewidth=1.2, label=wave.corner)
            axes[1, column].plot(time_ns, cm_mv, style, linewidth=1.2, label=wave.corner)

    axes[0, 0].set_title("rising step", fontsize=10)
    axes[0, 1].set_title("falling step", fontsize=10)
    axes[0, 0].set_ylabel("differential output (V)")
    axes[1, 0].set_ylabel("common-mode shift (mV)")
    for axis in axes[1]:
        axis.set_xlabel("time from input edge (ns)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.4, alpha=0.6)
        axis.tick_params(labelsize=8)
    axes[0, 1].legend(fontsize=8, loc="upper right")
    figure.tight_layout()

    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, format="png")
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m gopeli.plot_step",
        description=f"Draws the step response from the {WAVE_FILE} of one or more step bench runs.",
    )
    parser.add_argument("runs", nargs="+", metavar="RUNDIR",
                        help=f"a folder holding {WAVE_FILE}, or a signoff sim output folder")
    parser.add_argument("--names", help="comma-separated corner names, one per folder "
                        "(default: the name of the folder that holds the file)")
    parser.add_argument("--out", required=True, help="PNG file to write")
    args = parser.parse_args(argv)

    names = None if args.names is None else [name.strip() for name in args.names.split(",")]
    try:
        waves = read_runs(args.runs, names)
    except StepWaveError as exc:
        print(f"gopeli.plot_step: error: {exc}", file=sys.stderr)
        return 1

    draw(waves, Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
