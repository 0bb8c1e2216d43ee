"""Batch sign-off of many drawn cells: kit DRC (full deck, --no_density) in a few parallel
batches, and kit LVS in one batch against each cell's schematic (views/cdl.schematic: written
from the family's gate table or the cell's design, not from the plan that draws it), pins paired
by name and the .SUBCKT port order held to the library's (flows/lvs.py).

Used by the test sweep and by ``make report-sweep``.
"""
from __future__ import annotations

import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .flows.drc import pack, run_drc
from .flows.lvs import run_lvs_batch
from .parallel import jobs
from .views import catalog
from .views.cdl import pin_order, schematic


@dataclass
class Batch:
    layout: kdb.Layout
    cells: dict = field(default_factory=dict)   # name -> kdb.Cell
    cdls: dict = field(default_factory=dict)    # name -> CDL text (the schematic)
    ports: dict = field(default_factory=dict)   # name -> the library's port order
    meta: dict = field(default_factory=dict)    # name -> (family, params)
    seconds: dict = field(default_factory=dict)


def draw(items: list[tuple[str, dict]], prefix: str = "sw") -> Batch:
    t0 = time.monotonic()
    ly = kdb.Layout()
    ly.dbu = 0.001
    b = Batch(ly)
    for k, (family, params) in enumerate(items):
        from .build import draw_cell
        name = params.pop("cell", None) or f"{prefix}{k:03d}_{family}"
        d = draw_cell(family, name, params)
        cell = ly.create_cell(name)
        d.insert(ly, cell)
        b.cells[name], b.meta[name] = cell, (family, params)
        b.cdls[name] = schematic(family, name, params)
        b.ports[name] = pin_order(catalog.info(family, name, params, d).ports)
    b.seconds["draw"] = time.monotonic() - t0
    return b


def drc(b: Batch, run_dir: Path, batches: int = 6) -> tuple[dict[str, list], list]:
    """DRC every cell; returns ({cell: [rule names]} for dirty cells, unassigned markers)."""
    t0 = time.monotonic()
    names = list(b.cells)
    nb = jobs(min(batches, len(names)))
    mp = max(1, jobs() // nb)          # kit workers per batch: nb x mp <= LUGATE_JOBS
    runs = []
    for k in range(nb):
        top, regions = pack(b.layout, {n: b.cells[n] for n in names[k::nb]}, f"{run_dir.name.upper()}{k}")
        gds = run_dir / f"batch{k}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        opt = kdb.SaveLayoutOptions()
        opt.write_context_info = False
        opt.select_cell(top.cell_index())
        b.layout.write(str(gds), opt)
        runs.append((gds, top.name, regions, run_dir / f"batch{k}"))
    with ThreadPoolExecutor(nb) as ex:
        reps = list(ex.map(lambda j: (run_drc(j[0], j[3], j[1], mp=mp), j[2]), runs))
    bad, stray = {}, []
    for rep, regions in reps:
        per, un = rep.assign(regions)
        stray += un
        bad.update({n: sorted(Counter(v.rule for v in vs).items()) for n, vs in per.items() if vs})
    b.seconds["drc"] = time.monotonic() - t0
    b.seconds["drc_batches"] = nb
    return bad, stray


def lvs(b: Batch, run_dir: Path) -> dict[str, dict]:
    """LVS every cell in one kit run; returns {cell: circuit statuses} for mismatching cells."""
    t0 = time.monotonic()
    res = run_lvs_batch({n: (b.cells[n], b.cdls[n]) for n in b.cells}, run_dir, ports=b.ports)
    b.seconds["lvs"] = time.monotonic() - t0
    missing = set(b.cells) - set(res)
    bad = {n: {**r.circuits, "failed": r.failed} for n, r in res.items() if not r.match}
    bad.update({n: {"missing": "no verdict"} for n in missing})
    return bad


RAIL_BAND_LAYERS = (("Metal2", (10, 0)), ("Metal3", (30, 0)))


def rail_band(L: int) -> int:
    """How far layer L (1: Metal2, 2: Metal3) of a cell keeps from its top and bottom edges (dbu).
    A block's power grid, where a stripe crosses a rail, stacks vias down to the Metal1 rail
    and puts a pad on every layer between, as tall as the rail (0.44 um: wider than Mn.e's 0.39
    and longer than its 1 um run), at any x along the row (OpenROAD's pdngen does not look at
    standard cells): so half the rail's width plus the wide-line space Mn.e (0.22 + 0.24 um).
    The kit's cells have no Metal2 and need none."""
    from .tech.rules import deck_value, to_dbu
    from .tech.template import template
    if L not in (1, 2):
        raise ValueError(f"rail_band: layer {L} is not Metal2 (1) or Metal3 (2)")
    return template()["rails"]["width"] // 2 + to_dbu(deck_value("Mn_e"))


def rail_band_violations(layout: kdb.Layout, cell: kdb.Cell) -> list[str]:
    """Metal2/Metal3 of a cell inside the band along its rails where the block's power grid puts
    its via pads (rail_band: half the rail's width plus Mn.e from the top and bottom edges of
    the cell's prBoundary). One line per layer and edge, naming the cell, the layer,
    the edge and the shape's distance from it; empty when clear. A cell without prBoundary is
    an error."""
    box = cell.bbox_per_layer(layout.layer(189, 4))
    if box.empty():
        raise ValueError(f"{cell.name}: no prBoundary (189/4): the rail band has no edges")
    out = []
    for L, (name, ld) in enumerate(RAIL_BAND_LAYERS, start=1):
        band = int(round(rail_band(L) * 0.001 / layout.dbu))
        reg = kdb.Region(cell.begin_shapes_rec(layout.layer(*ld))).merged()
        for edge, strip in (("bottom", kdb.Box(box.left, box.bottom, box.right, box.bottom + band)),
                            ("top", kdb.Box(box.left, box.top - band, box.right, box.top))):
            hit = reg & kdb.Region(strip)
            if not hit.is_empty():
                b = hit.bbox()
                d = (b.bottom - box.bottom) if edge == "bottom" else (box.top - b.top)
                out.append(f"{cell.name}: {name} {d * layout.dbu:.3f} um from the {edge} edge "
                           f"(the rail band is {band * layout.dbu:.3f} um)")
    return out
