"""The committed Liberty files are what the generator makes from the committed cells (issue 46).

* Inputs: each committed file's record (the code, kit and tools the run used, each cell's GDS
  and CDL, each cell group's text; views.liberty.check_inputs) is recomputed, every cell drawn
  afresh: nothing may have changed since the file was written.  Copies with a number changed,
  a cell group dropped, the record removed or garbled, and copies of src/ with a deliberate test
  bug (a cell redrawn, the harness edited: tests/cases/liberty/*.patch) must be named.
* Regeneration: the cells and corners of REGEN are characterised afresh by the generator
  (views.liberty.run, coarse grid, as `make liberty`) and compared with the committed file
  entry by entry (views.liberty.differences): every number within REPEAT of the committed one.
  REPEAT is what two full regenerations from one commit differ by (kpex numbers the internal
  nets of a cell differently from run to run, which moves the solver's last digits).
* The case of issue 46 (tests/fixtures/c-lib-regen/, lu_dff_sgb_x1 at tt): the typ file
  committed at 6b62e3f differs from the regeneration in the entries the issue names.

Every delay table of every cell is also re-simulated by tests/test_liberty_arcs.py.
"""
from __future__ import annotations

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cases_util import patched_src
from lugate.views import liberty as lv
from lugate.views import liberty_char as lc

ROOT = Path(__file__).resolve().parents[1]
FILES = {k: ROOT / "lib" / f"{stem}.lib" for k, (_, stem) in lc.CORNERS.items()}
BUILD = ROOT / "build" / "tests" / "liberty_check"
CASE = ROOT / "tests" / "fixtures" / "c-lib-regen"
PATCHES = ROOT / "tests" / "cases" / "liberty"
# (cell, corner) characterised afresh in CI: the case of issue 46, a combinational cell whose B1
# input has three sensitising states (the slowest taken), a clock gate on the falling edge
REGEN = (("lu_dff_sgb_x1", "tt"), ("lu_aoi21_x1", "ss"), ("lu_icgn_x1", "ff"))
REPEAT = dict(rel=1e-4, abs_=1e-5)


# ------------------------------------------------------------------ inputs record
@pytest.mark.parametrize("corner", list(lc.CORNERS))
def test_committed_file_is_what_its_inputs_give(corner):
    assert lv.check_inputs(FILES[corner], BUILD) == []


def _damaged(tmp_path, edit) -> Path:
    p = tmp_path / FILES["tt"].name
    p.write_text(edit(FILES["tt"].read_text()))
    return p


HALVED = ("lu_dff_sg_x1", "0.3294", "0.0648")


def halve_clk_q_rise(text: str) -> str:
    """The typ file with lu_dff_sg_x1's CLK->Q cell_rise at (0.3294 ns, 0.0648 pF) halved (the
    damage of issue 46): the last value of the table's last row."""
    a, b = lv._groups(text, "cell")["lu_dff_sg_x1"]
    cell = text[a:b]
    m = re.search(r'related_pin : "CLK";\s*timing_sense : non_unate;\s*timing_type : rising_edge;'
                  r'.*?cell_rise \(\w+\) \{.*?values \((".*?")\);', cell, re.S)
    rows = m.group(1)
    last = re.findall(r"[-\d.e]+", rows)[-1]
    new = rows[:rows.rindex(last)] + f"{float(last) / 2:.6g}" + rows[rows.rindex(last) + len(last):]
    return text[:a] + cell[:m.start(1)] + new + cell[m.end(1):] + text[b:]


def test_a_changed_number_is_named(tmp_path):
    p = _damaged(tmp_path, halve_clk_q_rise)
    assert p.read_text() != FILES["tt"].read_text()
    bad = lv.check_inputs(p, BUILD)
    assert len(bad) == 1 and "cell lu_dff_sg_x1: text changed" in bad[0], bad


def test_a_dropped_cell_is_named(tmp_path):
    def drop(text):
        a, b = lv._groups(text, "cell")["lu_icg_x2"]
        return text[:a] + text[b:]
    bad = lv.check_inputs(_damaged(tmp_path, drop), BUILD)
    assert bad == [f"{FILES['tt'].name}: cell lu_icg_x2 is not in the file"], bad


def test_a_missing_record_is_named(tmp_path):
    strip = lambda t: re.sub(r"^/\* (input|cell) .*\*/\n", "", t, flags=re.M)
    bad = lv.check_inputs(_damaged(tmp_path, strip), BUILD)
    assert len(bad) == 1 and "no inputs record" in bad[0], bad


@pytest.mark.parametrize("what", ["input lugate/char/bench.py", "cell lu_inv_x1"])
def test_a_garbled_record_is_named(tmp_path, what):
    def garble(text):
        m = re.search(rf"^/\* {re.escape(what)} .*?(\w{{16}}) \*/$", text, re.M)
        return text[:m.start(1)] + "0" * 16 + text[m.end(1):]
    bad = lv.check_inputs(_damaged(tmp_path, garble), BUILD)
    assert len(bad) == 1 and what.split()[-1] in bad[0], bad


def _check_with_patched_src(tmp_path, patch) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "lugate.views.liberty", "--check",
                           str(ROOT / "lib"), "--corners", "tt", "--work", str(tmp_path / "w")],
                          capture_output=True, text=True, env=patched_src(patch, tmp_path / "copy"))


def test_a_redrawn_cell_is_named(tmp_path):
    r = _check_with_patched_src(tmp_path, PATCHES / "nand2_wider.patch")
    lines = r.stdout.strip().splitlines()
    assert r.returncode == 1, r.stdout + r.stderr
    assert {re.sub(r" \(recorded.*", "", x) for x in lines} == {
        f"{FILES['tt'].name}: cell lu_nand2_x1: {w} changed since the file was written"
        for w in ("GDS", "CDL")} | {
        f"{FILES['tt'].name}: input lugate/cells/primitives.py was " + x.split(" was ")[1]
        for x in lines if "primitives.py" in x}, r.stdout


def test_a_harness_edit_is_named(tmp_path):
    r = _check_with_patched_src(tmp_path, PATCHES / "harness_edit.patch")
    assert r.returncode == 1, r.stdout + r.stderr
    lines = r.stdout.strip().splitlines()
    assert len(lines) == 1 and "input lugate/char/bench.py was" in lines[0], r.stdout


def test_check_exits_0_on_the_committed_files(tmp_path):
    r = subprocess.run([sys.executable, "-m", "lugate.views.liberty", "--check", str(ROOT / "lib"),
                        "--work", str(tmp_path / "w")], capture_output=True, text=True)
    assert r.returncode == 0 and "every file is what its inputs give" in r.stdout, r.stdout + r.stderr


# ------------------------------------------------------------------ regeneration
@pytest.fixture(scope="module")
def regenerated(tmp_path_factory) -> dict:
    """{(cell, corner): the file text the generator writes for that cell alone}."""
    def one(item):
        name, corner = item
        d = tmp_path_factory.mktemp(f"regen_{name}_{corner}")
        paths = lv.run(d / "out", d / "work", [corner], [name], grid="coarse",
                       log=lambda *a, **k: None)
        return item, paths[corner].read_text()
    with ThreadPoolExecutor(len(REGEN)) as ex:
        return dict(ex.map(one, REGEN))


@pytest.mark.kit
@pytest.mark.parametrize("item", REGEN, ids=[f"{n}-{k}" for n, k in REGEN])
def test_regeneration_equals_committed(regenerated, item):
    name, corner = item
    assert lv.differences(FILES[corner].read_text(), regenerated[item], [name], **REPEAT) == []


@pytest.mark.kit
def test_issue_46_case_fails(regenerated):
    """The typ file committed at 6b62e3f against today's regeneration of lu_dff_sgb_x1: the
    entries the case lists differ (committed value first)."""
    old = (CASE / "lugate_typ_1p20V_27C.committed-6b62e3f.lib").read_text()
    diff = lv.differences(old, regenerated[("lu_dff_sgb_x1", "tt")], ["lu_dff_sgb_x1"], **REPEAT)
    got = {d.split(": ")[0] for d in diff}
    for entry in ("/pin(D)/timing(;CLK,hold_rising,)/fall_constraint(constraint_1x1)/values",
                  "/pin(D)/timing(;CLK,hold_rising,)/rise_constraint(constraint_1x1)/values",
                  "/pin(Q)/internal_power(;CLK,,VDD)/rise_power(scalar)/values",
                  "/pin(CLK)/timing(;CLK,min_pulse_width,)/fall_constraint(mpw_constraint_1)/values"):
        assert "/cell(lu_dff_sgb_x1)" + entry in got, (entry, diff)
    assert lv.check_inputs(CASE / "lugate_typ_1p20V_27C.committed-6b62e3f.lib", BUILD)[0] \
        .endswith("no inputs record (/* input ... */ and /* cell ... */ lines)")


# ------------------------------------------------------------------ the comparison itself
ONE_CELL = """library (x) {
  cell (c) {
    area : 2;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (t) { index_1 ("0.1"); index_2 ("0.01"); values ("%s"); }
      }
    }
  }
}
"""


@pytest.mark.parametrize("new,differs", [
    ("0.100009", False), ("0.099991", False),          # inside 1e-4 of 0.1
    ("0.100011", True), ("0.099989", True),            # just past it, either side
])
def test_differences_rel_limit(new, differs):
    d = lv.differences(ONE_CELL % "0.1", ONE_CELL % new, rel=1e-4, abs_=0)
    assert bool(d) == differs, d


@pytest.mark.parametrize("new,differs", [("0.0000095", False), ("-0.0000095", False),
                                         ("0.0000105", True), ("-0.0000105", True)])
def test_differences_abs_limit(new, differs):
    d = lv.differences(ONE_CELL % "0", ONE_CELL % new, rel=1e-4, abs_=1e-5)
    assert bool(d) == differs, d


def test_differences_names_the_entry_and_structure():
    d = lv.differences(ONE_CELL % "0.1", ONE_CELL % "0.2")
    assert d == ['/cell(c)/pin(Y)/timing(;A,combinational,)/cell_rise(t)/values: "0.1" vs "0.2"'], d
    assert lv.differences(ONE_CELL % "0.1", ONE_CELL.replace("area : 2;", "") % "0.1") == [
        "/cell(c)/area: 2 vs absent"]
    assert lv.differences(ONE_CELL % "0.1", ONE_CELL.replace("cell (c)", "cell (d)") % "0.1") \
        == ["cell(c): not in the new text", "cell(d): not in the old text"]
