"""The sequential cells pass the kit DRC (full deck, --no_density) and LVS, and abut with every
primitive on both sides, in a row mirrored about VSS and VDD as well."""
import klayout.db as kdb
import pytest

from lugate import signoff
from lugate.build import fixed_cells
from lugate.cells.sequential import LIBRARY
from lugate.flows.drc import run_drc
from lugate.tech.template import row_height

ROW_GAP = 10_000   # dbu between stacked abutment rows (far beyond any spacing rule)


@pytest.fixture(scope="module")
def seq():
    return signoff.draw([("seq", {"cell": name}) for name in LIBRARY])


def test_library_has_the_issue_cells():
    assert {"lu_dff_sg_x1", "lu_dlat_sg_x1", "lu_dlat_sg_x2", "lu_dlat_tg_x1",
            "lu_dlatn_sg_x1", "lu_dlatr_sg_x1"} <= set(LIBRARY)


def test_sequential_drc_clean(seq, build_dir):
    bad, stray = signoff.drc(seq, build_dir / "seq_drc")
    assert not bad and not stray, bad


def test_sequential_lvs_match(seq, build_dir):
    bad = signoff.lvs(seq, build_dir / "seq_lvs")
    assert not bad, bad


def test_sequential_abut_every_primitive(seq, build_dir):
    ly = seq.layout
    prims = [signoff.draw([(fam, {**params, "cell": cell})]) for fam, cell, params in fixed_cells()]
    pcells = []
    for b in prims:  # copy each primitive into the sequential layout
        (name, cell), = b.cells.items()
        c = ly.create_cell(name)
        c.copy_tree(cell)
        pcells.append(c)
    H = row_height()
    li = ly.layer(189, 4)

    def width(c):
        return c.bbox_per_layer(li).width()

    # every row in one GDS (one kit DRC run), rows ROW_GAP apart; markers map back by region
    top = ly.create_cell("ABUT_SEQ")
    regions, y0 = {}, 0
    for name, s in seq.cells.items():
        x = 0
        row = []
        for p in pcells:  # p s p' s ... : every primitive on both sides of the cell
            row += [p, s]
        row.append(pcells[0])
        for c in row:
            w = width(c)
            top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(kdb.Trans.R0, x, y0)))
            top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(kdb.Trans.M0, x, y0)))
            top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(kdb.Trans.R180, x + w, y0 + 2 * H)))
            x += w
        regions[name] = kdb.DBox(-1.0, (y0 - H) * ly.dbu - 1.0, x * ly.dbu + 1.0, (y0 + 2 * H) * ly.dbu + 1.0)
        y0 += 3 * H + ROW_GAP
    gds = build_dir / "abut_seq.gds"
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    opt.select_cell(top.cell_index())
    ly.write(str(gds), opt)
    rep = run_drc(gds, build_dir / "abut_seq_drc", top.name)
    per, orphans = rep.assign(regions)
    dirty = {name: sorted({v.rule for v in vs}) for name, vs in per.items() if vs}
    assert not dirty and not orphans, (dirty, [v.rule for v in orphans])
