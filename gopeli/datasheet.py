import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    config: str
    row: str
    parameter: str
    conditions: str
    unit: str
    source: str
    digits: int
    worst: str = "max"


# configurations: gopeli has the extracted core with the bias and gain cells as schematics
EXTRACTED = "extracted"
SCHEMATIC = "schematic"
MODEL = "model"

LINES = (
    Line("gopeli", "function", "Differential gain", "100 kHz, 2 Vppd", "V/V", EXTRACTED, 4),
    Line("gopeli", "vocm", "Output common-mode error", "against VOCM", "mV", EXTRACTED, 2),
    Line("gopeli", "vocm_range", "Output common-mode error", "VOCM 1.35 to 1.65 V, Vicm 1.0 to 1.8 V", "mV",
         EXTRACTED, 2),
    Line("gopeli", "vocm_range_mismatch", "Output common-mode error", "VOCM 1.65 V, Vicm 1.0 V, worst of 30 samples",
         "mV", EXTRACTED, 2),
    Line("gopeli", "vocm_gain", "VOCM to output common mode", "DC", "V/V", EXTRACTED, 4, "min"),
    Line("gopeli", "vocm_peak", "VOCM to output common mode", "peak above DC, to 100 MHz", "dB", EXTRACTED, 2),
    Line("gopeli", "thd", "THD", "20 kHz, 2 Vppd, VOCM 1.5 V", "dBc", EXTRACTED, 1),
    Line("gopeli", "thd_200k", "THD", "200 kHz, 2 Vppd, VOCM 1.5 V", "dBc", EXTRACTED, 1),
    Line("gopeli", "thd_1m", "THD", "1 MHz, 2 Vppd, VOCM 1.5 V", "dBc", EXTRACTED, 1),
    Line("gopeli", "thd_mismatch", "THD with mismatch", "20 kHz, 2 Vppd, VOCM 1.5 V, worst of 10 samples", "dBc",
         EXTRACTED, 1),
    Line("gopeli", "thd_model_mismatch", "THD from the model", "20 kHz, 2 Vppd, VOCM 1.5 V, worst of 10 samples",
         "dBc", MODEL, 1),
    Line("gopeli", "noise", "Input-referred noise", "10 kHz, source and network included", "nV/rtHz",
         EXTRACTED, 2),
    Line("gopeli", "dr", "Dynamic range", "1 kHz to 1 MHz, Vicm 1.0 to 1.8 V", "dB", MODEL, 1),
    Line("gopeli", "model_noise", "Model noise error", "1 kHz to 1 MHz, against .noise", "%", MODEL, 2),
    Line("gopeli", "bandwidth", "Closed-loop bandwidth", "-3 dB", "MHz", EXTRACTED, 1),
    Line("gopeli", "gbw", "Loaded gain-bandwidth", "loop gain at 1 MHz over 0.344", "MHz", EXTRACTED, 1),
    Line("gopeli", "loop_gain_1m", "Loop gain", "1 MHz, differential", "dB", EXTRACTED, 1),
    Line("gopeli", "pm_dm", "Phase margin, differential", "", "deg", EXTRACTED, 1),
    Line("gopeli", "pm_cm", "Phase margin, common mode", "", "deg", EXTRACTED, 1),
    Line("gopeli", "slew_rise", "Slew rate, rising", "2 V step, 20 % to 80 %", "V/us", EXTRACTED, 1),
    Line("gopeli", "slew_fall", "Slew rate, falling", "2 V step, 20 % to 80 %", "V/us", EXTRACTED, 1),
    Line("gopeli", "overshoot", "Overshoot", "2 V step", "%", EXTRACTED, 1),
    Line("gopeli", "cm_kick", "Output common-mode kick", "2 V step", "mV", EXTRACTED, 0),
    Line("gopeli", "settling", "Settling time", "2 V step to 0.24 mV", "ns", EXTRACTED, 0),
    Line("gopeli", "startup", "Start-up time", "PD release or supply ramp to 1 mV", "us", EXTRACTED, 2),
    Line("gopeli", "release_settle", "PD release settling", "0.45 V input held, differential to 0.24 mV", "us",
         EXTRACTED, 2),
    Line("gopeli", "release_cm", "PD release common-mode excursion", "0.45 V input held", "V", EXTRACTED, 2),
    Line("gopeli", "offset", "Input offset, sigma", "30 samples", "mV", EXTRACTED, 3),
    Line("gopeli", "iq", "Supply current", "PD low", "mA", EXTRACTED, 3),
    Line("gopeli", "ipd", "Power-down supply current", "PD high, IREF included", "uA", EXTRACTED, 2),
    Line("gopeli", "iref_pd", "IREF pin voltage", "PD high", "V", EXTRACTED, 3),
    Line("gopeli_schematic", "headroom", "Least saturation margin", "2 Vppd, 20 kHz and 1 MHz, with crossings", "mV", SCHEMATIC,
         1),
    Line("gopeli_core", "dc_gain", "Core DC gain", "in the gain network", "dB", EXTRACTED, 1),
)


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header is {reader.fieldnames}, not row,where,value,unit,netlist")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {number}: value {record['value']!r} is not a number") from None
            # a mismatch sample is listed as "tt sample 3", a statistic as "tt, sigma of 30 samples", and a row
            # run at other parameters as "ss_hot vicm=1.0 vocm=1.65"
            where = record["where"].split(",")[0].split(" sample ")[0].split()[0]
            values.setdefault((record["row"], where), []).append(value)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def table(runs):
    header = ("Parameter", "Conditions", *CORNERS, "Min", "Typ", "Max", "Unit", "Source")
    body = []
    for line in LINES:
        if line.config not in runs:
            raise DatasheetError(f"no run of {line.config} was given")
        values = runs[line.config]
        cells = []
        found = [value for (row, _), samples in values.items() if row == line.row for value in samples]
        for corner in CORNERS:
            if (line.row, corner) in values:
                samples = values[(line.row, corner)]
                worst = max(samples) if line.worst == "max" else min(samples)
                cells.append(f"{worst:.{line.digits}f}")
            else:
                cells.append("")
        if not found:
            raise DatasheetError(f"{line.config}: no value of row {line.row}")
        typical = values.get((line.row, "tt"))
        typical_text = "" if typical is None else f"{float(np.median(typical)):.{line.digits}f}"
        body.append((line.parameter, line.conditions, *cells, f"{min(found):.{line.digits}f}", typical_text,
                     f"{max(found):.{line.digits}f}", line.unit, line.source))
    widths = [max(len(header[i]), *(len(row[i]) for row in body)) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gopeli.datasheet",
                                     description="the electrical characteristics table from signoff values.csv files")
    parser.add_argument("runs", nargs="+", metavar="NAME=VALUES_CSV")
    args = parser.parse_args(argv)
    try:
        runs = {}
        for given in args.runs:
            name, separator, path = given.partition("=")
            if not separator:
                raise DatasheetError(f"{given}: expected NAME=VALUES_CSV")
            runs[name] = read_values(path)
        sources = ", ".join(f"{name} {path}" for name, path in (given.split("=", 1) for given in args.runs))
        sys.stdout.write(f".. typed out by python3 -m gopeli.datasheet from {sources}\n\n" + table(runs))
    except DatasheetError as error:
        print(f"gopeli.datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
