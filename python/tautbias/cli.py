"""Shared command-line handling of the measurement modules."""

import argparse
import math
import sys

import numpy as np

from . import rawfile


class MeasurementError(ValueError):
    pass


def parser(module, description):
    return argparse.ArgumentParser(prog=f"python3 -m tautbias.{module}", description=description)


def find_plot(path, names):
    """The first plot of the raw file holding every vector in names."""
    plots = rawfile.read(path)
    for plot in plots:
        if all(name in plot for name in names):
            return plot
    found = "; ".join(f"{plot.plotname}: {', '.join(plot.variables)}" for plot in plots)
    raise MeasurementError(f"{path}: no plot holds the vectors {', '.join(names)} (found {found})")


def vectors(path, names, minimum_points=2):
    """Real vectors by name from one plot, checked for length and finite values."""
    plot = find_plot(path, names)
    result = {}
    for name in names:
        raw = plot[name]
        if np.iscomplexobj(raw) and np.any(np.abs(raw.imag) > 1e-9 * np.abs(raw)):
            raise MeasurementError(f"{path}: vector {name} has an imaginary part, a real vector is needed")
        values = plot.real(name)
        if len(values) < minimum_points:
            raise MeasurementError(f"{path}: vector {name} has {len(values)} points, at least {minimum_points} needed")
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: vector {name} holds NaN or infinite values")
        result[name] = values
    lengths = {len(values) for values in result.values()}
    if len(lengths) > 1:
        raise MeasurementError(f"{path}: vectors {', '.join(names)} differ in length")
    return plot, result


def format_number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return np.format_float_positional(float(value), precision=6, unique=False, fractional=False, trim="-")


def print_figures(figures):
    for name, value in figures.items():
        if not isinstance(value, (int, np.integer)) and not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not a finite number")
    for name, value in figures.items():
        print(f"{name} = {format_number(value)}")


def run(module, body):
    """Run body(); report any measurement or file problem on stderr with exit code 1."""
    try:
        body()
    except (ValueError, KeyError) as error:
        message = error.args[0] if error.args else str(error)
        print(f"tautbias.{module}: error: {message}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"tautbias.{module}: error: {error}", file=sys.stderr)
        return 1
    return 0


def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, 1, figsize=(6, 2.5 + 1.8 * rows), sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def save_figure(figure, path):
    from matplotlib import pyplot

    figure.tight_layout()
    try:
        figure.savefig(path, dpi=100)
    finally:
        pyplot.close(figure)
