import numpy as np
import pytest

from conftest import damaged_copy, run_module
from tautbias import cli, rawfile

RSERIES, RLOAD, CSHUNT = 1e3, 3e3, 1e-9


@pytest.fixture(params=[False, True], ids=["binary", "ascii"])
def multiplot(request, simulate):
    return simulate("multiplot.cir", ascii=request.param) / "multiplot.raw"


def test_two_plots_with_known_values(multiplot):
    dc, ac = rawfile.read(multiplot)
    assert dc.plotname == "DC transfer characteristic"
    assert dc.flags == ("real",)
    assert dc.variables == ["v(v-sweep)", "v(out)", "i(iin)"]
    # ngspice lowers the case of the title line
    assert dc.title.startswith("* loaded rc low-pass")
    sweep = dc["v(v-sweep)"]
    np.testing.assert_allclose(sweep, [0, 0.5, 1, 1.5, 2], atol=1e-12)
    np.testing.assert_allclose(dc["out"], sweep * RLOAD / (RSERIES + RLOAD), rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(dc["iin"], sweep / (RSERIES + RLOAD), rtol=1e-9, atol=1e-15)

    assert ac.plotname == "AC Analysis"
    assert ac.is_complex and ac.points == 41
    frequency = ac.real("frequency")
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e7)
    expected = 1 / (1 + RSERIES / RLOAD + 2j * np.pi * frequency * RSERIES * CSHUNT)
    np.testing.assert_allclose(ac["v(out)"], expected, rtol=1e-9)


def test_binary_and_ascii_agree(simulate):
    binary = rawfile.read(simulate("multiplot.cir") / "multiplot.raw")
    ascii = rawfile.read(simulate("multiplot.cir", ascii=True) / "multiplot.raw")
    for first, second in zip(binary, ascii):
        assert first.variables == second.variables
        for name in first.variables:
            np.testing.assert_allclose(first[name], second[name], rtol=1e-13, atol=1e-300)


def test_lookup_ignores_case_and_wrapping(multiplot):
    dc = rawfile.read(multiplot)[0]
    assert dc["V(OUT)"] is dc["out"]
    assert dc["IIN"] is dc["i(iin)"]
    assert "v(v-sweep)" in dc and "v-sweep" in dc
    assert "missing" not in dc and dc.get("missing") is None
    with pytest.raises(KeyError):
        dc["missing"]


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(empty)


@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
@pytest.mark.parametrize("keep", [0.5, 0.97])
def test_truncated_file(simulate, tmp_path, ascii, keep):
    source = simulate("multiplot.cir", ascii=ascii) / "multiplot.raw"
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(damaged_copy(source, tmp_path, keep=keep))


@pytest.mark.parametrize("replace, message", [
    ((b"No. Variables: 3", b"No. Vaxxxbles: 3"), "header not parsable"),
    ((b"No. Variables: 3", b"No. Variables: x"), "not an integer"),
    ((b"No. Variables: 3", b"No. Variables: 2"), "does not match"),
    ((b"Flags: real", b"Flags: fast"), "unknown flags"),
    ((b"No. Points: 5", b"No. Points: 9"), "truncated|No. Points"),
    ((b"No. Points: 5", b"No. Points: 4"), "No. Points"),
    ((b"Plotname: DC", b"Plxxxxxx: DC"), "header not parsable"),
    ((b"\t1\tv(out)", b"\t7\tv(out)"), "bad variable line"),
])
@pytest.mark.parametrize("ascii", [False, True], ids=["binary", "ascii"])
def test_garbled_header(simulate, tmp_path, ascii, replace, message):
    source = simulate("multiplot.cir", ascii=ascii) / "multiplot.raw"
    with pytest.raises(rawfile.RawFileError, match=message):
        rawfile.read(damaged_copy(source, tmp_path, replace=replace))


def test_garbled_ascii_value(simulate, tmp_path):
    source = simulate("multiplot.cir", ascii=True) / "multiplot.raw"
    damaged = damaged_copy(source, tmp_path, replace=(b"\n 2\t", b"\n 3\t"))
    with pytest.raises(rawfile.RawFileError, match="out of step"):
        rawfile.read(damaged)


def test_raw_file_error_is_value_error():
    assert issubclass(rawfile.RawFileError, ValueError)


def test_listing_cli(simulate, tmp_path):
    source = simulate("multiplot.cir") / "multiplot.raw"
    result = run_module("rawfile", source)
    assert result.returncode == 0, result.stderr
    assert "plot 1: DC transfer characteristic (real, 5 points)" in result.stdout
    assert "plot 2: AC Analysis (complex, 41 points)" in result.stdout

    result = run_module("rawfile", damaged_copy(source, tmp_path, keep=0.5))
    assert result.returncode != 0
    assert "tautbias.rawfile: error" in result.stderr


def test_complex_vector_is_not_taken_as_real(simulate):
    source = simulate("multiplot.cir") / "multiplot.raw"
    with pytest.raises(ValueError, match="imaginary part"):
        cli.vectors(source, ["frequency", "v(out)"])
