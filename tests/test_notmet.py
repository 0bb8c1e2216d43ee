"""The list of figures not yet met (NOT_MET.toml, lugate.notmet): its gate on each side, its
format, and that every row names a test that exists and calls the check."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from lugate import notmet

from cases_util import patched_src

ROOT = Path(__file__).resolve().parents[1]

ROW = """
[[row]]
id = "cell.figure.tt27"
figure = "a planted figure"
target = "<= 1.0"
measured = "1.1"
test = "tests/test_notmet.py::test_the_gate_on_each_side"
"""


@pytest.fixture
def planted(tmp_path, monkeypatch):
    def use(text: str) -> Path:
        p = tmp_path / "not_met.toml"
        p.write_text(text)
        monkeypatch.setattr(notmet, "LIST", p)
        return p
    return use


def test_the_gate_on_each_side(planted, monkeypatch):
    monkeypatch.setattr(notmet, "REPORTED", [])
    planted(ROW)
    # not met, listed: reported, passes
    assert notmet.check("cell.figure.tt27", False, "1.1") is False
    assert [r.id for r, _ in notmet.REPORTED] == ["cell.figure.tt27"]
    # met, still listed: fails until the row is removed
    with pytest.raises(notmet.FigureNotMet, match="is met now .* remove its row"):
        notmet.check("cell.figure.tt27", True, "0.99")
    # not met, not listed: fails
    with pytest.raises(notmet.FigureNotMet, match="not met .* not in"):
        notmet.check("cell.figure.ss125", False, "1.3")
    # met, not listed: passes silently
    assert notmet.check("cell.figure.ss125", True, "0.9") is True
    assert len(notmet.REPORTED) == 1


@pytest.mark.parametrize("text, rule", [
    (ROW.replace('measured = "1.1"\n', ""), "lacks measured"),
    (ROW + ROW, "appears twice"),
    (ROW.replace('test =', 'owner = "x"\ntest ='), "unknown fields"),
])
def test_a_malformed_list_is_refused(planted, text, rule):
    planted(text)
    with pytest.raises(notmet.NotMetListError, match=rule):
        notmet.rows()


def test_release_refuses_while_a_row_is_there(tmp_path):
    """``python -m lugate.notmet --require-empty`` (make release) on a copy of src/ whose own
    NOT_MET.toml (the one the copy reads: there is no switch to point it elsewhere) holds a
    row, then none."""
    env = patched_src(None, tmp_path)
    listed = tmp_path / "NOT_MET.toml"
    cmd = [sys.executable, "-m", "lugate.notmet", "--require-empty"]
    listed.write_text(ROW)
    r = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=tmp_path)
    assert r.returncode == 1 and "refused: 1 figure" in r.stderr, r.stderr
    assert "cell.figure.tt27" in r.stdout
    listed.write_text("# no rows\n")
    r = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=tmp_path)
    assert r.returncode == 0 and "none" in r.stdout, r.stdout + r.stderr
    listed.unlink()
    r = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=tmp_path)
    assert r.returncode != 0 and "NOT_MET.toml" in r.stderr, r.stderr


def test_every_row_names_a_test_that_checks_it():
    """The repo's list parses, each row's test is a node pytest collects, and its file calls
    notmet.check (directly or through a helper of the file)."""
    table = notmet.rows(ROOT / "NOT_MET.toml")
    files = sorted({r.test.split("::")[0] for r in table.values()})
    assert all((ROOT / f).exists() for f in files), files
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        *files], capture_output=True, text=True, cwd=ROOT)
    nodes = set(p.stdout.split())
    for r in table.values():
        assert r.test in nodes, f"{r.id}: pytest collects no {r.test}"
        src = (ROOT / r.test.split("::")[0]).read_text()
        assert "notmet.check(" in src, f"{r.id}: {r.test.split('::')[0]} never calls notmet.check"
