"""Liberty view (issue 6): the committed files lib/lugate_*.lib (written by `make liberty`).

* every file parses back with liberty-parser, reads in OpenSTA (read_liberty) and in yosys
  (read_liberty -lib) without errors, and carries every lugate fixed cell;
* leakage: the files' cell_leakage_power equals a fresh .op of the same extracted cell at each
  corner (sample cells), and leakage rises -40 -> 27 -> 125 C at one process and supply (the
  three files differ in process and supply too; see the leakage section);
* planted fault: with the 125 C leakage replaced by the 27 C value the file check fails;
* the glitch-free clock mux lu_gfmux2: its model's structure (CLK0/CLK1 -> CLK_OUT arcs with
  their `when`, no arc on S, 8 leakage states, dont_use) in every file.

Every delay table is re-simulated by tests/test_liberty_arcs.py; that the files are what the
generator makes from today's cells is tests/test_liberty_regen.py.

LUGATE_LIB_DIR=<dir> runs every check on the three files in <dir> instead of lib/.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lugate import parallel
from lugate.char import liberty as kl
from lugate.views import liberty_char as lc


ROOT = Path(__file__).resolve().parents[1]
# LUGATE_LIB_DIR: check another set of the three files (e.g. a spliced copy) instead of lib/
LIB_DIR = Path(os.environ.get("LUGATE_LIB_DIR", ROOT / "lib"))
ORDER = ("ff", "tt", "ss")          # -40, 27, 125 C
FILES = {k: LIB_DIR / f"{lc.CORNERS[k][1]}.lib" for k in ORDER}
# fresh simulation vs table: the larger of 3 % and 2 ps (same netlist; the independent deck
# differs from the harness in time step and ramp breakpoints)
SPOT_REL, SPOT_ABS = 0.03, 0.002   # -, ns


@pytest.fixture(scope="module")
def libs():
    return {k: kl.load(str(p)) for k, p in FILES.items()}


def _cells(lib) -> dict:
    return {str(c.args[0]).strip('"'): c for c in lib.get_groups("cell")}


@pytest.mark.parametrize("corner", ORDER)
def test_parses_with_every_cell(libs, corner):
    lib = libs[corner]
    names = set(_cells(lib))
    want = {c.name for c in lc.cell_list()}
    assert want <= names, f"missing cells: {sorted(want - names)}"
    c, _ = lc.CORNERS[corner]
    assert float(lib["nom_temperature"]) == c.temp and float(lib["nom_voltage"]) == c.vdd


@pytest.mark.parametrize("corner", ORDER)
def test_reads_in_opensta(corner, tmp_path):
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {FILES[corner]}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n"
                   "exit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not re.search(r"^(Error|Warning)", out, re.M), out
    n = int(re.search(r"CELLS (\d+)", out).group(1))
    assert n == len(lc.cell_list())


@pytest.mark.parametrize("corner", ORDER)
def test_reads_in_yosys(corner):
    r = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {FILES[corner]}; stat"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "ERROR" not in r.stdout + r.stderr


# ------------------------------------------------------------------ leakage
# The three files are three different processes and supplies (ff 1.32 V at -40 C, tt 1.20 V at
# 27 C, ss 1.08 V at 125 C), so a cell's cell_leakage_power need not rise from file to file: the
# kit's own sg13g2_tiehi gives 230.9 / 58.1 / 14.3 pW (fast / typ / slow), because a tie cell has
# no off transistor and its leakage is gate tunnelling, which follows supply and process, not
# temperature.  Temperature alone is checked at one process and supply (tt, 1.20 V) on fresh
# .op runs of the extracted cells; the files are checked against fresh .op runs at their own
# corners, which is what catches a 125 C value copied from 27 C.
LEAK_CELLS = ("lu_nand2_x1", "lu_tiehi", "lu_dff_sg_x1")
LEAK_REL = 0.02          # file vs fresh .op (same netlist, same states; rounding only)


@pytest.fixture(scope="module")
def leak_cells():
    from concurrent.futures import ThreadPoolExecutor
    want = [c for c in lc.cell_list() if c.name in LEAK_CELLS]
    with ThreadPoolExecutor(parallel.jobs(len(want))) as ex:
        got = list(ex.map(lambda c: lc.prepare(c, ROOT / "build" / "tests" / "liberty_cells"), want))
    return {p.cell.name: p for p in got}


def fresh_leakage(p, corner) -> float:
    """Mean supply leakage in pW over the cell's forced states (the Liberty's cell_leakage)."""
    from lugate.char import bench
    rows = bench.leakage(p.leak_spec or p.spec, corner)
    return float(np.mean([r["power"] for r in rows])) * 1e12


def leakage_mismatches(libs: dict, leak_cells: dict) -> list:
    """[(corner, cell, file pW, fresh pW)] where a file's cell_leakage_power is not the fresh
    .op value of the same extracted cell at that file's corner."""
    bad = []
    for k, lib in libs.items():
        cells = _cells(lib)
        for name, p in leak_cells.items():
            v = float(cells[name]["cell_leakage_power"])
            f = fresh_leakage(p, lc.CORNERS[k][0])
            if abs(v - f) > LEAK_REL * f:
                bad.append((k, name, v, f))
    return bad


@pytest.mark.kit
def test_leakage_in_files_matches_fresh_op(libs, leak_cells):
    assert not leakage_mismatches(libs, leak_cells)


@pytest.mark.kit
def test_leakage_rises_with_temperature(leak_cells):
    """-40 -> 27 -> 125 C at one process and supply (tt, 1.20 V): every forced state of each
    sample cell (combinational, tie, flip-flop) leaks more when hotter."""
    from lugate.char import bench, cells
    for name, p in leak_cells.items():
        rows = {t: bench.leakage(p.leak_spec or p.spec, cells.corner("tt", t, 1.2))
                for t in (-40, 27, 125)}
        for i in range(len(rows[27])):
            v = [rows[t][i]["power"] for t in (-40, 27, 125)]
            assert v[0] < v[1] < v[2], (name, rows[27][i]["state"], v)


@pytest.mark.kit
def test_planted_fault_leakage_125_equals_27(libs, leak_cells):
    """The 125 C file with every cell_leakage_power replaced by the 27 C value must fail."""
    tt = _cells(libs["tt"])
    faulty = kl.load.__wrapped__(str(FILES["ss"]))   # a private copy to modify
    n = 0
    for name, c in _cells(faulty).items():
        if c["cell_leakage_power"] is not None and name in tt:
            c["cell_leakage_power"] = tt[name]["cell_leakage_power"]
            n += 1
    assert n > 0
    bad = leakage_mismatches({"ss": faulty}, leak_cells)
    assert {b[1] for b in bad} == set(LEAK_CELLS), bad


@pytest.mark.parametrize("corner", ORDER)
def test_yosys_clockgate_picks_lu_icg(corner):
    """yosys `clockgate -liberty` must select one of our clock gates for an enabled register."""
    v = ROOT / "tests" / "cases" / "cg_posedge_en.v"
    r = subprocess.run(["yosys", "-p", f"read_verilog {v}; proc; opt; "
                        f"clockgate -liberty {FILES[corner]}; stat"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"Selected rising edge ICG \\lu_icg", r.stdout), r.stdout[-2000:]


# ------------------------------------------------------------------ glitch-free clock mux
MUX_CELLS = ("lu_gfmux2_x1", "lu_gfmux2_x2")
MUX_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def _s(x) -> str:
    return str(x).strip('"')


def _when_states(expr: str) -> set:
    import itertools
    return {bits for bits in itertools.product((0, 1), repeat=3)
            if kl.eval_when(expr, dict(zip(("CLK0", "CLK1", "S"), bits)))}


@pytest.mark.parametrize("corner", ORDER)
def test_gfmux_model(libs, corner):
    """lu_gfmux2_x1/_x2: CLK0 -> CLK_OUT (when !S) and CLK1 -> CLK_OUT (when S), positive_unate,
    combinational, on the grid of the other combinational cells (lu_inv_x1's A->Y), finite and
    positive, delays and transitions growing with the load; S with a capacitance and no timing
    arc; clocks marked; one leakage value per settled state (all 8); internal power of both
    clocks; dont_use (the function is the settled mux only)."""
    lib = libs[corner]
    cells = _cells(lib)
    ri1, ri2, _ = kl.table(lib, "lu_inv_x1", "Y", "A", "combinational", "cell_rise")
    for name in MUX_CELLS:
        assert name in cells, f"{name} missing from {FILES[corner]}"
        c = cells[name]
        assert _s(c["dont_use"]) == "true", name
        out = kl.pin(c, "CLK_OUT")
        assert _s(out["function"]).replace(" ", "") == "(CLK0&!S)|(CLK1&S)", name
        arcs = {_s(t["related_pin"]): t for t in out.get_groups("timing")}
        assert set(arcs) == {"CLK0", "CLK1"}, (name, set(arcs))
        for ck, when in (("CLK0", "!S"), ("CLK1", "S")):
            t = arcs[ck]
            assert _s(t["timing_sense"]) == "positive_unate" and \
                _s(t["timing_type"]) == "combinational" and _s(t["when"]) == when, (name, ck)
            for what in MUX_TABLES:
                i1, i2, v = kl.table(lib, name, "CLK_OUT", ck, "combinational", what)
                assert np.allclose(i1, ri1) and np.allclose(i2, ri2), (name, ck, what, i1, i2)
                assert v.shape == (len(i1), len(i2)) and np.all(np.isfinite(v)) and np.all(v > 0)
                assert np.all(np.diff(v, axis=1) > 0), (name, ck, what, v)   # grows with load
        s = kl.pin(c, "S")
        assert not s.get_groups("timing") and float(s["capacitance"]) > 0, name
        for ck in ("CLK0", "CLK1"):
            p = kl.pin(c, ck)
            assert _s(p["clock"]) == "true" and float(p["capacitance"]) > 0, (name, ck)
            assert p.get_groups("internal_power"), (name, ck)   # while not selected
        leak = c.get_groups("leakage_power")
        covered = [_when_states(_s(lp["when"])) for lp in leak]
        assert len(leak) == 8 and all(len(x) == 1 for x in covered) and \
            set().union(*covered) == _when_states("CLK0|!CLK0"), name
        vals = [float(lp["value"]) for lp in leak]
        assert min(vals) > 0
        assert abs(float(c["cell_leakage_power"]) - np.mean(vals)) <= 1e-3 * np.mean(vals)
        related = {_s(ip["related_pin"]) for ip in out.get_groups("internal_power")}
        assert related == {"CLK0", "CLK1"}, (name, related)


@pytest.mark.parametrize("corner", ORDER)
def test_dont_use_follows_seq_designs(libs, corner):
    """Every cell of seq_designs.DONT_USE is dont_use in every file, its reason in a comment
    beside it; the flip-flop synthesis maps to and the latches held to targets are not."""
    from lugate.cells import seq_designs as sd
    cells = _cells(libs[corner])
    text = FILES[corner].read_text()
    for name, reason in sd.DONT_USE.items():
        assert _s(cells[name]["dont_use"]) == "true", (corner, name)
        body = text[text.index(f"cell ({name})"):]
        head = body[:body.index("dont_use : true")]
        assert " ".join(reason.split()[:4]) in " ".join(head.split()), (corner, name, reason)
    for name in (sd.MAPPED_FF, *sd.LATCHES):
        assert cells[name]["dont_use"] is None, (corner, name)


# ------------------------------------------------------------------ sampled inputs, table range
# Issue 48.  What a cell latches or samples comes from its function in the cell catalog
# (views.liberty_char.cell_list), not from the file under test: a file that leaves out a whole
# check, or a sampled pin, is named.  The clock mux's S is the one input sampled by a cell and
# not timed, by design: each side takes it through a two-stage synchroniser on its own clock
# (MUX_COMMENT in views/liberty.py, the file's comment on lu_gfmux2); STA checks no timing on
# it.  Recovery/removal of RESET_B (lu_dlatr_sg_x1, an asynchronous clear) is not
# characterised: README, `lib/*.lib`, "Not timed".
FIXTURE_46 = ROOT / "tests" / "fixtures" / "c-lib-regen" / "lugate_typ_1p20V_27C.committed-6b62e3f.lib"


def sampled_inputs(c) -> tuple[list, str | None, str | None]:
    """(inputs the cell's function latches or samples, the clock pin, the edge STA checks them
    at: "rising" | "falling") of a views.liberty_char.LibCell."""
    f = c.function
    ins = [p for p, d in c.ports.items() if d == "input"]
    used = lambda expr: [p for p in ins if re.search(rf"\b{p}\b", expr)]
    if c.kind == "dff_pos":
        ck = f["clocked_on"]
        return used(f["next_state"]), ck.lstrip("!"), "falling" if ck.startswith("!") else "rising"
    if c.kind in ("latch_high", "latch_low"):      # checked at the closing edge
        en = f["enable"]
        return used(f["data_in"]), en.lstrip("!"), "rising" if en.startswith("!") else "falling"
    if c.kind in ("icg_pos", "icg_neg"):           # EN and the test enable go into one latch
        return ([f["enable"]] + ([f["test"]] if f.get("test") else []), f["clock"],
                "rising" if c.kind == "icg_pos" else "falling")
    return [], None, None


def unchecked_inputs(lib, cells) -> list[str]:
    """Every sampled input of ``cells`` (sampled_inputs) that lacks a setup_<edge> or
    hold_<edge> group against its clock, or a rise_constraint or fall_constraint in one."""
    out = []
    for c in cells:
        ins, ck, edge = sampled_inputs(c)
        for p in ins:
            try:
                pin = kl.pin(kl.cell(lib, c.name), p)
            except KeyError:
                out.append(f"{c.name} {p}: not in the file")
                continue
            for w in ("setup", "hold"):
                ts = [t for t in pin.get_groups("timing") if _s(t["related_pin"]) == ck
                      and _s(t["timing_type"]) == f"{w}_{edge}"]
                if len(ts) != 1:
                    out.append(f"{c.name} {p}: {len(ts)} {w}_{edge} groups against {ck}")
                    continue
                have = {g.group_name for g in ts[0].groups}
                out += [f"{c.name} {p}: {w}_{edge} against {ck} has no {e}"
                        for e in ("rise_constraint", "fall_constraint") if e not in have]
    return out


def test_sampled_inputs_from_the_catalog():
    """The catalog gives every flip-flop, latch and clock gate its sampled inputs (17 pins of
    16 cells); a cell list without them would make the check below empty."""
    got = {(c.name, p) for c in lc.cell_list() for p in sampled_inputs(c)[0]}
    want = {(n, "D") for n in ("lu_dff_sg_x1", "lu_dff_sgb_x1", "lu_dff_tg_x1", "lu_dgff_x1",
                               "lu_dlat_sg_x1", "lu_dlat_sg_x2", "lu_dlatn_sg_x1",
                               "lu_dlatr_sg_x1", "lu_dlat_tg_x1")} | \
        {(n, "EN") for n in ("lu_icg_x1", "lu_icg_x2", "lu_icg_x4", "lu_icgs_x1", "lu_icgs_x2",
                             "lu_icgn_x1")} | {("lu_icgs_x1", "SE"), ("lu_icgs_x2", "SE")}
    assert got == want, (got ^ want)


@pytest.mark.parametrize("corner", ORDER)
def test_every_sampled_input_has_setup_and_hold(libs, corner):
    assert unchecked_inputs(libs[corner], lc.cell_list()) == []


def test_issue_48_file_lacks_se_checks():
    """Issue 48's case: the typ file committed at 6b62e3f times EN of lu_icgs but not SE."""
    lib = kl.load(str(FIXTURE_46))
    bad = unchecked_inputs(lib, lc.cell_list())
    assert sorted(bad) == [f"{n} SE: 0 {w}_rising groups against CLK"
                           for n in ("lu_icgs_x1", "lu_icgs_x2") for w in ("hold", "setup")], bad


def _without(text: str, cell: str, pin: str, what: str) -> str:
    """``text`` with the first group ``what`` (a timing_type, or rise_/fall_constraint inside
    the hold group) of ``pin`` in ``cell`` removed."""
    from lugate.views import liberty as lv
    a, end = lv._groups(text, "cell")[cell]
    a = text.index(f"pin ({pin})", a, end)
    if what.endswith("_constraint"):
        a = text.index("timing_type : hold_", a, end)
    else:
        a = text.index(f"timing_type : {what};", a, end)
        a = text.rindex("timing ()", 0, a)
    b = text.index(f"{what} (", a) if what.endswith("_constraint") else a
    depth, k = 0, text.index("{", b)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
        k += 1
    return text[:b] + text[k + 1:]


@pytest.mark.parametrize("cell,pin,what", [
    ("lu_dlatn_sg_x1", "D", "setup_rising"), ("lu_icgs_x2", "SE", "hold_rising"),
    ("lu_icgn_x1", "EN", "rise_constraint"), ("lu_dff_tg_x1", "D", "fall_constraint")])
def test_a_dropped_check_is_named_alone(tmp_path, cell, pin, what):
    """A copy of the typ file with one check (or one of its two tables) of one pin removed:
    that pin, and nothing else, is named."""
    p = tmp_path / "t.lib"
    p.write_text(_without(FILES["tt"].read_text(), cell, pin, what))
    bad = unchecked_inputs(kl.load(str(p)), lc.cell_list())
    assert len(bad) == 1 and bad[0].startswith(f"{cell} {pin}:"), bad


TEMPLATE_VAR = {"input_net_transition": "slew", "constrained_pin_transition": "slew",
                "related_pin_transition": "slew", "total_output_net_capacitance": "load"}


def outside_tables(lib) -> list[str]:
    """Where STA would read past a table inside the range the file allows: a table whose slew
    index (input, constrained or related pin transition) ends below default_max_transition, or
    whose load index ends below an output's max_capacitance, or a slew index of one point (a
    constraint that cannot follow the clock's slew).  One line per table."""
    max_tr = float(lib["default_max_transition"])
    tpl = {_s(t.args[0]): t for t in lib.get_groups("lu_table_template")}
    out = []
    for c in lib.get_groups("cell"):
        for p in c.get_groups("pin"):
            cap = p["max_capacitance"]
            for t in p.get_groups("timing"):
                for g in t.groups:
                    if not g.args or _s(g.args[0]) not in tpl:
                        continue
                    tp = tpl[_s(g.args[0])]
                    where = (f"{_s(c.args[0])}/{_s(p.args[0])} {_s(t['timing_type'])} "
                             f"{_s(t['related_pin'])} {g.group_name}")
                    bad = []
                    for k in (1, 2, 3):
                        var = tp[f"variable_{k}"]
                        if var is None:
                            break
                        kind = TEMPLATE_VAR.get(_s(var))
                        src = g if g[f"index_{k}"] is not None else tp
                        ix = np.array(src.get_array(f"index_{k}")).ravel()
                        if kind == "slew" and (len(ix) < 2 or ix[-1] < max_tr - 1e-9):
                            bad.append(f"slew index {k} ends at {ix[-1]:g} ns ({len(ix)} "
                                       f"points), max_transition {max_tr:g} ns")
                        if kind == "load" and cap is not None and ix[-1] < float(cap) - 1e-9:
                            bad.append(f"load index {k} ends at {ix[-1]:g} pF, "
                                       f"max_capacitance {float(cap):g} pF")
                    if bad:
                        out.append(f"{where}: " + "; ".join(bad))
    return out


@pytest.mark.parametrize("corner", ORDER)
def test_tables_cover_the_range_the_file_allows(libs, corner):
    assert outside_tables(libs[corner]) == []


def test_issue_48_file_reads_past_its_tables():
    """6b62e3f's typ file allowed 2.5074 ns and 0.3 pF with 2x2 tables ending at 0.3294 ns,
    0.0648 pF and one-point setup/hold tables: every timing table of it is named."""
    bad = outside_tables(kl.load(str(FIXTURE_46)))
    assert ("lu_dlat_sg_x1/D hold_falling GATE rise_constraint: slew index 1 ends at 0.0186 ns "
            "(1 points), max_transition 2.5074 ns; slew index 2 ends at 0.0186 ns (1 points), "
            "max_transition 2.5074 ns") in bad, bad
    assert ("lu_nand2_x1/Y combinational A cell_rise: slew index 1 ends at 0.3294 ns (2 points), "
            "max_transition 2.5074 ns; load index 2 ends at 0.0648 pF, max_capacitance 0.3 pF"
            ) in bad, bad
    timing = sum(len(t.groups) for c in kl.load(str(FIXTURE_46)).get_groups("cell")
                 for p in c.get_groups("pin") for t in p.get_groups("timing"))
    assert len(bad) == timing, (len(bad), timing)


RANGE_TOY = """library (x) {
  default_max_transition : %s;
  lu_table_template (d2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.0"); index_2 ("0.01, 0.2"); }
  lu_table_template (c2) { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("0.1, 1.0"); index_2 ("0.1, 1.0"); }
  cell (c) {
    pin (D) { direction : input;
      timing () { related_pin : "CK"; timing_type : hold_rising;
        rise_constraint (c2) { index_1 ("0.1, 1.0"); index_2 ("0.1, %s"); values ("0, 0", "0, 0"); }
        fall_constraint (c2) { values ("0, 0", "0, 0"); } } }
    pin (Y) { direction : output; max_capacitance : %s;
      timing () { related_pin : "A"; timing_type : combinational;
        cell_rise (d2) { values ("1, 2", "3, 4"); }
        cell_fall (d2) { index_1 ("0.1, 1.0"); index_2 ("0.01, %s"); values ("1, 2", "3, 4"); } } }
  }
}
"""


@pytest.mark.parametrize("max_tr,clk_end,cap,load_end,named", [
    ("1.0", "1.0", "0.2", "0.2", []),
    ("1.001", "1.0", "0.2", "0.2", ["D hold_rising CK rise_constraint",
                                    "D hold_rising CK fall_constraint",
                                    "Y combinational A cell_rise", "Y combinational A cell_fall"]),
    ("1.0", "0.999", "0.2", "0.2", ["D hold_rising CK rise_constraint"]),
    ("1.0", "1.0", "0.2001", "0.2", ["Y combinational A cell_rise", "Y combinational A cell_fall"]),
    ("1.0", "1.0", "0.2", "0.1999", ["Y combinational A cell_fall"]),
    ("0.999", "1.0", "0.1999", "0.2", []),
])
def test_range_limit_each_side(tmp_path, max_tr, clk_end, cap, load_end, named):
    """Each limit just past (one table's index ends 0.1 % short, or the file allows 0.1 % more)
    and just inside; only the tables short of the limit are named."""
    p = tmp_path / "r.lib"
    p.write_text(RANGE_TOY % (max_tr, clk_end, cap, load_end))
    bad = outside_tables(kl.load(str(p)))
    assert sorted(b.split(":")[0].split("/", 1)[1] for b in bad) == sorted(named), bad


def test_one_point_constraint_is_named(tmp_path):
    text = (RANGE_TOY % ("1.0", "1.0", "0.2", "0.2")).replace(
        'index_2 ("0.1, 1.0"); values ("0, 0", "0, 0")', 'index_2 ("1.0"); values ("0", "0")')
    p = tmp_path / "r.lib"
    p.write_text(text)
    bad = outside_tables(kl.load(str(p)))
    assert len(bad) == 1 and "(1 points)" in bad[0] and "rise_constraint" in bad[0], bad


@pytest.mark.parametrize("order", [0, 1])
def test_table_range_takes_the_smallest_last_index(order):
    """views.liberty.table_range on two cells with unequal tables, in both orders: the smaller
    last slew over delay and constraint indices, the smaller last load; a cell without tables
    (a filler) does not count; no table at all is an error."""
    from lugate.views import liberty as lv
    a = {"arcs": [1], "slews": [0.0186, 2.5074], "loads": [0.001, 0.3],
         "constraints": {"x": 1}, "constraint_index": [0.0186, 1.263]}
    b = {"arcs": [1], "slews": [0.0186, 0.6408], "loads": [0.001, 0.18],
         "constraints": {}, "constraint_index": [0.0186]}
    fill = {"area": 1.0}
    cells = [("a", a), ("b", b), ("f", fill)]
    chars = dict(cells if order == 0 else cells[::-1])
    assert lv.table_range(chars) == (0.6408, 0.18)
    a2 = dict(a, constraint_index=[0.0186, 0.3294])
    chars = dict([("a", a2), ("b", b)] if order == 0 else [("b", b), ("a", a2)])
    assert lv.table_range(chars) == (0.3294, 0.18)
    with pytest.raises(ValueError, match="no delay table"):
        lv.table_range({"f": fill})


def test_a_cell_missing_from_the_file_is_named(tmp_path):
    from lugate.views import liberty as lv
    text = FILES["tt"].read_text()
    a, b = lv._groups(text, "cell")["lu_icg_x2"]
    p = tmp_path / "t.lib"
    p.write_text(text[:a] + text[b:])
    bad = unchecked_inputs(kl.load(str(p)), lc.cell_list())
    assert bad == ["lu_icg_x2 EN: not in the file"], bad


def test_a_file_without_its_range_is_an_error(tmp_path):
    """A file with no default_max_transition has no range to check against: an error, never a
    pass."""
    p = tmp_path / "t.lib"
    p.write_text(re.sub(r"default_max_transition : [\d.]+;\n", "", FILES["tt"].read_text()))
    with pytest.raises(TypeError):
        outside_tables(kl.load(str(p)))
