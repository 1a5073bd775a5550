"""Endpoint INL and DNL of the 6-bit sink from a code sweep."""

import sys

import numpy as np

from . import cli

CODES = 64
FULL_SCALE = CODES - 1

# Level-shifter outputs inside the IP (x1 on the bench), read at every point.
# Each must sit at a rail; hb<k> carries code bit k and hbb<k> its
# complement, and the bench holds every enable and READY asserted.
CODE_OUTPUTS = [f"hb{bit}" for bit in range(6)]
COMPLEMENT_OUTPUTS = [f"hbb{bit}" for bit in range(6)]
ASSERTED_OUTPUTS = ["hbias", "hota", "hdrive", "hready"]
SHIFTER_OUTPUTS = (CODE_OUTPUTS + COMPLEMENT_OUTPUTS + ASSERTED_OUTPUTS
                   + [f"{name}b" for name in ASSERTED_OUTPUTS])

# A settled shifter output sits within microvolts of its rail. 50 mV off
# either rail means a latch caught between its states, so the point is not
# an operating point of the running part.
RAIL_MARGIN = 0.05

# A point is an operating point once its current has stopped moving: by
# default it may change by at most this much between the early sample
# (iearly, taken some way into the hold) and the sample at the end of it.
STILL_LSB = 0.01

# A real DNL of up to 1 LSB moves a code at most 4 LSB off the line through
# its six nearest neighbours (at code 0 or 63; 2 LSB inside), so a code
# further off than this has left the normal operating state.
BROKEN_LSB = 6
NEIGHBOURS = 6


def split_passes(codes):
    """Split a code sequence into monotonic passes, returned as index arrays.

    A pass ends where the code repeats or turns back, and the next pass
    starts at that point, so an up sweep followed by a down sweep that
    repeats code 63 gives two passes.
    """
    passes = []
    start = 0
    direction = 0
    for index in range(1, len(codes)):
        step = np.sign(codes[index] - codes[index - 1])
        if step != 0 and (direction == 0 or step == direction):
            direction = step
            continue
        passes.append(np.arange(start, index))
        start = index
        direction = 0
    passes.append(np.arange(start, len(codes)))
    return passes


def integer_codes(code):
    rounded = np.rint(code)
    if np.any(np.abs(code - rounded) > 0.01):
        worst = code[np.argmax(np.abs(code - rounded))]
        raise cli.MeasurementError(f"code vector holds a non-integer code {worst:g}")
    rounded = rounded.astype(int)
    if rounded.min() < 0 or rounded.max() > FULL_SCALE:
        raise cli.MeasurementError(f"codes run from {rounded.min()} to {rounded.max()}, outside 0..{FULL_SCALE}")
    return rounded


def pass_currents(codes, current, indices, number):
    """Current by code for one pass, which must hold every code exactly once."""
    held = codes[indices]
    counts = np.bincount(held, minlength=CODES)
    missing = np.flatnonzero(counts == 0)
    if len(missing) or len(held) != CODES:
        listed = ", ".join(str(code) for code in missing[:8]) or "none"
        raise cli.MeasurementError(
            f"pass {number} (points {indices[0]}..{indices[-1]}, codes {held[0]} to {held[-1]}) "
            f"does not cover codes 0..{FULL_SCALE} once each; missing: {listed}")
    by_code = np.empty(CODES)
    by_code[held] = current[indices]
    return by_code


def expected_levels(codes, ready=True):
    """The rail each shifter output must hold at each point, 1 for VDD and 0 for VSS."""
    levels = {}
    for bit, (true, complement) in enumerate(zip(CODE_OUTPUTS, COMPLEMENT_OUTPUTS)):
        levels[true] = (codes >> bit) & 1
        levels[complement] = 1 - levels[true]
    for name in ASSERTED_OUTPUTS:
        asserted = ready or name != "hready"
        levels[name] = np.full_like(codes, 1 if asserted else 0)
        levels[f"{name}b"] = 1 - levels[name]
    return levels


def point_label(codes, point):
    number = next(number for number, indices in enumerate(split_passes(codes), start=1) if point in indices)
    return f"point {point} (pass {number}, code {codes[point]})"


def check_rails(codes, rail, outputs, ready=True):
    """Fail on a point where a level-shifter output is off its rails or on the wrong one."""
    if not np.all(rail > 1):
        point = int(np.argmin(rail))
        raise cli.MeasurementError(f"vdd is {rail[point]:.4g} V at {point_label(codes, point)}; the rail must be above 1 V")

    # worst distance from the nearer rail over all points and outputs
    worst = (RAIL_MARGIN, None, None)
    for name in SHIFTER_OUTPUTS:
        distance = np.minimum(np.abs(outputs[name]), np.abs(rail - outputs[name]))
        point = int(np.argmax(distance))
        if distance[point] > worst[0]:
            worst = (distance[point], point, name)
    if worst[1] is not None:
        _, point, name = worst
        raise cli.MeasurementError(
            f"{point_label(codes, point)}: x1.{name} at {outputs[name][point]:.4g} V is more than "
            f"{RAIL_MARGIN * 1e3:.0f} mV from VSS and from VDD ({rail[point]:.4g} V); "
            "a level shifter is between its states")

    for name, level in expected_levels(codes, ready).items():
        high = outputs[name] > rail / 2
        wrong = np.flatnonzero(high != (level == 1))
        if len(wrong):
            point = int(wrong[0])
            raise cli.MeasurementError(
                f"{point_label(codes, point)}: x1.{name} sits at {'VDD' if high[point] else 'VSS'}, "
                f"the code and enables want {'VDD' if level[point] else 'VSS'}; a level shifter holds a second state")


def check_still(codes, current, early, lsb, limit):
    """Largest movement in LSB over the end of a hold; fail where it exceeds limit."""
    movement = np.abs(current - early) / lsb
    point = int(np.argmax(movement))
    if movement[point] > limit:
        raise cli.MeasurementError(
            f"{point_label(codes, point)}: the current still moved by {movement[point]:.3g} LSB "
            f"({early[point] * 1e3:.6g} mA to {current[point] * 1e3:.6g} mA) before the end of the hold, "
            f"more than {limit:g} LSB; the point is not settled")
    return float(movement[point])


def fit_neighbours(by_code):
    """Each code's current as predicted from its nearest neighbours.

    The line is a Theil-Sen fit (median slope of all pairs, median offset),
    so one or two broken neighbours do not pull it.
    """
    codes = np.arange(CODES)
    predicted = np.empty(CODES)
    for code in codes:
        others = np.delete(codes, code)
        nearest = others[np.argsort(np.abs(others - code), kind="stable")[:NEIGHBOURS]]
        first, second = np.triu_indices(NEIGHBOURS, 1)
        slope = np.median((by_code[nearest[second]] - by_code[nearest[first]])
                          / (nearest[second] - nearest[first]))
        predicted[code] = np.median(by_code[nearest] + slope * (code - nearest))
    return predicted


def departures(by_code):
    """Each code's distance from the line through its nearest neighbours, in steps."""
    # Steps averaged over 16 codes, so neither a broken point nor a large DNL sets the scale
    step = np.median(by_code[16:] - by_code[:-16]) / 16
    if not step > 0:
        raise cli.MeasurementError(
            "the current does not rise with the code; iout must be the sunk current, positive")
    return (by_code - fit_neighbours(by_code)) / step


def check_broken(by_code, label):
    """Fail on a code whose current breaks from its neighbours."""
    departure = departures(by_code)
    broken = np.flatnonzero(np.abs(departure) > BROKEN_LSB)
    if not len(broken):
        return
    worst = broken[np.argmax(np.abs(departure[broken]))]
    others = ", ".join(str(code) for code in broken if code != worst)
    raise cli.MeasurementError(
        f"{label}: code {worst} breaks from its neighbours ({by_code[worst] * 1e3:.4g} mA, "
        f"{departure[worst]:+.1f} LSB off the line through them); the circuit left its operating state"
        + (f" (codes {others} are off as well)" if others else ""))


def check_passes_agree(results):
    """Fail where two passes measured one code far apart, which only a second state explains."""
    first = results[0]
    for number, result in enumerate(results[1:], start=2):
        difference = (result["currents"] - first["currents"]) / first["lsb"]
        code = int(np.argmax(np.abs(difference)))
        if abs(difference[code]) > BROKEN_LSB:
            raise cli.MeasurementError(
                f"passes 1 and {number} differ by {difference[code]:+.1f} LSB at code {code} "
                f"({first['currents'][code] * 1e3:.4g} mA against {result['currents'][code] * 1e3:.4g} mA); "
                "the circuit holds a second state")


def endpoint_linearity(by_code):
    """LSB, INL(0..63) and DNL(1..63) in LSB for currents indexed by code."""
    lsb = (by_code[FULL_SCALE] - by_code[0]) / FULL_SCALE
    if not lsb > 0:
        raise cli.MeasurementError(
            "full-scale current is not above the code 0 current; iout must be the sunk current, positive")
    codes = np.arange(CODES)
    inl = (by_code - by_code[0] - codes * lsb) / lsb
    dnl = np.diff(by_code) / lsb - 1
    return lsb, inl, dnl


def measure(path, still_lsb=STILL_LSB, ready=True):
    _, data = cli.vectors(path, ["code", "iout", "iearly", "vdd"] + SHIFTER_OUTPUTS, minimum_points=CODES)
    codes = integer_codes(data["code"])
    current = data["iout"]
    passes = split_passes(codes)
    currents = [pass_currents(codes, current, indices, number) for number, indices in enumerate(passes, start=1)]
    check_rails(codes, data["vdd"], data, ready)

    results = []
    for number, (indices, by_code) in enumerate(zip(passes, currents), start=1):
        start = int(codes[indices[0]])
        check_broken(by_code, f"pass {number} ({'up' if start == 0 else 'down'})")
        lsb, inl, dnl = endpoint_linearity(by_code)
        results.append({"currents": by_code, "lsb": lsb, "inl": inl, "dnl": dnl, "first": start})
    check_passes_agree(results)
    still = check_still(codes, current, data["iearly"], results[0]["lsb"], still_lsb)

    inl_worst = (-1.0, 0)
    dnl_worst = (-1.0, 0)
    for result in results:
        code = int(np.argmax(np.abs(result["inl"])))
        if abs(result["inl"][code]) > inl_worst[0]:
            inl_worst = (abs(result["inl"][code]), code)
        code = int(np.argmax(np.abs(result["dnl"])))
        if abs(result["dnl"][code]) > dnl_worst[0]:
            dnl_worst = (abs(result["dnl"][code]), code + 1)

    first = results[0]
    figures = {
        "inl_lsb": inl_worst[0],
        "inl_code": inl_worst[1],
        "dnl_lsb": dnl_worst[0],
        "dnl_code": dnl_worst[1],
        "lsb_ua": first["lsb"] * 1e6,
        "i0_ma": first["currents"][0] * 1e3,
        "ifs_ma": first["currents"][FULL_SCALE] * 1e3,
        "passes": len(results),
        "still_lsb": still,
    }
    if len(results) > 1:
        spread = max(np.max(np.abs(result["currents"] - first["currents"])) for result in results[1:])
        figures["hysteresis_lsb"] = spread / first["lsb"]
    return figures, results


def plot(results, path):
    figure, (inl_axis, dnl_axis) = cli.new_figure(rows=2)
    codes = np.arange(CODES)
    for number, result in enumerate(results, start=1):
        label = f"pass {number} ({'up' if result['first'] == 0 else 'down'})"
        inl_axis.plot(codes, result["inl"], marker=".", label=label)
        dnl_axis.plot(codes[1:], result["dnl"], marker=".", label=label)
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code")
    for axis in (inl_axis, dnl_axis):
        axis.grid(True, alpha=0.3)
        axis.axhline(0, color="black", linewidth=0.5)
    inl_axis.legend(fontsize="small")
    cli.save_figure(figure, path)


def main(argv=None):
    parser = cli.parser("linearity", "Endpoint INL and DNL from a code sweep, with the level shifters' rails checked.")
    parser.add_argument("raw", help="raw file with vectors code, iout (A, sunk current positive), iearly (iout "
                                    "earlier in the same hold), vdd and the "
                                    "level-shifter outputs hb0..hb5, hbb0..hbb5, hbias, hota, hdrive, hready "
                                    "and their complements")
    parser.add_argument("--plot", metavar="PNG", help="write an INL and DNL plot")
    parser.add_argument("--ready", choices=["high", "low"], default="high",
                        help="the level at which the bench holds READY (default high)")
    parser.add_argument("--still-lsb", type=float, default=STILL_LSB, metavar="LSB",
                        help=f"largest movement of a point between iearly and iout (default {STILL_LSB})")
    arguments = parser.parse_args(argv)
    if not arguments.still_lsb > 0:
        parser.error("--still-lsb must be positive")

    def body():
        figures, results = measure(arguments.raw, arguments.still_lsb, arguments.ready == "high")
        if arguments.plot:
            plot(results, arguments.plot)
        cli.print_figures(figures)

    return cli.run("linearity", body)


if __name__ == "__main__":
    sys.exit(main())
