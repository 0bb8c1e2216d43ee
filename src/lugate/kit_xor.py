"""No lugate cell is a copy of a kit cell: a KLayout XOR of diffusion, poly and first metal.

The mission keeps copies and renamed versions of the kit's own cells out of scope, and asks CI
for "a KLayout XOR of diffusion, poly and first metal" that "finds no cell equal to a kit
cell". This module makes that comparison for every cell of a built library (one GDS per cell,
``make`` writes them to build/lib) against every cell, top or sub-cell, of every GDS of the
kit's libraries (``libs.ref/*/gds/*.gds``: sg13g2_stdcell, sg13g2_io, sg13g2_pr and the SRAM
macros); ``make`` runs it after the build.

How two cells are compared (coordinates in integer nm):

* each cell's Activ (1/0), GatPoly (5/0) and Metal1 (8/0) are taken flat, and KLayout's XOR
  works on their merged area, so hierarchy, polygon cut-up, texts and every other layer play no
  part;
* the three layers of the lugate cell are put in each of the eight orientations of the plane
  (the four a row cell is placed in, R0, MX, MY and R180, and the four turned by 90 degrees),
  and moved so that the box around all three layers sits on the kit cell's box; only a kit cell
  whose box has the same width and height is compared, since equal layers have equal boxes
  (a kit cell with none of the three layers cannot equal a lugate cell, which must have one);
* the XOR of each layer is taken; the pair is **equal** when all three are empty.

So a kit cell renamed, moved, mirrored, placed as a sub-cell, given another prBoundary or other
layers, or written at another database unit is still found, and so is a sub-cell of a lugate
cell's file that equals a kit cell (each cell of each file is compared, not only the one the
file is named after). A cell that differs from every kit cell by one shape on one of the three
layers is not equal, and neither is one that holds a kit cell's shapes, drawn in it rather than
placed as a sub-cell, together with more Activ, GatPoly or Metal1: this check finds copies, not
parts.

A comparison that cannot be made is an error (:class:`KitXorError`), never a pass: an
unreadable or missing GDS, a GDS without the cell named by its file, a lugate cell with none of
the three layers, an empty library folder, a kit that is missing or incomplete
(:class:`lugate.kit.KitError`), kit GDS that hold no cell with the three layers.

``python -m lugate.kit_xor build/lib`` prints, for every lugate cell, the closest kit cell of
the same box (least total XOR area over the orientations and kit cells) and its three XOR
areas, and exits 1 naming every equal pair (2 when the comparison could not be made).
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import kit
from .geom.draw import LAYERS

COMPARED = ("Activ", "GatPoly", "Metal1")       # diffusion, poly, first metal
NM = 0.001                                      # µm per unit of the compared coordinates
ORIENTATIONS = {                                # name -> kdb.Trans about the origin
    "R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180,
    "R90": kdb.Trans.R90, "R270": kdb.Trans.R270, "M45": kdb.Trans.M45, "M135": kdb.Trans.M135,
}


class KitXorError(RuntimeError):
    """A comparison that could not be made (a file, cell or layer missing or unreadable)."""


def kit_files() -> list[Path]:
    """Every GDS of the kit's libraries (``libs.ref/*/gds/*.gds``: standard cells, I/O,
    primitives, SRAM); never empty, since kit.root requires the standard cells' GDS."""
    return sorted((kit.root() / "libs.ref").glob("*/gds/*.gds"))


@dataclass
class Shapes:
    """The three compared layers of one cell, flattened, in nm."""
    source: str                 # "<file>:<cell>"
    name: str
    layers: dict                # layer name -> kdb.Region

    def box(self) -> kdb.Box:
        b = kdb.Box()
        for r in self.layers.values():
            b += r.bbox()
        return b

    def oriented(self, orient: str) -> Shapes:
        t = ORIENTATIONS[orient]
        return Shapes(self.source, self.name, {k: r.transformed(t) for k, r in self.layers.items()})


def _read(path: Path) -> kdb.Layout:
    if not path.is_file():
        raise KitXorError(f"{path}: no such GDS file")
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise KitXorError(f"{path}: not a readable GDS ({str(e).splitlines()[0]})") from None
    return ly


def shapes_of(ly: kdb.Layout, cell: kdb.Cell, source: str, label: str | None = None) -> Shapes:
    """The cell's Activ, GatPoly and Metal1, flattened and scaled to nm."""
    scale = kdb.ICplxTrans(ly.dbu / NM)
    layers = {}
    for name in COMPARED:
        li = ly.find_layer(*LAYERS[name])
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        layers[name] = r.transformed(scale)
    s = Shapes(source, label or cell.name, layers)
    if s.box().empty():
        raise KitXorError(f"{source}: no Activ, GatPoly or Metal1 shape: nothing to compare "
                          f"with the kit's cells")
    return s


def _dims(box: kdb.Box) -> tuple[int, int]:
    return tuple(sorted((box.width(), box.height())))


def _with_layers(ly: kdb.Layout):
    """(cell, its box around the three layers in nm) for every cell of ``ly``, top or sub-cell,
    that has Activ, GatPoly or Metal1 in it or below it."""
    scale = kdb.ICplxTrans(ly.dbu / NM)
    lis = [li for li in (ly.find_layer(*LAYERS[n]) for n in COMPARED) if li is not None]
    for cell in ly.each_cell():
        box = kdb.Box()
        for li in lis:
            box += cell.bbox_per_layer(li)
        if not box.empty():
            yield cell, box.transformed(scale)


def library_cells(folder: Path) -> list[Shapes]:
    """Every <cell>.gds of a built library folder: the cell named by the file, and every other
    cell in the file that has one of the three layers (a kit cell placed inside a lugate cell is
    a copy too), named <file>:<cell>."""
    if not folder.is_dir():
        raise KitXorError(f"library folder {folder}: not found")
    files = sorted(folder.glob("*.gds"))
    if not files:
        raise KitXorError(f"library folder {folder}: no .gds file: nothing was compared")
    out = []
    for f in files:
        ly = _read(f)
        if not ly.has_cell(f.stem):
            raise KitXorError(f"{f}: no cell named {f.stem} (the file's name); cells: "
                              f"{', '.join(c.name for c in ly.each_cell()) or 'none'}")
        out.append(shapes_of(ly, ly.cell(f.stem), f"{f.name}:{f.stem}"))
        for cell, _ in _with_layers(ly):
            if cell.name != f.stem:
                where = f"{f.name}:{cell.name}"
                out.append(shapes_of(ly, cell, where, label=where))
    return out


def kit_cells(files: list[Path] | None = None, sizes: set | None = None) -> list[Shapes]:
    """Every cell (top or not) of the kit's GDS files that has Activ, GatPoly or Metal1, or with
    ``sizes`` only those whose box around the three layers has one of these (short, long) sizes
    in nm (a cell of another size cannot be equal in any orientation)."""
    files = kit_files() if files is None else files
    out, seen = [], 0
    for path in files:
        ly = _read(path)
        for cell, box in _with_layers(ly):
            seen += 1
            if sizes is None or _dims(box) in sizes:
                out.append(shapes_of(ly, cell, f"{path.name}:{cell.name}"))
    if not seen:
        raise KitXorError(f"{', '.join(str(f) for f in files)}: no cell with Activ, GatPoly or "
                          f"Metal1: no kit cell to compare with")
    return out


@dataclass
class Pair:
    cell: str
    kit_cell: str
    orient: str
    xor: dict                   # layer -> XOR area, µm²

    @property
    def equal(self) -> bool:
        return all(a == 0 for a in self.xor.values())

    @property
    def total(self) -> float:
        return sum(self.xor.values())


def compare(turned: dict, b: Shapes) -> list[Pair]:
    """One Pair per orientation of a lugate cell (``turned``: {orientation: its Shapes so
    turned}) whose box has ``b``'s width and height."""
    bb = b.box()
    out = []
    for orient, la in turned.items():
        ba = la.box()
        if (ba.width(), ba.height()) != (bb.width(), bb.height()):
            continue
        move = kdb.Trans(bb.p1 - ba.p1)
        xor = {k: (la.layers[k].transformed(move) ^ b.layers[k]).area() * NM * NM
               for k in COMPARED}
        out.append(Pair(la.name, b.source, orient, xor))
    return out


def check(cells: list[Shapes], kit_list: list[Shapes]) -> tuple[list[Pair], dict]:
    """(every equal pair, {lugate cell: its closest Pair or None when no kit cell has its box})."""
    equal, closest = [], {}
    for a in cells:
        turned = {o: a.oriented(o) for o in ORIENTATIONS}     # once per cell, not per kit cell
        best = None
        for b in kit_list:
            for p in compare(turned, b):
                if p.equal:
                    equal.append(p)
                if best is None or p.total < best.total:
                    best = p
        closest[a.name] = best
    return equal, closest


def check_library(library: Path, kit_gds: list[Path] | None = None):
    """(the library's cells, the kit cells of their sizes, equal pairs, closest per cell) for a
    folder of <cell>.gds files against the kit (``kit_gds``: these GDS files instead)."""
    cells = library_cells(library)
    kit_list = kit_cells(kit_gds, {_dims(c.box()) for c in cells})
    return (cells, kit_list, *check(cells, kit_list))


def table(closest: dict) -> str:
    lines = ["| lugate cell | closest kit cell (same box) | orientation | "
             + " | ".join(f"{k} XOR µm²" for k in COMPARED) + " |",
             "|---|---|---|" + "---|" * len(COMPARED)]
    for name, p in closest.items():
        if p is None:
            lines.append(f"| {name} | none of its box | | " + " | " * (len(COMPARED) - 1) + " |")
        else:
            lines.append(f"| {name} | {p.kit_cell} | {p.orient} | "
                         + " | ".join(f"{p.xor[k]:.4f}" for k in COMPARED) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("library", type=Path, help="folder of <cell>.gds files (make writes build/lib)")
    ap.add_argument("--kit-gds", type=Path, action="append", default=None,
                    help="a GDS of kit cells, repeatable (default: every libs.ref/*/gds/*.gds)")
    a = ap.parse_args(argv)
    try:
        cells, kit_list, equal, closest = check_library(a.library, a.kit_gds)
    except (KitXorError, kit.KitError) as e:
        print(f"kit_xor: cannot compare: {e}", file=sys.stderr)
        return 2
    print(f"kit_xor: {len(cells)} cells of {a.library} against the {len(kit_list)} kit cells "
          f"of their sizes; XOR of {', '.join(COMPARED)} in {len(ORIENTATIONS)} orientations")
    print(table(closest))
    if equal:
        for p in equal:
            print(f"kit_xor: {p.cell} is equal to the kit's {p.kit_cell} ({p.orient}): "
                  f"Activ, GatPoly and Metal1 XORs all empty", file=sys.stderr)
        return 1
    print("kit_xor: no cell is equal to a kit cell")
    return 0


if __name__ == "__main__":
    sys.exit(main())
