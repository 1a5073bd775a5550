import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, damaged_copy, prepare_deck
from tautbias import cli, model, trim_drift

TRIM = np.arange(32)
UNITS = 18 + 0.375 * TRIM           # replica units at each TRIM code, 24 at TRIM 16
VLOW = 0.095 * UNITS / 24
WEIGHTS = 0.375 * 2.0 ** np.arange(5)


@pytest.fixture(scope="module")
def simulate_root(tmp_path_factory):
    """simulate_root(deck, **params) -> folder of a known-answer deck that includes project files by $ROOT."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the known-answer tests need it")
    done = {}

    def run(name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in done:
            folder = tmp_path_factory.mktemp(name.split(".")[0])
            (folder / name).write_text(prepare_deck(name, params, False).replace("$ROOT", str(ROOT)))
            result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
            log = result.stdout + result.stderr
            if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
                pytest.fail(f"ngspice failed on {name} {params}:\n{log[-3000:]}")
            done[key] = folder
        return done[key]

    return run


def linear_trim(full_scale, cells=None, scale=None, common=None, vlow=VLOW):
    """Dies on a table whose current is exactly proportional to the drain voltage, so full scale follows VLOW."""
    dies = len(full_scale)
    table = {"gate": np.linspace(1.9, 2.1, 9), "drain": np.linspace(0.05, 0.14, 41)}
    table["current"] = 0.05 * np.outer(table["gate"], table["drain"])
    parts = {"gate": np.full(dies, 2.0), "vlow": np.zeros(dies), "ota": np.zeros(dies),
             "scale": np.zeros(dies) if scale is None else np.asarray(scale, dtype=float)}
    trim = {"vlow": vlow, "slope": model.bit_slopes(vlow), "loop": np.zeros(32),
            "common": np.zeros(32) if common is None else common}
    if cells is None:
        cells = np.zeros((dies, 5))
    return model.die_trim_full_scale(np.asarray(full_scale, dtype=float), parts, cells, trim, table)


# TRIM bits and the VLOW sweep

def test_bits_of_a_code():
    assert model.trim_bits([0, 1, 2, 5, 16, 31]).tolist() == [
        [0, 0, 0, 0, 0], [1, 0, 0, 0, 0], [0, 1, 0, 0, 0], [1, 0, 1, 0, 0], [0, 0, 0, 0, 1], [1, 1, 1, 1, 1]]


def test_bench_bits_give_binary_weights(simulate_root):
    # the deck weighs benches/model/trim_sweep.sp's TB pins by 3/8, 3/4, 3/2, 3 and 6 units
    sweep = model.read_trim_sweep(simulate_root("model_trim.cir") / "model_vlow_trim.raw")
    assert sweep["vlow"] == pytest.approx(VLOW, rel=1e-9)
    assert model.bit_slopes(sweep["vlow"]) == pytest.approx(0.095 / 24 * WEIGHTS, rel=1e-9)


def test_short_trim_sweep_fails(simulate_root):
    raw = simulate_root("model_trim.cir", points=20) / "model_vlow_trim.raw"
    with pytest.raises(cli.MeasurementError, match="20 points"):
        model.read_trim_sweep(raw)


def test_truncated_trim_sweep_fails(simulate_root, tmp_path):
    raw = damaged_copy(simulate_root("model_trim.cir") / "model_vlow_trim.raw", tmp_path, keep=0.6)
    with pytest.raises((cli.MeasurementError, ValueError)):
        model.read_trim_sweep(raw)


def test_missing_trim_sweep_fails(tmp_path):
    with pytest.raises(ValueError):
        model.read_trim_sweep(tmp_path / "model_vlow_trim.raw")


def test_uneven_steps_pass():
    # the circuit's bit 0 is about 5% heavy and bit 2 1% light
    vlow = VLOW + model.trim_bits(TRIM) @ (0.095 / 24 * np.array([0.0225, 0.0, -0.03, 0.0, 0.0]))
    model.check_trim_sweep(vlow)


@pytest.mark.parametrize("weights", [
    [0.75, 0.375, 1.5, 3, 6],          # bits 0 and 1 swapped
    [0.375, 0.75, 3, 1.5, 6],          # bits 2 and 3 swapped
    [0.375, 0.75, 1.5, 6, 3],          # bits 3 and 4 swapped
    [0.375, 0.75, 1.5, 3, 12],         # bit 4 doubled
], ids=["swap01", "swap23", "swap34", "double4"])
def test_wrong_bits_fail(weights):
    vlow = 0.095 * (18 + model.trim_bits(TRIM) @ np.array(weights)) / 24
    with pytest.raises(cli.MeasurementError, match="VLOW steps"):
        model.check_trim_sweep(vlow)


def test_falling_trim_sweep_fails():
    with pytest.raises(cli.MeasurementError):
        model.check_trim_sweep(VLOW[::-1])


# the sink table

def test_table_reads_and_interpolates(simulate_root):
    table = model.read_table(simulate_root("model_trim_table.cir") / "model_sink_trim.raw")
    assert table["gate"] == pytest.approx(np.linspace(1.9, 2.1, 9), rel=1e-9)
    assert table["drain"] == pytest.approx(np.linspace(0.057, 0.133, 41), rel=1e-9)

    # a product of gate and drain is exact under bilinear interpolation
    gate = np.array([1.93, 2.0, 2.0917])
    drain = np.array([[0.06, 0.095, 0.13], [0.0581, 0.1, 0.12], [0.07, 0.08, 0.09]])
    assert model.table_current(table, gate, drain) == pytest.approx(0.05 * gate[:, None] * drain, rel=1e-9)


def test_table_with_missing_gates_fails(simulate_root):
    raw = simulate_root("model_trim_table.cir", gates=8) / "model_sink_trim.raw"
    with pytest.raises(cli.MeasurementError, match="points"):
        model.read_table(raw)


def test_truncated_table_fails(simulate_root, tmp_path):
    raw = damaged_copy(simulate_root("model_trim_table.cir") / "model_sink_trim.raw", tmp_path, keep=0.7)
    with pytest.raises((cli.MeasurementError, ValueError)):
        model.read_table(raw)


@pytest.mark.parametrize("gate, drain", [(1.89, 0.095), (2.0, 0.2)], ids=["gate", "drain"])
def test_outside_the_table_fails(gate, drain):
    table = {"gate": np.linspace(1.9, 2.1, 9), "drain": np.linspace(0.05, 0.14, 41)}
    table["current"] = np.outer(table["gate"], table["drain"])
    with pytest.raises(cli.MeasurementError, match="outside the trim table"):
        model.table_current(table, [gate], [[drain]])


# full scale against TRIM and the die trim

def test_full_scale_follows_vlow():
    # 3/8 of 24 units a code, 1.5625%
    full_scale = linear_trim([6.3e-3, 5.5e-3])
    assert full_scale == pytest.approx(np.outer([6.3e-3, 5.5e-3], UNITS / 24), rel=1e-9)
    assert model.trim_step(full_scale) == pytest.approx(1.5625, rel=1e-9)


# Full scale is F (18 + 3 t / 8) / 24, so 6 mA falls at t = (144 mA / F - 18) / 0.375:
# 30.37, 21.82, 16, 12.95 and 3.89 for these dies. 6.3 mA gives 6.0047 mA at
# code 13 and 5.906 mA at code 12.
def test_known_codes():
    full_scale = linear_trim([4.9e-3, 5.5e-3, 6.0e-3, 6.3e-3, 7.4e-3])
    codes = model.trim_codes(full_scale)
    assert codes.tolist() == [30, 22, 16, 13, 4]
    worst, die = model.worst_trimmed(full_scale, codes)
    errors = [abs(full_scale[die_index, code] / 6e-3 - 1) * 100 for die_index, code in enumerate(codes)]
    assert worst == pytest.approx(max(errors), rel=1e-12)
    assert die == int(np.argmax(errors))
    assert full_scale[3, 13] == pytest.approx(6.3e-3 * 22.875 / 24, rel=1e-9)


def test_cell_error_moves_only_its_bit():
    cells = np.zeros((1, 5))
    cells[0, 1] = 0.1
    shifted = linear_trim([6e-3], cells)[0]
    plain = linear_trim([6e-3])[0]
    bit = model.trim_bits(TRIM)[:, 1]
    expected = plain + 6e-3 * 0.1 * (0.095 / 24 * 0.75) / VLOW[16] * bit
    assert shifted == pytest.approx(expected, rel=1e-9)


def test_iref_share_moves_the_drain():
    common = np.full(32, 0.01)
    full_scale = linear_trim([6e-3], scale=[0.02], common=common)[0]
    assert full_scale == pytest.approx(6e-3 * (VLOW + 2e-4) / (VLOW[16] + 2e-4), rel=1e-9)


def test_tie_takes_the_lower_code():
    # 5.5 at code 15 and 6.5 at 16, exact in binary
    full_scale = (TRIM - 9.5)[None, :]
    assert model.trim_codes(full_scale, target=6.0).tolist() == [15]


def test_falling_full_scale_fails():
    with pytest.raises(cli.MeasurementError, match="does not rise"):
        linear_trim([6e-3], vlow=VLOW[::-1])


@pytest.mark.parametrize("order", [1, -1], ids=["high-first", "low-first"])
def test_worst_trimmed_in_both_orders(order):
    full_scale = np.array([np.full(32, 6.03e-3), np.full(32, 5.958e-3)])[::order]
    worst, die = model.worst_trimmed(full_scale, [0, 0])
    assert worst == pytest.approx(0.7)
    assert die == (1 if order == 1 else 0)


SINGLE_BITS = [0, 1, 2, 4, 8, 16]


def test_trim_cell_errors():
    # copy 0's bit 3 is 10% heavy, copy 1's 10% light; copy 2's whole curve is 5% high
    step = 0.1 * 0.095 / 24 * 3
    levels = np.array([VLOW[SINGLE_BITS] + step * np.array([0, 0, 0, 0, 1, 0]),
                       VLOW[SINGLE_BITS] - step * np.array([0, 0, 0, 0, 1, 0]),
                       VLOW[SINGLE_BITS] * 1.05])
    errors = model.cell_errors(levels)
    assert errors[:, [0, 1, 2, 4]] == pytest.approx(np.zeros((3, 4)), abs=1e-9)
    assert errors[:, 3] == pytest.approx([0.1, -0.1, 0.0], abs=1e-9)


@pytest.mark.parametrize("codes", [[0, 2, 1, 4, 8, 16], [0, 1, 2, 4, 16, 8], [16, 1, 2, 4, 8, 0]],
                         ids=["swap01", "swap34", "ends"])
def test_trim_cells_out_of_order_fail(codes):
    with pytest.raises(cli.MeasurementError, match="binary-weighted"):
        model.cell_errors(VLOW[codes][None, :])


# the loop at other TRIM codes

def test_trim_drains_with_a_linear_loop():
    # M2 passes 10 mA/V above 1 V; the OTA's output falls 100 V/V about VLOW of TRIM 16 from 2 V
    vlow = VLOW[16]
    table = {"gate": np.linspace(1.9, 2.1, 9), "drain": np.linspace(0.05, 0.14, 41)}
    table["current"] = 0.05 * np.outer(table["gate"], table["drain"])
    vpass = np.linspace(1.0, 3.0, 2001)
    sense = np.linspace(vlow - 0.01, vlow + 0.01, 2001)
    sweeps = {"pass": {"vpass": vpass, "ipass": 0.01 * (vpass - 1.0)},
              "ota": {"vsense": sense, "vpass": 2.0 - 100 * (sense - vlow)}}
    drains = model.trim_drains(VLOW, vlow, 2.0, table, sweeps, iterations=20)
    current = 0.1 * drains
    assert drains == pytest.approx(VLOW + (1.0 - current / 0.01 - (VLOW - vlow)) / 100, rel=1e-9)


# the run's table and the drift between corners

def write_run(folder, corner, full_scale, seed=model.DIE_SEED):
    folder.mkdir(parents=True, exist_ok=True)
    model.write_trim_table(folder / "model_trim.csv", corner, np.asarray(full_scale), seed)
    return folder


def test_table_round_trip(tmp_path):
    full_scale = linear_trim([4.9e-3, 6.3e-3])
    corner, seed, read = trim_drift.read_trim_table(write_run(tmp_path, "slow_cold", full_scale) / "model_trim.csv")
    assert (corner, seed) == ("slow_cold", model.DIE_SEED)
    assert read == pytest.approx(full_scale, rel=1e-6)


# The typical dies trim to 6 mA exactly at code 16 (the first) and to 6.0046875 mA
# at code 13 (the second); the other corner moves each die by its own factor.
@pytest.mark.parametrize("order, expected", [(1, 100 * (1 - 0.85 * 6.0046875 / 6)), (-1, 15.0)],
                         ids=["high-first", "low-first"])
def test_drift_known_answer(module_cli, tmp_path, order, expected):
    typical = linear_trim([6.0e-3, 6.3e-3])
    factors = np.array([1.10, 0.85])[::order]
    typical_run = write_run(tmp_path / "tt", "tt", typical)
    other_run = write_run(tmp_path / "slow_cold", "slow_cold", typical * factors[:, None])
    figures = module_cli("trim_drift", other_run, typical_run)
    assert figures["trim_drift_pct"] == pytest.approx(expected, abs=1e-4)
    assert figures["trim_drift_slow_cold_pct"] == figures["trim_drift_pct"]
    assert set(figures) == {"trim_drift_pct", "trim_drift_slow_cold_pct"}


@pytest.mark.parametrize("order", [1, -1], ids=["hot-first", "cold-first"])
def test_drift_worst_corner_in_both_orders(module_cli, tmp_path, order):
    typical = linear_trim([6.0e-3])
    runs = [write_run(tmp_path / "tt", "tt", typical),
            write_run(tmp_path / "fast_hot", "fast_hot", typical * 1.12),
            write_run(tmp_path / "slow_cold", "slow_cold", typical * 0.9)]
    figures = module_cli("trim_drift", runs[0], *runs[1:][::order])
    assert figures["trim_drift_fast_hot_pct"] == pytest.approx(12, abs=1e-4)
    assert figures["trim_drift_slow_cold_pct"] == pytest.approx(10, abs=1e-4)
    assert figures["trim_drift_pct"] == pytest.approx(12, abs=1e-4)


def damage(path, change):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "does not name"),
    (lambda lines: lines[1:], "does not name"),
    (lambda lines: lines[:1] + [lines[1].replace("die,", "dice,")] + lines[2:], "columns"),
    (lambda lines: lines[:2], "no dies"),
    (lambda lines: lines[:-1] + [lines[-1][:len(lines[-1]) // 2] + "\n"], "fields"),
    (lambda lines: lines[:2] + [lines[2].replace(",", ",x", 1)] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:], "in order"),
    (lambda lines: lines[:2] + [re.sub(r",[^,]*\n$", ",nan\n", lines[2])] + lines[3:], "between 0 and 100 mA"),
    (lambda lines: lines[:2] + [re.sub(r",[^,]*\n$", ",1.0\n", lines[2])] + lines[3:], "does not rise"),
], ids=["empty", "no-first-line", "header", "no-dies", "truncated-row", "garbled", "order", "nan", "falling"])
def test_damaged_table_fails(module_failure, tmp_path, change, message):
    typical = write_run(tmp_path / "tt", "tt", linear_trim([6.0e-3, 6.3e-3, 5.5e-3]))
    other = write_run(tmp_path / "slow_cold", "slow_cold", linear_trim([6.0e-3, 6.3e-3, 5.5e-3]) * 0.9)
    damage(other / "model_trim.csv", change)
    assert message in module_failure("trim_drift", typical, other)


def test_missing_table_fails(module_failure, tmp_path):
    typical = write_run(tmp_path / "tt", "tt", linear_trim([6.0e-3]))
    (tmp_path / "slow_cold").mkdir()
    assert "missing" in module_failure("trim_drift", typical, tmp_path / "slow_cold")


def test_runs_that_do_not_match_fail(module_failure, tmp_path):
    full_scale = linear_trim([6.0e-3, 6.3e-3])
    typical = write_run(tmp_path / "tt", "tt", full_scale)
    fewer = write_run(tmp_path / "fast_hot", "fast_hot", full_scale[:1])
    seeded = write_run(tmp_path / "slow_cold", "slow_cold", full_scale, seed=1)
    twice = write_run(tmp_path / "again", "tt", full_scale)
    assert "same dies" in module_failure("trim_drift", typical, fewer)
    assert "same dies" in module_failure("trim_drift", typical, seeded)
    assert "two runs at tt" in module_failure("trim_drift", typical, twice)
    assert "no run at tt" in module_failure("trim_drift", fewer)
    assert "another corner" in module_failure("trim_drift", typical)
