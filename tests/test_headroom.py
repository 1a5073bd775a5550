import pytest

from tautbias import cli, headroom

DECK = """title
.param vlaser={vdd} trim=16
.param period=6.430041n gap=171
.param release2={release1 + burst + gap*period}
vld vld 0 {vlaser}
"""


def test_defaults_are_replaced_in_place():
    text = headroom.set_params(DECK, {"trim": 22, "vlaser": 2.443, "gap": 16})
    lines = text.splitlines()
    assert lines[1] == ".param vlaser=2.443 trim=22"
    assert lines[2] == ".param period=6.430041n gap=16"
    # a name inside another parameter's expression is left alone
    assert lines[3] == ".param release2={release1 + burst + gap*period}"
    assert lines[4] == "vld vld 0 {vlaser}"


def test_a_name_without_a_default_fails():
    with pytest.raises(cli.MeasurementError, match="0 defaults of .param outlevel"):
        headroom.set_params(DECK, {"outlevel": 0.35})


def test_a_name_with_two_defaults_fails():
    with pytest.raises(cli.MeasurementError, match="2 defaults of .param trim"):
        headroom.set_params(DECK + ".param trim=3\n", {"trim": 8})


def test_reads_the_figures():
    log = "Circuit\nheadroom_fs_ma = 6.04229\nheadroom_vlaser_v = 2.35027\n"
    assert headroom.read_value(log, "headroom_fs_ma", 0, 100) == pytest.approx(6.04229)
    assert headroom.read_value(log, "headroom_vlaser_v", 0.35, 10) == pytest.approx(2.35027)


@pytest.mark.parametrize("log", [
    "",
    "headroom_fs_ma = 6.0\n",
    "headroom_vlaser_v = \n",
    "headroom_vlaser_v = 2.3x\n",
    "headroom_vlaser_v = nan\n",
    "headroom_vlaser_v = 2.3\nheadroom_vlaser_v = 2.4\n",
    "headroom_vlaser_v = 0.2\n",
])
def test_missing_truncated_or_garbled_log_fails(log):
    with pytest.raises(cli.MeasurementError):
        headroom.read_value(log, "headroom_vlaser_v", 0.35, 10)


def test_out_at_its_level_passes():
    headroom.check_out({"out_settled1_v": 0.3481, "out_settled2_v": 0.3519})


@pytest.mark.parametrize("first, second", [(0.3449, 0.35), (0.35, 0.3551), (1.2996, 1.2996)])
def test_out_away_from_its_level_fails_in_either_burst(first, second):
    with pytest.raises(cli.MeasurementError, match="OUT settles"):
        headroom.check_out({"out_settled1_v": first, "out_settled2_v": second})


@pytest.mark.parametrize("text, searched", [("0", False), ("1", True), ("1.0", True)])
def test_trim_search_flag(text, searched):
    assert headroom.searched_flag(text) is searched


@pytest.mark.parametrize("text", ["2", "yes", "", "-1"])
def test_other_trim_search_flags_fail(text):
    with pytest.raises(cli.MeasurementError):
        headroom.searched_flag(text)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert headroom.main([]) == 1
