"""Ties, fill and the tapped inverter (cells/physical.py): kit DRC (full deck, --no_density),
LVS, abutment with every primitive and with each other, and the tap doing its job."""
from __future__ import annotations

import copy
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from lugate import parallel, signoff
from lugate.build import draw_cell, fixed_cells
from lugate.cells.physical import NAMES, SPECS
from lugate.flows.drc import pack, run_drc
from lugate.flows.lvs import run_lvs_batch
from lugate.geom.draw import Drawing
from lugate.tech.template import row_height, template
from lugate.views.cdl import Dev, _primitive, render


FILLS = [n for n in NAMES if SPECS[n].kind == "fill"]


@pytest.fixture(scope="module")
def phys(abut_reports):  # the abutment runs start first and overlap the rest
    return signoff.draw([("phys", {"cell": n}) for n in NAMES])


def test_physical_cells_drc_clean(phys, build_dir):
    bad, stray = signoff.drc(phys, build_dir / "phys_drc", batches=1)
    assert not bad and not stray, bad


def test_cells_with_devices_lvs_match(phys, build_dir):
    bad = signoff.lvs(phys, build_dir / "phys_lvs")
    # fill cells have no devices: the kit LVS drops them ("Absent"); they are checked below
    assert set(bad) == set(FILLS), bad


def _place(parts: list[Drawing], name: str) -> Drawing:
    """One flat drawing of ``parts`` abutted left to right; signal nets get the part's index."""
    out = Drawing(name, sum(p.width for p in parts))
    x = 0
    for k, p in enumerate(parts):
        ren = {n: n if n in ("VDD", "VSS") else f"{n}{k}" for n in list(p.ports) + [dv.d for dv in p.devices]
               + [dv.g for dv in p.devices] + [dv.s for dv in p.devices]}
        for layer, bs in p.boxes.items():
            out.boxes[layer] += [(b[0] + x, b[1], b[2] + x, b[3]) for b in bs]
        for net, bs in p.pins.items():
            out.pins[ren.get(net, net)] += [(b[0] + x, b[1], b[2] + x, b[3]) for b in bs]
        out.labels += [(ren.get(t, t), lx + x, ly) for t, lx, ly in p.labels]
        for dv in p.devices:
            dv = copy.copy(dv)
            dv.name, dv.d, dv.g, dv.s = f"{dv.name}_{k}", ren[dv.d], ren[dv.g], ren[dv.s]
            out.devices.append(dv)
        out.ports.update({ren[n]: v for n, v in p.ports.items()})
        x += p.width
    return out


def test_fill_keeps_supplies_apart(build_dir):
    """Each fill between two inverters: the flat row must LVS-match two separate inverters
    on one VDD and one VSS, which fails if the fill shorts or cuts the rails."""
    inv = draw_cell("lu_inv", "lu_inv_x1", {})
    cells, ports = {}, {}
    ly = kdb.Layout()
    ly.dbu = 0.001
    _, inv_devs = _primitive("lu_inv", {})      # the inverter's schematic, not its drawing
    two = {"A0": "input", "A2": "input", "Y0": "output", "Y2": "output"}
    for f in FILLS:
        d = _place([inv, draw_cell("phys", f, {}), inv], f"ROW_{f}")
        c = ly.create_cell(d.name)
        d.insert(ly, c)
        devs = [Dev(f"{v.name}_{k}", *(n if n in ("VDD", "VSS") else f"{n}{k}" for n in (v.d, v.g, v.s)),
                    v.b, v.model, v.w, v.l) for k in (0, 2) for v in inv_devs]
        cells[d.name] = (c, render(d.name, two, devs, "two lu_inv_x1 schematics (test row)"))
        ports[d.name] = ["A0", "A2", "Y0", "Y2", "VDD", "VSS"]
    res = run_lvs_batch(cells, build_dir / "fill_lvs", ports=ports)
    assert set(res) == set(cells)
    bad = {n: r.circuits for n, r in res.items() if not r.match}
    assert not bad, bad


def _abut_rows(build_dir, chunk: int, of: int):
    """Rows in which each physical cell stands next to every primitive and every physical cell,
    on both sides (chunk ``chunk`` of ``of`` of the physical cells), a row mirrored about VSS
    and one about VDD flipped in x. Returns (gds, top name)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    items = list(fixed_cells()) + [("phys", n, {}) for n in NAMES]
    cells, widths = [], []
    for fam, name, params in items:
        d = draw_cell(fam, name, params)
        c = ly.create_cell(name)
        d.insert(ly, c)
        cells.append(c)
        widths.append(d.width)
    first = len(items) - len(NAMES)
    order = []
    for p in range(first, len(items))[chunk::of]:   # p c0 p c1 p ... : (p, c) and (c, p)
        for c in range(len(items)):
            order += [p, c]
    order.append(first)
    top = ly.create_cell(f"ABUT_PHYS{chunk}")
    H = row_height()
    x = 0
    for k in order:
        c, w = cells[k].cell_index(), widths[k]
        top.insert(kdb.CellInstArray(c, kdb.Trans(kdb.Trans.R0, x, 0)))
        top.insert(kdb.CellInstArray(c, kdb.Trans(kdb.Trans.M0, x, 0)))
        top.insert(kdb.CellInstArray(c, kdb.Trans(kdb.Trans.R180, x + w, 2 * H)))
        x += w
    gds = build_dir / f"abut_phys{chunk}.gds"
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    opt.select_cell(top.cell_index())
    ly.write(str(gds), opt)
    return gds, top.name


@pytest.fixture(scope="module")
def abut_reports(build_dir):
    """The abutment and tap-row DRC runs, started in the background (3 parallel kit runs; the
    lone-cell run makes a fourth)."""
    jobs = [_abut_rows(build_dir, k, 2) for k in range(2)]
    n = parallel.jobs(3)
    mp = max(1, parallel.jobs() // n)          # kit workers per run: n x mp <= LUGATE_JOBS
    ex = ThreadPoolExecutor(n)
    futs = {t: ex.submit(run_drc, g, build_dir / f"{t}_drc", t, mp) for g, t in jobs}
    tap_gds, regions = _tap_rows(build_dir)
    futs["TAPROWS"] = ex.submit(lambda: (run_drc(tap_gds, build_dir / "taprows_drc", "TAPROWS", mp),
                                         regions))
    yield futs
    ex.shutdown()


def test_abut_every_primitive_and_each_other(abut_reports):
    runs = {t: f.result() for t, f in abut_reports.items() if t.startswith("ABUT")}
    assert len(runs) == 2
    dirty = {t: r.by_rule() for t, r in runs.items() if not r.clean}
    assert not dirty, dirty


def _tieless_inverter() -> Drawing:
    """lu_inv_x1 with its rail ties (tie Activ and their contacts) removed: the kind of cell a
    tap cell exists for."""
    d = copy.deepcopy(draw_cell("lu_inv", "lu_inv_x1", {}))
    ti = template()["ties"]
    for key in ("sub_activ", "well_activ"):
        a = ti[key]
        d.boxes["Activ"].remove((a["x_inset"], a["y0"], d.width - a["x_inset"], a["y1"]))
    ys = (ti["contact"]["vss_y"], ti["contact"]["vdd_y"])
    d.boxes["Cont"] = [b for b in d.boxes["Cont"] if (b[1] + b[3]) // 2 not in ys]
    return d


def _tap_rows(build_dir):
    """lu_inv_tap_x1 in the middle of tie-less inverters, once with every device inside the
    20 µm latch-up range of it ("near") and once reaching beyond ("far"), packed apart."""
    tieless, tap = _tieless_inverter(), draw_cell("phys", "lu_inv_tap_x1", {})
    reach = 20_000  # LU.a / LU.b, dbu
    n_ok = (reach - 1_000) // tieless.width          # devices stay well inside the range
    n_far = reach // tieless.width + 3                # the outer cells lie beyond it
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = {}
    for tag, n in (("near", n_ok), ("far", n_far)):
        d = _place([tieless] * n + [tap] + [tieless] * n, f"TAPROW_{tag}")
        c = ly.create_cell(d.name)
        d.insert(ly, c)
        cells[tag] = c
    top, regions = pack(ly, cells, "TAPROWS", row_width_um=50.0)
    gds = build_dir / "taprows.gds"
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    opt.select_cell(top.cell_index())
    ly.write(str(gds), opt)
    return gds, regions


def test_tap_ties_a_tieless_row(abut_reports):
    """Clean while every device is within the 20 µm latch-up range of the tap; LU.a and LU.b
    fire once the row reaches beyond it (same run)."""
    rep, regions = abut_reports["TAPROWS"].result()
    per, stray = rep.assign(regions)
    assert not stray
    near = sorted({v.rule for v in per.get("near", [])})
    far = sorted({v.rule for v in per.get("far", [])})
    assert near == [], near
    assert {"LU.a", "LU.b"} <= set(far), far
