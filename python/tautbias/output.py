"""Headroom droop and least output resistance of the sink."""

import sys

import numpy as np

from . import cli


def droop(path, low=0.35, reference=1.5):
    if not low < reference:
        raise cli.MeasurementError("--low must lie below --ref")
    _, data = cli.vectors(path, ["vout", "iout"], minimum_points=3)
    voltage, current = data["vout"], data["iout"]
    steps = np.diff(voltage)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise cli.MeasurementError(f"{path}: vout is not a monotonic sweep")
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if voltage[0] > low or voltage[-1] < reference:
        raise cli.MeasurementError(
            f"{path}: vout sweeps {voltage[0]:g} V to {voltage[-1]:g} V and does not cover {low:g} V to {reference:g} V")

    current_reference = float(np.interp(reference, voltage, current))
    if not current_reference > 0:
        raise cli.MeasurementError(f"current at {reference:g} V is {current_reference:g} A, not positive")
    inside = (voltage > low) & (voltage < reference)
    points = np.concatenate(([low], voltage[inside], [reference]))
    deviation = np.abs(np.interp(points, voltage, current) - current_reference) / current_reference * 100
    worst = int(np.argmax(deviation))
    figures = {
        "droop_pct": float(deviation[worst]),
        "droop_v": float(points[worst]),
        "iref_ma": current_reference * 1e3,
    }
    return figures, (voltage, current)


def least_resistance(path, low=0.6, high=2.5):
    _, data = cli.vectors(path, ["vbias", "rout"], minimum_points=1)
    bias, resistance = data["vbias"], data["rout"]
    inside = np.flatnonzero((bias >= low) & (bias <= high))
    if not len(inside):
        raise cli.MeasurementError(f"{path}: no rout point has vbias within {low:g} V to {high:g} V")
    least = inside[np.argmin(resistance[inside])]
    return {"rout_min_mohm": float(resistance[least]) / 1e6, "rout_at_v": float(bias[least])}


def plot(sweep, low, reference, path):
    voltage, current = sweep
    figure, (axis,) = cli.new_figure()
    axis.plot(voltage, current * 1e3)
    axis.axvspan(low, reference, color="tab:green", alpha=0.15, label="droop range")
    axis.set_xlabel("vout (V)")
    axis.set_ylabel("iout (mA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    cli.save_figure(figure, path)


def main(argv=None):
    parser = cli.parser("output", "Headroom droop from a DC sweep and least output resistance from AC points.")
    parser.add_argument("sweep", help="raw file with vectors vout (V) and iout (A)")
    parser.add_argument("resistance", help="raw file with vectors vbias (V) and rout (ohm)")
    parser.add_argument("--low", type=float, default=0.35, help="lowest vout of the droop range (default 0.35)")
    parser.add_argument("--ref", type=float, default=1.5, help="reference vout (default 1.5)")
    parser.add_argument("--rout-low", type=float, default=0.6, help="lowest vbias for rout (default 0.6)")
    parser.add_argument("--rout-high", type=float, default=2.5, help="highest vbias for rout (default 2.5)")
    parser.add_argument("--plot", metavar="PNG", help="write iout against vout")
    arguments = parser.parse_args(argv)

    def body():
        figures, sweep = droop(arguments.sweep, arguments.low, arguments.ref)
        figures.update(least_resistance(arguments.resistance, arguments.rout_low, arguments.rout_high))
        if arguments.plot:
            plot(sweep, arguments.low, arguments.ref, arguments.plot)
        cli.print_figures(figures)

    return cli.run("output", body)


if __name__ == "__main__":
    sys.exit(main())
