"""Phase margin and unity-gain frequency of the drain regulation loop."""

import sys

import numpy as np

from . import cli

# The loop gain must start near 0 degrees (closed loop = T/(1+T)); a start
# beyond this means tloop was written with the wrong sign.
START_PHASE_LIMIT_DEG = 135


def measure(path):
    plot = cli.find_plot(path, ["frequency", "tloop"])
    frequency = plot.real("frequency")
    gain = np.asarray(plot["tloop"], dtype=complex)
    if len(frequency) < 2:
        raise cli.MeasurementError(f"{path}: loop gain has {len(frequency)} points, at least 2 needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise cli.MeasurementError(f"{path}: frequency or tloop holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise cli.MeasurementError(f"{path}: frequency must be positive and rising")

    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise cli.MeasurementError(
            f"|tloop| at the lowest frequency ({frequency[0]:g} Hz) is {magnitude[0]:.4g}, not above 1, so there is no crossover")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > START_PHASE_LIMIT_DEG:
        raise cli.MeasurementError(
            f"tloop starts at {phase[0]:.1f} deg; expected near 0 deg with closed loop = T/(1+T), check its sign")

    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if not len(falls):
        raise cli.MeasurementError(
            f"|tloop| never falls through 1 up to {frequency[-1]:g} Hz (it ends at {magnitude[-1]:.4g})")
    index = falls[0]
    log_frequency = np.log(frequency[index:index + 2])
    log_magnitude = np.log(magnitude[index:index + 2])
    fraction = (0 - log_magnitude[0]) / (log_magnitude[1] - log_magnitude[0])
    crossover = np.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    crossover_phase = phase[index] + fraction * (phase[index + 1] - phase[index])

    return {
        "pm_deg": 180 + crossover_phase,
        "ugf_mhz": crossover / 1e6,
        "dc_gain_db": 20 * np.log10(magnitude[0]),
    }


def main(argv=None):
    parser = cli.parser("loop", "Phase margin from an AC raw file holding frequency and the loop gain tloop.")
    parser.add_argument("raw", help="AC raw file with frequency and complex tloop (closed loop = T/(1+T))")
    arguments = parser.parse_args(argv)
    return cli.run("loop", lambda: cli.print_figures(measure(arguments.raw)))


if __name__ == "__main__":
    sys.exit(main())
