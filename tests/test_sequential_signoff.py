"""The sequential cells pass the kit DRC (full deck, --no_density) and LVS, and abut with every
primitive on both sides, in a row mirrored about VSS and VDD as well. Their Metal2/Metal3 keep
out of the band along the rails where a block's power grid puts its via pads
(signoff.rail_band), or NOT_MET.toml lists the cell (row ``<cell>.rail_band``); planted shapes
just past and just inside the band, and the kit DRC under such pads on planted cells."""
import klayout.db as kdb
import pytest

from lugate import notmet, signoff
from lugate.build import fixed_cells
from lugate.cells.sequential import LIBRARY
from lugate.flows.drc import run_drc
from lugate.tech.template import row_height, template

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


def _drc_by_region(ly, top, stem, regions):
    """One kit DRC run of ``top`` (written to <stem>.gds, run in <stem>_drc); its markers per
    region name, and those in no region."""
    gds = stem.parent / f"{stem.name}.gds"
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    opt.select_cell(top.cell_index())
    ly.write(str(gds), opt)
    rep = run_drc(gds, stem.parent / f"{stem.name}_drc", top.name)
    return rep.assign(regions)


def _grid_pads(top, ly, length, rails):
    """The power grid's via pads on Metal2 and Metal3 along each rail line (y), as tall as the
    rail, over the whole row: a pad may sit at any x in a block."""
    w = template()["rails"]["width"]
    for _, ld in signoff.RAIL_BAND_LAYERS:
        li = ly.layer(*ld)
        for y in rails:
            top.shapes(li).insert(kdb.Box(-500, y - w // 2, length + 500, y + w // 2))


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
    per, orphans = _drc_by_region(ly, top, build_dir / "abut_seq", regions)
    dirty = {name: sorted({v.rule for v in vs}) for name, vs in per.items() if vs}
    assert not dirty and not orphans, (dirty, [v.rule for v in orphans])


def test_sequential_cells_keep_the_rail_band(seq):
    """No Metal2/Metal3 of a sequential cell in the rail band (signoff.rail_band_violations),
    each cell on its own: a cell inside it fails unless its NOT_MET.toml row is there."""
    for name, c in seq.cells.items():
        bad = signoff.rail_band_violations(seq.layout, c)
        notmet.check(f"{name}.rail_band", not bad, "; ".join(bad) or "clear")


def _planted(cell_name, layer, edge, gap_um, length_um=1.2):
    """A copy of a sequential cell with one Metal2/Metal3 box ``gap_um`` from the rail's inner
    edge (bottom or top), ``length_um`` long (past Mn.e's 1 µm run)."""
    b = signoff.draw([("seq", {"cell": cell_name})])
    ly = b.layout
    (name, cell), = b.cells.items()
    box = cell.bbox_per_layer(ly.layer(189, 4))
    half = template()["rails"]["width"] // 2
    g, L, h = int(round(gap_um * 1000)), int(round(length_um * 1000)), 200
    x0 = box.left + 400
    y0 = box.bottom + half + g if edge == "bottom" else box.top - half - g - h
    ld = dict(signoff.RAIL_BAND_LAYERS)[layer]
    cell.shapes(ly.layer(*ld)).insert(kdb.Box(x0, y0, x0 + L, y0 + h))
    return ly, cell


@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_rail_band_limit(layer, edge):
    """Mn.e (0.24 um) from the rail's edge is inside the band's limit; 0.23 um is past it, on
    each layer and at each edge, and the line names the cell, layer and edge."""
    ly, cell = _planted("lu_dff_sg_x1", layer, edge, 0.24)
    assert signoff.rail_band_violations(ly, cell) == []
    ly, cell = _planted("lu_dff_sg_x1", layer, edge, 0.23)
    bad = signoff.rail_band_violations(ly, cell)
    assert len(bad) == 1 and layer in bad[0] and edge in bad[0] and "0.450 um" in bad[0], bad


def test_rail_band_one_cell_of_several():
    """Three cells, one planted past the band: only that one is named."""
    lines = []
    for name, gap in (("lu_dff_sg_x1", 0.24), ("lu_dlat_sg_x1", 0.23), ("lu_icgn_x1", 0.24)):
        ly, cell = _planted(name, "Metal2", "bottom", gap)
        lines += signoff.rail_band_violations(ly, cell)
    assert len(lines) == 1 and lines[0].startswith("lu_dlat_sg_x1:"), lines


@pytest.mark.parametrize("order", [(0.08, 0.18), (0.18, 0.08)])
def test_rail_band_names_the_nearest_shape(order):
    """Two shapes in the band at unequal distances, in both orders: the line gives the nearer."""
    ly, cell = _planted("lu_dff_sg_x1", "Metal2", "bottom", order[0], 0.5)
    box = cell.bbox_per_layer(ly.layer(189, 4))
    g = int(round(order[1] * 1000)) + template()["rails"]["width"] // 2
    cell.shapes(ly.layer(10, 0)).insert(kdb.Box(box.left + 2400, box.bottom + g, box.left + 2900, box.bottom + g + 200))
    bad = signoff.rail_band_violations(ly, cell)
    assert len(bad) == 1 and "Metal2 0.300 um from the bottom edge" in bad[0], bad


def test_rail_band_layers():
    with pytest.raises(ValueError, match="Metal2"):
        signoff.rail_band(0)
    assert signoff.rail_band(1) == signoff.rail_band(2) == 460


def test_rail_band_needs_a_boundary():
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("noboundary")
    c.shapes(ly.layer(10, 0)).insert(kdb.Box(0, 0, 1000, 200))
    with pytest.raises(ValueError, match="prBoundary"):
        signoff.rail_band_violations(ly, c)


def test_grid_pads_drc(build_dir):
    """The kit DRC under the grid's pads: a Metal2 line 0.23 um from a rail's pad over a 1.2 um
    run is a marker (Mn.e), one 0.24 um away is none; one cell of three is planted past the
    limit, the rest are clean. So the abutment test above sees what the band is for."""
    from lugate.flows.drc import run_drc
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("PADS")
    cases = [("past", 0.23, "bottom"), ("inside", 0.24, "bottom"), ("inside_top", 0.24, "top")]
    regions, x = {}, 0
    for tag, gap, edge in cases:
        src, cell = _planted("lu_dff_sg_x1", "Metal2", edge, gap)
        c = ly.create_cell(f"{cell.name}_{tag}")
        c.copy_tree(cell)
        w = c.bbox_per_layer(ly.layer(189, 4)).width()
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(kdb.Trans.R0, x, 0)))
        regions[tag] = kdb.DBox(x * ly.dbu - 0.5, -1.0, (x + w) * ly.dbu + 0.5, row_height() * ly.dbu + 1.0)
        x += w + 10_000
    _grid_pads(top, ly, x, [0, row_height()])
    per, orphans = _drc_by_region(ly, top, build_dir / "grid_pads", regions)
    rules = {tag: sorted({v.rule for v in per.get(tag, [])}) for tag, _, _ in cases}
    assert rules["past"] and all(r.startswith("M2.") for r in rules["past"]), rules
    assert rules["inside"] == [] and rules["inside_top"] == [], rules
