"""Code-to-current model of the sink, built from block sweeps at one corner."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import cli, linearity

CODES = linearity.CODES
FULL_SCALE = linearity.FULL_SCALE
CODE = np.arange(CODES)

TARGET_FS = 6e-3              # specification's full scale, A
DIES = 200
DIE_SEED = 20261222
PEDESTAL_UNITS = 21           # cells/dac.sp
MASTER_UNITS = 12             # cells/dac.sp
DRAIN_STEP = 2e-3             # V, sink sweep below VLOW for the drain conductance
NOISE_BAND = (10e3, 100e6)    # Hz

# production trim of full scale
TRIM_BITS = 5
TRIM_CODES = 1 << TRIM_BITS
TRIM_NOMINAL = 16
TRIM = np.arange(TRIM_CODES)
TRIM_SEED = 20261223          # trim cell draws, apart from the dies' own so that their untrimmed full scale stays put
TABLE_DRAINS = 41             # benches/model/sink.cir, 0.6 to 1.4 of VLOW
TABLE_GATES = 9               # benches/model/sink.cir, 0.96 to 1.04 of the full-scale gate

# mismatch run copies, one draw each
UNIT_COPIES = 64
SINK_COPIES = 16
REFERENCE_COPIES = 16
BIAS_COPIES = 16
OTA_COPIES = 16
STRING_COPIES = 16
TRIM_COPIES = 16
IREF_STEP = 0.01              # relative IREF step for full scale's sensitivity to the common unit current

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"


# --- the equations -------------------------------------------------------

def tap_ratios(dac):
    """String ratios TAPn/VSINK, constant over codes because no current leaves the string at a tap."""
    ratios = []
    for tap in ("tap1", "tap2", "tap3"):
        ratio = dac[tap] / dac["vsink"]
        if np.ptp(ratio) > 1e-3:
            raise cli.MeasurementError(f"{tap}/VSINK moves by {np.ptp(ratio):.2g} over the codes; the string is loaded")
        ratios.append(float(np.median(ratio)))
    return ratios


def drain_voltage(current, pass_sweep, ota_sweep):
    """Drain voltage that the loop settles at: M2's gate for this current, then the OTA's input for that gate."""
    vpass = interpolate(current, pass_sweep["ipass"], pass_sweep["vpass"], "M2 current")
    return interpolate(vpass, ota_sweep["vpass"][::-1], ota_sweep["vsense"][::-1], "OTA output")


def sink_current(gate, drain, vlow, sink_vlow, sink_below):
    """M1 group current at gate voltage and drain voltage, linear in the drain around VLOW."""
    at_vlow = np.interp(gate, sink_vlow["vgate"], sink_vlow["isink"])
    below = np.interp(gate, sink_below["vgate"], sink_below["isink"])
    conductance = (at_vlow - below) / DRAIN_STEP
    return at_vlow + conductance * (drain - vlow), conductance


def code_current(gate, vlow, sweeps, iterations=3):
    """Current at each code: the sink at its gate voltage, with the drain error of the loop."""
    drain = np.full_like(gate, vlow)
    for _ in range(iterations):
        current, conductance = sink_current(gate, drain, vlow, sweeps["sink_vlow"], sweeps["sink_below"])
        drain = drain_voltage(current, sweeps["pass"], sweeps["ota"])
    current, conductance = sink_current(gate, drain, vlow, sweeps["sink_vlow"], sweeps["sink_below"])
    return current, conductance, drain


def inl_dnl(current):
    """Endpoint INL (codes 0..63) and DNL (codes 1..63) in LSB."""
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,):
        raise cli.MeasurementError(f"a code sweep needs {CODES} currents, got {current.shape}")
    _, inl, dnl = linearity.endpoint_linearity(current)
    return inl, dnl


def worst_difference(first, second):
    """Largest absolute difference of two curves and the code where it falls."""
    difference = np.abs(np.asarray(first) - np.asarray(second))
    code = int(np.argmax(difference))
    return float(difference[code]), code


def die_gates(gate, sigma, generator, dies):
    """Gate voltage at each code for each die, from unit, offset and string mismatch.

    The master's share is common to every unit current and is applied with the
    IREF mirror's in die_currents.
    """
    step = (gate[FULL_SCALE] - gate[0]) / FULL_SCALE
    offset_part = gate[0] - PEDESTAL_UNITS * step
    bits = (CODE[:, None] >> np.arange(6)) & 1
    gates = np.empty((dies, CODES))
    for die in range(dies):
        units = generator.normal(0, sigma["unit"], FULL_SCALE)
        groups = np.array([units[(1 << bit) - 1:(2 << bit) - 1].sum() for bit in range(6)])
        pedestal = generator.normal(0, sigma["unit"], PEDESTAL_UNITS).sum()
        offset = generator.normal(0, sigma["offset"])
        string = generator.normal(0, sigma["string"])
        gates[die] = (gate + step * (bits @ groups + pedestal) + offset_part * offset) * (1 + string)
    return gates


def die_currents(gate, vlow, sweeps, sigma, common, dies=DIES, seed=DIE_SEED):
    """Current at each code for each die, and the draws that the trim needs.

    DAC, offset and string mismatch act at the gate; the IREF mirror and the
    pMOS master scale every unit current together, which moves the gate and
    VLOW by common["gate"] and common["vlow"] per unit of relative current;
    the sink group, the VLOW reference and the OTA's offset act at the drain.
    """
    generator = np.random.default_rng(seed)
    gates = die_gates(gate, sigma, generator, dies)
    currents = np.empty((dies, CODES))
    parts = {name: np.empty(dies) for name in ("gate", "scale", "vlow", "ota")}
    for die in range(dies):
        scale = generator.normal(0, sigma["iref"]) + generator.normal(0, sigma["unit"] / np.sqrt(MASTER_UNITS))
        die_gate = gates[die] + common["gate"] * scale
        current, conductance, _ = code_current(die_gate, vlow, sweeps)
        sink = generator.normal(0, sigma["sink"])
        vlow_error = generator.normal(0, sigma["vlow"])
        ota = generator.normal(0, sigma["ota"])
        currents[die] = current * (1 + sink) + conductance * (vlow * vlow_error + common["vlow"] * scale + ota)
        parts["gate"][die] = die_gate[FULL_SCALE]
        parts["scale"][die] = scale
        parts["vlow"][die] = vlow_error
        parts["ota"][die] = ota
    return currents, parts


# --- the trim ------------------------------------------------------------

def trim_bits(codes):
    """Bits of each TRIM code, least significant first."""
    return (np.asarray(codes)[:, None] >> np.arange(TRIM_BITS)) & 1


def check_trim_sweep(vlow):
    """VLOW must rise at every TRIM code, each step within half the mean step of it.

    The circuit's own steps stay within about 15% of their mean. A swapped
    pair of bits or a bit of twice its weight moves a step far outside.
    """
    vlow = np.asarray(vlow, dtype=float)
    if vlow.shape != (TRIM_CODES,):
        raise cli.MeasurementError(f"a TRIM sweep needs {TRIM_CODES} levels, got {vlow.shape}")
    steps = np.diff(vlow)
    mean = (vlow[-1] - vlow[0]) / (TRIM_CODES - 1)
    wrong = np.flatnonzero((steps < 0.5 * mean) | (steps > 1.5 * mean))
    if not mean > 0 or len(wrong):
        code = int(wrong[0]) if len(wrong) else 0
        raise cli.MeasurementError(
            f"VLOW steps by {steps[code] * 1e3:.4g} mV from TRIM {code} to {code + 1}, "
            f"the mean step is {mean * 1e3:.4g} mV")


def bit_slopes(vlow):
    """VLOW added by each TRIM bit, from a straight fit of the sweep on the bits."""
    design = np.column_stack([np.ones(TRIM_CODES), trim_bits(TRIM)])
    coefficients, *_ = np.linalg.lstsq(design, np.asarray(vlow, dtype=float), rcond=None)
    return coefficients[1:]


def table_current(table, gate, drain):
    """M1 group current from the table at each die's gate (dies) and drain levels (dies x codes)."""
    gate = np.asarray(gate, dtype=float)
    drain = np.asarray(drain, dtype=float)
    for name, value in (("gate", gate), ("drain", drain)):
        axis = table[name]
        if np.min(value) < axis[0] or np.max(value) > axis[-1]:
            raise cli.MeasurementError(
                f"{name} {np.min(value):.5g}..{np.max(value):.5g} V lies outside the trim table "
                f"{axis[0]:.5g}..{axis[-1]:.5g} V")
    rows = np.array([np.interp(drain, table["drain"], row) for row in table["current"]])
    upper = np.clip(np.searchsorted(table["gate"], gate), 1, len(table["gate"]) - 1)
    fraction = (gate - table["gate"][upper - 1]) / (table["gate"][upper] - table["gate"][upper - 1])
    dies = np.arange(len(gate))
    low, high = rows[upper - 1, dies], rows[upper, dies]
    return low + fraction[:, None] * (high - low)


def trim_drains(vlow_trim, vlow, gate_fs, table, sweeps, iterations=3):
    """Drain voltage that the loop settles at for every TRIM code, nominal die.

    M2's sweep holds its source at VLOW of TRIM 16, so its gate is moved by the
    change of VLOW; the OTA's sweep gives the input error for that gate.
    """
    drain = np.array(vlow_trim, dtype=float)
    for _ in range(iterations):
        current = table_current(table, [gate_fs], drain[None, :])[0]
        vpass = interpolate(current, sweeps["pass"]["ipass"], sweeps["pass"]["vpass"], "M2 current")
        sense = interpolate(vpass + vlow_trim - vlow, sweeps["ota"]["vpass"][::-1], sweeps["ota"]["vsense"][::-1],
                            "OTA output")
        drain = vlow_trim + sense - vlow
    return drain


def die_trim_full_scale(full_scale, parts, cells, trim, table):
    """Full scale of each die at every TRIM code (dies x codes).

    The die's drain level at each code is the nominal one with the die's VLOW
    error, trim cell errors (cells, relative, dies x bits), IREF share and OTA
    offset. Full scale at TRIM 16 is the untrimmed model's, and the other codes
    follow the table's current at the die's own gate and drain.
    """
    cell_shift = (cells * trim["slope"]) @ trim_bits(TRIM).T
    drain = ((1 + parts["vlow"])[:, None] * (trim["vlow"] + cell_shift)
             + np.outer(parts["scale"], trim["common"]) + parts["ota"][:, None] + trim["loop"])
    current = table_current(table, parts["gate"], drain)
    trimmed = np.asarray(full_scale)[:, None] * current / current[:, [TRIM_NOMINAL]]
    falling = np.flatnonzero(np.any(np.diff(trimmed, axis=1) <= 0, axis=1))
    if len(falling):
        raise cli.MeasurementError(f"full scale of die {falling[0]} does not rise at every TRIM code")
    return trimmed


def trim_codes(full_scale, target=TARGET_FS):
    """Each die's TRIM code whose full scale is nearest the target, the lower one on a tie."""
    full_scale = np.asarray(full_scale, dtype=float)
    if full_scale.ndim != 2 or full_scale.shape[1] != TRIM_CODES:
        raise cli.MeasurementError(f"a trim needs {TRIM_CODES} full-scale values a die, got {full_scale.shape}")
    return np.argmin(np.abs(full_scale - target), axis=1)


def worst_trimmed(full_scale, codes, target=TARGET_FS):
    """Largest error from the target over the dies at the given codes, in %, and the die where it falls."""
    full_scale = np.asarray(full_scale, dtype=float)
    chosen = full_scale[np.arange(len(full_scale)), codes]
    error = np.abs(chosen / target - 1) * 100
    die = int(np.argmax(error))
    return float(error[die]), die


def trim_step(full_scale):
    """Mean full-scale step a TRIM code over the dies, in % of full scale at TRIM 16."""
    full_scale = np.asarray(full_scale, dtype=float)
    span = (full_scale[:, -1] - full_scale[:, 0]) / (TRIM_CODES - 1)
    return float(np.mean(span / full_scale[:, TRIM_NOMINAL]) * 100)


def band_rms(frequency, density, band=NOISE_BAND):
    """RMS over the band of a noise density (unit/sqrt(Hz)), each interval integrated as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise cli.MeasurementError("a noise spectrum needs at least two rising frequencies")
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < band[1] * (1 - 1e-6):
        raise cli.MeasurementError(
            f"the spectrum runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, short of the band "
            f"{band[0]:.4g} to {band[1]:.4g} Hz")
    total = 0.0
    for low, high, power_low, power_high in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        start, stop = max(low, band[0]), min(high, band[1])
        if stop <= start:
            continue
        if power_low <= 0 or power_high <= 0:
            total += 0.5 * (power_low + power_high) * (stop - start)
            continue
        slope = np.log(power_high / power_low) / np.log(high / low)
        at_start = power_low * (start / low) ** slope
        if abs(slope + 1) < 1e-9:
            total += at_start * start * np.log(stop / start)
        else:
            total += at_start * start / (slope + 1) * ((stop / start) ** (slope + 1) - 1)
    return float(np.sqrt(total))


NOISE_LINE = re.compile(r"^onoise_total(?:_(\S.*?))?\s*=\s*(\S+)\s*$")


def noise_contributions(path):
    """Integrated output noise, total and by leaf contribution, from ngspice's printed noise2 plot.

    With OSDI devices ngspice prints a per-device line that is not the sum of
    that device's own contributions, so only leaf lines (no longer line names
    them as a prefix) are kept, and they must add up to the total.
    """
    if not Path(path).is_file():
        raise cli.MeasurementError(f"{path}: no integrated noise was printed")
    total = None
    entries = []
    for line in Path(path).read_text().splitlines():
        match = NOISE_LINE.match(line.strip())
        if not match:
            continue
        value = float(match.group(2))
        if match.group(1) is None:
            total = value
        else:
            entries.append((match.group(1), value))
    if total is None or not entries:
        raise cli.MeasurementError(f"{path}: no onoise_total lines")
    # every name that another line continues with "_" or " "
    parents = {name[:cut] for name, _ in entries for cut, char in enumerate(name) if char in "_ "}
    leaves = [(name, value) for name, value in entries if name not in parents]
    summed = np.sqrt(sum(value ** 2 for _, value in leaves))
    if not total > 0 or abs(summed / total - 1) > 0.02:
        raise cli.MeasurementError(
            f"{path}: the leaf contributions add up to {summed:.4g}, the total is {total:.4g}")
    return total, leaves


def block_of(name):
    """Block of a noise contribution: the instance under the top cell x1, or the bench."""
    path = name.split(".")
    if len(path) < 3 or path[1] != "x1":
        return "bench"
    instance = path[2]
    if not instance.startswith("x"):
        return "metal"
    if instance.startswith("xls"):
        return "lshift"
    return instance[1:]


def noise_by_block(leaves):
    blocks = {}
    for name, value in leaves:
        blocks[block_of(name)] = blocks.get(block_of(name), 0.0) + value ** 2
    return {block: np.sqrt(power) for block, power in sorted(blocks.items())}


# --- the block runs ------------------------------------------------------

def read_sweep(path, names, points):
    _, data = cli.vectors(path, names, minimum_points=points)
    for name in names:
        if len(data[name]) != points:
            raise cli.MeasurementError(f"{path}: {name} has {len(data[name])} points, the sweep has {points}")
    return data


def mismatch_header(text):
    """The corner's header with the kit's mismatch sections of the same corner."""
    out, count = re.subn(r"(?m)^(\.lib \S+corner(?:MOSlv|MOShv)\.lib mos_[a-z]+)\s*$", r"\1_mismatch", text)
    if count != 2:
        raise cli.MeasurementError(f"the header names {count} MOS corner sections, two were expected")
    out, count = re.subn(r"(?m)^(\.lib \S+cornerRES\.lib res_[a-z]+)\s*$", r"\1_mismatch", out)
    if count != 1:
        raise cli.MeasurementError("the header names no resistor corner section")
    return out


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise cli.MeasurementError(f"{path} is missing")
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            if not (pdk / model).is_file():
                raise cli.MeasurementError(f"{pdk / model} is missing")
            lines.append(f"osdi {pdk / model}")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, body, params=None, header=None):
        """Run one deck with the corner's header and cells; fail on any ngspice error."""
        lines = body.splitlines()
        deck = [lines[0], f".include {header or self.header}", f".include {self.netlist}"]
        deck += [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
        deck += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
        path = self.folder / f"{name}.cir"
        path.write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted|timestep too small", log):
            tail = "\n".join(log.splitlines()[-15:])
            raise cli.MeasurementError(f"ngspice failed on {name}:\n{tail}")

    def deck(self, name):
        return (DECKS / f"{name}.cir").read_text()


def block_sweeps(runner):
    """DAC, sink, M2 and OTA sweeps at the corner."""
    runner.run("dac", runner.deck("dac"), {"irefscale": 1})
    dac = read_sweep(runner.folder / "model_dac.raw", ["code", "vsink", "tap1", "tap2", "tap3", "vlow"], CODES)
    if not np.allclose(dac["code"], CODE, atol=0.01):
        raise cli.MeasurementError("model_dac.raw does not hold codes 0 to 63 in order")
    ratios = tap_ratios(dac)
    vlow = float(np.median(dac["vlow"]))
    gate = dac["vsink"]
    trim = read_trim_sweep(runner.folder / "model_vlow_trim.raw")
    if np.ptp(trim["vsink"]) > 1e-4 * gate[FULL_SCALE] or abs(trim["vsink"][0] / gate[FULL_SCALE] - 1) > 1e-4:
        raise cli.MeasurementError("the full-scale gate voltage moves with TRIM")

    params = {"ratio1": ratios[0], "ratio2": ratios[1], "ratio3": ratios[2], "drainlevel": vlow, "gatefs": gate[FULL_SCALE]}
    runner.run("sink", runner.deck("sink"), params)
    sweeps = {
        "sink_vlow": read_sweep(runner.folder / "model_sink_vlow.raw", ["vgate", "isink"], 521),
        "sink_below": read_sweep(runner.folder / "model_sink_below.raw", ["vgate", "isink"], 521),
        "pass": read_sweep(runner.folder / "model_pass.raw", ["vpass", "ipass"], 1101),
        "table": read_table(runner.folder / "model_sink_trim.raw"),
        "trim": trim,
    }
    runner.run("ota", runner.deck("ota"), {"drainlevel": vlow})
    sweeps["ota"] = read_sweep(runner.folder / "model_ota.raw", ["vsense", "vpass"], 2001)
    return dac, ratios, vlow, gate, sweeps


def common_sensitivity(runner, dac, trim):
    """Gate and VLOW per unit of relative change of every unit current, from the DAC run with IREF stepped."""
    runner.run("dac_step", runner.deck("dac"), {"irefscale": 1 + IREF_STEP})
    stepped = read_sweep(runner.folder / "model_dac.raw", ["code", "vsink", "vlow"], CODES)
    gate = (stepped["vsink"] - dac["vsink"]) / IREF_STEP
    vlow = float(np.median(stepped["vlow"]) - np.median(dac["vlow"])) / IREF_STEP
    if not np.all(gate > 0):
        raise cli.MeasurementError("the gate voltage does not rise with IREF at every code")
    vlow_trim = (read_trim_sweep(runner.folder / "model_vlow_trim.raw")["vlow"] - trim["vlow"]) / IREF_STEP
    return {"gate": gate, "vlow": vlow, "vlow_trim": vlow_trim}


def read_trim_sweep(path):
    """VLOW, the full-scale gate and the DAC's master line against TRIM, codes 0 to 31 in order."""
    sweep = read_sweep(path, ["trim", "vsink", "vlow", "master"], TRIM_CODES)
    if not np.allclose(sweep["trim"], TRIM, atol=0.01):
        raise cli.MeasurementError(f"{path} does not hold TRIM codes 0 to {TRIM_CODES - 1} in order")
    check_trim_sweep(sweep["vlow"])
    return sweep


def read_table(path):
    """M1 group current on a grid of gate (rows) and drain (columns) voltages."""
    sweep = read_sweep(path, ["vgate", "vdrain", "isink"], TABLE_GATES * TABLE_DRAINS)
    shape = (TABLE_GATES, TABLE_DRAINS)
    gate, drain, current = (sweep[name].reshape(shape) for name in ("vgate", "vdrain", "isink"))
    if np.ptp(gate, axis=1).max() > 1e-9 or np.ptp(drain, axis=0).max() > 1e-9:
        raise cli.MeasurementError(f"{path} is not a grid of {TABLE_GATES} gates by {TABLE_DRAINS} drains")
    if np.any(np.diff(gate[:, 0]) <= 0) or np.any(np.diff(drain[0]) <= 0):
        raise cli.MeasurementError(f"{path}: the grid's gate and drain voltages do not rise")
    if np.any(np.diff(current, axis=1) <= 0) or np.any(np.diff(current, axis=0) <= 0):
        raise cli.MeasurementError(f"{path}: the sink current does not rise with gate and drain voltage")
    return {"gate": gate[:, 0], "drain": drain[0], "current": current}


def interpolate(value, x, y, what):
    """y at value on x, which must rise over the part of the sweep that brackets the values."""
    value = np.asarray(value, dtype=float)
    low, high = np.min(value), np.max(value)
    if low < np.min(x) or high > np.max(x):
        raise cli.MeasurementError(
            f"{what} {low:.5g}..{high:.5g} lies outside its sweep {np.min(x):.5g}..{np.max(x):.5g}")

    # Only the span that holds the values must be monotonic; a saturated amplifier
    # wanders by microvolts at the ends of its sweep.
    touching = np.flatnonzero((np.minimum(x[:-1], x[1:]) <= high) & (np.maximum(x[:-1], x[1:]) >= low))
    x, y = x[touching[0]:touching[-1] + 2], y[touching[0]:touching[-1] + 2]
    if np.any(np.diff(x) <= 0):
        raise cli.MeasurementError(f"{what} does not rise monotonically over {low:.5g}..{high:.5g}")
    return np.interp(value, x, y)


MISMATCH_BODY = """* model mismatch run: unit cells, sink groups and references, one draw each

.include $ROOT/benches/parts.sp
.include $ROOT/benches/model/references.sp
vdump dump 0 0

* sink groups: gate and taps at the string ratios, M2 off
vgate gate 0 {gatefs}
etap1 gtap1 0 gate 0 {ratio1}
etap2 gtap2 0 gate 0 {ratio2}
etap3 gtap3 0 gate 0 {ratio3}
vout out 0 1.5

* OTA copies regulate a follower's source to the VLOW level
vinp inp 0 {drainlevel}
"""


def mismatch_deck():
    lines = [MISMATCH_BODY]
    lines.append("* unit cells on the master line, each into its own string node")
    for copy in range(UNIT_COPIES):
        lines.append(f"xunit{copy} ibdac zero vdd unit{copy} dump vdd dac_unit")
        lines.append(f"vunit{copy} unit{copy} 0 {{gatemid}}")
    lines.append("\n* sink groups, each drain held at VLOW")
    for copy in range(SINK_COPIES):
        lines.append(f"xsink{copy} out drain{copy} 0 zero vcas vpre gate gtap1 gtap2 gtap3 vdd zero vdd zero 0 mid{copy} sink")
        lines.append(f"vdrain{copy} drain{copy} 0 {{drainlevel}}")
    lines.append("\n* offset and VLOW references in pairs, IOFF into a node at the code-0 gate voltage")
    for copy in range(REFERENCE_COPIES):
        lines.append(f"xoffset{copy} ioff{copy} ioffr{copy} ibdac en enb vdd 0 offset")
        lines.append(f"vioff{copy} ioff{copy} 0 {{gatezero}}")
        lines.append(f"xvlow{copy} vlow{copy} 0 ibdac ioffr{copy} en enb vdd vdd vdd vdd 0 vdd 0 vlow")
    lines.append("\n* IREF mirrors on an exact 10 uA, the DAC output held 1 V below VDD")
    for copy in range(BIAS_COPIES):
        lines.append(f"iref{copy} 0 iref{copy} 10u")
        lines.append(f"xbias{copy} iref{copy} en enb master{copy} otamaster{copy} vcas{copy} vpre{copy} vdd 0 bias")
        lines.append(f"vmaster{copy} vdd master{copy} 1")
        lines.append(f"votamaster{copy} vdd otamaster{copy} 1")
    lines.append("\n* OTAs, each on an exact 10 uA, closing its loop through a follower")
    for copy in range(OTA_COPIES):
        lines.append(f"xota{copy} inp sense{copy} drive{copy} otabias{copy} vdd zero vdd 0 ota")
        lines.append(f"iotabias{copy} otabias{copy} 0 10u")
        lines.append(f"xfollow{copy} vdd drive{copy} sense{copy} 0 sg13_hv_nmos w=10u l=0.5u ng=1")
        lines.append(f"isense{copy} sense{copy} 0 50u")
    lines.append("\n* DAC strings on an exact 300 uA")
    for copy in range(STRING_COPIES):
        lines.append(f"istring{copy} 0 top{copy} 300u")
        lines.append(f"xstring{copy}a top{copy} tap{copy}c 0 rppd w=2u l=1.82u")
        lines.append(f"xstring{copy}b tap{copy}c tap{copy}b 0 rppd w=2u l=3.27u")
        lines.append(f"xstring{copy}c tap{copy}b tap{copy}a 0 rppd w=2u l=12.05u")
        lines.append(f"xstring{copy}d tap{copy}a 0 0 rppd w=2u l=13.29u")
    lines.append("\n.control\nset num_threads=1\nset filetype=binary\nop")
    measured = [
        (UNIT_COPIES, "unit{copy} = i(vunit{copy})"),
        (SINK_COPIES, "sink{copy} = -i(vdrain{copy})"),
        (REFERENCE_COPIES, "offset{copy} = i(vioff{copy})"),
        (REFERENCE_COPIES, "vlow{copy} = v(vlow{copy})"),
        (BIAS_COPIES, "master{copy} = i(vmaster{copy})"),
        (OTA_COPIES, "ota{copy} = v(sense{copy}) - v(inp)"),
        (STRING_COPIES, "string{copy} = v(top{copy})"),
    ]
    names = []
    for copies, expression in measured:
        for copy in range(copies):
            line = expression.format(copy=copy)
            lines.append(f"let {line}")
            names.append(line.split(" = ")[0])
    for start in range(0, len(names), 16):
        lines.append(f"write model_mismatch_{start // 16}.raw {' '.join(names[start:start + 16])}")
    lines.append(".endc\n.end")
    return "\n".join(lines), names


def relative_sigma(values, what):
    values = np.asarray(values, dtype=float)
    mean = np.mean(values)
    if not mean > 0:
        raise cli.MeasurementError(f"{what}: the copies' mean is {mean:.4g}, not positive")
    return float(np.std(values, ddof=1) / mean)


def mismatch_sigmas(runner, gate, ratios, vlow):
    header = mismatch_header(runner.header.read_text())
    mismatch = runner.folder / "header_mismatch.spice"
    mismatch.write_text(header)
    body, names = mismatch_deck()
    params = {"ratio1": ratios[0], "ratio2": ratios[1], "ratio3": ratios[2], "drainlevel": vlow,
              "gatefs": gate[FULL_SCALE], "gatemid": gate[32], "gatezero": gate[0]}
    runner.run("mismatch", body, params, header=mismatch)
    values = {}
    for start in range(0, len(names), 16):
        chunk = names[start:start + 16]
        values.update({name: value[0] for name, value in
                       read_sweep(runner.folder / f"model_mismatch_{start // 16}.raw", chunk, 1).items()})
    return {
        "unit": relative_sigma([values[f"unit{copy}"] for copy in range(UNIT_COPIES)], "DAC unit cells"),
        "sink": relative_sigma([values[f"sink{copy}"] for copy in range(SINK_COPIES)], "sink groups"),
        "offset": relative_sigma([values[f"offset{copy}"] for copy in range(REFERENCE_COPIES)], "offset currents"),
        "vlow": relative_sigma([values[f"vlow{copy}"] for copy in range(REFERENCE_COPIES)], "VLOW references"),
        "iref": relative_sigma([values[f"master{copy}"] for copy in range(BIAS_COPIES)], "IREF mirrors"),
        "ota": float(np.std([values[f"ota{copy}"] for copy in range(OTA_COPIES)], ddof=1)),
        "string": relative_sigma([values[f"string{copy}"] for copy in range(STRING_COPIES)], "DAC strings"),
    }


TRIM_MISMATCH_BODY = """* model mismatch run: VLOW references at TRIM 0 and at each TRIM bit alone, one draw each

.include $ROOT/benches/model/trim_sweep.sp

* The DAC's master line is a source at its nominal level, because the idle DAC
* made this run about seven times as long at slow_cold. The master's own
* mismatch is common to every copy and leaves the bits' relative steps alone.
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vmaster ibdac 0 {masterline}

* TRIM 0, 1, 2, 4, 8 and 16 from an index swept from 0 to 5
vindex index 0 0
btrim trim 0 v = floor(pow(2, floor(v(index) + 0.5) - 1))
xtrim trim tb0 tb1 tb2 tb3 tb4 vdd 0 trim_sweep
"""


def trim_mismatch_deck():
    lines = [TRIM_MISMATCH_BODY, "* offset and VLOW references in pairs, IOFF into a node at the code-0 gate voltage"]
    names = [f"vlow{copy}" for copy in range(TRIM_COPIES)]
    for copy in range(TRIM_COPIES):
        lines.append(f"xoffset{copy} ioff{copy} ioffr{copy} ibdac en enb vdd 0 offset")
        lines.append(f"vioff{copy} ioff{copy} 0 {{gatezero}}")
        lines.append(f"xvlow{copy} vlow{copy} 0 ibdac ioffr{copy} en enb tb0 tb1 tb2 tb3 tb4 vdd 0 vlow")
    lines.append(f"\n.control\nset num_threads=1\nset filetype=binary\ndc vindex 0 {TRIM_BITS} 1\nlet trim = v(trim)")
    lines += [f"let {name} = v({name})" for name in names]
    for start in range(0, len(names), 16):
        lines.append(f"write model_trim_mismatch_{start // 16}.raw trim {' '.join(names[start:start + 16])}")
    lines.append(".endc\n.end")
    return "\n".join(lines), names


def cell_errors(levels):
    """Each copy's error of each TRIM bit's VLOW step (copies x bits), relative to the copies' mean.

    levels holds each copy's VLOW at TRIM 0, 1, 2, 4, 8 and 16. A bit's step is
    taken over the copy's own VLOW at TRIM 16, because the copy's error as a
    whole is the VLOW reference's own sigma.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != TRIM_BITS + 1:
        raise cli.MeasurementError(f"a trim cell run needs VLOW at {TRIM_BITS + 1} codes a copy, got {levels.shape}")
    steps = (levels[:, 1:] - levels[:, :1]) / levels[:, -1:]
    ratios = steps[:, 1:] / steps[:, :-1]
    if np.any(steps <= 0) or np.any(ratios < 1.5) or np.any(ratios > 2.5):
        raise cli.MeasurementError("the TRIM bits' VLOW steps of a copy are not binary-weighted")
    return steps / steps.mean(axis=0) - 1


def trim_cell_sigmas(runner, gate, master_line):
    """Relative sigma of each TRIM bit's VLOW step, from VLOW references at each bit alone."""
    mismatch = runner.folder / "header_mismatch.spice"
    mismatch.write_text(mismatch_header(runner.header.read_text()))
    body, names = trim_mismatch_deck()
    runner.run("trim_mismatch", body, {"gatezero": gate[0], "masterline": master_line}, header=mismatch)
    levels = []
    for start in range(0, len(names), 16):
        chunk = names[start:start + 16]
        sweep = read_sweep(runner.folder / f"model_trim_mismatch_{start // 16}.raw", ["trim"] + chunk, TRIM_BITS + 1)
        if not np.allclose(sweep["trim"], [0] + [1 << bit for bit in range(TRIM_BITS)], atol=0.01):
            raise cli.MeasurementError("the trim cell run does not hold TRIM 0 and each bit alone in order")
        levels += [sweep[name] for name in chunk]
    return np.std(cell_errors(levels), axis=0, ddof=1)


def transistor_sweep(runner):
    """The whole circuit's linearity bench, up pass only, for comparison."""
    body = (ROOT / "benches" / "linearity.cir").read_text()
    body, count = re.subn(r"(?m)^(\.param\b.*\bpasses=)[12]\b", r"\g<1>1", body)
    if count != 1:
        raise cli.MeasurementError("benches/linearity.cir has no .param passes")
    runner.run("linearity", body)
    _, results = linearity.measure(runner.folder / "linearity.raw")
    if len(results) != 1 or results[0]["first"] != 0:
        raise cli.MeasurementError("the whole circuit's sweep did not give one up pass")
    return results[0]["currents"]


def noise_run(runner):
    runner.run("noise", runner.deck("noise"))
    _, spectrum = cli.vectors(runner.folder / "model_noise.raw", ["frequency", "onoise_spectrum"], minimum_points=10)
    total, leaves = noise_contributions(runner.folder / "noise_totals.txt")
    rms = band_rms(spectrum["frequency"], spectrum["onoise_spectrum"])
    if abs(rms / total - 1) > 0.05:
        raise cli.MeasurementError(f"the spectrum integrates to {rms:.4g} A rms, ngspice's total is {total:.4g}")
    poly = np.sqrt(sum(value ** 2 for name, value in leaves if "body thermal" in name))
    if not poly > 0:
        raise cli.MeasurementError("no poly resistor shows thermal noise in the .noise run")
    return rms, noise_by_block(leaves), poly


# --- the bench -----------------------------------------------------------

def write_codes(path, corner, current, inl, dnl, inl_transistors, die_inl, die_dnl):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by python/tautbias/model.py at {corner}: nominal model, whole circuit, 200-die envelope\n")
        writer = csv.writer(handle)
        writer.writerow(["code", "current_ma", "inl_lsb", "dnl_lsb", "inl_transistors_lsb",
                         "inl_low_lsb", "inl_high_lsb", "dnl_low_lsb", "dnl_high_lsb"])
        for code in CODE:
            dnl_value = dnl[code - 1] if code else 0.0
            dnl_low = die_dnl[:, code - 1].min() if code else 0.0
            dnl_high = die_dnl[:, code - 1].max() if code else 0.0
            writer.writerow([code] + [f"{value:.6g}" for value in (
                current[code] * 1e3, inl[code], dnl_value, inl_transistors[code],
                die_inl[:, code].min(), die_inl[:, code].max(), dnl_low, dnl_high)])


TRIM_TABLE_LINE = re.compile(r"^# written by python/tautbias/model\.py at (\S+), dies from seed (\d+): ")


def write_trim_table(path, corner, full_scale, seed=DIE_SEED):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by python/tautbias/model.py at {corner}, dies from seed {seed}: "
                     f"full scale at code 63 of each die against TRIM, mA\n")
        writer = csv.writer(handle)
        writer.writerow(["die"] + [f"fs_trim{code}_ma" for code in TRIM])
        for die, row in enumerate(full_scale):
            writer.writerow([die] + [f"{value * 1e3:.7g}" for value in row])


def write_noise_blocks(path, corner, total, blocks):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by python/tautbias/model.py at {corner}: .noise at code 63, 10 kHz to 100 MHz, by block\n")
        writer = csv.writer(handle)
        writer.writerow(["block", "noise_ua_rms"])
        writer.writerow(["total", f"{total * 1e6:.6g}"])
        for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
            writer.writerow([block, f"{value * 1e6:.6g}"])


def bench():
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise cli.MeasurementError(f"{name} is not set; the model runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    dac, ratios, vlow, gate, sweeps = block_sweeps(runner)
    current, _, drain = code_current(gate, vlow, sweeps)
    inl, dnl = inl_dnl(current)

    sigma = mismatch_sigmas(runner, gate, ratios, vlow)
    sigma["trim"] = trim_cell_sigmas(runner, gate, float(np.median(sweeps["trim"]["master"])))
    common = common_sensitivity(runner, dac, sweeps["trim"])
    dies, parts = die_currents(gate, vlow, sweeps, sigma, common)
    die_lines = [inl_dnl(die) for die in dies]
    die_inl = np.array([line[0] for line in die_lines])
    die_dnl = np.array([line[1] for line in die_lines])
    full_scale = dies[:, FULL_SCALE]

    # trim
    vlow_trim = sweeps["trim"]["vlow"]
    drains = trim_drains(vlow_trim, vlow, gate[FULL_SCALE], sweeps["table"], sweeps)
    trim = {"vlow": vlow_trim, "slope": bit_slopes(vlow_trim), "common": common["vlow_trim"], "loop": drains - vlow_trim}
    cells = np.random.default_rng(TRIM_SEED).standard_normal((DIES, TRIM_BITS)) * sigma["trim"]
    trimmed = die_trim_full_scale(full_scale, parts, cells, trim, sweeps["table"])
    codes = trim_codes(trimmed)
    trim_error, _ = worst_trimmed(trimmed, codes)
    nominal = table_current(sweeps["table"], [gate[FULL_SCALE]], drains[None, :])[0]
    nominal *= current[FULL_SCALE] / nominal[TRIM_NOMINAL]

    transistors = transistor_sweep(runner)
    inl_transistors, _ = inl_dnl(transistors)
    agreement, agreement_code = worst_difference(inl, inl_transistors)

    noise, blocks, poly = noise_run(runner)

    write_codes(folder / "model_codes.csv", corner, current, inl, dnl, inl_transistors, die_inl, die_dnl)
    write_noise_blocks(folder / "model_noise_blocks.csv", corner, noise, blocks)
    write_trim_table(folder / "model_trim.csv", corner, trimmed)
    figures = {
        "inl_agree_lsb": agreement,
        "agree_code": agreement_code,
        "inl_model_lsb": float(np.abs(inl).max()),
        "inl_transistors_lsb": float(np.abs(inl_transistors).max()),
        "fs_model_ma": current[FULL_SCALE] * 1e3,
        "fs_transistors_ma": transistors[FULL_SCALE] * 1e3,
        "fs_error_pct": float(np.max(np.abs(full_scale / TARGET_FS - 1)) * 100),
        "fs_die_low_ma": full_scale.min() * 1e3,
        "fs_die_high_ma": full_scale.max() * 1e3,
        "fs_sigma_pct": float(np.std(full_scale, ddof=1) / np.mean(full_scale) * 100),
        "inl_dies_lsb": float(np.abs(die_inl).max()),
        "dnl_dies_lsb": float(np.abs(die_dnl).max()),
        "trim_error_pct": trim_error,
        "trim_code_low": int(codes.min()),
        "trim_code_high": int(codes.max()),
        "trim_step_pct": trim_step(trimmed),
        "fs_model_trim0_ma": nominal[0] * 1e3,
        "fs_model_trim31_ma": nominal[-1] * 1e3,
        "vlow_mv": vlow * 1e3,
        "drain_error_mv": float((vlow - drain[FULL_SCALE]) * 1e3),
        "sigma_unit_pct": sigma["unit"] * 100,
        "sigma_sink_pct": sigma["sink"] * 100,
        "sigma_offset_pct": sigma["offset"] * 100,
        "sigma_vlow_pct": sigma["vlow"] * 100,
        "sigma_iref_pct": sigma["iref"] * 100,
        "sigma_ota_mv": sigma["ota"] * 1e3,
        "sigma_string_pct": sigma["string"] * 100,
        **{f"sigma_trim{bit}_pct": value * 100 for bit, value in enumerate(sigma["trim"])},
        "noise_ua_rms": noise * 1e6,
    }
    cli.print_figures(figures)
    print("noise by block, an estimate from .noise at code 63, 10 kHz to 100 MHz (uA rms):")
    cli.print_figures({f"noise_{block}_ua_rms": value * 1e6 for block, value in blocks.items()})
    cli.print_figures({"noise_poly_ua_rms": poly * 1e6})


def main(argv=None):
    parser = cli.parser("model", "Model of the code-to-current curve from block sweeps; runs under signoff.")
    parser.parse_args(argv)
    return cli.run("model", bench)


if __name__ == "__main__":
    sys.exit(main())
