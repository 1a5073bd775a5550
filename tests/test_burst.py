import numpy as np
import pytest

from conftest import damaged_copy
from tautbias import burst

TAU = 20e-9
RC_EDGE = 0.1e-9
FULL_SCALE_MA = 6.0


def first_order_wake(tau, edge, tolerance=0.01):
    # A ramp of length edge into a single pole leaves exp(-t/tau)*(tau/edge)*(exp(edge/tau) - 1)
    # after the ramp ends; release is at the middle of the ramp.
    return tau * np.log((tau / edge) * np.expm1(edge / tau) / tolerance) - edge / 2


def second_order(inductance=1e-6, capacitance=100e-12, resistance=60.0):
    natural = 1 / np.sqrt(inductance * capacitance)
    damping = resistance / 2 * np.sqrt(capacitance / inductance)
    return natural, damping


def second_order_wake(natural, damping, tolerance=0.01):
    time = np.arange(0, 2e-6, 1e-12)
    damped = natural * np.sqrt(1 - damping**2)
    error = np.exp(-damping * natural * time) / np.sqrt(1 - damping**2) * np.sin(damped * time + np.arccos(damping))
    return time[np.flatnonzero(np.abs(error) > tolerance)[-1]]


def test_first_order_wake(simulate, module_cli):
    raw = simulate("burst_rc.cir") / "burst.raw"
    figures = module_cli("burst", raw)
    assert first_order_wake(TAU, RC_EDGE) == pytest.approx(TAU * np.log(100), rel=1e-3)
    assert figures["wake_ns"] == pytest.approx(first_order_wake(TAU, RC_EDGE) * 1e9, abs=0.1)
    assert figures["fs_ma"] == pytest.approx(FULL_SCALE_MA, rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["release_ns"] == pytest.approx(1000 + RC_EDGE * 1e9 / 2, abs=1e-3)


def test_band_and_window_options(simulate, module_cli):
    raw = simulate("burst_rc.cir") / "burst.raw"
    figures = module_cli("burst", raw, "--tol-pct", 2, "--window-ns", 50)
    assert figures["wake_ns"] == pytest.approx(first_order_wake(TAU, RC_EDGE, 0.02) * 1e9, abs=0.1)
    assert figures["fs_ma"] == pytest.approx(FULL_SCALE_MA, rel=1e-4)


def test_ringing_wake(simulate, module_cli, tmp_path):
    raw = simulate("burst_rlc.cir") / "burst.raw"
    natural, damping = second_order()
    assert damping == pytest.approx(0.3)
    picture = tmp_path / "wake.png"
    figures = module_cli("burst", raw, "--plot", picture)
    overshoot = np.exp(-np.pi * damping / np.sqrt(1 - damping**2)) * 100
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
    assert figures["wake_ns"] == pytest.approx(second_order_wake(natural, damping) * 1e9, abs=0.3)
    assert figures["fs_ma"] == pytest.approx(FULL_SCALE_MA, rel=1e-4)
    assert picture.read_bytes()[:4] == b"\x89PNG"


def test_rising_edge_alone_is_no_release(simulate, module_failure):
    raw = simulate("burst_rc.cir", pdstart=0, pdreleased=1.2, treassert="10u") / "burst.raw"
    assert "never falls" in module_failure("burst", raw)


def test_release_is_the_falling_edge(simulate, module_cli):
    # pd starts low and rises at 1 us, then falls at 2 us; the release is the fall.
    raw = simulate("burst_rc.cir", pdstart=0, pdreleased=1.2) / "burst.raw"
    figures = module_cli("burst", raw)
    assert figures["release_ns"] == pytest.approx(2000 + RC_EDGE * 1e9 / 2, abs=1e-3)
    assert figures["wake_ns"] == pytest.approx(first_order_wake(TAU, RC_EDGE) * 1e9, abs=0.1)


def test_unsettled_output_fails(simulate, module_failure):
    raw = simulate("burst_rc.cir", tau="5u") / "burst.raw"
    assert "not settled" in module_failure("burst", raw)


def test_short_window_fails(simulate, module_failure):
    raw = simulate("burst_rc.cir") / "burst.raw"
    assert "samples" in module_failure("burst", raw, "--window-ns", 0.2)


def test_damaged_files_fail(simulate, module_failure, tmp_path):
    raw = simulate("burst_rc.cir") / "burst.raw"
    assert "cannot read" in module_failure("burst", tmp_path / "absent.raw")
    assert "truncated" in module_failure("burst", damaged_copy(raw, tmp_path, keep=0.5))
    garbled = damaged_copy(raw, tmp_path, replace=(b"No. Points:", b"Nx. Pxints:"))
    assert "header not parsable" in module_failure("burst", garbled)
    other = simulate("linearity.cir") / "linearity.raw"
    assert "no plot holds the vectors time, iout, pd" in module_failure("burst", other)


def test_crossing_time_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 3.0])
    assert burst.crossing_time(time, signal, 2.0, 2) == pytest.approx(1.5)
