import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import damaged_copy
from tautbias import rawfile

NO_POLE = 1e15


def crossover(gain, poles):
    """Unity-gain frequency and phase margin of gain/prod(1 + s/(2 pi pole))."""
    def magnitude_less_one(frequency):
        return np.log(gain) - 0.5 * sum(np.log1p((frequency / pole) ** 2) for pole in poles)

    unity = brentq(magnitude_less_one, 1e-3, 1e12, xtol=1e-6, rtol=1e-12)
    margin = 180 - np.degrees(sum(np.arctan(unity / pole) for pole in poles))
    return unity, margin


@pytest.mark.parametrize("gain, poles", [
    (1000, (10e3, 20e6, NO_POLE)),
    (1000, (10e3, NO_POLE, NO_POLE)),
    (100, (1e6, 1e6, 1e6)),
], ids=["two_poles", "one_pole", "three_poles_unstable"])
def test_known_margin(simulate, module_cli, gain, poles):
    raw = simulate("loop.cir", gain=gain, pole1=poles[0], pole2=poles[1], pole3=poles[2]) / "loop.raw"
    unity, margin = crossover(gain, poles)
    figures = module_cli("loop", raw)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_margin_values_are_distinct():
    # The three cases are far apart, so a wrapped phase or a missing pole shows up.
    assert crossover(1000, (10e3, 20e6, NO_POLE))[1] == pytest.approx(65.59, abs=0.01)
    assert crossover(1000, (10e3, NO_POLE, NO_POLE))[1] == pytest.approx(90.06, abs=0.01)
    assert crossover(100, (1e6, 1e6, 1e6))[1] == pytest.approx(-52.68, abs=0.01)


def test_ascii_raw_gives_the_same_margin(simulate, module_cli):
    binary = module_cli("loop", simulate("loop.cir") / "loop.raw")
    ascii = module_cli("loop", simulate("loop.cir", ascii=True) / "loop.raw")
    assert ascii == pytest.approx(binary, rel=1e-5)
    plot = rawfile.read(simulate("loop.cir", ascii=True) / "loop.raw")[0]
    assert plot.is_complex and np.iscomplexobj(plot["tloop"])


def test_gain_below_one_fails(simulate, module_failure):
    raw = simulate("loop.cir", gain=0.5) / "loop.raw"
    assert "not above 1" in module_failure("loop", raw)


def test_no_crossover_in_sweep_fails(simulate, module_failure):
    raw = simulate("loop.cir", fstop="1meg") / "loop.raw"
    assert "never falls through 1" in module_failure("loop", raw)


def test_inverted_loop_gain_fails(simulate, module_failure):
    raw = simulate("loop.cir", gain=-1000) / "loop.raw"
    assert "check its sign" in module_failure("loop", raw)


def test_damaged_files_fail(simulate, module_failure, tmp_path):
    raw = simulate("loop.cir") / "loop.raw"
    assert "truncated" in module_failure("loop", damaged_copy(raw, tmp_path, keep=0.5))
    garbled = damaged_copy(raw, tmp_path, replace=(b"Flags: complex", b"Flags: c0mplex"))
    assert "unknown flags" in module_failure("loop", garbled)
    assert "cannot read" in module_failure("loop", tmp_path / "absent.raw")
    other = simulate("burst_rc.cir") / "burst.raw"
    assert "no plot holds the vectors frequency, tloop" in module_failure("loop", other)
