"""Wake at the headroom edge: the burst bench with the laser supply that settles OUT at 0.35 V at code 63.

Runs under signoff as a command bench. With SIGNOFF_TRIMSEARCH = 0 the part runs
at the nominal TRIM code; with 1 at the code that the trim search finds at the
corner (the trim bench's search, OUT at 1.5 V). An operating point of the whole
circuit with OUT held at 0.35 V gives the current there, and a copy of the
bench's VCSEL carrying that current gives the laser supply. The burst bench
then runs at that supply, with a short power-down between its two bursts, and
its own measurement gives the figures."""

import os
import re
import sys
from pathlib import Path

from . import burst, cli, trim
from .model import ROOT, Runner

OUT_LEVEL_V = 0.35
# largest distance of the settled OUT from its level that a run accepts
OUT_TOLERANCE_V = 0.005
# Power-down before the first burst and between the bursts, in clock cycles,
# and the time after the second burst. The part rests at its power-down
# operating point from the start, so 11 cycles (71 ns) before the first
# release are enough; 16 cycles (103 ns) between bursts, and 40 ns for the
# last turn-off, which takes about 12 ns.
LEAD_CYCLES = 11
GAP_CYCLES = 16
TAIL_S = 40e-9
OP_DECK = ROOT / "benches" / "headroom.cir"
BURST_DECK = ROOT / "benches" / "burst.cir"


def read_value(log, name, low, high):
    """One figure 'name = number' from an ngspice log, exactly once, within (low, high)."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise cli.MeasurementError(f"expected one line '{name} = ...', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise cli.MeasurementError(f"{name} is not a number: {found[0]!r}") from None
    if not low < value < high:
        raise cli.MeasurementError(f"{name} = {value} is outside {low} to {high}")
    return value


def set_params(body, params):
    """The deck with each named default in its .param lines replaced by the given value.

    The decks' own .param lines come after the ones that the runner puts at the
    top, and ngspice keeps the later value, so a value is written in place of the
    deck's default. Every name must have a default in the deck."""
    lines = body.splitlines()
    for name, value in params.items():
        pattern = re.compile(rf"(?i)(?<![\w.]){re.escape(name)}=(\{{[^}}]*\}}|\S+)")
        hits = 0
        for number, line in enumerate(lines):
            if line.lower().startswith(".param"):
                line, count = pattern.subn(f"{name}={value:.9g}", line)
                lines[number] = line
                hits += count
        if hits != 1:
            raise cli.MeasurementError(f"the deck has {hits} defaults of .param {name}, one expected")
    return "\n".join(lines) + "\n"


def trim_code(runner, searched):
    """The nominal code, or the code the trim search finds at this corner."""
    if not searched:
        return trim.NOMINAL
    body = trim.DECK.read_text()

    def full_scale(code):
        name = f"trim_{code}"
        runner.run(name, body, {"trim": code})
        return trim.read_full_scale((runner.folder / f"{name}.log").read_text())

    best, _ = trim.search(full_scale)
    return best


def laser_supply(runner, code):
    """Laser supply that settles OUT at OUT_LEVEL_V, and the current there."""
    runner.run("headroom_op", set_params(OP_DECK.read_text(), {"trim": code, "outlevel": OUT_LEVEL_V}))
    log = (runner.folder / "headroom_op.log").read_text()
    current = read_value(log, "headroom_fs_ma", 0, 100)
    supply = read_value(log, "headroom_vlaser_v", OUT_LEVEL_V, 10)
    return supply, current


def check_out(figures):
    """Each burst's settled OUT must sit at the headroom level."""
    for number in (1, 2):
        out = figures[f"out_settled{number}_v"]
        if abs(out - OUT_LEVEL_V) > OUT_TOLERANCE_V:
            raise cli.MeasurementError(
                f"OUT settles at {out:.4f} V in burst {number}, not within {OUT_TOLERANCE_V * 1e3:g} mV "
                f"of {OUT_LEVEL_V} V")


def searched_flag(text):
    if text not in ("0", "1", "0.0", "1.0"):
        raise cli.MeasurementError(f"SIGNOFF_TRIMSEARCH is {text!r}, not 0 or 1")
    return float(text) == 1


def bench():
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TRIMSEARCH"):
        if not os.environ.get(name):
            raise cli.MeasurementError(f"{name} is not set; the headroom bench runs under signoff with trimsearch")
    searched = searched_flag(os.environ["SIGNOFF_TRIMSEARCH"])
    runner = Runner(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    code = trim_code(runner, searched)
    supply, current = laser_supply(runner, code)
    body = set_params(BURST_DECK.read_text(), {"trim": code, "vlaser": supply, "lead": LEAD_CYCLES,
                                                "gap": GAP_CYCLES, "tail": TAIL_S})
    runner.run("burst", body)
    figures, _ = burst.measure(runner.folder / "burst.raw")
    check_out(figures)
    cli.print_figures({
        "wake_ns": figures["wake_ns"],
        "overshoot_pct": figures["overshoot_pct"],
        "ready_margin_ns": figures["ready_margin_ns"],
        "turnoff_ns": figures["turnoff_ns"],
        "trim_code": code,
        "vlaser_v": supply,
        "op_ma": current,
        "fs_ma": figures["fs_ma"],
        "out_settled_v": figures["out_settled_v"],
        "wake1_ns": figures["wake1_ns"],
        "wake2_ns": figures["wake2_ns"],
        "ready1_ns": figures["ready1_ns"],
        "ready2_ns": figures["ready2_ns"],
        "drive1_ns": figures["drive1_ns"],
    })


def main(argv=None):
    parser = cli.parser("headroom", "Wake at code 63 with OUT settled at 0.35 V, at TRIM 16 or the searched code; "
                                    "runs under signoff.")
    parser.parse_args(argv)
    return cli.run("headroom", bench)


if __name__ == "__main__":
    sys.exit(main())
