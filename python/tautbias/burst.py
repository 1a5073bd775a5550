"""Wake time, overshoot, READY margin, turn-off time, settled full scale and settled OUT of each burst."""

import sys

import numpy as np

from . import cli

MINIMUM_WINDOW_SAMPLES = 10
CURRENT_VECTORS = ["time", "iout", "pd"]
CIRCUIT_VECTORS = ["out", "ready", "hdrive", "vlow_sense", "bias_line", "gate_filter", "tap_filter"]

# Full scale moves by about 0.7% for each millivolt that every gate moves
# together (73 uA an LSB for 17.5 mV of gate step, linearity at tt), so a
# gate line that departs from its string tap by v moves the current by at
# most 0.7 v per volt.
GATE_SENSITIVITY_PER_V = 0.7


def crossing_time(time, signal, level, index):
    """Time where signal passes level between samples index - 1 and index."""
    before, after = signal[index - 1], signal[index]
    if after == before:
        return time[index]
    fraction = (level - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def midpoint(name, signal):
    low, high = signal.min(), signal.max()
    if high - low <= 1e-3 * max(abs(high), abs(low), 1.0):
        raise cli.MeasurementError(f"{name} does not switch (stays between {low:g} V and {high:g} V)")
    return 0.5 * (low + high)


def bursts(time, pd):
    """(release, end, rise) of every burst: each fall of pd after it has been high, and the next rise.

    rise is None when pd stays low to the end of the data, and end is then the last time point.
    """
    middle = midpoint("pd", pd)
    above = pd > middle
    falls = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    spans = []
    for fall in falls:
        release = crossing_time(time, pd, middle, fall)
        later = rises[rises > fall]
        rise = crossing_time(time, pd, middle, later[0]) if len(later) else None
        spans.append((release, time[-1] if rise is None else rise, rise))
    return spans


def first_rise(name, time, signal, release, end, number):
    """Time of the first rise of signal through its midpoint between release and end."""
    middle = midpoint(name, signal)
    if np.interp(release, time, signal) > middle:
        raise cli.MeasurementError(f"{name} is already high at release {number} ({release * 1e9:.1f} ns)")
    rises = np.flatnonzero((signal[:-1] <= middle) & (signal[1:] > middle)) + 1
    for index in rises:
        crossing = crossing_time(time, signal, middle, index)
        if release <= crossing <= end:
            return crossing
    raise cli.MeasurementError(
        f"{name} never rises between release {number} at {release * 1e9:.1f} ns and the end of its burst "
        f"at {end * 1e9:.1f} ns")


def settle(time, current, release, end, window_ns, tolerance_pct, number):
    """Settled current of one burst, its 1% band and the wake and overshoot against it."""
    window_start = end - window_ns * 1e-9
    if window_start < release:
        raise cli.MeasurementError(
            f"settling window of {window_ns:g} ns does not fit in burst {number} "
            f"({(end - release) * 1e9:.1f} ns from release to its end)")
    in_window = (time >= window_start) & (time <= end)
    samples = int(in_window.sum())
    if samples < MINIMUM_WINDOW_SAMPLES:
        raise cli.MeasurementError(
            f"settling window of burst {number} holds {samples} samples, at least {MINIMUM_WINDOW_SAMPLES} "
            f"needed (shorten the time step)")
    settled = float(np.mean(current[in_window]))
    if not settled > 0:
        raise cli.MeasurementError(f"settled current {settled:g} A of burst {number} is not positive")

    band = settled * tolerance_pct / 100
    lower, upper = settled - band, settled + band
    outside = (current < lower) | (current > upper)
    if np.any(outside & in_window):
        spread = np.max(np.abs(current[in_window] - settled)) / settled * 100
        raise cli.MeasurementError(
            f"iout has not settled in burst {number}: it strays {spread:.3g}% from its mean inside the last "
            f"{window_ns:g} ns before {end * 1e9:.1f} ns, beyond the {tolerance_pct:g}% band")

    after = np.flatnonzero((time >= release) & (time <= end))
    strays = after[outside[after]]
    if len(strays):
        last = strays[-1]
        edge = upper if current[last] > upper else lower
        wake = crossing_time(time, current, edge, last + 1) - release
    else:
        wake = 0.0
    peak = float(np.max(current[after]))
    return {"release": release, "end": end, "window_start": window_start, "in_window": in_window,
            "settled": settled, "lower": lower, "upper": upper, "wake": wake,
            "overshoot_pct": max(0.0, (peak - settled) / settled * 100)}


def turn_off(time, current, settled, rise, stop, tolerance_pct, number):
    """Time from the rise of pd to the last fall of the current below tolerance_pct of its settled value."""
    if rise is None:
        raise cli.MeasurementError(f"pd does not rise again after release {number}, so its turn-off is not found")
    level = settled * tolerance_pct / 100
    after = np.flatnonzero((time >= rise) & (time <= stop))
    if len(after) < 2 or current[after[-1]] > level:
        left = current[after[-1]] / settled * 100 if len(after) else float("nan")
        raise cli.MeasurementError(
            f"iout does not fall below {tolerance_pct:g}% of its settled value after pd rises at "
            f"{rise * 1e9:.1f} ns in burst {number}: still {left:.3g}% at {time[after[-1]] * 1e9:.1f} ns")
    high = after[current[after] > level]
    if not len(high):
        return 0.0
    return crossing_time(time, current, level, high[-1] + 1) - rise


def largest_magnitude(values):
    return max(values, key=abs)


def measure(path, window_ns=100.0, tolerance_pct=1.0, wakes=2, current_only=False):
    if not window_ns > 0:
        raise cli.MeasurementError("--window-ns must be positive")
    if not tolerance_pct > 0:
        raise cli.MeasurementError("--tol-pct must be positive")
    if wakes < 1:
        raise cli.MeasurementError("--wakes must be at least 1")
    names = CURRENT_VECTORS if current_only else CURRENT_VECTORS + CIRCUIT_VECTORS
    _, data = cli.vectors(path, names, minimum_points=MINIMUM_WINDOW_SAMPLES)
    time, current = data["time"], data["iout"]
    if np.any(np.diff(time) < 0):
        raise cli.MeasurementError("time is not monotonic")

    spans = bursts(time, data["pd"])
    if not spans:
        raise cli.MeasurementError("pd never falls through its midpoint after being high, so no release is found")
    if len(spans) != wakes:
        found = ", ".join(f"{span[0] * 1e9:.1f}" for span in spans)
        raise cli.MeasurementError(f"{wakes} releases of pd expected, {len(spans)} found (at {found} ns)")

    traces = []
    for number, (release, end, rise) in enumerate(spans, start=1):
        trace = settle(time, current, release, end, window_ns, tolerance_pct, number)
        stop = spans[number][0] if number < len(spans) else time[-1]
        trace["turnoff"] = turn_off(time, current, trace["settled"], rise, stop, tolerance_pct, number)
        if not current_only:
            drive = first_rise("hdrive", time, data["hdrive"], release, end, number)
            ready = first_rise("ready", time, data["ready"], release, end, number)
            in_window = trace["in_window"]
            trace["out_settled"] = float(np.mean(data["out"][in_window]))
            trace["drive"] = drive - release
            trace["ready"] = ready - release
            trace["vlow_err"] = (np.interp(drive, time, data["vlow_sense"])
                                 - np.mean(data["vlow_sense"][in_window]))
            trace["bias_err"] = (np.interp(drive, time, data["bias_line"])
                                 - np.mean(data["bias_line"][in_window]))
            filters = (data["gate_filter"], data["tap_filter"])
            trace["filter_err"] = largest_magnitude([float(np.interp(drive, time, line)) for line in filters])
            engaged = (time >= ready) & (time <= end)
            trace["engage"] = largest_magnitude([line[engaged][np.argmax(np.abs(line[engaged]))]
                                                 for line in filters])
        traces.append(trace)

    # worse of the wakes first, then each wake
    figures = {
        "wake_ns": max(trace["wake"] for trace in traces) * 1e9,
        "overshoot_pct": max(trace["overshoot_pct"] for trace in traces),
        "turnoff_ns": max(trace["turnoff"] for trace in traces) * 1e9,
        "fs_ma": traces[-1]["settled"] * 1e3,
    }
    if not current_only:
        figures["out_settled_v"] = traces[-1]["out_settled"]
        figures["ready_margin_ns"] = min(trace["ready"] - trace["wake"] for trace in traces) * 1e9
        figures["vlow_err_mv"] = largest_magnitude([trace["vlow_err"] for trace in traces]) * 1e3
        figures["bias_line_err_mv"] = largest_magnitude([trace["bias_err"] for trace in traces]) * 1e3
        figures["filter_err_mv"] = largest_magnitude([trace["filter_err"] for trace in traces]) * 1e3
        figures["engage_mv"] = largest_magnitude([trace["engage"] for trace in traces]) * 1e3
        figures["engage_step_pct"] = abs(figures["engage_mv"]) * 1e-3 * GATE_SENSITIVITY_PER_V * 100
    for number, trace in enumerate(traces, start=1):
        figures[f"release{number}_ns"] = trace["release"] * 1e9
        figures[f"wake{number}_ns"] = trace["wake"] * 1e9
        figures[f"overshoot{number}_pct"] = trace["overshoot_pct"]
        figures[f"turnoff{number}_ns"] = trace["turnoff"] * 1e9
        figures[f"fs{number}_ma"] = trace["settled"] * 1e3
        if not current_only:
            figures[f"out_settled{number}_v"] = trace["out_settled"]
            figures[f"drive{number}_ns"] = trace["drive"] * 1e9
            figures[f"ready{number}_ns"] = trace["ready"] * 1e9
            figures[f"ready_margin{number}_ns"] = (trace["ready"] - trace["wake"]) * 1e9
            figures[f"vlow_err{number}_mv"] = trace["vlow_err"] * 1e3
            figures[f"bias_line_err{number}_mv"] = trace["bias_err"] * 1e3
            figures[f"filter_err{number}_mv"] = trace["filter_err"] * 1e3
            figures[f"engage{number}_mv"] = trace["engage"] * 1e3
    return figures, {"time": time, "current": current, "wakes": traces}


def plot(trace, path):
    figure, axes = cli.new_figure(rows=len(trace["wakes"]))
    for number, (axis, wake) in enumerate(zip(axes, trace["wakes"]), start=1):
        shown = (trace["time"] >= wake["release"]) & (trace["time"] <= wake["end"])
        after_ns = (trace["time"][shown] - wake["release"]) * 1e9
        axis.plot(after_ns, trace["current"][shown] * 1e3, label="iout")
        axis.axhspan(wake["lower"] * 1e3, wake["upper"] * 1e3, color="tab:green", alpha=0.2,
                     label="settling band")
        axis.axvline(wake["wake"] * 1e9, color="tab:red", linestyle="--", label="wake")
        if "ready" in wake:
            axis.axvline(wake["drive"] * 1e9, color="tab:gray", linestyle=":", label="EN_DRIVE")
            axis.axvline(wake["ready"] * 1e9, color="tab:purple", linestyle="-.", label="READY")
        axis.set_title(f"wake {number}, released at {wake['release'] * 1e9:.1f} ns", fontsize="small")
        axis.set_ylabel("iout (mA)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize="small", loc="lower right")
    axes[-1].set_xlabel("time after release (ns)")
    cli.save_figure(figure, path)


def main(argv=None):
    parser = cli.parser(
        "burst",
        "Wake time, overshoot, READY margin, turn-off time, full scale and settled OUT of every burst in a "
        "transient raw file. The first four are the worse over the bursts, and full scale and OUT are taken from "
        "the last burst. Every burst must end with a rise of pd, after which the current must fall below the "
        "--tol-pct share of its settled value.")
    parser.add_argument("raw", help="transient raw file with vectors time, iout (A), pd, out, ready, hdrive, "
                                    "vlow_sense and bias_line (V)")
    parser.add_argument("--wakes", type=int, default=2,
                        help="number of power-down releases the file must hold (default 2)")
    parser.add_argument("--current-only", action="store_true",
                        help="read only time, iout and pd, and leave out OUT, READY, EN_DRIVE, VLOW and the bias line")
    parser.add_argument("--window-ns", type=float, default=100.0,
                        help="settled value is the mean over this window before the end of each burst (default 100)")
    parser.add_argument("--tol-pct", type=float, default=1.0, help="settling band and turn-off level in percent (default 1)")
    parser.add_argument("--plot", metavar="PNG", help="write the wake waveforms, one panel a wake")
    arguments = parser.parse_args(argv)

    def body():
        figures, trace = measure(arguments.raw, arguments.window_ns, arguments.tol_pct,
                                 arguments.wakes, arguments.current_only)
        if arguments.plot:
            plot(trace, arguments.plot)
        cli.print_figures(figures)

    return cli.run("burst", body)


if __name__ == "__main__":
    sys.exit(main())
