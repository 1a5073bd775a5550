import numpy as np
import pytest

from conftest import damaged_copy
from tautbias import linearity, rawfile

NOMINAL_LSB = 5e-3 / 63

# Codes 41 and up sit half a nominal LSB high, so the 40 to 41 step is 1.5 LSB.
# The endpoint LSB is (63 + 0.5)/63 nominal steps; INL(k) = (0.5*[k >= 41] - 0.5*k/63)/(63.5/63)
# peaks in magnitude at code 40 with 20/63.5, and DNL(41) = 1.5*63/63.5 - 1.
STEP_INL = 20 / 63.5
STEP_DNL = 1.5 * 63 / 63.5 - 1
STEP_LSB_UA = NOMINAL_LSB * 63.5 / 63 * 1e6
STEP_FIGURES = {
    "inl_lsb": STEP_INL, "inl_code": 40, "dnl_lsb": STEP_DNL, "dnl_code": 41,
    "lsb_ua": STEP_LSB_UA, "i0_ma": 1.0, "ifs_ma": 1 + 63.5 * NOMINAL_LSB * 1e3,
}
UP_THEN_DOWN = {"order": 0, "sweepend": 127}
DOWN_ONLY = {"order": 1, "sweepend": 63}
NO_STEP = {"stepsize": 0}


def check(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_known_step_up_then_down(simulate, module_cli, ascii):
    raw = simulate("linearity.cir", ascii=ascii, **UP_THEN_DOWN) / "linearity.raw"
    assert len(rawfile.read(raw)[0]["code"]) == 128
    figures = module_cli("linearity", raw)
    check(figures, STEP_FIGURES)
    assert figures["passes"] == 2


def test_known_step_down_only(simulate, module_cli):
    raw = simulate("linearity.cir", **DOWN_ONLY) / "linearity.raw"
    figures = module_cli("linearity", raw)
    check(figures, STEP_FIGURES)
    assert figures["passes"] == 1


@pytest.mark.parametrize("errors", [
    {"upcode": 20, "uperror": 0.3, "downcode": 50, "downerror": -0.6},
    {"upcode": 50, "uperror": -0.6, "downcode": 20, "downerror": 0.3},
], ids=["worst_down", "worst_up"])
def test_worst_pass_is_found_in_either_order(simulate, module_cli, errors):
    # A single-code error e leaves the endpoint LSB alone, so INL there is e
    # and the DNL on either side is e and -e.
    raw = simulate("linearity.cir", **UP_THEN_DOWN, **NO_STEP, **errors) / "linearity.raw"
    figures = module_cli("linearity", raw)
    check(figures, {"inl_lsb": 0.6, "inl_code": 50, "dnl_lsb": 0.6, "lsb_ua": NOMINAL_LSB * 1e6,
                    "i0_ma": 1.0, "ifs_ma": 6.0})


def test_plot_is_written(simulate, module_cli, tmp_path):
    raw = simulate("linearity.cir", **UP_THEN_DOWN) / "linearity.raw"
    picture = tmp_path / "linearity.png"
    module_cli("linearity", raw, "--plot", picture)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_pass_missing_a_code_fails(simulate, module_failure):
    raw = simulate("linearity.cir", order=0, sweepend=126) / "linearity.raw"
    message = module_failure("linearity", raw)
    assert "pass 2" in message and "missing: 0" in message
    with pytest.raises(ValueError):
        linearity.measure(raw)


def test_damaged_files_fail(simulate, module_failure, tmp_path):
    raw = simulate("linearity.cir", **UP_THEN_DOWN) / "linearity.raw"
    assert "cannot read" in module_failure("linearity", tmp_path / "absent.raw")
    assert "truncated" in module_failure("linearity", damaged_copy(raw, tmp_path, keep=0.5))
    garbled = damaged_copy(raw, tmp_path, replace=(b"No. Variables:", b"#o. Va%%ab&es:"))
    assert "header not parsable" in module_failure("linearity", garbled)


def test_missing_vector_fails(simulate, module_failure):
    raw = simulate("burst_rc.cir") / "burst.raw"
    assert "no plot holds the vectors code, iout, iearly, vdd, hb0" in module_failure("linearity", raw)


def test_sweep_without_shifter_outputs_fails(simulate, module_failure):
    raw = simulate("linearity_bare.cir") / "linearity.raw"
    message = module_failure("linearity", raw)
    assert "no plot holds the vectors" in message and "hreadyb" in message


def test_sawtooth_and_up_down_passes():
    ramp = np.arange(64)
    passes = linearity.split_passes(np.concatenate([ramp, ramp]))
    assert [len(indices) for indices in passes] == [64, 64]
    passes = linearity.split_passes(np.concatenate([ramp, ramp[::-1]]))
    assert [(indices[0], indices[-1]) for indices in passes] == [(0, 63), (64, 127)]
    passes = linearity.split_passes(np.concatenate([ramp, ramp[-2::-1]]))
    assert [len(indices) for indices in passes] == [64, 63]


def test_inverted_current_fails(tmp_path):
    codes = np.arange(64)
    with pytest.raises(ValueError, match="sign of iout|positive"):
        linearity.endpoint_linearity(6e-3 - codes * NOMINAL_LSB)


def test_nan_current_fails(simulate, module_failure, tmp_path):
    raw = simulate("linearity.cir", **UP_THEN_DOWN) / "linearity.raw"
    content = bytearray(raw.read_bytes())
    # iout of point 0 is the third double after the Binary: line
    start = content.index(b"Binary:\n") + len(b"Binary:\n") + 2 * 8
    content[start:start + 8] = np.array([np.nan]).astype("<f8").tobytes()
    damaged = tmp_path / "nan.raw"
    damaged.write_bytes(bytes(content))
    assert "NaN" in module_failure("linearity", damaged)


R15_CURRENT = 7.9e-3


def test_broken_point_fails(simulate, module_failure):
    # One code in a second state, as found at slow_cold: 7.9 mA at code 47
    raw = simulate("linearity_broken.cir") / "linearity.raw"
    message = module_failure("linearity", raw)
    assert "pass 1 (up): code 47 breaks from its neighbours" in message
    assert "7.9 mA" in message and "as well" not in message


@pytest.mark.parametrize("code", [0, 1, 62, 63])
def test_broken_point_near_an_end_is_named(simulate, module_failure, code):
    raw = simulate("linearity_broken.cir", brokenpass=2, brokencode=code, brokenlast=code,
                   brokencurrent=R15_CURRENT) / "linearity.raw"
    message = module_failure("linearity", raw)
    assert f"pass 2 (down): code {code} breaks from its neighbours" in message


def test_second_state_over_several_codes_fails(simulate, module_failure):
    raw = simulate("linearity_broken.cir", brokencode=47, brokenlast=53) / "linearity.raw"
    message = module_failure("linearity", raw)
    assert "pass 1 (up): code 47 breaks from its neighbours" in message or "differ by" in message


def test_passes_that_disagree_fail(simulate, module_failure):
    # Codes 20 to 40 of the down pass sit 5 LSB high: each pass is smooth
    # apart from its jumps, but the two passes disagree.
    raw = simulate("linearity_broken.cir", brokenpass=2, brokencode=20, brokenlast=40,
                   brokencurrent="{1m + 5m/63*30}") / "linearity.raw"
    message = module_failure("linearity", raw)
    assert "breaks from its neighbours" in message or "passes 1 and 2 differ by" in message


def test_one_lsb_dnl_is_not_a_broken_point(simulate, module_cli):
    # A single-code error of 1 LSB gives a DNL of 1 LSB on either side
    raw = simulate("linearity.cir", **UP_THEN_DOWN, **NO_STEP,
                   upcode=63, uperror=-1, downcode=31, downerror=1) / "linearity.raw"
    figures = module_cli("linearity", raw)
    assert figures["dnl_lsb"] == pytest.approx(1, rel=1e-3)
    # pass 1 lost a nominal LSB at code 63, so its own LSB is 62/63 nominal
    assert figures["hysteresis_lsb"] == pytest.approx(63 / 62, rel=1e-4)


def test_random_dnl_within_one_lsb_is_never_broken():
    generator = np.random.default_rng(15)
    for _ in range(200):
        steps = 1 + generator.choice([-1.0, 1.0], size=63) * generator.uniform(0.8, 1, size=63)
        by_code = 1e-3 + NOMINAL_LSB * np.concatenate(([0], np.cumsum(steps)))
        linearity.check_broken(by_code, "pass 1 (up)")


def test_worst_dnl_at_the_end_is_not_broken():
    # Steps of 0, 0, then 2 LSB bend the line most at code 0: 4 LSB off
    steps = np.concatenate(([0, 0], np.full(6, 2.0), np.ones(55)))
    by_code = 1e-3 + NOMINAL_LSB * np.concatenate(([0], np.cumsum(steps)))
    assert abs(linearity.departures(by_code)[0]) == pytest.approx(4, rel=0.05)
    linearity.check_broken(by_code, "pass 1 (up)")


@pytest.mark.parametrize("codes", [[0], [1], [30], [62], [63], [47, 53], [47, 49]])
def test_only_the_broken_codes_depart(codes):
    by_code = 1e-3 + NOMINAL_LSB * np.arange(64)
    by_code[codes] += 10 * NOMINAL_LSB
    departure = linearity.departures(by_code)
    assert departure[codes] == pytest.approx(10)
    assert np.all(np.abs(np.delete(departure, codes)) < 1e-6)


# Point 70 is pass 2, code 127 - 70 = 57 (binary 111001, bit 3 high); point 20
# is pass 1, code 20 (bit 3 low).

def test_mid_rail_shifter_output_fails(simulate, module_failure):
    raw = simulate("linearity.cir", **UP_THEN_DOWN, badindex=70, badlevel=1.65) / "linearity.raw"
    message = module_failure("linearity", raw)
    assert "point 70 (pass 2, code 57): x1.hb3 at 1.65 V" in message
    assert "between its states" in message


@pytest.mark.parametrize("level, fails", [(3.27, False), (3.23, True), (0.03, None), (0.07, None)])
def test_rail_margin(simulate, module_cli, module_failure, level, fails):
    # 30 mV off VDD passes and 70 mV fails; near VSS, hb3 is on the wrong rail
    raw = simulate("linearity.cir", **UP_THEN_DOWN, badindex=70, badlevel=level) / "linearity.raw"
    if fails is False:
        assert module_cli("linearity", raw)["inl_lsb"] == pytest.approx(STEP_INL, rel=1e-4)
    elif fails:
        assert "point 70 (pass 2, code 57): x1.hb3 at 3.23 V is more than 50 mV" in module_failure("linearity", raw)
    elif level < 0.05:
        assert "x1.hb3 sits at VSS, the code and enables want VDD" in module_failure("linearity", raw)
    else:
        assert "x1.hb3 at 0.07 V is more than 50 mV" in module_failure("linearity", raw)


@pytest.mark.parametrize("levels, named", [
    ({"badlevel": 1.0, "badlevel2": 2.0}, "point 90 (pass 2, code 37): x1.hbias at 2 V"),
    ({"badlevel": 2.0, "badlevel2": 1.0}, "point 20 (pass 1, code 20): x1.hb3 at 2 V"),
], ids=["worst_hbias", "worst_hb3"])
def test_worst_off_rail_output_is_named_in_either_order(simulate, module_failure, levels, named):
    # 1 V is 1 V from VSS, 2 V is 1.3 V from VDD: the 2 V point is named
    raw = simulate("linearity.cir", **UP_THEN_DOWN, badindex=20, badindex2=90, **levels) / "linearity.raw"
    assert named in module_failure("linearity", raw)


def test_shifter_on_the_wrong_rail_fails(simulate, module_failure):
    raw = simulate("linearity.cir", **UP_THEN_DOWN, badindex=20, badlevel=3.3) / "linearity.raw"
    message = module_failure("linearity", raw)
    assert "point 20 (pass 1, code 20): x1.hb3 sits at VDD, the code and enables want VSS" in message
    assert "second state" in message


def test_enable_on_the_wrong_rail_fails(simulate, module_failure):
    raw = simulate("linearity.cir", **UP_THEN_DOWN, badindex2=5, badlevel2=0) / "linearity.raw"
    assert "point 5 (pass 1, code 5): x1.hbias sits at VSS" in module_failure("linearity", raw)


def test_low_rail_fails(simulate, module_failure):
    raw = simulate("linearity.cir", **UP_THEN_DOWN, rail=0.5) / "linearity.raw"
    assert "vdd is 0.5 V at point 0 (pass 1, code 0)" in module_failure("linearity", raw)


@pytest.mark.parametrize("move, fails", [(0.005, False), (0.02, True)])
def test_point_still_moving_fails(simulate, module_cli, module_failure, move, fails):
    # the current moved by move LSB between the early and the final sample
    raw = simulate("linearity.cir", **UP_THEN_DOWN, **NO_STEP, moveindex=30,
                   moveby=f"{{{move}*{NOMINAL_LSB}}}") / "linearity.raw"
    if fails:
        message = module_failure("linearity", raw)
        assert "point 30 (pass 1, code 30): the current still moved by 0.02 LSB" in message
        assert "not settled" in message
    else:
        assert module_cli("linearity", raw)["inl_lsb"] < 1e-6


@pytest.mark.parametrize("moves, named", [
    ({"moveby": f"{{0.03*{NOMINAL_LSB}}}", "moveby2": f"{{-0.05*{NOMINAL_LSB}}}"}, "point 100 (pass 2, code 27)"),
    ({"moveby": f"{{-0.05*{NOMINAL_LSB}}}", "moveby2": f"{{0.03*{NOMINAL_LSB}}}"}, "point 30 (pass 1, code 30)"),
], ids=["worst_down", "worst_up"])
def test_worst_moving_point_is_named_in_either_order(simulate, module_failure, moves, named):
    raw = simulate("linearity.cir", **UP_THEN_DOWN, **NO_STEP, moveindex=30, moveindex2=100, **moves) / "linearity.raw"
    message = module_failure("linearity", raw)
    assert named in message and "0.05 LSB" in message


def test_still_limit_can_be_widened(simulate, module_cli, module_failure):
    raw = simulate("linearity.cir", **UP_THEN_DOWN, **NO_STEP, moveindex=30,
                   moveby=f"{{0.02*{NOMINAL_LSB}}}") / "linearity.raw"
    assert module_cli("linearity", "--still-lsb", 0.05, raw)["still_lsb"] == pytest.approx(0.02, rel=1e-4)
    assert "0.02 LSB" in module_failure("linearity", "--still-lsb", 0.015, raw)
    assert module_cli("linearity", raw.parent / "linearity.raw", "--still-lsb", "0.03")["passes"] == 2


@pytest.mark.parametrize("ready", [1, 0])
def test_ready_level_follows_the_bench(simulate, module_cli, module_failure, ready):
    raw = simulate("linearity.cir", **UP_THEN_DOWN, ready=ready) / "linearity.raw"
    right, wrong = ("high", "low") if ready else ("low", "high")
    assert module_cli("linearity", raw, "--ready", right)["inl_lsb"] == pytest.approx(STEP_INL, rel=1e-4)
    message = module_failure("linearity", raw, "--ready", wrong)
    assert f"x1.hready sits at {'VDD' if ready else 'VSS'}" in message
