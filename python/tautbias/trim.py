"""Production trim of full scale: a successive-approximation search over TRIM."""

import os
import re
import sys
from pathlib import Path

from . import cli
from .model import ROOT, Runner

TARGET_MA = 6.0
BITS = 5
CODES = 1 << BITS
NOMINAL = CODES // 2
DECK = ROOT / "benches" / "trim.cir"


def search(full_scale, target=TARGET_MA, bits=BITS):
    """The code whose full scale is nearest the target, and every code measured.

    Full scale must rise with the code. Bits are decided from the top, as a tester
    does, keeping a bit when full scale is still at or below the target; the code
    found and the one above it are then compared."""
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = float(full_scale(code))
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if at(trial) <= target:
            code = trial
    candidates = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    best = min(candidates, key=lambda c: (abs(at(c) - target), c))

    ordered = sorted(measured)
    for low, high in zip(ordered, ordered[1:]):
        if measured[high] <= measured[low]:
            raise cli.MeasurementError(
                f"full scale does not rise with TRIM: {measured[low]:.5g} at code {low}, {measured[high]:.5g} at {high}")
    return best, measured


def read_full_scale(log):
    """trim_fs_ma from an ngspice log, exactly once."""
    found = re.findall(r"(?m)^trim_fs_ma = (\S+)\s*$", log)
    if len(found) != 1:
        raise cli.MeasurementError(f"expected one line 'trim_fs_ma = ...', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise cli.MeasurementError(f"trim_fs_ma is not a number: {found[0]!r}") from None
    if not 0 < value < 100:
        raise cli.MeasurementError(f"trim_fs_ma = {value} mA is not a full-scale current")
    return value


def bench():
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise cli.MeasurementError(f"{name} is not set; the trim search runs under signoff")
    runner = Runner(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    body = DECK.read_text()

    def full_scale(code):
        name = f"trim_{code}"
        runner.run(name, body, {"trim": code})
        return read_full_scale((runner.folder / f"{name}.log").read_text())

    best, measured = search(full_scale)
    if NOMINAL not in measured:
        raise cli.MeasurementError(f"the search did not measure the nominal code {NOMINAL}")
    for code in sorted(measured):
        print(f"TRIM {code:2d}: {measured[code]:.5f} mA")
    cli.print_figures({
        "code": best,
        "fs_untrimmed_ma": measured[NOMINAL],
        "fs_trimmed_ma": measured[best],
        "error_pct": abs(measured[best] / TARGET_MA - 1) * 100,
        "runs": len(measured),
    })


def main(argv=None):
    parser = cli.parser("trim", "Search for the TRIM code that brings full scale nearest 6 mA; runs under signoff.")
    parser.parse_args(argv)
    return cli.run("trim", bench)


if __name__ == "__main__":
    sys.exit(main())
