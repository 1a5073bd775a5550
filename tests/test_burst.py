import numpy as np
import pytest

from conftest import damaged_copy
from tautbias import burst

TAU = 20e-9
RC_EDGE = 0.1e-9
FULL_SCALE_MA = 6.0
# the single-wake decks hold only time, iout and pd
SINGLE = ("--wakes", 1, "--current-only")


def first_order_wake(tau, edge, tolerance=0.01):
    # A ramp of length edge into a single pole leaves exp(-t/tau)*(tau/edge)*(exp(edge/tau) - 1)
    # after the ramp ends; release is at the middle of the ramp.
    return tau * np.log((tau / edge) * np.expm1(edge / tau) / tolerance) - edge / 2


def second_order(inductance=1e-6, capacitance=100e-12, resistance=60.0):
    natural = 1 / np.sqrt(inductance * capacitance)
    damping = resistance / 2 * np.sqrt(capacitance / inductance)
    return natural, damping


def second_order_error(natural, damping):
    time = np.arange(0, 2e-6, 1e-12)
    damped = natural * np.sqrt(1 - damping**2)
    error = np.exp(-damping * natural * time) / np.sqrt(1 - damping**2) * np.sin(damped * time + np.arccos(damping))
    return time, error


def second_order_wake(natural, damping, tolerance=0.01):
    time, error = second_order_error(natural, damping)
    return time[np.flatnonzero(np.abs(error) > tolerance)[-1]]


def second_order_turnoff(natural, damping, tolerance=0.01):
    # After pd rises the current is error times full scale, and it counts as
    # off once it stays below the level, through the undershoots too.
    time, error = second_order_error(natural, damping)
    return time[np.flatnonzero(error > tolerance)[-1]]


def test_first_order_wake(simulate, module_cli):
    raw = simulate("burst_rc.cir") / "burst.raw"
    figures = module_cli("burst", raw, *SINGLE)
    assert first_order_wake(TAU, RC_EDGE) == pytest.approx(TAU * np.log(100), rel=1e-3)
    assert figures["wake_ns"] == pytest.approx(first_order_wake(TAU, RC_EDGE) * 1e9, abs=0.1)
    assert figures["fs_ma"] == pytest.approx(FULL_SCALE_MA, rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["release1_ns"] == pytest.approx(1000 + RC_EDGE * 1e9 / 2, abs=1e-3)
    # pd rises through the same ramp at 2 us, so the decay to 1% takes as long as the wake
    assert figures["turnoff_ns"] == pytest.approx(first_order_wake(TAU, RC_EDGE) * 1e9, abs=0.1)
    assert figures["turnoff1_ns"] == figures["turnoff_ns"]


def test_band_and_window_options(simulate, module_cli):
    raw = simulate("burst_rc.cir") / "burst.raw"
    figures = module_cli("burst", raw, *SINGLE, "--tol-pct", 2, "--window-ns", 50)
    assert figures["wake_ns"] == pytest.approx(first_order_wake(TAU, RC_EDGE, 0.02) * 1e9, abs=0.1)
    assert figures["turnoff_ns"] == pytest.approx(first_order_wake(TAU, RC_EDGE, 0.02) * 1e9, abs=0.1)
    assert figures["fs_ma"] == pytest.approx(FULL_SCALE_MA, rel=1e-4)


def test_ringing_wake(simulate, module_cli, tmp_path):
    raw = simulate("burst_rlc.cir") / "burst.raw"
    natural, damping = second_order()
    assert damping == pytest.approx(0.3)
    picture = tmp_path / "wake.png"
    figures = module_cli("burst", raw, *SINGLE, "--plot", picture)
    overshoot = np.exp(-np.pi * damping / np.sqrt(1 - damping**2)) * 100
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.05)
    assert figures["wake_ns"] == pytest.approx(second_order_wake(natural, damping) * 1e9, abs=0.3)
    assert figures["fs_ma"] == pytest.approx(FULL_SCALE_MA, rel=1e-4)
    assert figures["turnoff_ns"] == pytest.approx(second_order_turnoff(natural, damping) * 1e9, abs=0.3)
    assert picture.read_bytes()[:4] == b"\x89PNG"


def test_rising_edge_alone_is_no_release(simulate, module_failure):
    raw = simulate("burst_rc.cir", pdstart=0, pdreleased=1.2, treassert="10u") / "burst.raw"
    assert "never falls" in module_failure("burst", raw, *SINGLE)


def test_release_is_the_falling_edge(simulate, module_cli):
    # pd starts low and rises at 1 us, then falls at 2 us and rises again at
    # 2.4 us; the release is the fall and the turn-off follows the last rise.
    raw = simulate("burst_rc.cir", pdstart=0, pdreleased=1.2, tlast="2.4u", tstop="2.6u") / "burst.raw"
    figures = module_cli("burst", raw, *SINGLE)
    assert figures["release1_ns"] == pytest.approx(2000 + RC_EDGE * 1e9 / 2, abs=1e-3)
    assert figures["wake_ns"] == pytest.approx(first_order_wake(TAU, RC_EDGE) * 1e9, abs=0.1)
    assert figures["turnoff_ns"] == pytest.approx(first_order_wake(TAU, RC_EDGE) * 1e9, abs=0.1)


def test_burst_without_a_rise_of_pd_fails(simulate, module_failure):
    raw = simulate("burst_rc.cir", pdstart=0, pdreleased=1.2) / "burst.raw"
    assert "pd does not rise again after release 1" in module_failure("burst", raw, *SINGLE)


def test_current_that_stays_on_fails(simulate, module_failure):
    # pd rises at 2.45 us and the run ends 50 ns later, before the 92 ns decay.
    raw = simulate("burst_rc.cir", treassert="2.45u") / "burst.raw"
    assert "does not fall below 1% of its settled value after pd rises at 2450.0 ns in burst 1" in \
        module_failure("burst", raw, *SINGLE)


def test_unsettled_output_fails(simulate, module_failure):
    raw = simulate("burst_rc.cir", tau="5u") / "burst.raw"
    assert "not settled" in module_failure("burst", raw, *SINGLE)


def test_short_window_fails(simulate, module_failure):
    raw = simulate("burst_rc.cir") / "burst.raw"
    assert "samples" in module_failure("burst", raw, *SINGLE, "--window-ns", 0.2)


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


# Two-wake deck: release at 300 ns and 1500 ns, bursts of 600 ns. VLOW and
# the bias line ramp linearly over RAMP from their start values to the settled
# ones, so their error at the drive edge is known.
RELEASES_NS = (300.0, 1500.0)
RAMP_NS = 100.0
VLOW_SET, BIAS_SET = 0.1, 2.4

# In each set the slower wake has the smaller READY margin, the larger VLOW
# and bias line errors and the slower turn-off, and the two errors of a kind
# differ in sign.
FIRST_WORSE = dict(tau1="30n", tau2="20n", ready1="160n", ready2="120n", drive1="40n", drive2="60n",
                   vlowstart1=0.0, vlowstart2=0.2, biasstart1=2.5, biasstart2=2.35, fs1="6m", fs2="5m",
                   off1="12n", fall1="4n", off2="6n", fall2="3n")
SECOND_WORSE = dict(tau1="20n", tau2="30n", ready1="120n", ready2="160n", drive1="60n", drive2="40n",
                    vlowstart1=0.05, vlowstart2=0.3, biasstart1=2.45, biasstart2=2.2, fs1="5m", fs2="6m",
                    off1="6n", fall1="3n", off2="12n", fall2="4n")


def seconds(value):
    return float(value[:-1]) * 1e-9 if isinstance(value, str) and value.endswith("n") else float(value)


def ramp_error_mv(start, settled, drive_ns):
    return (start - settled) * (1 - drive_ns / RAMP_NS) * 1e3


def expected_two_wakes(case):
    waves = {}
    for number in (1, 2):
        tau = seconds(case[f"tau{number}"])
        drive_ns = seconds(case[f"drive{number}"]) * 1e9
        wake_ns = tau * np.log(100) * 1e9
        waves[number] = {
            "wake": wake_ns,
            "drive": drive_ns,
            "margin": seconds(case[f"ready{number}"]) * 1e9 - wake_ns,
            "vlow": ramp_error_mv(case[f"vlowstart{number}"], VLOW_SET, drive_ns),
            "bias": ramp_error_mv(case[f"biasstart{number}"], BIAS_SET, drive_ns),
            "fs": float(case[f"fs{number}"][:-1]),
            "turnoff": (seconds(case[f"off{number}"]) + seconds(case[f"fall{number}"]) * np.log(100)) * 1e9,
        }
    return waves


@pytest.mark.parametrize("case", [FIRST_WORSE, SECOND_WORSE], ids=["first_worse", "second_worse"])
def test_two_wakes_known_answers(simulate, module_cli, case):
    raw = simulate("burst_two.cir", **case) / "burst.raw"
    figures = module_cli("burst", raw)
    waves = expected_two_wakes(case)
    for number, wave in waves.items():
        assert figures[f"release{number}_ns"] == pytest.approx(RELEASES_NS[number - 1], abs=1e-3)
        assert figures[f"wake{number}_ns"] == pytest.approx(wave["wake"], abs=0.1)
        assert figures[f"drive{number}_ns"] == pytest.approx(wave["drive"], abs=0.01)
        assert figures[f"ready{number}_ns"] == pytest.approx(seconds(case[f"ready{number}"]) * 1e9, abs=0.01)
        assert figures[f"ready_margin{number}_ns"] == pytest.approx(wave["margin"], abs=0.1)
        assert figures[f"vlow_err{number}_mv"] == pytest.approx(wave["vlow"], abs=0.1)
        assert figures[f"bias_line_err{number}_mv"] == pytest.approx(wave["bias"], abs=0.1)
        assert figures[f"fs{number}_ma"] == pytest.approx(wave["fs"], rel=1e-4)
        assert figures[f"turnoff{number}_ns"] == pytest.approx(wave["turnoff"], abs=0.05)
        assert figures[f"out_settled{number}_v"] == pytest.approx(3.3 - 200 * wave["fs"] * 1e-3, abs=1e-4)

    worse = 1 if case is FIRST_WORSE else 2
    assert figures["wake_ns"] == pytest.approx(waves[worse]["wake"], abs=0.1)
    assert figures["ready_margin_ns"] == pytest.approx(waves[worse]["margin"], abs=0.1)
    assert figures["vlow_err_mv"] == pytest.approx(waves[worse]["vlow"], abs=0.1)
    assert figures["bias_line_err_mv"] == pytest.approx(waves[worse]["bias"], abs=0.1)
    assert figures["turnoff_ns"] == pytest.approx(waves[worse]["turnoff"], abs=0.05)
    # full scale always comes from the last burst
    assert figures["fs_ma"] == pytest.approx(waves[2]["fs"], rel=1e-4)


def test_ready_margin_is_per_wake(simulate, module_cli):
    # The slower first wake has the wider margin, and the smaller margin
    # belongs to the second: 200 - 138.2 ns against 100 - 92.1 ns.
    case = dict(tau1="30n", tau2="20n", ready1="200n", ready2="100n")
    figures = module_cli("burst", simulate("burst_two.cir", **case) / "burst.raw")
    assert figures["wake_ns"] == pytest.approx(30 * np.log(100), abs=0.1)
    assert figures["ready_margin_ns"] == pytest.approx(100 - 20 * np.log(100), abs=0.1)


def ringing(damping, natural=1e8):
    return {"tau": f"{1 / (damping * natural):.6e}", "omega": f"{natural * np.sqrt(1 - damping**2):.6e}"}


@pytest.mark.parametrize("dampings", [(0.3, 0.5), (0.5, 0.3)], ids=["first_worse", "second_worse"])
def test_two_ringing_wakes(simulate, module_cli, tmp_path, dampings):
    params = {"ring1": 1, "ring2": 1}
    for number, damping in enumerate(dampings, start=1):
        shape = ringing(damping)
        params[f"tau{number}"] = shape["tau"]
        params[f"omega{number}"] = shape["omega"]
    raw = simulate("burst_two.cir", **params) / "burst.raw"
    picture = tmp_path / "wakes.png"
    figures = module_cli("burst", raw, "--plot", picture)
    overshoots = [np.exp(-np.pi * damping / np.sqrt(1 - damping**2)) * 100 for damping in dampings]
    wakes = [second_order_wake(1e8, damping) * 1e9 for damping in dampings]
    for number in (1, 2):
        assert figures[f"overshoot{number}_pct"] == pytest.approx(overshoots[number - 1], abs=0.05)
        assert figures[f"wake{number}_ns"] == pytest.approx(wakes[number - 1], abs=0.3)
    assert figures["overshoot_pct"] == pytest.approx(max(overshoots), abs=0.05)
    assert figures["wake_ns"] == pytest.approx(max(wakes), abs=0.3)
    assert picture.read_bytes()[:4] == b"\x89PNG"


def test_settled_out_known_answer(simulate, module_cli):
    # 6 mA and then 4 mA through 150 Ohm from 2.4 V: OUT settles at 1.5 V and
    # then 1.8 V, and the figure is the last burst's.
    case = dict(vlaser=2.4, rlaser=150, fs1="6m", fs2="4m")
    figures = module_cli("burst", simulate("burst_two.cir", **case) / "burst.raw")
    assert figures["out_settled1_v"] == pytest.approx(1.5, abs=1e-4)
    assert figures["out_settled2_v"] == pytest.approx(1.8, abs=1e-4)
    assert figures["out_settled_v"] == pytest.approx(1.8, abs=1e-4)
    assert figures["fs_ma"] == pytest.approx(4.0, rel=1e-4)


def test_ready_missing_in_one_burst_fails(simulate, module_failure):
    raw = simulate("burst_two.cir", ready2high=0) / "burst.raw"
    assert "ready never rises between release 2" in module_failure("burst", raw)


def test_ready_that_never_rises_fails(simulate, module_failure):
    raw = simulate("burst_two.cir", ready1high=0, ready2high=0) / "burst.raw"
    assert "ready does not switch" in module_failure("burst", raw)


def test_ready_high_before_release_fails(simulate, module_failure):
    raw = simulate("burst_two.cir", ready2="-10n") / "burst.raw"
    assert "ready is already high at release 2" in module_failure("burst", raw)


@pytest.mark.parametrize("name", ["out", "ready", "hdrive", "vlow_sense", "bias_line"])
def test_missing_vector_fails(simulate, module_failure, tmp_path, name):
    raw = simulate("burst_two.cir") / "burst.raw"
    damaged = damaged_copy(raw, tmp_path, replace=(f"v({name})".encode(), b"v(absent)"))
    assert "no plot holds the vectors" in module_failure("burst", damaged)


def test_release_count_must_match(simulate, module_failure):
    two = simulate("burst_two.cir") / "burst.raw"
    assert "3 releases of pd expected, 2 found (at 300.0, 1500.0 ns)" in module_failure("burst", two, "--wakes", 3)
    one = simulate("burst_rc.cir") / "burst.raw"
    assert "2 releases of pd expected, 1 found" in module_failure("burst", one, "--current-only")


def test_turnoff_is_per_burst(simulate, module_cli):
    # The slower turn-off belongs to the burst with the faster wake:
    # 12 + 4 ln 100 = 30.4 ns after the second burst against 7 + 2 ln 100 = 16.2 ns.
    case = dict(tau1="30n", tau2="20n", off1="7n", fall1="2n", off2="12n", fall2="4n")
    figures = module_cli("burst", simulate("burst_two.cir", **case) / "burst.raw")
    assert figures["wake_ns"] == pytest.approx(figures["wake1_ns"])
    assert figures["turnoff_ns"] == pytest.approx(12 + 4 * np.log(100), abs=0.05)
    assert figures["turnoff1_ns"] == pytest.approx(7 + 2 * np.log(100), abs=0.05)


def test_turnoff_that_runs_into_the_next_release_fails(simulate, module_failure):
    # With a 1 us decay the first burst is still at 55% when pd falls again.
    raw = simulate("burst_two.cir", fall1="1u") / "burst.raw"
    assert "in burst 1: still 5" in module_failure("burst", raw)


def test_run_stopped_before_the_last_turnoff_fails(simulate, module_failure):
    stopped = simulate("burst_two.cir", tstop="2.103u") / "burst.raw"
    assert "after pd rises at 2100.0 ns in burst 2" in module_failure("burst", stopped)
    unfinished = simulate("burst_two.cir", tstop="2.05u") / "burst.raw"
    assert "pd does not rise again after release 2" in module_failure("burst", unfinished)


def test_run_stopped_in_second_burst_fails(simulate, module_failure):
    raw = simulate("burst_two.cir", tstop="1.7u") / "burst.raw"
    assert "not settled in burst 2" in module_failure("burst", raw)


def test_damaged_two_wake_files_fail(simulate, module_failure, tmp_path):
    raw = simulate("burst_two.cir") / "burst.raw"
    assert "truncated" in module_failure("burst", damaged_copy(raw, tmp_path, keep=0.7))
    garbled = damaged_copy(raw, tmp_path, replace=(b"No. Variables:", b"No. Vxriables:"))
    assert "header not parsable" in module_failure("burst", garbled)


@pytest.mark.parametrize("bumps", [("0.3m", "-0.8m"), ("-0.8m", "0.3m")], ids=["second_worse", "first_worse"])
def test_gate_filter_errors(simulate, module_cli, bumps):
    # The gate line stands 0.5 and -0.2 mV off at the drive enable; the tap
    # line bumps after READY (150 ns) by the given amounts at 300 ns.
    raw = simulate("burst_two.cir", tapbump1=bumps[0], tapbump2=bumps[1]) / "burst.raw"
    figures = module_cli("burst", raw)
    assert figures["filter_err1_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["filter_err2_mv"] == pytest.approx(-0.2, abs=0.01)
    assert figures["filter_err_mv"] == pytest.approx(0.5, abs=0.01)
    values = [float(bump.rstrip("m")) for bump in bumps]
    assert figures["engage1_mv"] == pytest.approx(values[0], abs=0.01)
    assert figures["engage2_mv"] == pytest.approx(values[1], abs=0.01)
    assert figures["engage_mv"] == pytest.approx(-0.8, abs=0.01)
    assert figures["engage_step_pct"] == pytest.approx(0.8e-3 * 0.7 * 100, rel=0.02)

