"""LEF abstracts of every fixed lugate cell, read from its layout (``make views``).

For each cell the layout is drawn (the same drawing ``make lib`` writes to GDS), and the
abstract is read back from the layout's shapes, not from the drawing's bookkeeping:

* SIZE from the prBoundary (189/4) box; SITE and its size/symmetry from the frozen template.
* PINs: the Metal1 pin shapes (8/2) of the net carrying each port's label (8/25), nets found by
  connectivity over Metal1-Via1-Metal2-Via2-Metal3 (a pin's Metal1 pieces may be joined only on
  Metal2). DIRECTION from the cell's spec (views/catalog.py); USE POWER/GROUND for VDD/VSS
  (SHAPE ABUTMENT), SIGNAL otherwise, as the kit does. ANTENNAGATEAREA: the gate area (W x L)
  of the devices whose gate is on the pin.
  A port's own Metal2/Metal3 (in-cell routing of composite cells on the port's net) is part of
  the PIN's PORT as well, so the block router may land on it; it is never OBS. So are the
  port's own Via1/Via2 cuts (as the kit's sdfbbp_1 lists its pin's Via1): the block router must
  keep the via-to-via spacing (V1.b, V2.b) to them (without them its Via2 landed 0.05 um beside
  lu_dgff_x1's own D Via2, V2.b in the routed block).
* OBS: Metal1 not under a pin shape, and the Metal2/Metal3 and Via1/Via2 of every other net.
* CLASS: CORE; fill CORE SPACER, ties CORE TIEHIGH/TIELOW, the tapped inverter CORE WELLTAP.

Units: LEF speaks µm; the layout is read in dbu (1 nm) and printed with 3 decimals.
Writes build/lib/<cell>.lef and build/lib/lugate.lef (all macros, one SITE definition).
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

import klayout.db as kdb

from ..build import draw_cell
from ..geom.draw import LAYERS
from ..geom.pin_access import CUTS, ROUTING, nets_on_layout, rects
from ..tech.template import template
from . import catalog
from .cdl import env

CLASS = {"fill": "CORE SPACER", "tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW", "welltap": "CORE WELLTAP"}
DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


def um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v % 1000 else str(v // 1000)


def _rects(region: kdb.Region) -> list[list[str]]:
    """Manhattan region -> LEF rectangles (µm text), deterministic order."""
    return [[um(b.left), um(b.bottom), um(b.right), um(b.top)] for b in rects(region)]


def macro(layout: kdb.Layout, cell: kdb.Cell, ci: catalog.CellInfo, devices=()) -> dict:
    """One MACRO's data from the layout cell and the cell's spec."""
    box = cell.bbox_per_layer(layout.layer(*LAYERS["prBoundary"]))
    pin_layer = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1.pin"])))
    m1 = {n: kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[n]))) for n in ROUTING + CUTS}
    nets = nets_on_layout(layout, cell)
    ports = {**ci.ports, "VDD": "inout", "VSS": "inout"}
    pins, pinned = [], kdb.Region()
    upper = ROUTING[1:] + CUTS
    owned = {n: kdb.Region() for n in upper}
    for name, direction in ports.items():
        if name not in nets:
            raise ValueError(f"{ci.name}: port {name} has no Metal1 label in the layout")
        shapes = nets[name]["Metal1"] & pin_layer
        if shapes.is_empty():
            raise ValueError(f"{ci.name}: port {name} has no Metal1 pin shape (8/2)")
        pinned += shapes
        supply = name in ("VDD", "VSS")
        gate_area = sum(d.w * d.l for d in devices if d.g == name)  # nm²
        pins.append({
            "name": name, "direction": DIRECTION[direction],
            "use": {"VDD": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL"),
            "shape": "ABUTMENT" if supply else "",
            "gate_area": f"{gate_area / 1e6:.4f}" if gate_area and not supply else "",
            "layers": [("Metal1", _rects(shapes))] + [
                (n, _rects(nets[name][n])) for n in upper if not nets[name][n].is_empty()],
        })
        for n in upper:
            owned[n] += nets[name][n]
    obs = [("Metal1", _rects(m1["Metal1"] - pinned))] + [(n, _rects(m1[n] - owned[n])) for n in upper]
    t = template()
    return {"name": ci.name, "cls": CLASS.get(ci.kind, "CORE"), "width": um(box.width()),
            "height": um(box.height()), "symmetry": t["macro_symmetry"], "pins": pins,
            "obs": [(n, r) for n, r in obs if r], "box": box}


def site() -> dict:
    s = template()["site"]
    return {"name": s["name"], "width": um(s["width"]), "height": um(s["height"]), "symmetry": s["symmetry"]}


def render(macros: list[dict], header: str | None) -> str:
    return env().get_template("cell.lef.j2").render(macros=macros, site=site(), header=header)


def cell_macro(family: str, name: str, params: dict) -> tuple[dict, object]:
    d = draw_cell(family, name, params)
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    d.insert(ly, c)
    return macro(ly, c, catalog.info(family, name, params, d), d.devices), d


def write_all(out: Path, cells=None) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    cells = catalog.all_cells() if cells is None else cells
    macros, files = [], []
    for family, name, params in cells:
        m, _ = cell_macro(family, name, params)
        macros.append(m)
        f = out / f"{name}.lef"
        f.write_text(render([m], f"{name}: written by lugate.views.lef from its layout and spec"))
        files.append(f)
    lib = out / "lugate.lef"
    lib.write_text(render(macros, f"lugate: written by lugate.views.lef from the layouts and specs "
                                  f"of {len(macros)} cells"))
    return files + [lib]


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/lib")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    files = write_all(Path(a.out))
    print(f"{len(files)} LEF files in {a.out} ({time.monotonic() - t0:.1f} s)")


if __name__ == "__main__":
    main()
