"""Datasheet figures and results table from a sign-off run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import burst, cli, linearity

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FIGURES = ["current_code", "model_linearity", "current_out", "wake", "wake_out", "results"]
MODEL_COLUMNS = ["code", "current_ma", "inl_lsb", "dnl_lsb", "inl_transistors_lsb",
                 "inl_low_lsb", "inl_high_lsb", "dnl_low_lsb", "dnl_high_lsb"]
WAKE_COLUMNS = ["vlaser_v", "out_settled_v", "wake_ns", "overshoot_pct"]
LIMIT_FILES = ["signoff/tautbias.limits.toml", "signoff/tautbias.toml"]
EXTRACTED_MARK = re.compile(r"^\*\s*(\w+), extracted by Magic", re.MULTILINE)


class InputError(ValueError):
    pass


def require(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return path


def run_folder(spec, bench, where):
    """Run folder of one values.csv entry: 'tt sample 3' is tt_sample_3, 'tt code=1' is tt_code_1."""
    return Path(spec) / bench / re.sub(r"[ =]+", "_", where.strip())


def netlist_kind(spec, bench, where):
    """Which netlists a run simulated, read from the cells that the run was given."""
    if bench == "model":
        return "model"
    if bench in ("logic", "flow"):
        return "RTL"
    cells = require(run_folder(spec, bench, where) / "cells.spice")
    drawn = set(EXTRACTED_MARK.findall(cells.read_text(errors="replace")))
    if not drawn:
        return "schematic"
    names = [name for name in ("sink", "ota") if name in drawn] + sorted(drawn - {"sink", "ota"})
    return "extracted " + " and ".join("OTA" if name == "ota" else name for name in names)


# figure helpers

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, 1, figsize=(6.4, 4.0), sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, path):
    from matplotlib import pyplot

    figure.tight_layout()
    try:
        figure.savefig(path, dpi=100)
    finally:
        pyplot.close(figure)
    print(f"wrote {path}")


def corner_kinds(spec, bench, corners):
    kinds = {netlist_kind(spec, bench, corner) for corner in corners}
    return ", ".join(sorted(kinds))


# current against code

def draw_current_code(spec, doc):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        raw = require(Path(spec) / "linearity" / corner / "linearity.raw")
        _, results = linearity.measure(raw)
        currents = results[0]["currents"] * 1e3
        axis.plot(np.arange(linearity.CODES), currents, marker=".", markersize=3,
                  color=COLOURS[corner], label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("output current (mA)")
    axis.set_xlim(0, linearity.FULL_SCALE)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    axis.set_title(f"Current against code, linearity bench, {corner_kinds(spec, 'linearity', CORNERS)}",
                   fontsize="medium")
    save(figure, Path(doc) / "datasheet_current_code.png")


# model INL and DNL with the die spread

def read_model_codes(path):
    path = require(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise InputError(f"{path}: the first line must be a comment, then a header and the codes")
    header = lines[1].split(",")
    if header != MODEL_COLUMNS:
        raise InputError(f"{path}: header is {lines[1]!r}, expected {','.join(MODEL_COLUMNS)}")
    try:
        table = np.array([[float(field) for field in line.split(",")] for line in lines[2:] if line.strip()])
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape != (linearity.CODES, len(MODEL_COLUMNS)):
        raise InputError(f"{path}: {len(lines) - 2} rows of {len(MODEL_COLUMNS)} values expected as "
                         f"{linearity.CODES} codes")
    if not np.array_equal(table[:, 0], np.arange(linearity.CODES)):
        raise InputError(f"{path}: codes must run from 0 to {linearity.FULL_SCALE} in order")
    return {name: table[:, index] for index, name in enumerate(MODEL_COLUMNS)}


def draw_model_linearity(spec, doc):
    model = read_model_codes(Path(spec) / "model" / "tt" / "model_codes.csv")
    codes = model["code"]
    figure, (inl_axis, dnl_axis) = new_figure(rows=2)

    inl_axis.fill_between(codes, model["inl_low_lsb"], model["inl_high_lsb"], color="tab:blue", alpha=0.2,
                          label="model, 200 dies")
    inl_axis.plot(codes, model["inl_lsb"], color="tab:blue", label="model, nominal")
    inl_axis.plot(codes, model["inl_transistors_lsb"], color="black", linestyle="--", marker=".",
                  markersize=3, label="transistors")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.legend(fontsize="x-small", loc="best")

    dnl_axis.fill_between(codes[1:], model["dnl_low_lsb"][1:], model["dnl_high_lsb"][1:], color="tab:orange",
                          alpha=0.2, label="model, 200 dies")
    dnl_axis.plot(codes[1:], model["dnl_lsb"][1:], color="tab:orange", label="model, nominal")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    dnl_axis.legend(fontsize="x-small", loc="best")

    for axis in (inl_axis, dnl_axis):
        axis.axhline(0, color="black", linewidth=0.5)
        axis.grid(True, alpha=0.3)
    inl_axis.set_xlim(0, linearity.FULL_SCALE)
    inl_axis.set_title("INL and DNL at tt, model bench", fontsize="medium")
    save(figure, Path(doc) / "datasheet_model_linearity.png")


# current against OUT

def draw_current_out(spec, doc):
    figure, (axis,) = new_figure()
    for corner in CORNERS:
        raw = require(Path(spec) / "output" / corner / "output_sweep.raw")
        _, data = cli.vectors(raw, ["vout", "iout"], minimum_points=3)
        axis.plot(data["vout"], data["iout"] * 1e3, color=COLOURS[corner], label=corner)
    axis.axvline(0.35, color="gray", linestyle=":", label="0.35 V")
    axis.set_xlabel("OUT (V)")
    axis.set_ylabel("output current (mA)")
    axis.set_xlim(0, 3.6)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small", loc="lower right")
    axis.set_title(f"Current against OUT at code 63, output bench, {corner_kinds(spec, 'output', CORNERS)}",
                   fontsize="medium")
    save(figure, Path(doc) / "datasheet_current_out.png")


# wake waveforms

def draw_wake(spec, doc):
    figure, axes = new_figure(rows=2)
    for corner in CORNERS:
        raw = require(Path(spec) / "burst" / corner / "burst.raw")
        _, trace = burst.measure(raw, current_only=True)
        time, current = trace["time"], trace["current"]
        for number, (axis, wake) in enumerate(zip(axes, trace["wakes"]), start=1):
            shown = (time >= wake["release"] - 20e-9) & (time <= wake["release"] + 400e-9)
            axis.plot((time[shown] - wake["release"]) * 1e9, current[shown] * 1e3, color=COLOURS[corner],
                      label=f"{corner}, wake {wake['wake'] * 1e9:.0f} ns")
    for number, axis in enumerate(axes, start=1):
        axis.set_ylabel("current (mA)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize="x-small", loc="lower right", title=f"wake {number}", title_fontsize="x-small")
    axes[-1].set_xlabel("time after PD release (ns)")
    axes[0].set_title(f"Wake at code 63, burst bench, {corner_kinds(spec, 'burst', CORNERS)}",
                      fontsize="medium")
    save(figure, Path(doc) / "datasheet_wake.png")


# wake against settled OUT

def read_wake_table(path):
    path = require(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise InputError(f"{path}: the first line must be a comment, then a header and at least one point")
    rows = list(csv.DictReader(lines[1:]))
    if list(rows[0].keys()) != WAKE_COLUMNS:
        raise InputError(f"{path}: header is {lines[1]!r}, expected {','.join(WAKE_COLUMNS)}")
    try:
        table = {name: np.array([float(row[name]) for row in rows]) for name in WAKE_COLUMNS}
    except (TypeError, ValueError) as error:
        raise InputError(f"{path}: {error}") from None
    order = np.argsort(table["out_settled_v"])
    return {name: values[order] for name, values in table.items()}


def draw_wake_out(wake_table, doc):
    table = read_wake_table(wake_table)
    figure, (wake_axis, overshoot_axis) = new_figure(rows=2)
    wake_axis.plot(table["out_settled_v"], table["wake_ns"], marker="o", color="tab:blue")
    wake_axis.axhline(200, color="tab:red", linestyle="--", label="limit, 200 ns")
    wake_axis.set_ylabel("wake to 1 % (ns)")
    wake_axis.legend(fontsize="x-small", loc="best")
    overshoot_axis.plot(table["out_settled_v"], table["overshoot_pct"], marker="o", color="tab:orange")
    overshoot_axis.set_ylabel("overshoot (%)")
    overshoot_axis.set_xlabel("settled OUT (V)")
    for axis in (wake_axis, overshoot_axis):
        axis.grid(True, alpha=0.3)
    wake_axis.set_title("Wake against settled OUT at code 63, burst bench at tt", fontsize="medium")
    save(figure, Path(doc) / "datasheet_wake_out.png")


# results table

def read_rows(root):
    rows = {}
    for name in LIMIT_FILES:
        with open(require(Path(root) / name), "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                rows[row["name"]] = row
    return rows


def number(value):
    return f"{float(value):.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    else:
        text = f"at least {number(row['min'])}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def holds(row, value):
    if "min" in row and value < row["min"]:
        return "no"
    if "max" in row and value > row["max"]:
        return "no"
    return "yes"


def write_results(spec, root, doc):
    values = require(Path(spec) / "values.csv")
    rows = read_rows(root)
    with open(values, newline="") as stream:
        entries = list(csv.DictReader(stream))
    if not entries:
        raise InputError(f"{values} holds no figures")
    expected = {"row", "where", "value", "unit", "netlist"}
    if set(entries[0].keys()) != expected:
        raise InputError(f"{values}: columns are {', '.join(entries[0].keys())}, expected {', '.join(sorted(expected))}")

    lines = [
        f".. Generated by python/tautbias/datasheet.py from {values}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["Row", "Figure", "Corner", "Value", "Limit", "Holds", "Netlist"]
    table = []
    for entry in entries:
        if entry["row"] not in rows:
            raise InputError(f"{values}: row {entry['row']} is in neither {' nor '.join(LIMIT_FILES)}")
        row = rows[entry["row"]]
        bench = row["figure"].split(".")[0]
        value = float(entry["value"])
        unit = f" {entry['unit']}" if entry["unit"] else ""
        table.append([entry["row"], f"``{row['figure']}``", entry["where"], f"{number(value)}{unit}",
                      limit_text(row), holds(row, value), netlist_kind(spec, bench, entry["where"])])
    for cells in [header] + table:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    path = Path(doc) / "datasheet_results.rst"
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def inputs(name, spec, wake_table, root):
    spec = Path(spec)
    if name == "current_code":
        return [spec / "linearity" / corner / "linearity.raw" for corner in CORNERS]
    if name == "model_linearity":
        return [spec / "model" / "tt" / "model_codes.csv"]
    if name == "current_out":
        return [spec / "output" / corner / "output_sweep.raw" for corner in CORNERS]
    if name == "wake":
        return [spec / "burst" / corner / "burst.raw" for corner in CORNERS]
    if name == "wake_out":
        return [Path(wake_table)]
    return [spec / "values.csv"] + [Path(root) / limits for limits in LIMIT_FILES]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tautbias.datasheet",
        description="Draw the datasheet figures and write its results table from a sign-off run.")
    parser.add_argument("--spec", default="build/signoff/tautbias/spec",
                        help="the run's spec folder, with values.csv and a folder a bench (default %(default)s)")
    parser.add_argument("--wake-table", default="build/wake_vs_out.csv",
                        help="wake against settled OUT, written by make wake-vs-out (default %(default)s)")
    parser.add_argument("--root", default=".", help="project root, for the limits (default the current folder)")
    parser.add_argument("--doc", default="doc", help="folder for the figures and the table (default %(default)s)")
    parser.add_argument("--only", help=f"comma-separated subset of {', '.join(FIGURES)}")
    arguments = parser.parse_args(argv)

    chosen = FIGURES if not arguments.only else arguments.only.split(",")
    unknown = [name for name in chosen if name not in FIGURES]
    if unknown:
        parser.error(f"unknown figure {', '.join(unknown)}; choose from {', '.join(FIGURES)}")

    spec, doc = arguments.spec, arguments.doc
    steps = {
        "current_code": lambda: draw_current_code(spec, doc),
        "model_linearity": lambda: draw_model_linearity(spec, doc),
        "current_out": lambda: draw_current_out(spec, doc),
        "wake": lambda: draw_wake(spec, doc),
        "wake_out": lambda: draw_wake_out(arguments.wake_table, doc),
        "results": lambda: write_results(spec, arguments.root, doc),
    }

    def body():
        # Every input is checked before anything is drawn, so a missing one
        # leaves the committed figures as they were.
        missing = [str(path) for name in chosen
                   for path in inputs(name, spec, arguments.wake_table, arguments.root) if not path.is_file()]
        if missing:
            raise InputError("missing input: " + ", ".join(missing))
        for name in chosen:
            steps[name]()

    return cli.run("datasheet", body)


if __name__ == "__main__":
    sys.exit(main())
