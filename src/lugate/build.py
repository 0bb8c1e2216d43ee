"""Build the library: every PCell's fixed cells (default instances and named drives) into one
GDS each plus its reference CDL (the schematic, written from the cell's spec or design by
views/cdl.schematic, not from the drawing), under build/lib (``make``)."""
from __future__ import annotations

import argparse
import os
import tempfile
from pathlib import Path

import klayout.db as kdb

from .cells import physical as phys_cells
from .cells.primitives import SPECS, make_plan
from .cells.sequential import LIBRARY as SEQUENTIAL, drawing as seq_drawing, plan_sequential
from .geom.draw import realize
from .parallel import write_atomic
from .views.cdl import schematic


def fixed_cells(sequential: bool = False, physical: bool = False):
    """(family, cell name, params) for every fixed primitive cell, and with ``sequential`` the
    sequential cells too (family "seq"), with ``physical`` the ties, fill and tapped inverter
    (family "phys", cells/physical.py)."""
    for family, (spec, _) in SPECS.items():
        for cell, over in spec.drives.items():
            yield family, cell, dict(over)
    if sequential:
        for cell in SEQUENTIAL:
            yield "seq", cell, {}
    if physical:
        for cell in phys_cells.NAMES:
            yield "phys", cell, {}


def plan_of(family: str, cell: str, params: dict):
    return plan_sequential(cell) if family == "seq" else make_plan(family, params, cell)


def draw_cell(family: str, cell: str, params: dict):
    if family == "phys":
        return phys_cells.drawing(cell)
    return seq_drawing(cell) if family == "seq" else realize(plan_of(family, cell, params))


def write_cell(out: Path, family: str, cell: str, params: dict) -> tuple[Path, Path]:
    d = draw_cell(family, cell, params)
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    d.insert(ly, top)
    out.mkdir(parents=True, exist_ok=True)
    gds, cdl = out / f"{cell}.gds", out / f"{cell}.cdl"
    # same layout, same bytes (no timestamps): extraction caches by content. Workers building
    # the same cell into one folder go through a private temp name and os.replace, so none
    # reads a half-written file
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    with tempfile.TemporaryDirectory(dir=out, prefix=f".{cell}.") as tmp:
        ly.write(str(Path(tmp) / gds.name), opt)
        os.replace(Path(tmp) / gds.name, gds)
    write_atomic(cdl, schematic(family, cell, params))
    return gds, cdl


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default="build/lib")
    a = ap.parse_args(argv)
    out = Path(a.out)
    for family, cell, params in fixed_cells(sequential=True, physical=True):
        gds, _ = write_cell(out, family, cell, params)
        print(f"{cell:20s} {gds}")


if __name__ == "__main__":
    main()
