import numpy as np
import pytest

from conftest import damaged_copy
from tautbias import standby
from test_burst import first_order_wake

TAU = 2e-9
EDGE = 0.1e-9


def test_known_answers(simulate, module_cli):
    raw = simulate("standby_rc.cir") / "standby.raw"
    figures = module_cli("standby", raw)
    wake_ns = first_order_wake(TAU, EDGE) * 1e9
    assert wake_ns == pytest.approx(9.2, abs=0.1)
    assert figures["wake_ns"] == pytest.approx(wake_ns, abs=0.05)
    assert figures["wake_pd_ns"] == pytest.approx(wake_ns, abs=0.05)
    assert figures["release1_ns"] == pytest.approx(2500.05, abs=1e-3)
    assert figures["release2_ns"] == pytest.approx(4000.05, abs=1e-3)
    # the leak adds 5 uA while parked, so the current must fall by 55 uA less
    park_ns = first_order_wake(TAU, EDGE, tolerance=0.01 - 5e-6 / 6e-3) * 1e9
    assert park_ns == pytest.approx(9.38, abs=0.01)
    assert figures["park_ns"] == pytest.approx(park_ns, abs=0.05)
    assert figures["parked_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["fs_ma"] == pytest.approx(6.0, rel=1e-4)
    # on a drift of 40 mV a microsecond, which the trend before each edge removes
    assert figures["vcas_mv"] == pytest.approx(7.0, rel=1e-3)
    assert figures["supply_parked_ma"] == pytest.approx(7.0, rel=1e-4)
    assert figures["vddd_loss_ua"] == pytest.approx(3.0, rel=1e-3)
    # read from the midpoint of the fall of VDDD, where leak and remainder are halved
    assert figures["vddd_loss_peak_ua"] == pytest.approx(4.0, rel=1e-2)


@pytest.mark.parametrize("dip, leak, drift", [(2e-3, 9e-6, 0), (12e-3, 1e-6, -2e5)])
def test_values_follow_the_signal(simulate, module_cli, dip, leak, drift):
    raw = simulate("standby_rc.cir", vcasdip=dip, leak=leak, vcasdrift=drift) / "standby.raw"
    figures = module_cli("standby", raw)
    assert figures["vcas_mv"] == pytest.approx(dip * 1e3, rel=1e-3)
    assert figures["parked_ua"] == pytest.approx(leak * 1e6, rel=1e-3)


def test_worse_release_is_picked(simulate, module_cli):
    # the second park lasts longer, so both wakes end alike; a slower RC for
    # the whole run makes both slower, each read on its own
    slow = module_cli("standby", simulate("standby_rc.cir", tau="4n") / "standby.raw")
    fast = module_cli("standby", simulate("standby_rc.cir") / "standby.raw")
    assert slow["wake_ns"] == pytest.approx(first_order_wake(4e-9, EDGE) * 1e9, abs=0.1)
    assert slow["wake_ns"] > fast["wake_ns"] * 1.8
    assert slow["wake_ns"] == max(slow["wake1_ns"], slow["wake2_ns"])


def test_wrong_count_of_releases_fails(simulate, module_failure):
    raw = simulate("standby_rc.cir") / "standby.raw"
    assert "3 releases of pd expected" in module_failure("standby", raw, "--releases", 3)


def test_no_vddd_loss_fails(simulate, module_failure):
    raw = simulate("standby_rc.cir", tloss="9u") / "standby.raw"
    assert "vddd" in module_failure("standby", raw)


def test_damaged_files_fail(simulate, module_failure, tmp_path):
    raw = simulate("standby_rc.cir") / "standby.raw"
    assert "cannot read" in module_failure("standby", tmp_path / "absent.raw")
    assert "truncated" in module_failure("standby", damaged_copy(raw, tmp_path, keep=0.5))
    garbled = damaged_copy(raw, tmp_path, replace=(b"No. Points:", b"Nx. Pxints:"))
    assert "header not parsable" in module_failure("standby", garbled)
    other = simulate("burst_rc.cir") / "burst.raw"
    assert "no plot holds the vectors" in module_failure("standby", other)
