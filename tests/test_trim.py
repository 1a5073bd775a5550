import pytest

from tautbias import cli, trim


def line(slope, start):
    return lambda code: start + slope * code


def test_known_code_from_a_straight_line():
    # 4.5 mA at code 0 and 0.1 mA a step reach 6 mA exactly at code 15
    best, measured = trim.search(line(0.1, 4.5))
    assert best == 15
    assert measured[best] == pytest.approx(6.0)


@pytest.mark.parametrize("start, expected", [(4.55, 16), (4.50, 17), (4.37, 18), (4.32, 19)])
def test_nearest_of_the_two_neighbours(start, expected):
    # 0.09 mA a step: the target falls between two codes, nearer one or the other
    best, measured = trim.search(line(0.09, start))
    assert best == expected
    others = [abs(measured[c] - 6.0) for c in measured if c != best]
    assert all(abs(measured[best] - 6.0) <= other for other in others)


def test_each_bit_found_on_its_own():
    # one code per bit: a swapped pair of bits or an inverted decision gives another code
    for expected in (1, 2, 4, 8, 16, 21, 10):
        best, _ = trim.search(lambda code: 6.0 + 0.5 * (code - expected))
        assert best == expected


def test_ends_of_the_range():
    assert trim.search(line(0.05, 6.5))[0] == 0
    assert trim.search(line(0.05, 3.0))[0] == 31


def test_few_runs():
    _, measured = trim.search(line(0.0917, 4.56))
    assert trim.NOMINAL in measured
    assert len(measured) <= 7


def test_falling_full_scale_fails():
    with pytest.raises(cli.MeasurementError, match="does not rise"):
        trim.search(line(-0.1, 7.5))


def test_reads_the_figure():
    assert trim.read_full_scale("Circuit\ntrim_fs_ma = 6.04154\ntrim_vlow_mv = 95\n") == pytest.approx(6.04154)


@pytest.mark.parametrize("log", [
    "",
    "trim_vlow_mv = 95\n",
    "trim_fs_ma = \n",
    "trim_fs_ma = 6.0x\n",
    "trim_fs_ma = nan\n",
    "trim_fs_ma = 6.0\ntrim_fs_ma = 6.1\n",
    "trim_fs_ma = -6.0\n",
])
def test_missing_truncated_or_garbled_log_fails(log):
    with pytest.raises(cli.MeasurementError):
        trim.read_full_scale(log)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main([]) == 1
