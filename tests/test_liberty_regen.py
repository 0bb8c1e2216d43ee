"""The committed Liberty files are what the generator makes from the committed cells (issue 46).

* Inputs: each committed file's record (the code, kit and tools the run used, each cell's GDS
  and CDL, each cell group's text; views.liberty.check_inputs) is recomputed, every cell drawn
  afresh: nothing may have changed since the file was written.  Copies with a number changed,
  a cell group dropped, the record removed or garbled, and copies of src/ with a deliberate test
  bug (a cell redrawn, the harness edited: tests/cases/liberty/*.patch) must be named.
* Regeneration: the cells and corners of REGEN are characterised afresh by the generator
  (views.liberty.run) on the first two values of every index of the committed files' grid
  ("full", as `make liberty`; SUB below), and compared with the committed file cut to those
  values, entry by entry (views.liberty.differences): every number within REPEAT of the
  committed one.  The other entries are not regenerated in CI.
  REPEAT is what two full regenerations from one commit differ by (kpex numbers the internal
  nets of a cell differently from run to run, which moves the solver's last digits).
* The case of issue 46 (tests/fixtures/c-lib-regen/, lu_dff_sgb_x1 at tt): the typ file
  committed at 6b62e3f differs from the regeneration in the entries the issue names (both cut
  to the one point they share).

Every delay table of every cell is also re-simulated at its corners by
tests/test_liberty_arcs.py, setup and hold of four cells by tests/test_liberty_constraints.py.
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
# The committed files are on the grid "full" (7 slews x 9 loads, 7x7 setup/hold): a whole cell
# regenerated on it costs about 550 CPU-s (lu_dff_sgb_x1 at tt).  CI regenerates each REGEN
# cell on SUB, the first SUB_N index values of every index of that grid, and compares the
# committed tables cut to those values.  Every number the generator writes at such a point
# depends on no point after it: a delay or transition entry is one run of its own (one deck per
# slew, one transient per load), a constraint point searches from a guess drawn from the points
# before it in both indices (bench.table_guess: (i-1, j), (i, j-1), (i-1, j-1), or the points
# before it along an edge), a min_pulse_width from the slews before it; capacitance, leakage
# and internal power do not depend on the grid.
SUB_N = 2


def sub_grid(name: str = "full", n: int = SUB_N) -> lc.Grid:
    g = lc.GRIDS[name]
    return lc.Grid(f"{name}[:{n}]", g.slews[:n], g.loads[:n], g.seq_slews[:n], g.seq_loads[:n],
                   g.constraint[:n], g.search_res)


_TABLE = re.compile(r'(\w+) \((delay|constraint|mpw_constraint)_[\dx]+\) \{\s*'
                    r'index_1 \("([^"]*)"\);\s*(?:index_2 \("([^"]*)"\);\s*)?'
                    r'values \(((?:"[^"]*",?\s*\\?\s*)+)\);\s*\}')


def cut(text: str, cell: str, grid: lc.Grid) -> str:
    """The cell group of ``cell`` with every table cut to the index values of ``grid`` (and
    named as the generator names a table of that size), its outputs' max_capacitance the
    grid's last load (views.liberty.table_range)."""
    a, b = lv._groups(text, "cell")[cell]
    body = text[a:b]

    def keep(ix: str, allowed) -> list[int]:
        vals = [float(v) for v in ix.split(",")]
        return [k for k, v in enumerate(vals) if any(abs(v - x) < 1e-9 for x in allowed)]

    def table(m):
        what, kind, i1, i2, rows = m.groups()
        rows = [[x.strip() for x in r.split(",")] for r in re.findall(r'"([^"]*)"', rows)]
        ax1 = grid.slews if kind == "delay" else grid.constraint
        k1 = keep(i1, ax1)
        ix1 = [i1.split(",")[k].strip() for k in k1]
        if i2 is None:               # one row: the index runs along it
            vals = ['"' + ", ".join(rows[0][k] for k in k1) + '"']
            return (f'{what} ({kind}_{len(k1)}) {{\n          index_1 ("{", ".join(ix1)}");\n'
                    f'          values ({", ".join(vals)});\n        }}')
        k2 = keep(i2, grid.loads if kind == "delay" else grid.constraint)
        ix2 = [i2.split(",")[k].strip() for k in k2]
        vals = ['"' + ", ".join(rows[r][k] for k in k2) + '"' for r in k1]
        name = f"{kind}_{len(k1)}x{len(k2)}"
        return (f'{what} ({name}) {{\n          index_1 ("{", ".join(ix1)}");\n'
                f'          index_2 ("{", ".join(ix2)}");\n          values ({", ".join(vals)});\n'
                f'        }}')
    body = _TABLE.sub(table, body)
    body = re.sub(r"max_capacitance : [\d.e-]+;", f"max_capacitance : {max(grid.loads):g};", body)
    return text[:a] + body + text[b:]


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory) -> dict:
    """{(cell, corner): the file text the generator writes for that cell alone, on SUB}."""
    grid = sub_grid()
    lc.GRIDS.setdefault(grid.name, grid)

    def one(item):
        name, corner = item
        d = tmp_path_factory.mktemp(f"regen_{name}_{corner}")
        paths = lv.run(d / "out", d / "work", [corner], [name], grid=grid.name,
                       log=lambda *a, **k: None)
        return item, paths[corner].read_text()
    with ThreadPoolExecutor(len(REGEN)) as ex:
        return dict(ex.map(one, REGEN))


def test_committed_files_are_on_the_full_grid():
    """SUB is cut from "full": each file says so in its header and comment."""
    for k, f in FILES.items():
        head = f.read_text()[:4000]
        assert "grid full" in head, (k, head[:300])


@pytest.mark.kit
@pytest.mark.parametrize("item", REGEN, ids=[f"{n}-{k}" for n, k in REGEN])
def test_regeneration_equals_committed(regenerated, item):
    name, corner = item
    assert lv.differences(cut(FILES[corner].read_text(), name, sub_grid()), regenerated[item],
                          [name], **REPEAT) == []


def test_cut_keeps_the_sub_grid_entries():
    """cut() on a 3x3 delay table and a 3-point mpw line: the 2x2 block of the first two
    index values, named delay_2x2 / mpw_constraint_2; a value outside the block changed does not
    reach the cut, one inside does."""
    g = lc.Grid("t", (0.1, 0.2), (0.01, 0.02), (0.1, 0.2), (0.01, 0.02), (0.1, 0.2), 1e-12)
    text = """library (x) {
  cell (c) {
    pin (Y) {
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.3");
          index_2 ("0.01, 0.02, 0.03");
          values ("1, 2, 3", \
                  "4, 5, 6", \
                  "7, 8, 9");
        }
      }
      timing () {
        related_pin : "CK";
        rise_constraint (mpw_constraint_3) {
          index_1 ("0.1, 0.2, 0.3");
          values ("10, 20, 30");
        }
      }
    }
  }
}
"""
    c = cut(text, "c", g)
    assert 'cell_rise (delay_2x2)' in c and 'values ("1, 2", "4, 5")' in c, c
    assert 'rise_constraint (mpw_constraint_2)' in c and 'values ("10, 20")' in c, c
    assert "max_capacitance : 0.02;" in c
    assert cut(text.replace('"7, 8, 9"', '"7, 8, 99"'), "c", g) == c
    assert cut(text.replace('"4, 5, 6"', '"4, 55, 6"'), "c", g) != c


@pytest.mark.kit
def test_issue_46_case_fails(regenerated):
    """The typ file committed at 6b62e3f against today's regeneration of lu_dff_sgb_x1: the
    entries the case lists differ (committed value first)."""
    old = (CASE / "lugate_typ_1p20V_27C.committed-6b62e3f.lib").read_text()
    # both cut to the one point they share (the old file's grid was "coarse")
    one = lc.Grid("one", (0.0186,), (0.001,), (0.0186,), (0.001,), (0.0186,), 0.0)
    name = "lu_dff_sgb_x1"
    diff = lv.differences(cut(old, name, one), cut(regenerated[(name, "tt")], name, one), [name],
                          **REPEAT)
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
