import pytest

from conftest import damaged_copy

IREF, RBASE, SLOPE, KNEE, KNEE_DEPTH = 6e-3, 2e6, 0.1e-6, 0.5, 0.2


def sink_current(voltage):
    knee = IREF * KNEE_DEPTH * (KNEE - voltage) ** 2 if voltage < KNEE else 0.0
    return IREF + (voltage - 1.5) / RBASE + SLOPE * (voltage - 1.5) ** 2 - knee


def output_resistance(voltage):
    return 1 / (1 / RBASE + 2 * SLOPE * (voltage - 1.5))


def droop_pct(low):
    # The current rises with vout over the whole range, so the worst point is the low end.
    return (IREF - sink_current(low)) / IREF * 100


@pytest.fixture(scope="module")
def output_raws(simulate):
    folder = simulate("output.cir")
    return folder / "output_sweep.raw", folder / "output_rout_rising.raw", folder / "output_rout_falling.raw"


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_known_droop_and_least_resistance(output_raws, module_cli, order):
    sweep, rising, falling = output_raws
    figures = module_cli("output", sweep, rising if order == "rising" else falling)
    assert droop_pct(0.35) == pytest.approx(0.457379, rel=1e-5)
    assert figures["droop_pct"] == pytest.approx(droop_pct(0.35), rel=1e-4)
    assert figures["droop_v"] == pytest.approx(0.35)
    assert figures["iref_ma"] == pytest.approx(6.0, rel=1e-6)
    # 2.8 V holds the least rout of the file but lies outside 0.6 V to 2.5 V
    assert figures["rout_min_mohm"] == pytest.approx(output_resistance(2.0) / 1e6, rel=1e-4)
    assert figures["rout_at_v"] == pytest.approx(2.0)


def test_range_options(output_raws, module_cli, tmp_path):
    sweep, rising, _ = output_raws
    picture = tmp_path / "output.png"
    figures = module_cli("output", sweep, rising, "--low", 0.2, "--rout-high", 3, "--plot", picture)
    assert figures["droop_pct"] == pytest.approx(droop_pct(0.2), rel=1e-4)
    assert figures["rout_min_mohm"] == pytest.approx(output_resistance(2.8) / 1e6, rel=1e-4)
    assert figures["rout_at_v"] == pytest.approx(2.8)
    assert picture.read_bytes()[:4] == b"\x89PNG"


def test_reference_between_sweep_points(output_raws, module_cli):
    sweep, rising, _ = output_raws
    figures = module_cli("output", sweep, rising, "--low", 0.6, "--ref", 1.505)
    assert figures["iref_ma"] == pytest.approx(sink_current(1.505) * 1e3, rel=1e-6)
    expected = (sink_current(1.505) - sink_current(0.6)) / sink_current(1.505) * 100
    assert figures["droop_pct"] == pytest.approx(expected, rel=1e-3)


def test_failures(output_raws, module_failure, tmp_path, simulate):
    sweep, rising, _ = output_raws
    assert "no rout point" in module_failure("output", sweep, rising, "--rout-low", 2.9)
    assert "does not cover" in module_failure("output", sweep, rising, "--low", -0.5)
    assert "no plot holds the vectors vbias, rout" in module_failure("output", sweep, sweep)
    assert "no plot holds the vectors vout, iout" in module_failure("output", rising, rising)
    assert "truncated" in module_failure("output", damaged_copy(sweep, tmp_path, keep=0.5), rising)
    garbled = damaged_copy(rising, tmp_path, replace=(b"Flags: real", b"Flags: rare"))
    assert "unknown flags" in module_failure("output", sweep, garbled)
    assert "cannot read" in module_failure("output", sweep, tmp_path / "absent.raw")
