import math

import numpy as np
import pytest

from conftest import damaged_copy
from tautbias import cli, model

CODES = np.arange(64)
BOLTZMANN = 1.380649e-23


# INL and DNL

def test_linear_curve_has_no_error():
    inl, dnl = model.inl_dnl(1e-3 + 75e-6 * CODES)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


# I(k) = k + a k (63 - k) in units of the LSB: the endpoints give LSB 1, so
# INL(k) = a k (63 - k), largest at codes 31 and 32 (992 a), and
# DNL(k) = a (64 - 2k), largest at code 1 (62 a).
@pytest.mark.parametrize("bow", [1e-3, -1e-3], ids=["up", "down"])
def test_bowed_curve(bow):
    current = 5e-5 * (CODES + bow * CODES * (63 - CODES))
    inl, dnl = model.inl_dnl(current)
    assert inl[31] == pytest.approx(992 * bow, rel=1e-9)
    assert inl[32] == pytest.approx(992 * bow, rel=1e-9)
    assert int(np.argmax(np.abs(inl))) in (31, 32)
    assert dnl[0] == pytest.approx(62 * bow, rel=1e-9)
    assert dnl[-1] == pytest.approx(-62 * bow, rel=1e-9)


def test_short_curve_fails():
    with pytest.raises(cli.MeasurementError):
        model.inl_dnl(np.arange(63) * 1e-4)


@pytest.mark.parametrize("order", [1, -1], ids=["early-first", "late-first"])
def test_worst_difference_in_both_orders(order):
    first = np.zeros(64)
    second = np.zeros(64)
    first[5] = 0.2 * order
    second[50] = -0.3 * order
    assert model.worst_difference(first, second) == (pytest.approx(0.3), 50)
    assert model.worst_difference(second, first) == (pytest.approx(0.3), 50)


# noise

def test_white_spectrum_rms():
    frequency = np.logspace(3, 9, 121)
    density = np.full_like(frequency, 2e-9)
    assert model.band_rms(frequency, density) == pytest.approx(2e-9 * math.sqrt(100e6 - 10e3), rel=1e-9)


def test_flicker_spectrum_rms():
    # S^2 = K / f integrates to K ln(high / low), which a trapezoid on this grid overstates by about 4%
    frequency = np.logspace(4, 8, 21)
    density = np.sqrt(1e-12 / frequency)
    assert model.band_rms(frequency, density) == pytest.approx(math.sqrt(1e-12 * math.log(1e4)), rel=1e-9)


def test_spectrum_short_of_the_band_fails():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(cli.MeasurementError, match="short of the band"):
        model.band_rms(frequency, np.full_like(frequency, 1e-9))


def test_resistor_noise_run(simulate):
    folder = simulate("model_noise.cir")
    _, spectrum = cli.vectors(folder / "model_noise.raw", ["frequency", "onoise_spectrum"])
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 750 * (100e6 - 10e3))
    assert model.band_rms(spectrum["frequency"], spectrum["onoise_spectrum"]) == pytest.approx(expected, rel=0.01)

    total, leaves = model.noise_contributions(folder / "noise_totals.txt")
    assert total == pytest.approx(expected, rel=0.01)
    shares = dict(leaves)
    assert shares["r1_thermal"] / total == pytest.approx(math.sqrt(0.75), rel=0.01)
    assert shares["r2_thermal"] / total == pytest.approx(math.sqrt(0.25), rel=0.01)
    assert "r1" not in shares
    assert model.noise_by_block(leaves) == {"bench": pytest.approx(total, rel=0.02)}


def test_noise_totals_without_total_fail(simulate, tmp_path):
    text = (simulate("model_noise.cir") / "noise_totals.txt").read_text()
    garbled = tmp_path / "noise_totals.txt"
    garbled.write_text("\n".join(line for line in text.splitlines() if not line.startswith("onoise_total =")))
    with pytest.raises(cli.MeasurementError):
        model.noise_contributions(garbled)


def test_noise_totals_missing_fail(tmp_path):
    with pytest.raises(cli.MeasurementError):
        model.noise_contributions(tmp_path / "noise_totals.txt")


def test_block_of_contribution():
    assert model.block_of("n.x1.xsink.xm1.nsg13_hv_nmos_idid") == "sink"
    assert model.block_of("n.x1.xdac.xr1.nr1_body thermal noise") == "dac"
    assert model.block_of("n.xiref.xrref.nr1_body thermal noise") == "bench"
    assert model.block_of("n.x1.xls4.xn1.nsg13_hv_nmos_idid") == "lshift"
    assert model.block_of("r.x1.rsource_thermal") == "metal"


# sweeps

def test_sweep_reads(simulate):
    raw = simulate("model_sweep.cir") / "model_sink_vlow.raw"
    data = model.read_sweep(raw, ["vgate", "isink"], 521)
    assert data["isink"][-1] == pytest.approx(2.6e-3, rel=1e-6)


def test_sweep_with_missing_points_fails(simulate):
    raw = simulate("model_sweep.cir", points=400) / "model_sink_vlow.raw"
    with pytest.raises(cli.MeasurementError, match="400 points"):
        model.read_sweep(raw, ["vgate", "isink"], 521)


def test_truncated_sweep_fails(simulate, tmp_path):
    raw = damaged_copy(simulate("model_sweep.cir") / "model_sink_vlow.raw", tmp_path, keep=0.6)
    with pytest.raises((cli.MeasurementError, ValueError)):
        model.read_sweep(raw, ["vgate", "isink"], 521)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.read_sweep(tmp_path / "model_sink_vlow.raw", ["vgate", "isink"], 521)


def test_interpolation_outside_the_sweep_fails():
    with pytest.raises(cli.MeasurementError, match="outside its sweep"):
        model.interpolate(2.5, np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 4.0]), "M2 current")


def test_interpolation_ignores_a_wandering_end():
    x = np.array([0.0, 0.2, 0.1, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert model.interpolate(1.5, x, y, "OTA output") == pytest.approx(3.5)


def test_interpolation_on_a_falling_sweep_fails():
    with pytest.raises(cli.MeasurementError, match="monotonically"):
        model.interpolate(1.5, np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 1.0, 2.0, 3.0]), "OTA output")


# mismatch header

HEADER = """* ss
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.option seed=1
"""


def test_mismatch_header_keeps_the_corner():
    text = model.mismatch_header(HEADER)
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert "seed=1" in text


def test_mismatch_header_without_sections_fails():
    with pytest.raises(cli.MeasurementError):
        model.mismatch_header("* nokit\n.lib /kit/nokit.lib typical\n")


# mismatch arithmetic

def test_unit_mismatch_moves_the_gate_by_its_bits():
    gate = 1.0 + 0.01 * CODES
    sigma = {"unit": 0.02, "offset": 0.0, "string": 0.0}
    gates = model.die_gates(gate, sigma, np.random.default_rng(1), 400)
    spread = np.std(gates - gate, axis=0)
    # the pedestal moves code 0, and each code adds its own units; the master
    # is common to all units and left to die_currents
    step = 0.01
    assert spread[0] == pytest.approx(step * 0.02 * math.sqrt(21), rel=0.15)
    assert spread[63] == pytest.approx(step * 0.02 * math.sqrt(84), rel=0.15)


def test_string_mismatch_scales_the_whole_gate():
    gate = 1.0 + 0.01 * CODES
    sigma = {"unit": 0.0, "offset": 0.0, "string": 0.01}
    gates = model.die_gates(gate, sigma, np.random.default_rng(2), 400)
    spread = np.std(gates / gate - 1, axis=0)
    assert spread[0] == pytest.approx(0.01, rel=0.15)
    assert spread[63] == pytest.approx(0.01, rel=0.15)
    # every code of a die moves by the same factor
    ratio = gates / gate
    assert np.ptp(ratio, axis=1).max() < 1e-12
