"""Tests for lugate.flows.drc / lugate.flows.lvs.

Inputs are kit standard cells cut at run time from the kit GDS/CDL into a tmp
dir (never into the repo). Kit runs: 3 DRC + 4 LVS, about a minute in all.
"""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import pytest

from lugate.flows.drc import (
    LATCHUP_RANGE_UM,
    SAFE_GAP_UM,
    DrcReport,
    Violation,
    pack,
    run_drc,
)
from lugate.flows.lvs import parse_subckts, run_lvs, run_lvs_batch

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STD = KIT / "libs.ref/sg13g2_stdcell"
STD_GDS = STD / "gds/sg13g2_stdcell.gds"
STD_CDL = STD / "cdl/sg13g2_stdcell.cdl"

CLEAN_CELLS = [
    "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1",
    "sg13g2_mux2_1", "sg13g2_dfrbp_1", "sg13g2_tiehi",
]
M1, ACTIV, CONT = (8, 0), (1, 0), (6, 0)


# ------------------------------------------------------------------ helpers

def kit_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(STD_GDS))
    return ly


def write_top(ly: kdb.Layout, top: kdb.Cell, path: Path) -> Path:
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    opt.select_cell(top.cell_index())
    ly.write(str(path), opt)
    return path


def copy_cell(ly: kdb.Layout, src: str, new: str) -> kdb.Cell:
    c = ly.create_cell(new)
    c.copy_tree(ly.cell(src))
    return c


def remove_tie(ly: kdb.Layout, cell: kdb.Cell, y_lo: float, y_hi: float) -> None:
    """Erase the Activ and contacts of the rail tie lying within [y_lo, y_hi] um."""
    n = 0
    for lay in (ACTIV, CONT):
        shapes = cell.shapes(ly.layer(*lay))
        for s in list(shapes.each()):
            b = s.dbbox()
            if b.bottom >= y_lo and b.top <= y_hi:
                shapes.erase(s)
                n += 1
    assert n > 0, "no tie shapes found"


def place(parent: kdb.Cell, child: kdb.Cell, x_um: float, y_um: float = 0.0) -> None:
    dbu = parent.layout().dbu
    parent.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(round(x_um / dbu), round(y_um / dbu))))


@pytest.fixture(scope="module")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("flows")


@pytest.fixture(scope="module")
def kit_cdl() -> dict[str, tuple[list[str], str]]:
    return parse_subckts(STD_CDL.read_text())


# ------------------------------------------------------------ pure helpers

def test_pack_geometry():
    ly = kdb.Layout()
    ly.dbu = 0.001
    l1 = ly.layer(8, 0)
    cells = {}
    for i, (w, h) in enumerate([(3.0, 4.0), (50.0, 2.0), (120.0, 7.0), (1.0, 1.0), (300.0, 3.0)]):
        c = ly.create_cell(f"c{i}")
        c.shapes(l1).insert(kdb.DBox(-0.123, 0.456, w - 0.123, h + 0.456))
        cells[c.name] = c
    top, regions = pack(ly, cells, "TOP", row_width_um=200.0)
    assert list(regions) == list(cells)
    assert top.child_instances() == len(cells)
    boxes = list(regions.values())
    for name, box in regions.items():
        # the region is exactly the placed bbox, on the 5 nm grid
        inst = next(i for i in top.each_inst() if i.cell.name == name)
        assert inst.dbbox() == box
        assert inst.trans.disp.x % 5 == 0 and inst.trans.disp.y % 5 == 0
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            dx = max(b.left - a.right, a.left - b.right)
            dy = max(b.bottom - a.top, a.bottom - b.top)
            assert max(dx, dy) >= SAFE_GAP_UM - 1e-9, (a, b)
    # rows: nothing but an over-wide cell extends past the row width
    for name, box in regions.items():
        assert box.right <= 200.0 + 0.005 or box.left < 0.005


def test_pack_refuses_unsafe_gap():
    assert SAFE_GAP_UM > LATCHUP_RANGE_UM
    ly = kdb.Layout()
    c = ly.create_cell("a")
    c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
    with pytest.raises(ValueError):
        pack(ly, {"a": c}, "TOP", gap_um=5.0)


def test_gap_matches_deck_latchup_range():
    import json
    deck = json.loads((KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())
    rules = deck.get("drc_rules", deck)
    assert max(float(rules["LU_a"]), float(rules["LU_b"])) <= LATCHUP_RANGE_UM


def test_report_assign_and_counts():
    v = [
        Violation("M1.a", kdb.DBox(1, 1, 2, 2)),
        Violation("M1.a", kdb.DBox(10, 1, 11, 2)),
        Violation("LU.b", kdb.DBox(50, 50, 51, 51)),
        Violation("M1.b", kdb.DBox(4, 0, 6, 1)),  # touches both a and b
    ]
    rep = DrcReport(v, Path("x.lyrdb"), 0.0)
    assert not rep.clean and DrcReport([], Path("x"), 0.0).clean
    assert rep.by_rule() == {"LU.b": 1, "M1.a": 2, "M1.b": 1}
    per, orphans = rep.assign({"a": kdb.DBox(0, 0, 5, 5), "b": kdb.DBox(5.5, 0, 12, 5), "c": kdb.DBox(0, 20, 5, 25)})
    assert [x.rule for x in per["a"]] == ["M1.a", "M1.b"]
    assert [x.rule for x in per["b"]] == ["M1.a", "M1.b"]
    assert per["c"] == []
    assert [x.rule for x in orphans] == ["LU.b"]


def test_parse_subckts_continuation():
    text = ".SUBCKT foo A B\n+ C VDD VSS\nM1 A B C VSS sg13_lv_nmos w=1u l=130n\n.ENDS\n.subckt bar X\n.ends\n"
    sub = parse_subckts(text)
    assert sub["foo"][0] == ["A", "B", "C", "VDD", "VSS"]
    assert sub["bar"][0] == ["X"]


# ------------------------------------------------------------------ kit DRC

@pytest.mark.kit
def test_drc_packed_kit_cells_clean(work):
    ly = kit_layout()
    top, regions = pack(ly, {n: ly.cell(n) for n in CLEAN_CELLS}, "PACK_CLEAN")
    gds = write_top(ly, top, work / "clean.gds")
    rep = run_drc(gds, work / "drc_clean", topcell="PACK_CLEAN")
    assert rep.lyrdb.exists() and rep.lyrdb.suffix == ".lyrdb"
    assert rep.clean, rep.by_rule()
    print(f"\nDRC {len(CLEAN_CELLS)} packed kit cells: {rep.seconds:.1f} s")


@pytest.mark.kit
def test_drc_faults_assigned_to_their_instance(work):
    """One run holding clean cells and planted faults; each fault must land on its instance."""
    ly = kit_layout()
    inv = ly.cell("sg13g2_inv_1")
    # a 0.10 um wide Metal1 line (2 um long) inside the instance footprint
    m1a = copy_cell(ly, "sg13g2_nand2_1", "fault_m1a")
    x = m1a.dbbox().right + 0.5
    m1a.shapes(ly.layer(*M1)).insert(kdb.DBox(x, 1.0, x + 0.10, 3.0))
    # no substrate tie (VSS rail Activ + contacts gone) -> LU.b
    nosub = copy_cell(ly, "sg13g2_inv_1", "fault_nosub")
    remove_tie(ly, nosub, -0.3, 0.3)
    # no NWell tie (VDD rail) -> LU.a
    nonw = copy_cell(ly, "sg13g2_inv_1", "fault_nonw")
    remove_tie(ly, nonw, 3.5, 4.0)
    # why pack's gap must exceed 20 um: the same tie-less cell 5 um from a
    # healthy cell borrows its neighbour's tie and LU.b goes silent
    masked = ly.create_cell("masked_5um")
    place(masked, nosub, 0.0)
    place(masked, inv, nosub.dbbox().width() + 5.0)
    # the M1 fault placed three times (plain + 2x1 array) in one cell: the kit
    # reports a context-free marker once per cell; we must get one per placement
    multi = ly.create_cell("multi_m1a")
    place(multi, m1a, 0.0)
    dbu = ly.dbu
    multi.insert(kdb.CellInstArray(m1a.cell_index(), kdb.Trans(0, round(30 / dbu)),
                                   kdb.Vector(round(30 / dbu), 0), kdb.Vector(0, 0), 2, 1))

    cells = {"inv": inv, "nand2": ly.cell("sg13g2_nand2_1"), "dfrbp": ly.cell("sg13g2_dfrbp_1"),
             "m1a": m1a, "nosub": nosub, "nonw": nonw, "masked": masked, "multi": multi}
    top, regions = pack(ly, cells, "PACK_FAULTS")
    gds = write_top(ly, top, work / "faults.gds")
    rep = run_drc(gds, work / "drc_faults")
    print(f"\nDRC faults run: {rep.summary()}")
    per, orphans = rep.assign(regions)
    rules = {k: sorted({v.rule for v in vs}) for k, vs in per.items()}

    assert orphans == []
    assert rules["inv"] == rules["nand2"] == rules["dfrbp"] == []
    assert rules["m1a"] == ["M1.a"]
    assert rules["nosub"] == ["LU.b"]
    assert rules["nonw"] == ["LU.a"]
    assert rules["masked"] == [], "tie 5 um away should mask LU.b (documents the gap choice)"
    assert rules["multi"] == ["M1.a"] and len(per["multi"]) == 3
    # the M1.a marker sits on the planted line, in top coordinates
    line = kdb.DBox(x, 1.0, x + 0.10, 3.0).moved(regions["m1a"].p1 - m1a.dbbox().p1)
    assert any(v.box.overlaps(line) or v.box == line for v in per["m1a"])
    assert rep.by_rule() == {"LU.a": 1, "LU.b": 1, "M1.a": 4}


@pytest.mark.kit
def test_drc_crash_raises(work):
    junk = work / "junk.gds"
    junk.write_text("this is not a GDS file")
    with pytest.raises(RuntimeError):
        run_drc(junk, work / "drc_junk")


# ------------------------------------------------------------------ kit LVS

@pytest.fixture(scope="module")
def inv_files(work, kit_cdl):
    ly = kit_layout()
    gds = write_top(ly, ly.cell("sg13g2_inv_1"), work / "sg13g2_inv_1.gds")
    cdl = work / "sg13g2_inv_1.cdl"
    cdl.write_text(kit_cdl["sg13g2_inv_1"][1])
    return gds, cdl


@pytest.mark.kit
def test_lvs_single_match_and_mismatch(work, inv_files):
    gds, cdl = inv_files
    order = parse_subckts(cdl.read_text())["sg13g2_inv_1"][0]   # a kit cell: the kit's order
    ok = run_lvs(gds, cdl, work / "lvs_inv", ports=order)
    assert ok.match and ok.circuits == {"sg13g2_inv_1": "Match"}
    assert ok.lvsdb.suffix == ".lvsdb" and ok.log.exists()
    bad_cdl = work / "inv_bad.cdl"
    text = cdl.read_text()
    assert "w=740.00n" in text
    bad_cdl.write_text(text.replace("w=740.00n", "w=800.00n"))
    bad = run_lvs(gds, bad_cdl, work / "lvs_inv_bad", ports=order)  # the runner exits 0 here
    assert not bad.match and bad.circuits["sg13g2_inv_1"] != "Match"
    print(f"\nLVS one cell: {ok.seconds:.1f} s / {bad.seconds:.1f} s")


BATCH = ["sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1"]


def _batch_inputs(kit_cdl, inv_files):
    ly = kit_layout()
    cells = {n: (ly.cell(n), kit_cdl[n][1]) for n in BATCH}
    gds, cdl = inv_files
    cells["sg13g2_inv_1"] = (gds, cdl)  # one entry given as files
    return ly, cells


def _kit_ports(kit_cdl):
    """Kit cells are not the library's: their port order is the kit CDL's own."""
    return {n: kit_cdl[n][0] for n in BATCH + ["sg13g2_inv_1"]}


@pytest.mark.kit
def test_lvs_batch_all_match(work, kit_cdl, inv_files):
    ly, cells = _batch_inputs(kit_cdl, inv_files)
    res = run_lvs_batch(cells, work / "lvs_batch", ports=_kit_ports(kit_cdl))
    assert set(res) == set(cells)
    assert {n: r.match for n, r in res.items()} == {n: True for n in cells}, \
        {n: r.circuits for n, r in res.items()}
    print(f"\nLVS batch of {len(cells)} cells: {next(iter(res.values())).seconds:.1f} s")


@pytest.mark.kit
def test_lvs_batch_isolates_mismatch(work, kit_cdl, inv_files):
    ly, cells = _batch_inputs(kit_cdl, inv_files)
    victim = "sg13g2_nand2_1"
    text = kit_cdl[victim][1]
    assert text.count("w=740.00n") == 2
    cells[victim] = (cells[victim][0], text.replace("w=740.00n", "w=800.00n", 1))
    res = run_lvs_batch(cells, work / "lvs_batch_bad", ports=_kit_ports(kit_cdl))
    assert not res[victim].match
    assert res[victim].failed == [victim]
    assert all(r.match for n, r in res.items() if n != victim), {n: r.circuits for n, r in res.items()}


def test_drc_crash_is_told_from_a_result():
    """A klayout segfault inside the kit runner is rerun; exit 1 with markers is a result."""
    from types import SimpleNamespace as P

    from lugate.flows import drc

    seg = P(returncode=1, stdout="", stderr="... returned non-zero exit status 139.\n")
    assert drc._crashed(seg)
    assert drc._crashed(P(returncode=-11, stdout="", stderr=""))
    # KLayout's own crash handler (seen under load): exit 11 and a crash log line
    assert drc._crashed(P(returncode=1, stdout="", stderr="Crash log written to /root/.klayout/"
                          "klayout_crash.log\n... returned non-zero exit status 11.\n"))
    assert not drc._crashed(P(returncode=1, stdout="", stderr="M1.b violations"))
    assert not drc._crashed(P(returncode=0, stdout="", stderr=""))
