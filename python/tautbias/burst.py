"""Wake time, overshoot and settled full scale after power-down release."""

import sys

import numpy as np

from . import cli

MINIMUM_WINDOW_SAMPLES = 10


def crossing_time(time, signal, level, index):
    """Time where signal passes level between samples index - 1 and index."""
    before, after = signal[index - 1], signal[index]
    if after == before:
        return time[index]
    fraction = (level - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def release_and_end(time, pd):
    """Release (first fall of pd after it has been high) and the following rise."""
    low, high = pd.min(), pd.max()
    if high - low <= 1e-3 * max(abs(high), abs(low), 1.0):
        raise cli.MeasurementError(f"pd does not switch (stays between {low:g} V and {high:g} V)")
    middle = 0.5 * (low + high)
    above = pd > middle

    falls = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    if not len(falls):
        raise cli.MeasurementError("pd never falls through its midpoint after being high, so no release is found")
    fall = falls[0]
    release = crossing_time(time, pd, middle, fall)

    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    rises = rises[rises > fall]
    if len(rises):
        end = crossing_time(time, pd, middle, rises[0])
    else:
        end = time[-1]
    return release, end


def measure(path, window_ns=100.0, tolerance_pct=1.0):
    if not window_ns > 0:
        raise cli.MeasurementError("--window-ns must be positive")
    if not tolerance_pct > 0:
        raise cli.MeasurementError("--tol-pct must be positive")
    _, data = cli.vectors(path, ["time", "iout", "pd"], minimum_points=MINIMUM_WINDOW_SAMPLES)
    time, current, pd = data["time"], data["iout"], data["pd"]
    if np.any(np.diff(time) < 0):
        raise cli.MeasurementError("time is not monotonic")

    release, end = release_and_end(time, pd)
    window_start = end - window_ns * 1e-9
    if window_start < release:
        raise cli.MeasurementError(
            f"settling window of {window_ns:g} ns does not fit between release and the end "
            f"({(end - release) * 1e9:.1f} ns)")
    in_window = (time >= window_start) & (time <= end)
    samples = int(in_window.sum())
    if samples < MINIMUM_WINDOW_SAMPLES:
        raise cli.MeasurementError(
            f"settling window holds {samples} samples, at least {MINIMUM_WINDOW_SAMPLES} needed (shorten the time step)")
    settled = float(np.mean(current[in_window]))
    if not settled > 0:
        raise cli.MeasurementError(f"settled current {settled:g} A is not positive")

    band = settled * tolerance_pct / 100
    lower, upper = settled - band, settled + band
    outside = (current < lower) | (current > upper)
    if np.any(outside & in_window):
        spread = np.max(np.abs(current[in_window] - settled)) / settled * 100
        raise cli.MeasurementError(
            f"iout has not settled: it strays {spread:.3g}% from its mean inside the last {window_ns:g} ns "
            f"before {end * 1e9:.1f} ns, beyond the {tolerance_pct:g}% band")

    after = np.flatnonzero((time >= release) & (time <= end))
    strays = after[outside[after]]
    if len(strays):
        last = strays[-1]
        edge = upper if current[last] > upper else lower
        wake = crossing_time(time, current, edge, last + 1) - release
    else:
        wake = 0.0

    peak = float(np.max(current[after]))
    figures = {
        "wake_ns": wake * 1e9,
        "overshoot_pct": max(0.0, (peak - settled) / settled * 100),
        "fs_ma": settled * 1e3,
        "release_ns": release * 1e9,
    }
    trace = {"time": time, "current": current, "release": release, "end": end,
             "lower": lower, "upper": upper, "wake": wake}
    return figures, trace


def plot(trace, path):
    figure, (axis,) = cli.new_figure()
    shown = (trace["time"] >= trace["release"]) & (trace["time"] <= trace["end"])
    after_ns = (trace["time"][shown] - trace["release"]) * 1e9
    axis.plot(after_ns, trace["current"][shown] * 1e3, label="iout")
    axis.axhspan(trace["lower"] * 1e3, trace["upper"] * 1e3, color="tab:green", alpha=0.2, label="settling band")
    axis.axvline(trace["wake"] * 1e9, color="tab:red", linestyle="--", label="wake")
    axis.set_xlabel("time after release (ns)")
    axis.set_ylabel("iout (mA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize="small")
    cli.save_figure(figure, path)


def main(argv=None):
    parser = cli.parser("burst", "Wake time and overshoot from a transient raw file holding time, iout and pd.")
    parser.add_argument("raw", help="transient raw file with vectors time, iout (A) and pd (V)")
    parser.add_argument("--window-ns", type=float, default=100.0,
                        help="settled value is the mean over this window before the end (default 100)")
    parser.add_argument("--tol-pct", type=float, default=1.0, help="settling band in percent (default 1)")
    parser.add_argument("--plot", metavar="PNG", help="write the wake waveform")
    arguments = parser.parse_args(argv)

    def body():
        figures, trace = measure(arguments.raw, arguments.window_ns, arguments.tol_pct)
        if arguments.plot:
            plot(trace, arguments.plot)
        cli.print_figures(figures)

    return cli.run("burst", body)


if __name__ == "__main__":
    sys.exit(main())
