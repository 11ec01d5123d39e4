import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from gopeli import model

FIT_FIELDS = ("vicm_v", "flicker_v", "white_v", "model_uv", "spice_uv", "dr_db")
CURVE_FIELDS = ("kind", "frequency_hz", "amplitude_v", "thd_dbc")
SIZE = (8.0, 5.0)
DPI = 100


def corner_of(folder):
    return Path(folder).resolve().name


def noise(folders, output, vicm=1.5):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for folder in folders:
        folder = Path(folder)
        tag = f"{vicm:.1f}".replace(".", "v")
        frequency, density = model.read_density(folder / f"noise_{tag}.txt")
        rows = [row for row in model.read_table(folder / "fit.csv", FIT_FIELDS, labels=0) if abs(row["vicm_v"] - vicm) < 1e-6]
        if len(rows) != 1:
            raise model.ModelError(f"{folder / 'fit.csv'}: no single fit at vicm {vicm:g} V")
        fit = model.NoiseFit(rows[0]["flicker_v"], rows[0]["white_v"], model.BAND)
        line, = axes.semilogx(frequency, density * 1e9, ".", markersize=4)
        axes.semilogx(frequency, fit.density(frequency) * 1e9, "-", color=line.get_color(),
                      label=f"{corner_of(folder)}: {fit.white * 1e9:.2f} nV/rtHz white, "
                            f"corner {fit.corner_hz() / 1e3:.1f} kHz, DR {rows[0]['dr_db']:.1f} dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title(f"noise referred to the source, Vicm = {vicm:g} V, dots .noise, lines k^2/f + Vw^2 fit")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def distortion(folders, output):
    figure, (by_frequency, by_amplitude) = plt.subplots(1, 2, figsize=(10.0, 4.6), dpi=DPI)
    for folder in folders:
        folder = Path(folder)
        corner = corner_of(folder)
        curves = model.read_table(folder / "curves.csv", CURVE_FIELDS)
        points = model.read_table(folder / "compare.csv", model.COMPARE_FIELDS)

        # against frequency at full scale
        sweep = [row for row in curves if row["kind"] == "frequency"]
        line, = by_frequency.semilogx([row["frequency_hz"] for row in sweep], [row["thd_dbc"] for row in sweep],
                                      "-", label=f"{corner} model")
        full = [row for row in points if abs(row["amplitude_v"] - 1.0) < 0.02]
        by_frequency.semilogx([row["frequency_hz"] for row in full], [row["tran_thd_dbc"] for row in full], "o",
                              color=line.get_color(), label=f"{corner} transistors")

        # against amplitude at each frequency
        for frequency, style in zip(model.THD_FREQUENCIES, ("-", "--", ":")):
            sweep = [row for row in curves if row["kind"] == "amplitude" and row["frequency_hz"] == frequency]
            by_amplitude.plot([row["amplitude_v"] for row in sweep], [row["thd_dbc"] for row in sweep], style,
                              color=line.get_color(), label=f"{corner} {model.label(frequency)}")
            near = [row for row in points if abs(row["frequency_hz"] - frequency) < 1.0]
            by_amplitude.plot([row["amplitude_v"] for row in near], [row["tran_thd_dbc"] for row in near], "o",
                              color=line.get_color())

    by_frequency.axhline(-80, color="grey", linewidth=0.8)
    by_frequency.set_xlabel("frequency (Hz)")
    by_frequency.set_ylabel("THD (dBc)")
    by_frequency.set_title("2 Vppd output")
    by_amplitude.set_xlabel("output amplitude (V peak, differential)")
    by_amplitude.set_ylabel("THD (dBc)")
    by_amplitude.set_title("lines model, dots transistors")
    for axes in (by_frequency, by_amplitude):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout(rect=(0.0, 0.04, 1.0, 1.0))
    figure.text(0.01, 0.01, "runs of the compare bench: " + ", ".join(str(Path(f)) for f in folders), fontsize=6)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gopeli.plot_model")
    parser.add_argument("kind", choices=("noise", "distortion"))
    parser.add_argument("folders", nargs="+", help="run folders of the model or compare bench, named by corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.kind == "noise":
            noise(args.folders, args.out)
        else:
            distortion(args.folders, args.out)
    except model.ModelError as error:
        print(f"gopeli.plot_model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
