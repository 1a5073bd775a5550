"""Full-scale drift of dies trimmed at typical, from the model's runs at several corners."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import cli, model

TABLE = "model_trim.csv"
HEADER = ["die"] + [f"fs_trim{code}_ma" for code in model.TRIM]


def read_trim_table(path):
    """Corner, die seed and full scale in A (dies x TRIM codes) from a model run's model_trim.csv."""
    path = Path(path)
    if not path.is_file():
        raise cli.MeasurementError(f"{path} is missing; the model writes it at each corner")
    with open(path, newline="") as handle:
        first = handle.readline()
        match = model.TRIM_TABLE_LINE.match(first)
        if not match:
            raise cli.MeasurementError(f"{path}: the first line does not name the model run that wrote it")
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise cli.MeasurementError(f"{path}: the columns are not die and full scale at TRIM 0 to {model.TRIM_CODES - 1}")

    values = []
    for number, row in enumerate(rows[1:]):
        if len(row) != len(HEADER):
            raise cli.MeasurementError(f"{path}: die row {number} has {len(row)} fields, {len(HEADER)} expected")
        try:
            die = int(row[0])
            full_scale = [float(field) for field in row[1:]]
        except ValueError:
            raise cli.MeasurementError(f"{path}: die row {number} holds a field that is not a number") from None
        if die != number:
            raise cli.MeasurementError(f"{path}: row {number} is die {die}; the dies must run from 0 in order")
        values.append(full_scale)
    if not values:
        raise cli.MeasurementError(f"{path} holds no dies")

    full_scale = np.array(values) * 1e-3
    if not np.all(np.isfinite(full_scale)) or np.any(full_scale <= 0) or np.any(full_scale > 0.1):
        raise cli.MeasurementError(f"{path}: a full scale is not a current between 0 and 100 mA")
    falling = np.flatnonzero(np.any(np.diff(full_scale, axis=1) <= 0, axis=1))
    if len(falling):
        raise cli.MeasurementError(f"{path}: full scale of die {falling[0]} does not rise with TRIM")
    return match.group(1), int(match.group(2)), full_scale


def drift(reference, other, target=model.TARGET_FS):
    """Worst error from the target over the dies at another corner, each die at its reference code, in %."""
    return model.worst_trimmed(other, model.trim_codes(reference, target), target)


def figure_name(corner):
    return "trim_drift_" + re.sub(r"[^a-z0-9_]", "_", corner.lower()) + "_pct"


def measure(folders, reference="tt"):
    runs = {}
    seeds = set()
    dies = set()
    for folder in folders:
        corner, seed, full_scale = read_trim_table(Path(folder) / TABLE)
        if corner in runs:
            raise cli.MeasurementError(f"two runs at {corner}; give one folder a corner")
        runs[corner] = full_scale
        seeds.add(seed)
        dies.add(len(full_scale))
    if len(seeds) > 1 or len(dies) > 1:
        raise cli.MeasurementError("the runs do not hold the same dies (die seeds or counts differ)")
    if reference not in runs:
        raise cli.MeasurementError(f"no run at {reference} among {', '.join(sorted(runs))}")
    others = [corner for corner in runs if corner != reference]
    if not others:
        raise cli.MeasurementError(f"only the run at {reference} was given; the drift needs another corner")

    figures = {}
    worst = 0.0
    for corner in others:
        value, _ = drift(runs[reference], runs[corner])
        figures[figure_name(corner)] = value
        worst = max(worst, value)
    figures["trim_drift_pct"] = worst
    return figures


def main(argv=None):
    parser = cli.parser("trim_drift", "Full-scale error at other corners of the model's dies, each kept at "
                                      "its TRIM code from the run at the reference corner.")
    parser.add_argument("folders", nargs="+", type=Path, help="run folders of the model bench, one a corner")
    parser.add_argument("--reference", default="tt", help="corner where the dies are trimmed (default tt)")
    arguments = parser.parse_args(argv)
    return cli.run("trim_drift", lambda: cli.print_figures(measure(arguments.folders, arguments.reference)))


if __name__ == "__main__":
    sys.exit(main())
