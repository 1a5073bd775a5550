"""Known-answer decks run through ngspice, and the measurement CLIs run as subprocesses."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Keep numpy to one thread here and in every subprocess.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?)$")


def prepare_deck(name, params, ascii):
    """Deck text with .param values replaced and, if asked, ascii output."""
    text = (CASES / name).read_text()
    for key, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param\b[^\n]*?\b{re.escape(key)}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, f"{name} has no .param {key}"
    if ascii:
        assert "set filetype=binary" in text, f"{name} does not set its raw file type"
        text = text.replace("set filetype=binary", "set filetype=ascii")
    return text


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    """simulate(deck, ascii=False, **params) -> folder holding the raw files the deck wrote.

    Each distinct deck and parameter set runs once a test module.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the known-answer tests need it")
    done = {}

    def run(name, ascii=False, **params):
        key = (name, ascii, tuple(sorted(params.items())))
        if key in done:
            return done[key]
        folder = tmp_path_factory.mktemp(Path(name).stem)
        (folder / name).write_text(prepare_deck(name, params, ascii))
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
            pytest.fail(f"ngspice failed on {name} {params}:\n{log[-3000:]}")
        done[key] = folder
        return folder

    return run


def run_module(module, *arguments):
    """Run tautbias.MODULE from the project root, as the sign-off does."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), MPLBACKEND="Agg")
    return subprocess.run([sys.executable, "-m", f"tautbias.{module}", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def module_cli():
    """module_cli(module, *args) -> figures printed by a run that must succeed."""

    def run(module, *arguments):
        result = run_module(module, *arguments)
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""
        return parse_figures(result.stdout)

    return run


@pytest.fixture
def module_failure():
    """module_failure(module, *args) -> stderr of a run that must fail without figures."""

    def run(module, *arguments):
        result = run_module(module, *arguments)
        assert result.returncode != 0, f"expected a failure, got:\n{result.stdout}"
        assert result.stdout == ""
        assert f"tautbias.{module}: error" in result.stderr, result.stderr
        return result.stderr

    return run


def damaged_copy(source, folder, replace=None, keep=None):
    """Copy a raw file into folder, then overwrite header bytes or keep only a leading fraction."""
    content = Path(source).read_bytes()
    if replace:
        old, new = replace
        assert old in content, f"{old!r} not in {source}"
        content = content.replace(old, new, 1)
    if keep is not None:
        content = content[:int(len(content) * keep)]
    target = Path(folder) / f"damaged_{Path(source).name}"
    target.write_bytes(content)
    return target
