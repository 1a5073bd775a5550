"""Standby: release and park times, parked output current, VCAS at the edges and a VDDD loss while parked."""

import sys

import numpy as np

from . import burst, cli

VECTORS = ["time", "iout", "ivdd", "pd", "vddd", "vcas"]
PARK_SETTLE_NS = 50.0     # the parked current and supply are read from this long after PD rises
EDGE_GUARD_NS = 1.0       # and up to this long before the next edge of PD or VDDD
VCAS_SPAN_NS = 20.0       # VCAS is watched this long after each edge of PD, against its trend before it
LOSS_TAIL_NS = 20.0       # the output after the VDDD loss is the mean of the run's last stretch


def window(time, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < burst.MINIMUM_WINDOW_SAMPLES:
        raise cli.MeasurementError(f"{what}: {int(inside.sum())} samples from {start * 1e9:.1f} to "
                                   f"{stop * 1e9:.1f} ns, at least {burst.MINIMUM_WINDOW_SAMPLES} needed")
    return inside


def vcas_move(time, vcas, edge, span_ns):
    """Largest departure of VCAS from its trend over span_ns after an edge.

    VCAS still drifts by tens of millivolts a microsecond after a wake, as its
    reservoir refills, so the line fitted over span_ns before the edge is
    carried on and the departure from it is what the edge did."""
    span = span_ns * 1e-9
    before = window(time, edge - span, edge, "VCAS before an edge")
    slope, offset = np.polyfit(time[before] - edge, vcas[before], 1)
    inside = window(time, edge, edge + span, "VCAS after an edge")
    return float(np.max(np.abs(vcas[inside] - (offset + slope * (time[inside] - edge)))))


def vddd_fall(time, vddd):
    """Times where VDDD leaves its level (1% down) and passes its midpoint, at its last fall."""
    middle = burst.midpoint("vddd", vddd)
    falls = np.flatnonzero((vddd[:-1] > middle) & (vddd[1:] <= middle)) + 1
    if not len(falls):
        raise cli.MeasurementError("vddd never falls through its midpoint")
    level = vddd.max() * 0.99
    before = np.flatnonzero(vddd[:falls[-1]] >= level)
    return time[before[-1]], burst.crossing_time(time, vddd, middle, falls[-1])


def measure(path, window_ns=100.0, tolerance_pct=1.0, releases=2):
    _, data = cli.vectors(path, VECTORS, minimum_points=burst.MINIMUM_WINDOW_SAMPLES)
    time, current = data["time"], data["iout"]
    if np.any(np.diff(time) < 0):
        raise cli.MeasurementError("time is not monotonic")

    # the first span is the wake from power-down, each later one a release from a park
    spans = burst.bursts(time, data["pd"])
    if len(spans) != releases + 1:
        raise cli.MeasurementError(f"a wake and {releases} releases of pd expected, {len(spans)} falls of pd found")
    leaving, loss = vddd_fall(time, data["vddd"])
    if spans[-1][2] is None or loss < spans[-1][2]:
        raise cli.MeasurementError("VDDD must fall after the last park")

    figures, parks, wakes = {}, [], []
    for number, (release, end, rise) in enumerate(spans):
        trace = burst.settle(time, current, release, end, window_ns, tolerance_pct, number)
        stop = spans[number + 1][0] if number + 1 < len(spans) else leaving
        park = burst.turn_off(time, current, trace["settled"], rise, stop, tolerance_pct, number)
        parked = window(time, rise + PARK_SETTLE_NS * 1e-9, stop - EDGE_GUARD_NS * 1e-9, f"park {number + 1}")
        parks.append({
            "park": park,
            "parked": float(np.max(np.abs(current[parked]))),
            "supply": float(np.mean(data["ivdd"][parked])),
            "vcas": vcas_move(time, data["vcas"], rise, VCAS_SPAN_NS),
        })
        if number:
            trace["vcas"] = vcas_move(time, data["vcas"], release, VCAS_SPAN_NS)
            wakes.append(trace)
        else:
            figures["wake_pd_ns"] = trace["wake"] * 1e9
            figures["fs_ma"] = trace["settled"] * 1e3

    after_loss = window(time, loss, time[-1], "after the VDDD loss")
    tail = window(time, time[-1] - LOSS_TAIL_NS * 1e-9, time[-1], "end of the run")
    figures.update({
        "wake_ns": max(trace["wake"] for trace in wakes) * 1e9,
        "overshoot_pct": max(trace["overshoot_pct"] for trace in wakes),
        "park_ns": max(park["park"] for park in parks) * 1e9,
        "parked_ua": max(park["parked"] for park in parks) * 1e6,
        "vcas_mv": max([trace["vcas"] for trace in wakes] + [park["vcas"] for park in parks]) * 1e3,
        "supply_parked_ma": max(park["supply"] for park in parks) * 1e3,
        "vddd_loss_ua": float(np.abs(np.mean(current[tail]))) * 1e6,
        "vddd_loss_peak_ua": float(np.max(np.abs(current[after_loss]))) * 1e6,
    })
    for number, trace in enumerate(wakes, start=1):
        figures[f"release{number}_ns"] = trace["release"] * 1e9
        figures[f"wake{number}_ns"] = trace["wake"] * 1e9
        figures[f"overshoot{number}_pct"] = trace["overshoot_pct"]
        figures[f"fs{number}_ma"] = trace["settled"] * 1e3
    for number, park in enumerate(parks, start=1):
        figures[f"park{number}_ns"] = park["park"] * 1e9
        figures[f"parked{number}_ua"] = park["parked"] * 1e6
    return figures


def main(argv=None):
    parser = cli.parser(
        "standby",
        "Release and park times of a standby run: the first fall of pd is a wake from power-down, each later "
        "fall a release from a park, and VDDD falls after the last park. The wake and overshoot are the worse "
        "over the releases, the park time and parked current the worse over the parks.")
    parser.add_argument("raw", help="transient raw file with vectors time, iout (A), ivdd (A), pd, vddd and vcas (V)")
    parser.add_argument("--releases", type=int, default=2, help="releases from a park the file must hold (default 2)")
    parser.add_argument("--window-ns", type=float, default=100.0,
                        help="settled value is the mean over this window before each park (default 100)")
    parser.add_argument("--tol-pct", type=float, default=1.0, help="settling band and park level in percent (default 1)")
    arguments = parser.parse_args(argv)

    def body():
        cli.print_figures(measure(arguments.raw, arguments.window_ns, arguments.tol_pct, arguments.releases))

    return cli.run("standby", body)


if __name__ == "__main__":
    sys.exit(main())
